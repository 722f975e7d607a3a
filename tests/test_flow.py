import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

_spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


# LIBERTY
def test_liberty_names_from_the_flow_config():
    names = figures.liberty_names((ROOT / "flow" / "config.mk").read_text())
    assert names == {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def test_liberty_names_need_both_corners():
    config = "export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
    with pytest.raises(figures.ReportError):
        figures.liberty_names(config)


# ROUTED DRC
def test_clean_route():
    assert figures.drc_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_violations_are_counted_from_the_last_iteration():
    assert figures.drc_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_report_and_log_must_agree():
    with pytest.raises(figures.ReportError):
        figures.drc_violations(case("route_drc_clean.rpt"), case("route_two.log"))
    with pytest.raises(figures.ReportError):
        figures.drc_violations(case("route_drc_two.rpt"), case("route_clean.log"))


def test_unfinished_route_fails():
    with pytest.raises(figures.ReportError):
        figures.drc_violations(case("route_drc_clean.rpt"), case("route_unfinished.log"))


def test_log_without_a_count_fails():
    with pytest.raises(figures.ReportError):
        figures.drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# SLACK
def test_slacks_at_slow():
    assert figures.worst_slacks(case("sta_slow.log")) == pytest.approx((32.5609, 0.6357), abs=1e-6)


def test_negative_slack_keeps_its_sign():
    setup, hold = figures.worst_slacks("worst slack max -1.2500\nworst slack min -0.0310\n")
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(-0.031)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slacks("worst slack max 3.2\n")
    with pytest.raises(figures.ReportError):
        figures.worst_slacks("worst slack max INF\nworst slack min 0.2\n")
    with pytest.raises(figures.ReportError):
        figures.worst_slacks("worst slack max 3.2\nworst slack min nan\n")
    with pytest.raises(figures.ReportError):
        figures.worst_slacks("worst slack max 3.2\nworst slack max 1.0\nworst slack min 0.2\n")


# SPIKE CLOCK BUFFERS
def test_slew_violations_are_counted():
    assert figures.slew_violations(case("sta_slow.log")) == 4
    assert figures.slew_violations("max slew violations 0\n") == 0


def test_missing_or_garbled_slew_count_fails():
    with pytest.raises(figures.ReportError):
        figures.slew_violations(case("sta_tt.log"))
    with pytest.raises(figures.ReportError):
        figures.slew_violations("max slew violations four\n")


def test_four_buffers_kept():
    assert figures.spike_buffers(case("sta_tt.log")) == 4


def test_buffer_without_supply_or_on_the_wrong_input_is_not_counted():
    text = case("sta_tt.log")
    unpowered = text.replace("spike_out[1] VDD VSS", "spike_out[1] - VSS")
    assert figures.spike_buffers(unpowered) == 3
    swapped = text.replace("spike_out[2] VDD", "spike_out[3] VDD", 1)
    assert figures.spike_buffers(swapped) == 3
    resized = text.replace("spike_buffer sky130_fd_sc_hd__clkbuf_1 spike_out[0]",
                           "spike_buffer sky130_fd_sc_hd__clkbuf_2 spike_out[0]")
    assert figures.spike_buffers(resized) == 3


def test_garbled_buffer_line_fails():
    with pytest.raises(figures.ReportError):
        figures.spike_buffers("spike buffer g_neuron[0].spike_buffer sky130_fd_sc_hd__clkbuf_1\n")


# AREA AND POWER
def test_area_and_power_at_tt():
    text = case("sta_tt.log")
    assert figures.cell_area(text) == pytest.approx(1880.55)
    assert figures.total_power_uw(text) == pytest.approx(109.0607, rel=1e-6)


def test_missing_area_or_power_fails():
    text = case("sta_tt.log")
    with pytest.raises(figures.ReportError):
        figures.cell_area(case("sta_slow.log"))
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(case("sta_slow.log"))
    with pytest.raises(figures.ReportError):
        figures.total_power_uw(text.replace("1.090607e-04 100.0%", "nan(W) 100.0%"))


# WHOLE BENCH
def test_bench_without_a_routed_design_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "OUT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(figures.ReportError):
        figures.main()
