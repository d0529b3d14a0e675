# ============================================================================
#  failure.py  Read failure probability, sampled and importance-sampled
# ============================================================================
"""Estimators and readers of the failure_check bench.

A read of row 15 fails when the sense amplifier resolves the wrong way. Every
sample, plain or importance-weighted, is a simulation of the schematic
column, and the simulator decides whether it fails.

The importance density moves the threshold shifts of a few devices, in
standard units z_j = x_j / s_j with s_j the kit's Pelgrom sigma, to the
nearest failing point of a linear fit of the margin

    a . z > m0,    mu = m0 a / (a . a)

with m0 the margin of the nominal column and a_j the margin lost per sigma
of device j, both in volts. Every other mismatch parameter is drawn as the
kit draws it. Each sample z_i carries the likelihood ratio

    w_i = phi(z_i) / phi(z_i - mu) = exp(-mu . z_i + mu . mu / 2)

so that, with I_i = 1 where the simulation of sample i fails,

    Pf = mean(I_i w_i),   se = std(I_i w_i) / sqrt(N).

The fit only places mu. A poor fit costs samples, never bias.
"""

import math
import re
from dataclasses import dataclass

import numpy as np


class FailureError(Exception):
    """An input that the failure check cannot use."""


class UnresolvedError(FailureError):
    """A sense amplifier still between levels at the end of a run."""


# ----------------------------------------------------------------------------
#  Devices of the linear fit
# ----------------------------------------------------------------------------

# Paths inside one column sample. Row 15 stores
# 0 on the BL side, so its BL-side access and pull-down carry the read
# current.
FITTED = ("xcell15.xma1", "xcell15.xmd1", "xsense.xmin", "xsense.xminb",
          "xsense.xmn", "xsense.xmnb", "xsense.xmp", "xsense.xmpb")

# The margin is measured as the threshold shift of the SBLB-side input
# device that flips the read. A higher threshold there weakens the side
# that should win.
KNOB = "xsense.xminb"


# ----------------------------------------------------------------------------
#  Netlist and kit readers
# ----------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise FailureError(f"'{text}' is not a SPICE number")
    value = float(found.group(1))
    suffix = found.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def wire_capacitance(netlist_text, nets):
    """Total capacitance on each net from the C lines of an extracted netlist."""
    totals = dict.fromkeys(nets, 0.0)
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] not in "Cc":
            continue
        value = spice_number(fields[3])
        for net in fields[1:3]:
            if net in totals:
                totals[net] += value
    missing = [net for net, total in totals.items() if total <= 0]
    if missing:
        raise FailureError(f"no extracted capacitance on {', '.join(missing)}")
    return totals


@dataclass(frozen=True)
class Transistor:
    path: str        # instance path inside one column sample, lower case
    kind: str        # nmos or pmos
    width: float     # total width in m
    length: float    # in m

    def alter(self, sample, parameter, value):
        return f"alter @n.x{sample}.{self.path}.nsg13_lv_{self.kind}[{parameter}] = {value:.6g}"


KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_PASSIVES = {"cparasitic", "rparasitic"}


def subcircuits(texts):
    """{name: [instance lines]} of every .subckt in the texts, lower case."""
    found, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                if words[1] in found:
                    raise FailureError(f"subcircuit {words[1]} is defined twice")
                current = found[words[1]] = []
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current.append(words)
    return found


def kit_transistors(texts, top):
    """Every kit MOS device below the subcircuit `top`, with its path and size."""
    definitions = subcircuits(texts)
    if top not in definitions:
        raise FailureError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix):
        for words in definitions[name]:
            named = [index for index, word in enumerate(words) if "=" in word]
            end = named[0] if named else len(words)
            model = words[end - 1]
            path = f"{prefix}{words[0]}"
            if model in KIT_MOS:
                sizes = dict(word.split("=", 1) for word in words[end:] if "=" in word)
                if "w" not in sizes or "l" not in sizes:
                    raise FailureError(f"{path} has no w or l")
                if spice_number(sizes.get("m", "1")) != 1:
                    raise FailureError(f"{path} has m set")
                devices.append(Transistor(path, KIT_MOS[model], spice_number(sizes["w"]),
                                          spice_number(sizes["l"])))
            elif model in definitions:
                walk(model, f"{path}.")
            elif model not in KIT_PASSIVES:
                raise FailureError(f"{path} uses {model}, which is not defined")

    walk(top, "")
    if not devices:
        raise FailureError(f"{top} holds no kit MOS device")
    return devices


def mismatch_header(header_text, seed):
    """The corner header with the _mismatch section of the lv MOS library and its own seed."""
    section = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?[ \t]*$", re.M | re.I)
    if len(section.findall(header_text)) != 1:
        raise FailureError("the header has no single cornerMOSlv.lib line")
    text = section.sub(lambda found: f"{found.group(1)}{found.group(2)}_mismatch", header_text)
    text = re.sub(r"\bseed\s*=\s*\S+", "", text, flags=re.I)
    return f".option seed={seed}\n{text}"


# ----------------------------------------------------------------------------
#  Simulator output
# ----------------------------------------------------------------------------

LOG_ERRORS = ("transient op started", "timestep too small", "singular matrix")


