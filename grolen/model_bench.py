# ============================================================================
#  model_bench.py  Command bench of the read-margin model
# ============================================================================
"""`python3 -m grolen.model_bench` runs the model's decks at the corner that
signoff sets, feeds their results to grolen.model and prints the figures as
'name = value' lines. Any failed simulation or unreadable result exits 1."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from grolen import model
from grolen.measure import MeasureError, read_wrdata
from grolen.netlist import MARGIN_PULLS, MARGIN_ROWS, REPLICA_PULLS

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NOISE_DECK = ROOT / "benches" / "sense_noise.sp"
ROWS = 16
REPLICA_CELLS = ROWS + MARGIN_PULLS - MARGIN_ROWS

# sense-amplifier copies
PROBE_INPUT = 2e-3
SHIFT = 2e-3
LATCH_LEVEL = 0.05
LINEARITY = 0.05

# bias levels of the capacitance runs, from above VDD down to this level, below
# every level that the model integrates through
LOWEST_LEVEL = 0.3
LEVEL_STEP = 0.05

READ_DEVICES = ("xma1", "xmd1")
SENSE_CELLS = (("xsense", "sense_amp.spice", "sense_amp"), ("xmux", "column_mux.spice", "column_mux"))

LOG_ERRORS = re.compile(r"^\s*error|fail|timestep too small|singular matrix|convergence|"
                        r"interrupted due to error", re.IGNORECASE)
STOPPED = re.compile(r"condition met: stop")
STEPPED = re.compile(r"stepping completed")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+(?:at|from)=.*)?\s*$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(RuntimeError):
    """A simulation that failed or printed something the bench can't read."""


# ----------------------------------------------------------------------------
#  Environment and kit
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {settings['SIGNOFF_VDD']!r}") from None
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).exists():
            raise BenchError(f"{name} names a missing path: {settings[name]}")
    return settings


def model_folder(header):
    """Folder of the kit's MOS model files, from the corner library that the header loads."""
    match = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header}: no cornerMOSlv.lib line")
    folder = Path(match.group(1)).parent
    if not folder.is_dir():
        raise BenchError(f"kit model folder {folder} is missing")
    return folder


