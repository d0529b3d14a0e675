# ============================================================================
#  test_model_bench.py  Tests of the model bench's parsing and failures
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from grolen import model_bench
from grolen.measure import MeasureError
from grolen.model_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
#  Logs and printed figures
# ----------------------------------------------------------------------------

def test_read_log_gives_moments_and_differentials():
    figures = model_bench.printed(case("model_read.log"), model_bench.READ_FIGURES, "read")
    column = model_bench.read_moments(figures, 1.2)
    assert column["window"] == pytest.approx(1.046085e-9 - 8.053994e-10, rel=1e-6)
    assert column["float"] == pytest.approx(8.053994e-10 - 6.298129e-10, rel=1e-6)
    assert column["replica_float"] == pytest.approx(8.077547e-10 - 6.298129e-10, rel=1e-6)
    assert column["replica_lead"] == pytest.approx(8.053994e-10 - 8.077547e-10, rel=1e-6)
    assert column["pull"] == pytest.approx(8.847306e-10 - 8.077547e-10, rel=1e-6)
    assert column["fixed"] == pytest.approx(1.046085e-9 - 8.847306e-10, rel=1e-6)
    assert column["start"] == (pytest.approx(1.224336), pytest.approx(1.223358))
    assert column["replica_start"] == pytest.approx(1.214784)
    assert column["bitline"] == pytest.approx(1.242334 - 0.9232603)
    assert column["sense"] == pytest.approx(1.228542 - 0.9415896)
    assert column["high_drop"] == pytest.approx(1.223358 - 1.242334)


def test_figure_with_its_moment_is_read():
    figures = model_bench.printed(case("model_read.log"), ("select_v",), "read")
    assert figures["select_v"] == pytest.approx(-4.653884e-04)


def test_stopped_transient_is_no_error():
    assert model_bench.log_errors(case("model_read.log")) == []
    assert model_bench.log_errors(case("model_replica.log")) == []


def test_failed_measure_is_an_error_and_leaves_a_figure_missing():
    assert any("failed" in line for line in model_bench.log_errors(case("model_read_failed.log")))
    with pytest.raises(BenchError, match="trip_s"):
        model_bench.printed(case("model_read_failed.log"), model_bench.READ_FIGURES, "read")


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        model_bench.printed(case("model_read_garbled.log"), model_bench.READ_FIGURES, "read")


def test_singular_matrix_without_completed_stepping_is_an_error():
    errors = model_bench.log_errors(case("model_singular.log"))
    assert any("singular matrix" in line for line in errors)
    assert any("stepping failed" in line for line in errors)
    recovered = "Warning: singular matrix:  check node so\nNote: Starting dynamic gmin stepping\n" \
        "Note: Dynamic gmin stepping completed\n"
    assert model_bench.log_errors(recovered) == []


def test_unstopped_convergence_failure_is_an_error():
    assert model_bench.log_errors("doAnalyses: Too many iterations without convergence\n")
    assert model_bench.log_errors("Error: measure  close_s  when(WHEN) : out of interval\n")


@pytest.mark.parametrize("name, value, message", [
    ("trip_s", 1.1e-9, "out of order"), ("replica_s", 6.0e-10, "out of order"),
    ("wordline_s", 1.1e-9, "wordline"), ("select_v", 0.2, "read select")])
def test_read_out_of_order_or_select_closing_fails(name, value, message):
    figures = model_bench.printed(case("model_read.log"), model_bench.READ_FIGURES, "read")
    figures[name] = value
    with pytest.raises(BenchError, match=message):
        model_bench.read_moments(figures, 1.2)


def test_replica_log_gives_trip_fixed_delay_and_edges():
    figures = model_bench.printed(case("model_replica.log"), model_bench.FIXED_FIGURES, "replica")
    gate = model_bench.gate_timing(figures, 1.2)
    assert gate["trip"] == pytest.approx(0.721569)
    assert gate["normal_fixed"] == pytest.approx(7.870813e-10 - 6.242229e-10, rel=1e-6)
    assert gate["normal_pull"] == pytest.approx(6.242229e-10 - 5.477265e-10, rel=1e-6)
    assert gate["margin_fixed"] == pytest.approx(7.073056e-10 - 5.801212e-10, rel=1e-6)
    assert gate["rise"] == pytest.approx(5.900315e-10 - 5.191886e-10, rel=1e-6)
    assert gate["second_rise"] == pytest.approx(5.583061e-10 - 5.139033e-10, rel=1e-6)
    assert gate["second_delay"] == pytest.approx(5.332821e-10 - 5.477494e-10, rel=1e-6)


@pytest.mark.parametrize("name, value, message", [
    ("trip_v", 1.3, "outside the supply"), ("normal_enable_s", 6.0e-10, "out of order"),
    ("margin_trip_s", 5.0e-10, "out of order"), ("normal_high_s", 5.0e-10, "out of order")])