def read_run(text, samples, vdd):
    """Failure flags of the samples of one run, and the WL to SAE gap in s.

    A decision is SO minus SOB. Row 15 stores 0 on the BL side, so a correct
    read leaves SO low and a positive decision is a failure.
    """
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(error in lowered for error in LOG_ERRORS):
            raise FailureError(f"ngspice: {line.strip()}")

    decisions = {}
    gap = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["decision"]:
            if len(fields) != 3:
                raise FailureError(f"garbled decision line '{line.strip()}'")
            try:
                index, value = int(fields[1]), float(fields[2])
            except ValueError:
                raise FailureError(f"garbled decision line '{line.strip()}'") from None
            if index in decisions or not 0 <= index < samples:
                raise FailureError(f"unexpected decision line '{line.strip()}'")
            decisions[index] = value
        elif fields[:1] == ["gap"]:
            try:
                gap = float(fields[1])
            except (IndexError, ValueError):
                raise FailureError(f"garbled gap line '{line.strip()}'") from None

    if len(decisions) != samples:
        raise FailureError(f"{len(decisions)} decisions for {samples} samples")
    if gap is None or not 0 < gap < 1e-9:
        raise FailureError("the WL to SAE gap was not measured")
    values = np.array([decisions[index] for index in range(samples)])
    if np.any(np.abs(values) < 0.5 * vdd):
        raise UnresolvedError("a sense amplifier had not resolved at the end of the run")
    return values > 0, gap


# ----------------------------------------------------------------------------
#  Flip-point search
# ----------------------------------------------------------------------------

class Bisection:
    """Flip points of several cases at once, on a knob that fails above it."""

    def __init__(self, cases, low, high):
        self.low = np.full(cases, float(low))
        self.high = np.full(cases, float(high))

    def ends(self):
        return self.low.copy(), self.high.copy()

    def check_ends(self, fails_low, fails_high):
        bad = np.flatnonzero(np.asarray(fails_low) | ~np.asarray(fails_high))
        if bad.size:
            raise FailureError(f"the knob range does not bracket the flip of case {bad[0]}")

    def probes(self):
        return (self.low + self.high) / 2

    def update(self, fails):
        middle = self.probes()
        fails = np.asarray(fails, dtype=bool)
        self.high = np.where(fails, middle, self.high)
        self.low = np.where(fails, self.low, middle)

    def flips(self):
        return self.probes()

    def width(self):
        return float(np.max(self.high - self.low))


# ----------------------------------------------------------------------------
#  Linear margin and estimates
# ----------------------------------------------------------------------------

def linear_margin(flip_nominal, flip_up, flip_down, steps, sigmas, knob):
    """Nominal margin m0 and the margin lost per sigma a_j, in volts.

    flip_up and flip_down are the knob flip points with device j moved by
    +steps[j] and -steps[j]. A device that moves the flip point up adds
    margin. The knob device loses one volt of margin a volt by construction.
    """
    flip_up, flip_down = np.asarray(flip_up, float), np.asarray(flip_down, float)
    steps, sigmas = np.asarray(steps, float), np.asarray(sigmas, float)
    if np.any(steps <= 0) or np.any(sigmas <= 0):
        raise FailureError("steps and sigmas must be positive")
    gain = (flip_up - flip_down) / (2 * steps)
    gain[knob] = -1.0
    return float(flip_nominal), -gain * sigmas


def design_point(lost, margin):
    lost = np.asarray(lost, float)
    length = float(lost @ lost)
    if length == 0:
        raise FailureError("the linear model has no sensitivity")
    return margin * lost / length


def shifted_draw(shift, count, seed):
    """Standard normal points around `shift`, one row a sample."""
    shift = np.asarray(shift, float)
    rng = np.random.default_rng(seed)
    return shift + rng.standard_normal((count, shift.size))


def likelihood_ratio(points, shift):
    """phi(z) / phi(z - mu) of each point z, for the shift mu."""
    shift = np.asarray(shift, float)
    return np.exp(-np.asarray(points, float) @ shift + shift @ shift / 2)


def importance_estimate(fails, weights):
    """Pf and its standard error from failure flags and likelihood ratios."""
    fails = np.asarray(fails, dtype=bool)
    weights = np.asarray(weights, float)
    if fails.shape != weights.shape or fails.size < 2:
        raise FailureError("failure flags and weights must pair up, two at least")
    if np.any(weights < 0) or not np.all(np.isfinite(weights)):
        raise FailureError("a likelihood ratio is negative or not finite")
    scores = np.where(fails, weights, 0.0)
    if not np.any(scores):
        raise FailureError("no importance sample failed")
    return float(scores.mean()), float(scores.std(ddof=1) / math.sqrt(scores.size))


def interval(pf, se, z=1.96):
    """Two-sided normal confidence interval of an estimate, floored at zero."""
    if not pf > 0 or se < 0:
        raise FailureError("an interval needs a positive estimate and error")
    return max(pf - z * se, 0.0), pf + z * se


def sampled_estimate(failures, samples):
    """Pf of plain sampling and its binomial standard error."""
    if samples <= 0:
        raise FailureError("no samples")
    pf = failures / samples
    return pf, math.sqrt(pf * (1 - pf) / samples)


def check_count(failures, samples):
    if failures == 0:
        raise FailureError(f"no read of {samples} failed, so the window is too long to compare")
    if failures == samples:
        raise FailureError(f"every read of {samples} failed, so the window is too short to compare")


def pf_ratio(pf_importance, pf_sampled):
    if pf_sampled <= 0 or pf_importance <= 0:
        raise FailureError("a Pf of zero has no ratio")
    return pf_importance / pf_sampled