def mismatch_coefficients(folder):
    """The kit's mismatch parameters of sg13g2_moslv_mismatch.lib, {name: value}.

    sg13g2_lv_nmos_delvto_mm and sg13g2_lv_pmos_delvto_mm are the Pelgrom
    coefficients of the threshold in V um (0.0039 and 0.0022 in this kit),
    the factuo_mm pair those of the relative current factor in um, and the
    dw_mm and dl_mm pairs absolute sigmas of width and length in m. The
    kit's agauss sigma is the coefficient over sqrt(m l w), sizes in um.
    """
    path = Path(folder) / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = dict(re.findall(r"^\.param\s+sg13g2_lv_(\w+_mm)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    wanted = [f"{kind}mos_{name}_mm" for kind in "np" for name in ("delvto", "factuo", "dw", "dl")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in wanted}


def write_spiceinit(folder, models):
    osdi = sorted((Path(models).parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models beside {models}")
    lines = ["set num_threads=1", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def devices(path, subckt):
    """{name: (kind, width, length, multiplier)} of the MOS devices of one subcircuit."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line[1:].split("$")[0]
        elif inside:
            lines.append(line.split("$")[0])
    found = {}
    for line in lines:
        words = line.split()
        model_name = next((word for word in words if word.lower().startswith("sg13_lv_")), None)
        if not words[0].lower().startswith("x") or model_name is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise BenchError(f"{path}: {words[0]} has no w or l")
        kind = "n" if model_name.lower().endswith("nmos") else "p"
        found[words[0].lower()] = (kind, spice_number(values["w"]), spice_number(values["l"]),
                                   spice_number(values.get("m", "1")))
    if not found:
        raise BenchError(f"{path}: no MOS devices in subcircuit {subckt}")
    return found


def instance(path, device, kind):
    return f"@n.{path}.{device}.nsg13_lv_{kind}mos"


def cell_states(netlist, directive, vdd):
    """Worst pattern of the column: row 15 holds 0 on BL, the other rows 1.

    Extracted nets are flat (xcell15_q), schematic ones hierarchical.
    """
    separator = "_" if re.search(r"\bxcell15_q\b", Path(netlist).read_text()) else "."
    lines = []
    for row in range(ROWS):
        low, high = ("q", "qb") if row == ROWS - 1 else ("qb", "q")
        lines.append(f"{directive} v(xcol.xcell{row}{separator}{low})=0 "
                     f"v(xcol.xcell{row}{separator}{high})={vdd:.6g}")
    return "\n".join(lines)


def wire_loads(netlist, nets):
    """{net: total extracted capacitance on it} from the C elements of the drawn column."""
    totals = {net: 0.0 for net in nets}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][:1] in ("C", "c"):
            continue
        for net in words[1:3]:
            if net in totals:
                totals[net] += spice_number(words[3])
    empty = [net for net, total in totals.items() if not total > 0]
    if empty:
        raise BenchError(f"{netlist}: no extracted capacitance on {', '.join(empty)}")
    return totals


def other_bits(netlist):
    """Deck values for the extracted wiring of the seven drawn columns a deck leaves out.

    Each bit's drawn column carries its own SAE, PRE_N and WL15 wiring, and
    a deck with one drawn column adds that of the other seven, from the
    current extraction.
    """
    loads = wire_loads(netlist, ("SAE", "PRE_N", "WL15"))
    return {"SAE_WIRE": f"{7 * loads['SAE']:.6g}", "SAE_WIRE_ALL": f"{8 * loads['SAE']:.6g}",
            "PRE_WIRE": f"{7 * loads['PRE_N']:.6g}", "WORDLINE_WIRE": f"{7 * loads['WL15']:.6g}"}


def fill(template, values):
    text = Path(template).read_text()
    for name, value in sorted(values.items(), key=lambda item: -len(item[0])):
        text = text.replace(f"${name}", str(value))
    left = re.findall(r"\$(?:SIGNOFF_\w+|ROOT|[A-Z][A-Z_]{3,})\b", text)
    if left:
        raise BenchError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    return text


# ----------------------------------------------------------------------------
#  Simulation
# ----------------------------------------------------------------------------

def simulate(folder, name, text):
    """Runs one deck in folder and returns its output; any error raises."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not start: {error}") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} ({name}.log)")
    bad = log_errors(output)
    if bad:
        raise BenchError(f"{name}: {bad[0]} ({name}.log)")
    return output


def log_errors(output):
    """Error lines of an ngspice log.

    Two warnings are let pass. A singular matrix in the first attempt at the
    operating point is followed by gmin or source stepping, and is harmless
    once a stepping has completed. A transient ended by 'stop when' reports
    too many iterations without convergence on the next line.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    bad = []
    for index, text in enumerate(lines):
        if not LOG_ERRORS.search(text):
            continue
        if "singular matrix" in text and any(STEPPED.search(later) for later in lines[index + 1:index + 4]):
            continue
        if "without convergence" in text and index and STOPPED.search(lines[index - 1]):
            continue
        bad.append(text)
    return bad


def printed(output, names, source):
    """{name: value} of 'name = value' lines; a missing or garbled one raises."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: nothing printed for {', '.join(missing)}")
    return found


def levels(vdd):
    count = int(round((vdd + 0.1 - LOWEST_LEVEL) / LEVEL_STEP))
    return [round(vdd + 0.1 - index * LEVEL_STEP, 4) for index in range(count + 1)]


# ----------------------------------------------------------------------------
#  Cell currents
# ----------------------------------------------------------------------------

def read_steps(coefficients):
    """[(device, parameter, nominal, sigma)] of the read cell's access and pull-down."""
    sizes = devices(ROOT / "cells" / "bitcell.spice", "bitcell")
    steps = []
    for device in READ_DEVICES:
        if device not in sizes:
            raise BenchError(f"cells/bitcell.spice has no {device}")
        kind, width, length, multiplier = sizes[device]
        threshold, factor, width_sigma, length_sigma = (
            coefficients[f"{kind}mos_{name}_mm"] for name in ("delvto", "factuo", "dw", "dl"))
        steps += [(device, "delvto", 0.0, model.pelgrom_sigma(threshold, width, length, multiplier)),
                  (device, "factuo", 1.0, model.pelgrom_sigma(factor, width, length, multiplier)),
                  (device, "w", width, width_sigma),
                  (device, "l", length, length_sigma)]
    return steps, sizes


def cell_currents(folder, settings, coefficients):
    steps, sizes = read_steps(coefficients)
    lines = []
    for device, parameter, nominal, sigma in steps:
        target = instance("xread", device, sizes[device][0]) + f"[{parameter}]"
        for name, value in (("up", nominal + sigma), ("down", nominal - sigma)):
            lines += [f"alter {target} = {value:.6g}", "dc vread $&top 0 -10m",
                      "let shifted = -i(vread)", f"wrdata read_{device}_{parameter}_{name}.txt shifted"]
        lines.append(f"alter {target} = {nominal:.6g}")
    text = fill(DECKS / "cell.sp", {"SIGNOFF_HEADER": settings["SIGNOFF_HEADER"], "ROOT": ROOT,
                                     "STEPS": "\n".join(lines)})
    simulate(folder, "cell", text)

    def table(name, column):
        waves = read_wrdata(Path(folder) / name, [column])
        return model.Table(waves["scale"], waves[column], name)

    currents = {name: table(f"{name}.txt", name) for name in ("read", "other", "same", "pull", "idle", "gate")}
    shifted = [(table(f"read_{device}_{parameter}_up.txt", "shifted"),
                table(f"read_{device}_{parameter}_down.txt", "shifted"))
               for device, parameter, _, _ in steps]
    return currents, shifted


# ----------------------------------------------------------------------------
#  Column loads
# ----------------------------------------------------------------------------

LOAD_LINE = re.compile(r"^level\s+(\S+)\s+(.*)$")


def column_loads(folder, settings):
    vdd = settings["vdd"]
    text = fill(DECKS / "capacitance.sp", {
        "SIGNOFF_HEADER": settings["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": settings["SIGNOFF_NETLIST"],
        "ROOT": ROOT, "CELL_STATES": cell_states(settings["SIGNOFF_NETLIST"], ".nodeset", vdd),
        "LEVELS": " ".join(f"{level:g}" for level in levels(vdd))})
    return parse_loads(simulate(folder, "capacitance", text), levels(vdd))


def parse_loads(output, expected):
    """Tables of the capacitance run: total, coupling, input, mutual, mux, other, and the replica's."""
    names = ("bitline", "coupling", "input", "mutual", "mux", "other", "replica", "margin")
    rows = {}
    for line in output.splitlines():
        match = LOAD_LINE.match(line.strip())
        if not match:
            continue
        words = match.group(2).split()
        if len(words) % 2:
            raise BenchError(f"capacitance: garbled line {line.strip()!r}")
        entry = rows.setdefault(round(spice_number(match.group(1)), 4), {})
        for name, value in zip(words[::2], words[1::2]):
            if name not in names:
                raise BenchError(f"capacitance: unknown quantity {name!r}")
            entry[name] = spice_number(value)
    missing = [level for level in expected if set(rows.get(round(level, 4), {})) != set(names)]
    if missing:
        raise BenchError(f"capacitance: incomplete at {', '.join(f'{level:g} V' for level in missing)}")
    volts = sorted(rows)
    tables = {name: model.Table(volts, [rows[level][name] for level in volts], name) for name in names}
    tables["total"] = tables.pop("bitline")
    for name in ("total", "input", "other", "replica", "margin"):
        if min(tables[name].values) <= 0:
            raise BenchError(f"capacitance: {name} load not positive")
    return tables


# ----------------------------------------------------------------------------
#  Sense gate and the column read
# ----------------------------------------------------------------------------

FIXED_FIGURES = ("trip_v", "normal_wordline_s", "normal_low_s", "normal_high_s", "normal_trip_s",
                 "normal_enable_s", "margin_wordline_s", "second_wordline_s", "second_low_s",
                 "second_high_s", "margin_trip_s", "margin_enable_s")
MARGIN_END = f"rwl2_{MARGIN_ROWS}"
EDGE_PROBES = ("v(xnormal.rwl_far)", f"v(xmargin.xcolumn.{MARGIN_END})")
READ_FIGURES = ("release_s", "replica_s", "wordline_s", "trip_s", "enable_s", "select_v",
                "bl_release_v", "blb_release_v", "rbl_release_v", "bl_v", "blb_v", "sbl_v", "sblb_v")


def sense_gate(folder, settings):
    text = fill(DECKS / "replica.sp", {"SIGNOFF_HEADER": settings["SIGNOFF_HEADER"], "ROOT": ROOT,
                                       "SAE_STOP": f"{0.9 * settings['vdd']:.6g}", "MARGIN_END": MARGIN_END,
                                       **other_bits(settings["SIGNOFF_NETLIST"])})
    timing = gate_timing(printed(simulate(folder, "replica", text), FIXED_FIGURES, "replica"), settings["vdd"])
    waves = read_wrdata(Path(folder) / "edges.txt", EDGE_PROBES)
    timing["edges"] = {name: edge(waves["scale"], waves[probe], settings["vdd"])
                       for name, probe in zip(("first", "second"), EDGE_PROBES)}
    timing["edges"]["second"] = (timing["edges"]["second"][0] + timing["second_delay"],
                                 timing["edges"]["second"][1])
    return timing


def edge(time, level, vdd, floor=0.02):
    """A wordline's rise as (times from its VDD/2 crossing, levels), from where it leaves floor * VDD."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    above = np.nonzero(level >= 0.5 * vdd)[0]
    if not above.size or above[0] == 0:
        raise MeasureError("the wordline never crosses VDD/2 from below")
    middle = above[0]
    crossing = time[middle - 1] + (0.5 * vdd - level[middle - 1]) * (time[middle] - time[middle - 1]) \
        / (level[middle] - level[middle - 1])
    low = np.nonzero(level[:middle] < floor * vdd)[0]
    if not low.size:
        raise MeasureError(f"the wordline starts above {floor:g} VDD")
    first = low[-1]
    return time[first:] - crossing, np.clip(level[first:], 0.0, None)


def gate_timing(figures, vdd):
    """Trip level, wordline edges, and the fixed delay and pull time of each mode, from the sense gate run.

    The edges are the 10 to 90% rise of the replica wordline at its far end
    and of the margin wordline at its last cell, and the margin wordline's
    delay after the replica wordline.
    """
    if not 0 < figures["trip_v"] < vdd:
        raise BenchError(f"replica: trip level {figures['trip_v']:.4g} V outside the supply")
    timing = {"trip": figures["trip_v"]}
    for name, prefix in (("rise", "normal"), ("second_rise", "second")):
        low, middle, high = (figures[f"{prefix}_{edge}_s"] for edge in ("low", "wordline", "high"))
        if not low < middle < high:
            raise BenchError(f"replica: the {prefix} wordline's 10, 50 and 90% crossings out of order")
        timing[name] = high - low
    timing["second_delay"] = figures["second_wordline_s"] - figures["margin_wordline_s"]
    for mode in ("normal", "margin"):
        wordline, trip, enable = (figures[f"{mode}_{name}_s"] for name in ("wordline", "trip", "enable"))
        if not wordline < trip < enable:
            raise BenchError(f"replica: {mode} wordline, trip and SAE out of order "
                             f"({wordline * 1e9:.4f}, {trip * 1e9:.4f}, {enable * 1e9:.4f} ns)")
        timing[f"{mode}_fixed"] = enable - trip
        timing[f"{mode}_pull"] = trip - wordline
    return timing


def column_read(folder, settings, trip):
    vdd = settings["vdd"]
    text = fill(DECKS / "read.sp", {
        "SIGNOFF_HEADER": settings["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": settings["SIGNOFF_NETLIST"],
        "ROOT": ROOT, "CELL_STATES": cell_states(settings["SIGNOFF_NETLIST"], ".ic", vdd),
        "SAE_STOP": f"{0.9 * vdd:.6g}", "TRIP_LEVEL": f"{trip:.6g}",
        **other_bits(settings["SIGNOFF_NETLIST"])})
    return read_moments(printed(simulate(folder, "read", text), READ_FIGURES, "read"), vdd)


def read_moments(figures, vdd):
    """Intervals and levels of the column read, checked for order."""
    order = ("release_s", "replica_s", "trip_s", "enable_s")
    times = [figures[name] for name in order]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("read: release, replica wordline, trip and SAE out of order")
    if not figures["release_s"] < figures["wordline_s"] < figures["enable_s"]:
        raise BenchError("read: the wordline does not rise between precharge release and SAE")
    if figures["select_v"] > 0.1 * vdd:
        raise BenchError(f"read: the read select rose to {figures['select_v']:.3f} V before SAE")
    return {"float": figures["wordline_s"] - figures["release_s"],
            "replica_float": figures["replica_s"] - figures["release_s"],
            "replica_lead": figures["wordline_s"] - figures["replica_s"],
            "window": figures["enable_s"] - figures["wordline_s"],
            "pull": figures["trip_s"] - figures["replica_s"],
            "fixed": figures["enable_s"] - figures["trip_s"],
            "start": (figures["bl_release_v"], figures["blb_release_v"]),
            "replica_start": figures["rbl_release_v"],
            "high_drop": figures["blb_release_v"] - figures["blb_v"],
            "bitline": figures["blb_v"] - figures["bl_v"], "sense": figures["sblb_v"] - figures["sbl_v"]}


# ----------------------------------------------------------------------------
#  Sense amplifier
# ----------------------------------------------------------------------------

def sense_devices():
    """[(path, device, kind, width, length, multiplier)] of the amplifier and its mux."""
    found = []
    for prefix, name, subckt in SENSE_CELLS:
        for device, (kind, width, length, multiplier) in devices(ROOT / "cells" / name, subckt).items():
            found.append((prefix, device, kind, width, length, multiplier))
    return found


def sense_sensitivities(folder, settings, bitline_cap):
    """{device path: offset per volt of delvto} and the devices' sizes."""
    shifted = sense_devices()
    copies, shifts = [], []
    for index, (prefix, device, kind, *_) in enumerate(shifted):
        copies.append(f"Xshift{index} common common strobe vdd vddx probe")
        shifts.append(f"alter {instance(f'xshift{index}.{prefix}', device, kind)}[delvto] = {SHIFT:g}")
    copy_names = ["xnominal", "xonce", "xtwice"] + [f"xshift{index}" for index in range(len(shifted))]
    probes = [f"v({name}.xsense.latch,{name}.xsense.latchb)" for name in copy_names]
    text = fill(DECKS / "sense.sp", {
        "SIGNOFF_HEADER": settings["SIGNOFF_HEADER"], "ROOT": ROOT,
        "BITLINE_CAP": f"{bitline_cap:.6g}", "PROBE_INPUT": f"{PROBE_INPUT:g}",
        "INSTANCES": "\n".join(copies), "SHIFTS": "\n".join(shifts),
        "WRITE": "wrdata latch.txt " + " ".join(probes)})
    simulate(folder, "sense", text)
    waves = read_wrdata(Path(folder) / "latch.txt", probes)
    named = dict(zip(copy_names, probes))
    sensitivities = latch_sensitivities(
        waves[named["xnominal"]], waves[named["xonce"]], waves[named["xtwice"]],
        {f"{prefix}.{device}": waves[named[f"xshift{index}"]]
         for index, (prefix, device, *_) in enumerate(shifted)})
    return sensitivities, {f"{prefix}.{device}": rest for prefix, device, *rest in shifted}


def latch_sensitivities(nominal, once, twice, shifted, probe=PROBE_INPUT, shift=SHIFT,
                        level=LATCH_LEVEL, linearity=LINEARITY):
    """Offset per volt of delvto of each shifted copy, from the latch differentials.

    Every copy starts from the same balanced state, so while the latch is
    still linear its differential is the same gain times its equivalent
    input. The copies are compared when the reference copy (input 'probe')
    reaches 'level', and the copy with twice the input must then show twice
    the differential.
    """
    nominal, once, twice = (np.asarray(wave, dtype=float) for wave in (nominal, once, twice))
    reference = once - nominal
    reached = np.nonzero(np.abs(reference) >= level)[0]
    if not reached.size:
        raise MeasureError(f"the reference copy never reached {level:g} V of latch differential")
    index = reached[0]
    if abs(nominal[index]) > 0.5 * level:
        raise MeasureError("the unshifted copy decided on its own: a systematic offset larger than the probe")
    ratio = (twice[index] - nominal[index]) / reference[index]
    if abs(ratio - 2) > 2 * linearity:
        raise MeasureError(f"latch not linear at the comparison: twice the input gave {ratio:.3f} times")
    gain = reference[index] / probe
    return {name: (np.asarray(wave, dtype=float)[index] - nominal[index]) / gain / shift
            for name, wave in shifted.items()}


def delvto_sigmas(sizes, coefficients):
    return {name: model.pelgrom_sigma(coefficients[f"{kind}mos_delvto_mm"], width, length, multiplier)
            for name, (kind, width, length, multiplier) in sizes.items()}


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

def sense_noise(folder, settings):
    """Input-referred noise in V rms, from the project's .noise bench at this corner."""
    lines = NOISE_DECK.read_text().splitlines()
    text = "\n".join([lines[0], f".include {settings['SIGNOFF_HEADER']}",
                      f".include {ROOT}/cells/sense_amp.spice", f".include {ROOT}/cells/output_latch.spice",
                      *lines[1:]]) + "\n"
    return printed(simulate(folder, "noise", text), ("noise_uv",), "noise")["noise_uv"] * 1e-6


# ----------------------------------------------------------------------------
#  Model
# ----------------------------------------------------------------------------

MODES = {"normal": "replica", "margin": "margin"}


def wordlines(currents, gate, vdd):
    """The replica and addressed wordline's edge, and the margin wordline's, from the sense gate run."""
    return {name: model.Wordline(currents["gate"], vdd, *gate["edges"][name]) for name in ("first", "second")}


def predicted_window(currents, loads, gate, column, edges, mode):
    """Pull time, fixed delay and wordline-to-SAE time that the replica gives in a mode."""
    groups = [(REPLICA_PULLS, edges["first"])]
    if mode == "margin":
        groups.append((MARGIN_PULLS, edges["second"]))
    pull = model.replica_pull(currents["pull"], currents["idle"], loads[MODES[mode]], column["replica_float"],
                              column["replica_start"], gate["trip"], groups, REPLICA_CELLS)
    fixed = gate[f"{mode}_fixed"]
    return {"pull": pull, "fixed": fixed, "window": model.wordline_to_enable(pull, fixed, column["replica_lead"])}


def differentials(currents, loads, read, column, edges, window):
    """Model differentials on the bitlines and at the sense inputs, and their terms."""
    blb = column["start"][1]
    other_load = model.constant(loads["other"](blb), loads["other"].volts[0], loads["other"].volts[-1], "other")
    sense_loads = dict(loads, other=other_load)
    arguments = (read, currents["same"], currents["other"], sense_loads, column["float"], window,
                 column["start"], model.OPPOSITE_CELLS, edges["first"])
    levels = model.bitline_levels(*arguments)
    return {"bitline": model.bitline_differential(levels), "sense": levels["blb"] - levels["sense"],
            "leak": levels["leak"], "coupling": levels["coupling"],
            "high_drop": levels["leak"] + levels["coupling"]}


def evaluate(currents, shifted, loads, gate, column, sensitivities, sigmas, noise, vdd):
    """Every figure of the bench, in SI units."""
    edges = wordlines(currents, gate, vdd)
    windows = {mode: predicted_window(currents, loads, gate, column, edges, mode) for mode in MODES}
    normal = windows["normal"]["window"]
    nominal = differentials(currents, loads, currents["read"], column, edges, normal)
    margin = differentials(currents, loads, currents["read"], column, edges, windows["margin"]["window"])
    spread = {"bitline": [], "sense": []}
    for up, down in shifted:
        high = differentials(currents, loads, up, column, edges, normal)
        low = differentials(currents, loads, down, column, edges, normal)
        for name in spread:
            spread[name].append((high[name], low[name]))
    bitline_spread = model.read_spread(spread["bitline"])
    sense_spread = model.read_spread(spread["sense"])
    offset = model.offset_sigma(sensitivities, sigmas)
    sigmas_of_margin = model.margin_sigmas(nominal["sense"], [offset, sense_spread, noise])
    failure = model.failure_log10(sigmas_of_margin)

    threshold = model.sense_threshold(offset, noise)
    weakest = {mode: model.weakest_fraction(
        lambda fraction, mode=mode: differentials(currents, loads, model.scaled(currents["read"], fraction),
                                                  column, edges, windows[mode]["window"])["sense"], threshold)
        for mode in MODES}
    return {"windows": windows, "nominal": nominal, "margin": margin,
            "bitline_spread": bitline_spread, "sense_spread": sense_spread,
            "offset": offset, "noise": noise, "margin_sigmas": sigmas_of_margin, "failure_log10": failure,
            "yield": model.yield_fraction(10 ** failure), "threshold": threshold, "weakest": weakest}


def percent_error(value, reference):
    return (value - reference) / reference * 100


def report(result, gate, column, loads, currents, vdd, seconds):
    nominal, windows = result["nominal"], result["windows"]
    normal = windows["normal"]
    error = percent_error(nominal["bitline"], column["bitline"])
    sense_error = percent_error(nominal["sense"], column["sense"])
    figures = [
        ("wl_sae_model_ps", normal["window"] * 1e12),
        ("wl_sae_sim_ps", column["window"] * 1e12),
        ("wl_sae_error_pct", percent_error(normal["window"], column["window"])),
        ("pull_model_ps", normal["pull"] * 1e12),
        ("pull_sim_ps", column["pull"] * 1e12),
        ("fixed_model_ps", normal["fixed"] * 1e12),
        ("fixed_sim_ps", column["fixed"] * 1e12),
        ("trip_v", gate["trip"]),
        ("wordline_rise_ps", gate["rise"] * 1e12),
        ("replica_lead_ps", column["replica_lead"] * 1e12),
        ("float_ps", column["float"] * 1e12),
        ("release_above_vdd_mv", (column["start"][1] - vdd) * 1e3),
        ("read_current_ua", currents["read"](vdd) * 1e6),
        ("bitline_cap_ff", loads["total"](vdd) * 1e15),
        ("sense_cap_ff", loads["input"](vdd) * 1e15),
        ("replica_cap_ff", loads["replica"](vdd) * 1e15),
        ("column_bitline_mv", column["bitline"] * 1e3),
        ("model_bitline_mv", nominal["bitline"] * 1e3),
        ("bitline_error_pct", abs(error)),
        ("bitline_bias_pct", error),
        ("column_sense_mv", column["sense"] * 1e3),
        ("model_sense_mv", nominal["sense"] * 1e3),
        ("sense_error_pct", abs(sense_error)),
        ("sense_bias_pct", sense_error),
        ("leak_mv", nominal["leak"] * 1e3),
        ("coupling_mv", nominal["coupling"] * 1e3),
        ("column_high_drop_mv", column["high_drop"] * 1e3),
        ("model_high_drop_mv", nominal["high_drop"] * 1e3),
        ("margin_wl_sae_model_ps", windows["margin"]["window"] * 1e12),
        ("margin_fixed_model_ps", windows["margin"]["fixed"] * 1e12),
        ("margin_model_bitline_mv", result["margin"]["bitline"] * 1e3),
        ("margin_model_pct", result["margin"]["bitline"] / nominal["bitline"] * 100),
        ("offset_sigma_mv", result["offset"] * 1e3),
        ("noise_mv", result["noise"] * 1e3),
        ("read_spread_mv", result["sense_spread"] * 1e3),
        ("read_spread_pct", 4.5 * result["bitline_spread"] / nominal["bitline"] * 100),
        ("margin_sigma", result["margin_sigmas"]),
        ("pf_log10", result["failure_log10"]),
        ("yield_pct", result["yield"] * 100),
        ("screen_threshold_mv", result["threshold"] * 1e3),
        ("normal_fail_fraction", result["weakest"]["normal"]),
        ("margin_screen_fraction", result["weakest"]["margin"]),
        ("cpu_s", seconds),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        models = model_folder(settings["SIGNOFF_HEADER"])
        coefficients = mismatch_coefficients(models)
        write_spiceinit(folder, models)

        currents, shifted = cell_currents(folder, settings, coefficients)
        loads = column_loads(folder, settings)
        gate = sense_gate(folder, settings)
        column = column_read(folder, settings, gate["trip"])
        bitline_cap = loads["total"](settings["vdd"]) - loads["input"](settings["vdd"])
        sensitivities, sizes = sense_sensitivities(folder, settings, bitline_cap)
        for name in sorted(sensitivities, key=lambda name: -abs(sensitivities[name])):
            print(f"offset per volt of delvto, {name}: {sensitivities[name]:+.4f}")
        noise = sense_noise(folder, settings)

        result = evaluate(currents, shifted, loads, gate, column, sensitivities,
                          delvto_sigmas(sizes, coefficients), noise, settings["vdd"])
        report(result, gate, column, loads, currents, settings["vdd"], cpu_seconds())
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
