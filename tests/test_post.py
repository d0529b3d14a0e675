# ============================================================================
#  test_post.py  Tests of the bench post scripts
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from grolen import post, stimulus
from grolen.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402

VDD = make_cases.VDD
BITS = 8


def figures(text):
    """{name: [values]} from the 'name = value' lines of a post script."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(value))
    return found


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def run_post(bench, capsys):
    code = post.main([bench])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def place(case, run_dir, name="function16.txt"):
    shutil.copy(CASES / case, run_dir / name)


# ----------------------------------------------------------------------------
#  Cases on file
# ----------------------------------------------------------------------------

def test_cases_match_their_generator():
    for name, text in make_cases.cases().items():
        assert (CASES / name).read_text() == text, f"{name}: rerun tests/cases/make_cases.py"


def test_clean_run(run_dir, capsys):
    place("function16_clean.txt", run_dir)
    code, found, _ = run_post("function16", capsys)
    assert code == 0
    assert found["bit_errors"] == [0]

    # -2 mA for half of every cycle from a 1.2 V supply
    assert found["power_uw"] == pytest.approx([1200], rel=1e-6)


@pytest.mark.parametrize("case", ["function16_wrong_bit.txt", "function16_mid_level.txt"])
def test_one_bad_bit_counts_once(run_dir, capsys, case):
    place(case, run_dir)
    code, found, _ = run_post("function16", capsys)
    assert code == 0
    assert found["bit_errors"] == [1]


def test_missing_clock_edge_fails(run_dir, capsys):
    place("function16_missing_edge.txt", run_dir)
    code, found, error = run_post("function16", capsys)
    assert code == 1
    assert "clock edges" in error
    assert "bit_errors" not in found


def truncated(text, fraction):
    """The first part of a file, cut inside a row as a killed run leaves it."""
    cut = int(len(text) * fraction)
    if text[cut - 1] == "\n":
        cut += 5
    return text[:cut]


@pytest.mark.parametrize("fraction", [0.5, 0.999])
def test_truncated_file_fails(run_dir, capsys, fraction):
    text = (CASES / "function16_clean.txt").read_text()
    (run_dir / "function16.txt").write_text(truncated(text, fraction))
    code, found, error = run_post("function16", capsys)
    assert code == 1
    assert error
    assert "power_uw" not in found


def test_run_cut_at_a_row_fails(run_dir, capsys):
    rows = (CASES / "function16_clean.txt").read_text().splitlines(keepends=True)
    (run_dir / "function16.txt").write_text("".join(rows[:len(rows) // 2]))
    code, _, error = run_post("function16", capsys)
    assert code == 1
    assert "clock edges" in error


def test_missing_file_and_supply_fail(run_dir, capsys, monkeypatch):
    code, _, error = run_post("function16", capsys)
    assert code == 1
    assert "no such waveform file" in error

    place("function16_clean.txt", run_dir)
    monkeypatch.delenv("SIGNOFF_VDD")
    code, _, error = run_post("function16", capsys)
    assert code == 1
    assert "SIGNOFF_VDD" in error


def test_unknown_bench_is_a_usage_error(capsys):
    assert post.main(["nobench"]) == 2
    assert post.main([]) == 2


@pytest.mark.parametrize("case", ["function16_missing_edge.txt", "truncated"])
def test_command_exits_non_zero(tmp_path, case):
    if case == "truncated":
        text = (CASES / "function16_clean.txt").read_text()
        (tmp_path / "function16.txt").write_text(truncated(text, 0.5))
    else:
        shutil.copy(CASES / case, tmp_path / "function16.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, "-m", "grolen.post", "function16"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "power_uw" not in result.stdout


# ----------------------------------------------------------------------------
#  Function bench power window
# ----------------------------------------------------------------------------

def test_function_power_covers_the_alternate_cycles(run_dir, capsys):
    # -2 mA pulses in the alternate cycles and -6 mA elsewhere, so a window
    # that strays outside them reads high
    cycles = stimulus.function_program()
    currents = [-2e-3 if cycle.label == "alternate" else -6e-3 for cycle in cycles]
    (run_dir / "function.txt").write_text(make_cases.clocked_case(cycles, currents=currents))
    code, found, _ = run_post("function", capsys)
    assert code == 0
    assert found["bit_errors"] == [0]
    assert found["power_uw"] == pytest.approx([1200], rel=1e-6)


@pytest.mark.parametrize("read_ma, write_ma", [(-2e-3, -4e-3), (-4e-3, -2e-3)])
def test_read_and_write_energy_are_told_apart(run_dir, capsys, read_ma, write_ma):
    # pulses of PULSE seconds in each alternate cycle, of a different height
    # for reads and for writes, and 9 mA elsewhere, which no window may reach
    cycles = stimulus.function_program()
    currents = [(write_ma if cycle.write else read_ma) if cycle.label == "alternate" else -9e-3
                for cycle in cycles]
    (run_dir / "function.txt").write_text(make_cases.clocked_case(cycles, currents=currents))
    code, found, _ = run_post("function", capsys)
    assert code == 0
    pulse = make_cases.PULSE
    assert found["read_energy_pj"] == pytest.approx([-read_ma * VDD * pulse * 1e12], rel=1e-6)
    assert found["write_energy_pj"] == pytest.approx([-write_ma * VDD * pulse * 1e12], rel=1e-6)


# ----------------------------------------------------------------------------
#  Q levels and clock placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fraction, errors", [(0.0, 32), (0.29, 32), (0.31, 64), (0.5, 64),
                                              (0.69, 64), (0.71, 32), (1.0, 32)])
def test_q_levels_between_the_thresholds_are_errors(fraction, errors):
    # eight checked reads of four ones and four zeros each, every Q held still
    cycles = stimulus.short_program()
    time = np.array([0.0, stimulus.stop_time(cycles)])
    waves = {name: np.full(2, fraction * VDD) for name in post.Q_NAMES}
    assert post.q_errors(time, waves, cycles, VDD) == errors


def clock_wave(cycles, shift=0.0):
    points = stimulus.waveforms(cycles, stimulus.stop_time(cycles))["CLK"]
    time = np.array([moment for moment, _ in points]) + shift
    return np.concatenate([[-1e-9], time]), np.concatenate([[0.0], [level * VDD for _, level in points]])


def test_clock_in_place_passes():
    cycles = stimulus.short_program()
    post.check_clock(*clock_wave(cycles, 0.4e-9), cycles, VDD)


def test_late_clock_fails():
    cycles = stimulus.short_program()
    with pytest.raises(MeasureError):
        post.check_clock(*clock_wave(cycles, 0.6e-9), cycles, VDD)


def test_extra_clock_edge_fails():
    cycles = stimulus.short_program()
    with pytest.raises(MeasureError):
        post.check_clock(*clock_wave(cycles), cycles[:-1], VDD)


# ----------------------------------------------------------------------------
#  Power
# ----------------------------------------------------------------------------

def test_average_power_of_a_square_current():
    # 3 mA for a quarter of each 10 ns period, with 1 ps edges, sampled at
    # its corners and at uneven points between them
    corners = [(period * 10e-9 + offset, level) for period in range(4)
               for offset, level in ((0, 0), (1e-12, -3e-3), (2.5e-9, -3e-3), (2.501e-9, 0))]
    corners.append((40e-9, 0.0))
    extra = 40e-9 * np.linspace(0, 1, 31) ** 2
    time = np.union1d([moment for moment, _ in corners], extra)
    current = np.interp(time, *zip(*corners))
    assert post.average_power(time, current, 0.0, 40e-9, VDD) == pytest.approx(0.9e-3, rel=1e-9)
    assert post.average_power(time, -current, 0.0, 40e-9, VDD) == pytest.approx(-0.9e-3, rel=1e-9)


def test_average_power_of_a_stalled_run_fails():
    # the run ends at 30 ns, before the 40 ns end of the window
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(MeasureError, match="power window"):
        post.average_power(time, np.full_like(time, -1e-3), 0.0, 40e-9, VDD)
    with pytest.raises(MeasureError, match="power window"):
        post.average_power(time + 5e-9, np.full_like(time, -1e-3), 0.0, 30e-9, VDD)


def test_average_power_needs_samples():
    time = np.linspace(0, 10e-9, 5)
    with pytest.raises(MeasureError):
        post.average_power(time, np.zeros_like(time), 0, 10e-9, VDD)


# ----------------------------------------------------------------------------
#  Write time bench
# ----------------------------------------------------------------------------

CONVERGED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 2059
flip_ns = 0.117
"""


