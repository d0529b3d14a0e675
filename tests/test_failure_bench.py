# ============================================================================
#  test_failure_bench.py  failure_check bench against a stand-in simulator
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from grolen import failure, failure_bench, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Margin of the stand-in read in volts: MARGIN - knob + sum of GAINS x shift
MARGIN = 4e-3
GAINS = {"xcell15.xma1": 0.05, "xcell15.xmd1": 0.0, "xsense.xmin": -1.0,
         "xsense.xmn": -1.3, "xsense.xmnb": 1.3, "xsense.xmp": 0.25, "xsense.xmpb": -0.25}

STAND_IN = f"""#!{sys.executable}
import os, re, sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
samples = len(re.findall(r"^X\\d+ pre_src", deck, re.M))
gains = {GAINS!r}
margins = [{MARGIN!r}] * samples
for sample, path, volts in re.findall(r"^alter @n\\.x(\\d+)\\.(\\S+)\\.nsg13_lv_\\w+\\[delvto\\] = (\\S+)",
                                      deck, re.M):
    gain = -1.0 if path == "xsense.xminb" else gains.get(path, 0.0)
    margins[int(sample)] += gain * float(volts)

mode = os.environ["STAND_IN_MODE"]
if "alter" not in deck:
    failing = int(os.environ["STAND_IN_FAILS"])
    margins = [-1.0] * failing + [1.0] * (samples - failing)
if mode == "silent":
    sys.exit(0)
print("gap 6.5e-11")
for sample, margin in enumerate(margins):
    value = "1.2.0" if mode == "garbled" and sample == 3 else (1.19999 if margin < 0 else -1.19999)
    print(f"decision {{sample}} {{value}}")
"""


MISMATCH = """\
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""

# Stand-in buffers with the kit's cell names, one inverter pair each
BUFFERS = """\
.subckt sg13g2_buf_4 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 net1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
XN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP1 X net1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP0 net1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends
"""


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


@pytest.fixture
def bench(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    stand_in = binary / "ngspice"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)

    models = tmp_path / "kit" / failure_bench.KIT_MODELS
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(MISMATCH)
    cells = tmp_path / "kit" / failure_bench.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text(BUFFERS)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1 reltol=1e-4\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()

    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "failure_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("STAND_IN_MODE", "clean")
    monkeypatch.setenv("STAND_IN_FAILS", "6")
    return run_dir


def run_bench(capsys):
    code = failure_bench.main()
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def sigmas():
    texts = [(ROOT / name).read_text() for name in failure_bench.COLUMN_FILES] + [BUFFERS]
    sizes = {device.path: device for device in failure.kit_transistors(texts, "failure_column")}
    coefficients = {"nmos": 3.9e-3, "pmos": 2.2e-3}
    return np.array([model.pelgrom_sigma(coefficients[sizes[path].kind], sizes[path].width, sizes[path].length)
                     for path in failure.FITTED])


def test_bench_recovers_the_linear_margin(bench, capsys):
    code, found, error = run_bench(capsys)
    assert code == 0, error

    lost = np.array([1.0 if path == failure.KNOB else -GAINS[path] for path in failure.FITTED]) * sigmas()
    spread = float(np.linalg.norm(lost))
    assert found["margin_mv"] == pytest.approx(MARGIN * 1e3, abs=0.35)
    assert found["sigma_mv"] == pytest.approx(spread * 1e3, rel=0.01)

    # The stand-in margin is linear in the thresholds, so the 200 weighted
    # samples must find its Gaussian tail inside their own interval.
    expected = 0.5 * math.erfc(MARGIN / spread / math.sqrt(2))
    assert found["importance_samples"] == 200
    assert 20 < found["importance_failures"] < 180
    assert abs(found["pf_importance"] - expected) < 3 * found["pf_importance_se"]
    assert found["pf_importance"] == pytest.approx(expected, rel=0.2)
    assert found["pf_importance_low"] < expected < found["pf_importance_high"]
    assert found["pf_importance_high"] - found["pf_importance"] == pytest.approx(
        1.96 * found["pf_importance_se"], rel=1e-4)
    assert found["devices"] == 148

    # 6 of every 25 stand-in samples fail
    assert found["failures"] == 48
    assert found["pf_sampled"] == pytest.approx(0.24)
    assert found["pf_ratio"] == pytest.approx(found["pf_importance"] / 0.24, rel=1e-5)
    assert found["pf_ratio_low"] == pytest.approx(found["pf_importance_low"] / 0.24, rel=1e-4)
    assert found["pf_ratio_high"] == pytest.approx(found["pf_importance_high"] / 0.24, rel=1e-4)
    assert found["window_ps"] == pytest.approx(65.0)


def test_importance_decks_set_every_device(bench, capsys):
    code, _, error = run_bench(capsys)
    assert code == 0, error
    deck = (bench / "importance_seed101.sp").read_text()
    for parameter in ("delvto", "factuo", "w", "l"):
        assert len(re.findall(rf"^alter @n\.x\d+\.\S+\[{parameter}\] = ", deck, re.M)) == 25 * 148
    assert "alter @n.x24.xsae.xn1.nsg13_lv_nmos[w] = 2.96" in deck


def test_missing_kit_mismatch_parameter_fails(bench, capsys, monkeypatch, tmp_path):
    path = tmp_path / "kit" / failure_bench.KIT_MODELS / "sg13g2_moslv_mismatch.lib"
    path.write_text(MISMATCH.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""))
    code, found, error = run_bench(capsys)
    assert code == 1
    assert "pmos_dl_mm" in error
    assert not found


def test_zero_failures_are_printed_and_fail(bench, capsys, monkeypatch):
    monkeypatch.setenv("STAND_IN_FAILS", "0")
    code, found, error = run_bench(capsys)
    assert code == 1
    assert found["failures"] == 0
    assert "pf_ratio" not in found
    assert "no read of 200 failed" in error


def test_all_failures_are_printed_and_fail(bench, capsys, monkeypatch):
    monkeypatch.setenv("STAND_IN_FAILS", "25")
    code, found, error = run_bench(capsys)
    assert code == 1
    assert found["failures"] == 200
    assert "pf_ratio" not in found


@pytest.mark.parametrize("mode, message", [("garbled", "garbled"), ("silent", "0 decisions")])
def test_bad_simulator_output_fails(bench, capsys, monkeypatch, mode, message):
    monkeypatch.setenv("STAND_IN_MODE", mode)
    code, found, error = run_bench(capsys)
    assert code == 1
    assert message in error
    assert "pf_ratio" not in found


def test_missing_netlist_fails(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    code, found, error = run_bench(capsys)
    assert code == 1
    assert not found


def test_missing_simulator_fails(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    code, found, error = run_bench(capsys)
    assert code == 1
    assert "pf_ratio" not in found
