# ============================================================================
#  failure_bench.py  failure_check command bench
# ============================================================================
"""`python3 -m grolen.failure_bench` runs in the project root with the
signoff environment, simulates in $SIGNOFF_DIR and prints 'name = value'
lines. Any failure exits non-zero."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from grolen import failure, model
from grolen.failure import FITTED, KNOB, FailureError
from grolen.model import ModelError
from grolen.model_bench import BenchError, mismatch_coefficients

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "failure" / "read.sp"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COLUMN_FILES = ["cells/bitcell.spice", "cells/precharge.spice", "cells/column_mux.spice",
                "cells/sense_amp.spice", "cells/output_latch.spice", "benches/failure/column.spice"]

SAMPLES = 200
BATCH = 25
SEEDS = range(1, SAMPLES // BATCH + 1)

KNOB_RANGE = 0.04         # V each side of zero
KNOB_STEPS = 8            # 80 mV halved to 0.3 mV

IMPORTANCE_SAMPLES = 200
IMPORTANCE_SEEDS = range(101, IMPORTANCE_SAMPLES // BATCH + 101)

WIRES = {"cbl": "bl_0", "cblb": "blb_0", "csbl": "sbl", "csblb": "sblb"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FailureError(f"{name} is not set")
    return value


def show(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def write_deck(path, header, samples, wires, alters=(), stop="3n"):
    """One deck of `samples` column samples, with alter lines for their devices."""
    loads = " ".join(f"{name}={value:.5g}" for name, value in wires.items())
    instances = [f"X{sample} pre_src wl_src strobe vdd vddx 0 failure_column {loads}"
                 for sample in range(samples)]
    saves = [f"v(x{sample}.so) v(x{sample}.sob)" for sample in range(samples)]
    decisions = []
    for sample in range(samples):
        so, sob = f"v(x{sample}.so)", f"v(x{sample}.sob)"
        decisions.append(f"let decision{sample} = {so}[length({so}) - 1] - {sob}[length({sob}) - 1]")
        decisions.append(f'echo "decision {sample} $&decision{sample}"')

    fields = {"header": header, "root": ROOT, "samples": "\n".join(instances),
              "save": " ".join(saves), "shifts": "\n".join(alters),
              "decisions": "\n".join(decisions), "stop": stop}
    text = TEMPLATE.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.search(r"@\w+@", text)
    if left:
        raise FailureError(f"the deck template has an unknown field {left.group(0)}")
    path.write_text(text)
    return path


def ngspice(deck, samples, vdd):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FailureError(f"ngspice exited with {result.returncode} on {deck.name}")
    try:
        return failure.read_run(log.read_text(), samples, vdd)
    except FailureError as error:
        raise type(error)(f"{deck.name}: {error}") from None


def simulate(folder, name, header, samples, wires, vdd, alters=()):
    """Failure flags and WL to SAE gap, with one longer run if a latch is slow."""
    deck = write_deck(folder / f"{name}.sp", header, samples, wires, alters)
    try:
        return ngspice(deck, samples, vdd)
    except failure.UnresolvedError as error:
        print(f"{error}, run again to 6 ns")
    deck = write_deck(folder / f"{name}_6ns.sp", header, samples, wires, alters, stop="6n")
    return ngspice(deck, samples, vdd)


# ----------------------------------------------------------------------------
#  Linear model from flip points
# ----------------------------------------------------------------------------

def linear_model(folder, header, wires, fitted, sigmas, vdd):
    """Nominal margin, margin lost per sigma of each fitted device, and the WL to SAE gap.

    Every case is one sample of a nominal column with its own knob setting:
    the nominal case, then each other device moved by plus one sigma, then
    by minus one sigma.
    """
    knob = FITTED.index(KNOB)
    others = [index for index in range(len(fitted)) if index != knob]
    cases = [[]]
    cases += [[(fitted[index], sigmas[index])] for index in others]
    cases += [[(fitted[index], -sigmas[index])] for index in others]

    def run(name, knob_volts):
        alters = []
        for sample, volts in enumerate(knob_volts):
            alters.append(fitted[knob].alter(sample, "delvto", volts))
            alters += [device.alter(sample, "delvto", step) for device, step in cases[sample % len(cases)]]
        return simulate(folder, name, header, len(knob_volts), wires, vdd, alters)

    search = failure.Bisection(len(cases), -KNOB_RANGE, KNOB_RANGE)
    low, high = search.ends()
    fails, gap = run("flip_ends", np.concatenate([low, high]))
    search.check_ends(fails[:len(cases)], fails[len(cases):])
    for step in range(KNOB_STEPS):
        fails, _ = run(f"flip_{step + 1:02d}", search.probes())
        search.update(fails)
    flips = search.flips()

    flip_up = np.zeros(len(fitted))
    flip_down = np.zeros(len(fitted))
    flip_up[others] = flips[1:1 + len(others)]
    flip_down[others] = flips[1 + len(others):]
    margin, lost = failure.linear_margin(flips[0], flip_up, flip_down, sigmas, sigmas, knob)
    return margin, lost, gap


# ----------------------------------------------------------------------------
#  Sampled reads
# ----------------------------------------------------------------------------

def sampled_failures(folder, header_text, wires, vdd):
    """Failed reads of SAMPLES mismatch samples, BATCH a run, one fixed seed a run.

    Every instance of a kit device draws its own mismatch when the deck is
    parsed, so the samples of one run are independent.
    """
    failures = 0
    for seed in SEEDS:
        header = folder / f"header_seed{seed}.spice"
        header.write_text(failure.mismatch_header(header_text, seed))
        fails, _ = simulate(folder, f"sample_seed{seed}", header, BATCH, wires, vdd)
        failures += int(fails.sum())
    return failures


# ----------------------------------------------------------------------------
#  Importance-sampled reads
# ----------------------------------------------------------------------------

def mismatch_sigmas(devices, coefficients):
    """Kit sigmas of threshold, current factor, width and length, one row a device."""
    rows = []
    for device in devices:
        prefix = f"{device.kind}_"
        rows.append([
            model.pelgrom_sigma(coefficients[f"{prefix}delvto_mm"], device.width, device.length),
            model.pelgrom_sigma(coefficients[f"{prefix}factuo_mm"], device.width, device.length),
            coefficients[f"{prefix}dw_mm"],
            coefficients[f"{prefix}dl_mm"]])
    return np.array(rows)


def importance_failures(folder, header, wires, vdd, devices, sigmas, shift):
    """Failure flags and likelihood ratios of IMPORTANCE_SAMPLES shifted samples.

    Each sample runs the nominal-corner column with every kit device's
    threshold, current factor, width and length set by alter, as the kit's
    mismatch section would draw them, except that the thresholds are drawn
    around `shift` (in sigmas, one entry a device).
    """
    fails, weights = [], []
    for seed in IMPORTANCE_SEEDS:
        thresholds = failure.shifted_draw(shift, BATCH, seed)
        others = np.random.default_rng(seed + 1000).standard_normal((BATCH, len(devices), 3))
        alters = []
        for sample in range(BATCH):
            for index, device in enumerate(devices):
                threshold, factor, width, length = sigmas[index]
                alters += [
                    device.alter(sample, "delvto", threshold * thresholds[sample, index]),
                    device.alter(sample, "factuo", 1 + factor * others[sample, index, 0]),
                    device.alter(sample, "w", device.width + width * others[sample, index, 1]),
                    device.alter(sample, "l", device.length + length * others[sample, index, 2])]
        flags, _ = simulate(folder, f"importance_seed{seed}", header, BATCH, wires, vdd, alters)
        fails += list(flags)
        weights += list(failure.likelihood_ratio(thresholds, shift))
    return np.array(fails), np.array(weights)


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def run():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    vdd = float(environment("SIGNOFF_VDD"))
    kit = Path(environment("PDK_ROOT"))

    # The column is simulated from its schematic leaf cells. The extracted
    # netlist gives only the wire capacitance of its bitlines and SA inputs.
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    totals = failure.wire_capacitance(netlist, WIRES.values())
    wires = {name: totals[net] for name, net in WIRES.items()}

    coefficients = mismatch_coefficients(kit / KIT_MODELS)
    texts = [(ROOT / name).read_text() for name in COLUMN_FILES] + [(kit / KIT_CELLS).read_text()]
    devices = failure.kit_transistors(texts, "failure_column")
    sigmas = mismatch_sigmas(devices, coefficients)
    paths = [device.path for device in devices]
    missing = [path for path in FITTED if path not in paths]
    if missing:
        raise FailureError(f"the column has no {', '.join(missing)}")
    model_rows = [paths.index(path) for path in FITTED]

    margin, lost, gap = linear_model(folder, header, wires, [devices[row] for row in model_rows],
                                     sigmas[model_rows, 0], vdd)
    shift = np.zeros(len(devices))
    shift[model_rows] = failure.design_point(lost, margin)
    print(f"{'device':<14} {'sigma mV':>9} {'lost mV':>9} {'shift':>7}")
    for row, share in zip(model_rows, lost):
        print(f"{paths[row]:<14} {sigmas[row, 0] * 1e3:9.2f} {share * 1e3:9.3f} {shift[row]:7.3f}")

    fails, weights = importance_failures(folder, header, wires, vdd, devices, sigmas, shift)
    pf_importance, se_importance = failure.importance_estimate(fails, weights)
    low, high = failure.interval(pf_importance, se_importance)

    failures = sampled_failures(folder, header.read_text(), wires, vdd)
    pf_sampled, se_sampled = failure.sampled_estimate(failures, SAMPLES)

    show("window_ps", gap * 1e12)
    show("margin_mv", margin * 1e3)
    show("sigma_mv", float(np.linalg.norm(lost)) * 1e3)
    show("devices", len(devices))
    show("samples", SAMPLES)
    show("failures", failures)
    show("pf_sampled", pf_sampled)
    show("pf_sampled_se", se_sampled)
    show("importance_samples", len(fails))
    show("importance_failures", int(fails.sum()))
    show("pf_importance", pf_importance)
    show("pf_importance_se", se_importance)
    show("pf_importance_low", low)
    show("pf_importance_high", high)
    failure.check_count(failures, SAMPLES)
    show("pf_ratio", failure.pf_ratio(pf_importance, pf_sampled))
    show("pf_ratio_low", low / pf_sampled)
    show("pf_ratio_high", high / pf_sampled)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_s", usage.ru_utime + usage.ru_stime)


def main():
    try:
        run()
    except (FailureError, BenchError, ModelError, OSError, ValueError) as error:
        print(f"failure_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