def test_write_time_converged_log_passes(run_dir, capsys):
    (run_dir / "run.log").write_text(CONVERGED)
    code, _, err = run_post("write_time", capsys)
    assert code == 0
    assert not err


@pytest.mark.parametrize("text", [
    CONVERGED.replace("Dynamic gmin stepping completed",
                      "Warning: Dynamic gmin stepping failed\nNote: Transient op started"),
    "Note: Transient op finished successfully\nNo. of Data Rows : 2059\n",
    "flip_ns = 0.117\n",
])
def test_write_time_fallback_or_unfinished_run_fails(run_dir, capsys, text):
    (run_dir / "run.log").write_text(text)
    code, _, err = run_post("write_time", capsys)
    assert code == 1
    assert err


def test_write_time_missing_log_fails(run_dir, capsys):
    code, _, err = run_post("write_time", capsys)
    assert code == 1
    assert "run.log" in err


# ----------------------------------------------------------------------------
#  SNM bench
# ----------------------------------------------------------------------------

def test_snm_post_prints_millivolts(run_dir, capsys):
    # clipped lines of gain -2 between 0.4 and 0.8 V: lobes of 0.1 V
    sweep = np.linspace(0.0, VDD, 25)
    curve = np.clip(1.8 - 2 * sweep, 0.4, 0.8)
    rows = ["v-sweep v(out_a) v(out_b)"]
    rows += [f"{x:.12e} {y:.12e} {y:.12e}" for x, y in zip(sweep, curve)]
    (run_dir / "butterfly.txt").write_text("\n".join(rows) + "\n")
    code, found, _ = run_post("snm", capsys)
    assert code == 0
    assert found["read_snm_mv"] == pytest.approx([100], abs=1e-3)