def test_replica_log_out_of_order_fails(name, value, message):
    figures = model_bench.printed(case("model_replica.log"), model_bench.FIXED_FIGURES, "replica")
    figures[name] = value
    with pytest.raises(BenchError, match=message):
        model_bench.gate_timing(figures, 1.2)


def test_wordline_edge_from_its_wave():
    # 0 V until 100 ps, then 12 mV/ps: VDD/2 at 150 ps
    time = np.arange(0, 300e-12, 5e-12)
    level = np.clip((time - 100e-12) * 12e9, 0.0, 1.2)
    times, levels = model_bench.edge(time, level, 1.2)
    assert np.interp(0.0, times, levels) == pytest.approx(0.6)
    assert times[0] == pytest.approx(-50e-12)
    with pytest.raises(MeasureError, match="never crosses"):
        model_bench.edge(time, 0.4 * level, 1.2)
    with pytest.raises(MeasureError, match="starts above"):
        model_bench.edge(time, level + 0.1, 1.2)


def test_wire_loads_from_the_extracted_netlist(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text(".subckt column SAE PRE_N WL15 VDD VSS\n"
                       "Cw1 SAE VSS 4.5e-15\nCw2 VDD SAE 3.5f\nCw3 PRE_N VSS 0.4f\n"
                       "Cw4 WL15 SAE 0.1f\nX1 SAE a VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    loads = model_bench.wire_loads(netlist, ("SAE", "PRE_N", "WL15"))
    assert loads["SAE"] == pytest.approx(8.1e-15)
    assert loads["PRE_N"] == pytest.approx(0.4e-15)
    assert loads["WL15"] == pytest.approx(0.1e-15)
    values = model_bench.other_bits(netlist)
    assert float(values["SAE_WIRE"]) == pytest.approx(7 * 8.1e-15)
    assert float(values["SAE_WIRE_ALL"]) == pytest.approx(8 * 8.1e-15)
    with pytest.raises(BenchError, match="no extracted capacitance on RSEL0_N"):
        model_bench.wire_loads(netlist, ("SAE", "RSEL0_N"))


def test_capacitance_log_gives_tables():
    tables = model_bench.parse_loads(case("model_capacitance.log"), [1.3, 1.25, 1.2])
    assert tables["total"](1.25) == pytest.approx(25.6803e-15)
    assert tables["input"](1.2) == pytest.approx(8.84209e-15)
    assert tables["mux"](1.3) == pytest.approx(0.583921e-3)
    assert tables["coupling"](1.225) == pytest.approx(0.5 * (1.84981e-15 + 1.84727e-15))
    assert tables["replica"](1.2) == pytest.approx(26.9362e-15)
    assert tables["margin"](1.3) == pytest.approx(27.2258e-15)


def test_incomplete_capacitance_log_fails():
    with pytest.raises(BenchError, match="1.25 V"):
        model_bench.parse_loads(case("model_capacitance_short.log"), [1.3, 1.25, 1.2])
    with pytest.raises(BenchError, match="incomplete"):
        model_bench.parse_loads(case("model_capacitance.log"), [1.3, 1.25, 1.2, 1.15])


# ----------------------------------------------------------------------------
#  Netlists, kit and templates
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("4.8u", 4.8e-6), ("0.13u", 0.13e-6), ("2k", 2e3),
                                         ("1meg", 1e6), ("5f", 5e-15), ("2.56506E-14", 2.56506e-14),
                                         ("-3m", -3e-3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_text():
    with pytest.raises(BenchError):
        model_bench.spice_number("wide")


def test_sense_amplifier_sizes_come_from_its_cell():
    sizes = model_bench.devices(ROOT / "cells" / "sense_amp.spice", "sense_amp")
    assert sizes["xmin"] == ("n", pytest.approx(4.8e-6), pytest.approx(0.13e-6), 1.0)
    assert sizes["xmp"][0] == "p"
    assert len(sizes) == 15


def test_bitcell_sizes_read_across_continuation_lines():
    sizes = model_bench.devices(ROOT / "cells" / "bitcell.spice", "bitcell")
    assert sizes["xma1"][1:3] == (pytest.approx(0.15e-6), pytest.approx(0.26e-6))
    assert set(sizes) == {"xma1", "xma2", "xmd1", "xmd2", "xmu1", "xmu2"}


def test_mismatch_coefficients(tmp_path):
    shutil.copy(CASES / "model_mismatch.lib", tmp_path / "sg13g2_moslv_mismatch.lib")
    found = model_bench.mismatch_coefficients(tmp_path)
    assert found["nmos_delvto_mm"] == pytest.approx(0.0039)
    assert found["pmos_delvto_mm"] == pytest.approx(0.0022)
    assert found["nmos_dw_mm"] == pytest.approx(4e-9)


def test_missing_mismatch_coefficient_fails(tmp_path):
    shutil.copy(CASES / "model_mismatch_short.lib", tmp_path / "sg13g2_moslv_mismatch.lib")
    with pytest.raises(BenchError, match="pmos_delvto_mm"):
        model_bench.mismatch_coefficients(tmp_path)
    with pytest.raises(BenchError, match="missing"):
        model_bench.mismatch_coefficients(tmp_path / "nowhere")


def test_cell_states_follow_the_net_names(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("X0 xcell15_qb xcell15_q VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("Xcell15 bl_0 blb_0 WL15 VDD VSS bitcell\n")
    flat = model_bench.cell_states(extracted, ".ic", 1.2).splitlines()
    assert flat[15] == ".ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)=1.2"
    assert flat[0] == ".ic v(xcol.xcell0_qb)=0 v(xcol.xcell0_q)=1.2"
    assert model_bench.cell_states(schematic, ".nodeset", 1.08).splitlines()[15] == \
        ".nodeset v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)=1.08"


def test_unfilled_template_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $SIGNOFF_HEADER\n$STEPS\n")
    assert model_bench.fill(template, {"SIGNOFF_HEADER": "h.spice", "STEPS": ""}) == "title\n.include h.spice\n\n"
    with pytest.raises(BenchError, match="STEPS"):
        model_bench.fill(template, {"SIGNOFF_HEADER": "h.spice"})


def test_levels_cover_the_swing():
    found = model_bench.levels(1.2)
    assert found[0] == pytest.approx(1.3) and found[-1] == pytest.approx(0.3)
    assert np.allclose(np.diff(found), -0.05)


# ----------------------------------------------------------------------------
#  Offset sensitivities from the latch copies
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 1e-9, 1001)
GROWTH = np.exp(TIME / 100e-12) - 1


def latch(equivalent_input, gain=20.0):
    """Latch differential of a copy whose equivalent input is given, linear throughout."""
    return gain * equivalent_input * GROWTH


def test_sensitivities_recovered_with_sign():
    nominal = latch(0.0)
    shifted = {"pair": latch(-2e-3), "latch": latch(0.7 * 2e-3), "load": latch(0.05 * 2e-3)}
    found = model_bench.latch_sensitivities(nominal, latch(2e-3), latch(4e-3), shifted)
    assert found["pair"] == pytest.approx(-1.0)
    assert found["latch"] == pytest.approx(0.7)
    assert found["load"] == pytest.approx(0.05)


def test_negative_reference_gives_the_same_sensitivities():
    shifted = {"pair": latch(-2e-3, gain=-20.0), "latch": latch(0.7 * 2e-3, gain=-20.0)}
    found = model_bench.latch_sensitivities(latch(0.0), latch(2e-3, gain=-20.0), latch(4e-3, gain=-20.0),
                                            shifted)
    assert found == {"pair": pytest.approx(-1.0), "latch": pytest.approx(0.7)}


def test_nonlinear_latch_fails():
    twice = 2.5 * latch(2e-3)
    with pytest.raises(MeasureError, match="not linear"):
        model_bench.latch_sensitivities(latch(0.0), latch(2e-3), twice, {})


def test_reference_that_never_decides_fails():
    with pytest.raises(MeasureError, match="never reached"):
        model_bench.latch_sensitivities(latch(0.0), latch(1e-9), latch(2e-9), {})


def test_nominal_copy_that_decides_alone_fails():
    with pytest.raises(MeasureError, match="systematic"):
        model_bench.latch_sensitivities(latch(3e-3), latch(5e-3), latch(7e-3), {})


# ----------------------------------------------------------------------------
#  The command
# ----------------------------------------------------------------------------

def figures_in(text):
    return [line for line in text.splitlines() if " = " in line]


def test_missing_environment_exits_nonzero_without_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert figures_in(captured.out) == []
    assert "not set" in captured.err


def signoff_folder(tmp_path, monkeypatch, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X0 xcell15_qb xcell15_q VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))


def test_header_without_the_kit_exits_nonzero(tmp_path, monkeypatch, capsys):
    signoff_folder(tmp_path, monkeypatch, "* tt\n.temp 27\n")
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert figures_in(captured.out) == []
    assert "cornerMOSlv.lib" in captured.err


def test_garbled_simulation_output_exits_nonzero(tmp_path, monkeypatch, capsys):
    models = tmp_path / "kit" / "models"
    models.mkdir(parents=True)
    (tmp_path / "kit" / "osdi").mkdir()
    (tmp_path / "kit" / "osdi" / "psp103.osdi").write_text("")
    shutil.copy(CASES / "model_mismatch.lib", models / "sg13g2_moslv_mismatch.lib")
    signoff_folder(tmp_path, monkeypatch, f".lib {models}/cornerMOSlv.lib mos_tt\n")

    def simulate(folder, name, text):
        return case("model_read_garbled.log")

    monkeypatch.setattr(model_bench, "simulate", simulate)
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert figures_in(captured.out) == []
    assert "model bench:" in captured.err