def test_snm_post_missing_column_fails(run_dir, capsys):
    (run_dir / "butterfly.txt").write_text("v-sweep v(out_a)\n0 1.2\n1.2 0\n")
    code, found, _ = run_post("snm", capsys)
    assert code == 1
    assert not found


# ----------------------------------------------------------------------------
#  Write margin bench
# ----------------------------------------------------------------------------

def write_sweep_file(path, line, trip):
    """A falling sweep of one bitline whose cell flips below trip volts."""
    held, other = ("q", "qb") if line == "bl" else ("qb", "q")
    rows = [f"v-sweep v({line}) v(xcell.{held}) v(xcell.{other})"]
    for level in np.linspace(VDD, 0.0, 121):
        flipped = level < trip
        rows.append(f"{level:.12e} {level:.12e} {0.0 if flipped else VDD:.12e} {VDD if flipped else 0.0:.12e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("bl_trip, blb_trip", [(0.305, 0.505), (0.505, 0.305)])
def test_write_margin_takes_the_worse_side(run_dir, capsys, bl_trip, blb_trip):
    write_sweep_file(run_dir / "write_bl.txt", "bl", bl_trip)
    write_sweep_file(run_dir / "write_blb.txt", "blb", blb_trip)
    code, found, _ = run_post("write_margin", capsys)
    assert code == 0

    # 10 mV steps: the last unflipped level is 0.31 V, 25.8% of 1.2 V
    assert found["margin_pct"] == pytest.approx([0.31 / VDD * 100], rel=1e-5)
    assert found["bl_margin_pct"] == pytest.approx([(bl_trip + 0.005) / VDD * 100], rel=1e-5)
    assert found["blb_margin_pct"] == pytest.approx([(blb_trip + 0.005) / VDD * 100], rel=1e-5)


def test_write_margin_missing_side_fails(run_dir, capsys):
    write_sweep_file(run_dir / "write_bl.txt", "bl", 0.4)
    code, found, err = run_post("write_margin", capsys)
    assert code == 1
    assert "margin_pct" not in found
    assert "write_blb.txt" in err


def test_write_margin_garbled_file_fails(run_dir, capsys):
    write_sweep_file(run_dir / "write_bl.txt", "bl", 0.4)
    write_sweep_file(run_dir / "write_blb.txt", "blb", 0.4)
    text = (run_dir / "write_blb.txt").read_text().replace("0.000000000000e+00", "nan", 1)
    (run_dir / "write_blb.txt").write_text(text)
    code, found, _ = run_post("write_margin", capsys)
    assert code == 1
    assert "margin_pct" not in found


# ----------------------------------------------------------------------------
#  Read bench
# ----------------------------------------------------------------------------
# Row 15 holds AA (hex), so odd bits read 1 and their Q rises from the row 14
# word, and even bits read 0 and their Q falls. Each list below has one worst
# entry; the reversed order moves it to another bit.

READ_BITS = {
    "rise_ns": [1.70, 2.05, 1.80, 1.90],      # bits 1, 3, 5, 7
    "fall_ns": [1.60, 1.65, 1.95, 1.75],      # bits 0, 2, 4, 6
    "normal_mv": [240, 205, 230, 250, 260, 235, 225, 245],
    "margin_pct": [60, 58, 61, 66, 59, 55, 62, 60],
    "leak_mv": [12, 9, 17, 11, 10, 13, 8, 14],
    "sense_ps": [60, 70, 65, 90, 75, 62, 68, 71],
    "floor_v": [0.40, 0.35, 0.45, 0.31, 0.38, 0.42, 0.44, 0.39],
    "overshoot_mv": [5, 0, 12, 3, 0, 7, 2, 0],
    "restore_overshoot_mv": [0, 9, 1, 0, 21, 4, 0, 6],
}


def write_read(run_dir, values, mux_glitch=False, late_bit=None):
    odd, even = range(1, BITS, 2), range(0, BITS, 2)
    access = {**dict(zip(odd, values["rise_ns"])), **dict(zip(even, values["fall_ns"]))}
    access = {bit: delay * 1e-9 for bit, delay in access.items()}
    normal = {bit: value * 1e-3 for bit, value in enumerate(values["normal_mv"])}
    margin = {bit: normal[bit] * values["margin_pct"][bit] / 100 for bit in range(BITS)}
    sag = {bit: value * 1e-3 for bit, value in enumerate(values["leak_mv"])}
    sense = {bit: value * 1e-12 for bit, value in enumerate(values["sense_ps"])}
    if late_bit is not None:
        sense[late_bit] = make_cases.MUX_CLOSE + 0.1e-9
    floor = dict(enumerate(values["floor_v"]))
    overshoot = {bit: value * 1e-3 for bit, value in enumerate(values["overshoot_mv"])}
    restore = {bit: value * 1e-3 for bit, value in enumerate(values["restore_overshoot_mv"])}
    (run_dir / "read.txt").write_text(
        make_cases.read_case([normal, margin], access, floor, overshoot, mux_glitch=mux_glitch,
                             restore_overshoot=restore, sag=sag, sense=sense))
    # every cell holds row 15: no sag on the high line, the same differential
    (run_dir / "read_uniform.txt").write_text(make_cases.read_case([normal]))


def share(moments, sag, differential):
    """Differential at the trip over that at SAE, for the synthetic lines."""
    high = sag * (moments["done"] - moments["release"]) / (moments["enable"] - moments["release"])
    low = (sag + differential) * (moments["done"] - moments["wordline"]) / (moments["enable"] - moments["wordline"])
    return (low - high) / differential


@pytest.mark.parametrize("reverse", [False, True])
def test_read_picks_the_worst_bit(run_dir, capsys, reverse):
    values = {name: row[::-1] if reverse else row for name, row in READ_BITS.items()}
    write_read(run_dir, values)
    code, found, error = run_post("read", capsys)
    assert code == 0, error
    assert found["read_errors"] == [0]

    # largest delay of each Q edge, rise first
    assert found["access_ns"] == pytest.approx([2.05, 1.95], abs=1e-6)

    # smallest and largest differential and margin ratio, largest leak
    assert found["bitline_mv"] == pytest.approx([205, 260], abs=1e-6)
    assert found["margin_bitline_mv"] == pytest.approx([118.9], abs=1e-6)      # bit 1 or 6
    assert found["margin_pct"] == pytest.approx([55, 66], abs=1e-6)
    assert found["leak_mv"] == pytest.approx([17], abs=1e-6)

    # replica share, smallest and largest over the bits
    normal, margin = make_cases.READ_TIMING
    for moments, suffix, scale in ((normal, "", None), (margin, "_margin", "margin_pct")):
        shares = []
        for bit in range(BITS):
            differential = values["normal_mv"][bit] * 1e-3
            if scale:
                # the margin read has no sag, only the first read does
                shares.append(share(moments, 0.0, differential * values[scale][bit] / 100))
            else:
                shares.append(share(moments, values["leak_mv"][bit] * 1e-3, differential))
        assert found[f"replica_share{suffix}"] == pytest.approx([min(shares), max(shares)], abs=1e-6)

    # lowest and highest bitline level in the normal read
    assert found["low_bitline_v"] == pytest.approx([0.31], abs=1e-9)
    assert found["overshoot_mv"] == pytest.approx([12], abs=1e-6)
    assert found["restore_overshoot_mv"] == pytest.approx([21], abs=1e-6)


def test_read_timing_figures(run_dir, capsys):
    write_read(run_dir, READ_BITS)
    code, found, error = run_post("read", capsys)
    assert code == 0, error
    normal, margin = make_cases.READ_TIMING
    for moments, suffix in ((normal, ""), (margin, "_margin")):
        assert found[f"replica{suffix}_ps"] == pytest.approx(
            [(moments["done"] - moments["replica"]) * 1e12], abs=1e-3)
        assert found[f"fix{suffix}_ps"] == pytest.approx(
            [(moments["enable"] - moments["done"]) * 1e12], abs=1e-3)
        assert found[f"wordline_lead{suffix}_ps"] == pytest.approx(
            [(moments["wordline"] - moments["replica"]) * 1e12], abs=1e-3)

    # stage times up to Q of the slowest bit (bit 3, rising at 2.05 ns)
    stages = {"clk_wlen_ps": normal["wlen"], "decode_ps": normal["decode"] - normal["wlen"],
              "wordline_ps": normal["wordline"] - normal["decode"],
              "wl_to_sae_ps": normal["enable"] - normal["wordline"], "sense_ps": 90e-12,
              "output_ps": 2.05e-9 - normal["enable"] - 90e-12}
    for name, value in stages.items():
        assert found[name] == pytest.approx([value * 1e12], abs=1e-3), name
    assert sum(found[name][0] for name in stages) == pytest.approx(2050, abs=1e-3)
    assert found["release_to_wordline_ps"] == pytest.approx(
        [(normal["wordline"] - normal["release"]) * 1e12], abs=1e-3)

    assert found["wordline_close_ps"] == pytest.approx([make_cases.WORDLINE_CLOSE * 1e12], abs=1e-3)
    assert found["mux_close_ps"] == pytest.approx([make_cases.MUX_CLOSE * 1e12], abs=1e-3)
    # outputs pass a tenth of VDD 40 ps before their half point; bit 3 is last
    assert found["mux_after_separation_ps"] == pytest.approx(
        [(make_cases.MUX_CLOSE - 90e-12 + 0.4 * make_cases.Q_EDGE) * 1e12], abs=1e-3)


def test_read_mux_closing_before_sae_fails(run_dir, capsys):
    write_read(run_dir, READ_BITS, mux_glitch=True)
    code, _, error = run_post("read", capsys)
    assert code == 1
    assert "before SAE" in error


@pytest.mark.parametrize("bit", [0, 5])
def test_read_mux_closing_before_the_outputs_separate_fails(run_dir, capsys, bit):
    write_read(run_dir, READ_BITS, late_bit=bit)
    code, _, error = run_post("read", capsys)
    assert code == 1
    assert "separated" in error


def test_read_without_the_uniform_run_fails(run_dir, capsys):
    write_read(run_dir, READ_BITS)
    (run_dir / "read_uniform.txt").unlink()
    code, found, _ = run_post("read", capsys)
    assert code == 1
    assert "leak_mv" not in found


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_value_in_both_orders(values):
    assert post.worst_value(values, "min") == 1.0
    assert post.worst_value(values, "max") == 3.0
    assert post.worst_value(reversed(values), "max") == 3.0


def test_worst_value_rejects_nothing_and_unknown_picks():
    with pytest.raises(MeasureError):
        post.worst_value([], "min")
    with pytest.raises(MeasureError):
        post.worst_value([1.0], "mean")


# ----------------------------------------------------------------------------
#  Startup bench
# ----------------------------------------------------------------------------

STARTUP_FAULTS = {
    "ramp_clk_low": {"v(q0)": VDD},
    "ramp_clk_high": {"v(xmacro.wl3)": 0.5 * VDD},
    "start_set": {"v(xmacro.xarray.blbp0)": VDD - 0.2},
    "start_and_stop_set": {"v(q0)": VDD},
    "stop_set": {"v(q0)": 0.0},
    "both_clear": {"v(q0)": 0.5 * VDD, "v(xmacro.sae)": VDD},
}
STARTUP_COUNTS = {"ramp_clk_low": 1, "ramp_clk_high": 1, "start_set": 1,
                  "start_and_stop_set": 1, "stop_set": 1, "both_clear": 3}


def write_startup(run_dir, faults):
    for case, forced in post.STARTUP_CASES.items():
        text = make_cases.startup_case(forced, faults.get(case))
        (run_dir / f"startup_{case}.txt").write_text(text)


def test_startup_clean(run_dir, capsys):
    write_startup(run_dir, {})
    code, found, _ = run_post("startup", capsys)
    assert code == 0
    assert found["errors"] == [0]


def test_startup_counts_each_fault(run_dir, capsys):
    # Q0 stuck at 1 after a ramp (wrong at the second read), a wordline
    # half on, a bitline 0.2 V below the supply, Q0 stuck at 1 in a forced
    # case (wrong before the first access), Q0 stuck at 0 (wrong at the
    # read), and Q0 at mid level (wrong at both) with SAE stuck on
    write_startup(run_dir, STARTUP_FAULTS)
    code = post.main(["startup"])
    out = capsys.readouterr().out
    assert code == 0
    assert figures(out)["errors"] == [sum(STARTUP_COUNTS.values())]
    for case, count in STARTUP_COUNTS.items():
        assert f"startup case {case}: {count} errors" in out


def test_startup_bitline_follows_the_ramping_supply(run_dir, capsys):
    # 0.92 us after the ramp starts the supply is at 1.104 V, so a bitline
    # 0.05 V below that is precharged, and one 0.15 V below it is not
    check = 0.9 * post.RAMP + 20e-9
    level = VDD * check / post.RAMP
    write_startup(run_dir, {})
    for drop, errors in ((0.05, 0), (0.15, 1)):
        faults = {"v(xmacro.xarray.xcolumn0.bl_0)": level - drop}
        (run_dir / "startup_ramp_clk_low.txt").write_text(make_cases.startup_case(False, faults))
        code, found, _ = run_post("startup", capsys)
        assert code == 0
        assert found["errors"] == [errors]


def test_startup_ramp_q0_stuck_at_zero_is_wrong_at_the_first_read(run_dir, capsys):
    write_startup(run_dir, {})
    (run_dir / "startup_ramp_clk_high.txt").write_text(
        make_cases.startup_case(False, {"v(q0)": 0.0}))
    code = post.main(["startup"])
    out = capsys.readouterr().out
    assert code == 0
    assert figures(out)["errors"] == [1]
    assert "startup case ramp_clk_high: 1 errors" in out


def test_startup_forced_q0_that_never_moves_is_wrong(run_dir, capsys):
    # Q0 at 1 from the start passes the read but not the check before it
    write_startup(run_dir, {})
    (run_dir / "startup_stop_set.txt").write_text(
        make_cases.startup_case(True, {"v(q0)": VDD}))
    code = post.main(["startup"])
    out = capsys.readouterr().out
    assert code == 0
    assert figures(out)["errors"] == [1]
    assert "startup case stop_set: 1 errors" in out


def test_startup_ramp_stopped_before_the_second_read_fails(run_dir, capsys):
    write_startup(run_dir, {})
    path = run_dir / "startup_ramp_clk_low.txt"
    rows = path.read_text().splitlines()
    cut = post.RAMP + 5e-9 + 40e-9
    path.write_text("\n".join([rows[0]] + [row for row in rows[1:]
                                           if float(row.split()[0]) <= cut]) + "\n")
    code, found, _ = run_post("startup", capsys)
    assert code == 1
    assert "errors" not in found


def test_startup_without_q0_fails(run_dir, capsys):
    write_startup(run_dir, {})
    path = run_dir / "startup_start_set.txt"
    path.write_text(path.read_text().replace("v(q0)", "v(q1)", 1))
    code, found, _ = run_post("startup", capsys)
    assert code == 1
    assert "errors" not in found


def test_startup_missing_case_fails(run_dir, capsys):
    write_startup(run_dir, {})
    (run_dir / "startup_stop_set.txt").unlink()
    code, found, _ = run_post("startup", capsys)
    assert code == 1
    assert "errors" not in found
