import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (-?[0-9.]+)")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


# HELPERS

def project_copy(folder, patch=None):
    """Copy the RTL and the logic benches into folder, with a planted bug applied if given."""
    work = folder / "work"
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, work / part)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=work, check=True)
    return work


def run_bench(work, bench, *arguments, **environment):
    settings = dict(os.environ, SIGNOFF_DIR=str(work / "out" / bench))
    settings.pop("AER_NETLIST", None)
    settings.update(environment)
    result = subprocess.run(["bash", "benches/logic/run.sh", bench, *arguments],
                            cwd=work, env=settings, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            figures[match[1]] = float(match[2])
    return result.returncode, figures


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    work = project_copy(tmp_path_factory.mktemp("clean"))
    return run_bench(work, "aer"), run_bench(work, "reset")


# CLEAN RTL

def test_clean_rtl_passes(clean):
    (code, figures), (reset_code, reset) = clean
    assert code == 0 and reset_code == 0
    assert figures["failures"] == 0
    assert figures["random_spikes"] == figures["random_events"] == 1000
    assert figures["burst_spikes"] == figures["burst_events"] == 64
    assert figures["overflow_lost_error"] == 0
    assert figures["overflow_raised"] == 1
    assert reset["unknown_outputs"] == 0
    assert reset["wrong_reset_values"] == 0
    assert reset["checked_samples"] > 500


def test_burst_takes_six_cycles(clean):
    # two flops to synchronise, one to offer the first address, three more for the rest
    (_, figures), _ = clean
    assert figures["burst_cycles"] == 6


def test_overflow_run_loses_spikes_and_saturates(clean):
    (_, figures), _ = clean
    assert figures["overflow_lost_read"] == figures["overflow_lost_expected"] > 4
    assert figures["overflow_saturated_read"] == figures["overflow_saturated_expected"] == 255
    # the last hold fires 70 spikes on each neuron and keeps the first of each
    kept_before = figures["overflow_spikes"] - 4 * 70 - figures["overflow_lost_expected"]
    assert figures["overflow_events"] == kept_before + 4


def test_widths_span_the_range(clean):
    (_, figures), _ = clean
    assert 50 <= figures["shortest_width_ns"] < 60
    assert 3000 < figures["longest_width_ns"] <= 3500


def test_seed_is_fixed_and_used(tmp_path):
    work = project_copy(tmp_path)
    _, first = run_bench(work, "aer", "1")
    _, again = run_bench(work, "aer", "1")
    _, other = run_bench(work, "aer", "2")
    assert first == again
    assert first != other
    assert other["failures"] == 0


# PLANTED BUGS

def test_doubled_loss_reads_twice_the_count(tmp_path):
    _, figures = run_bench(project_copy(tmp_path, "lost_doubled.patch"), "aer")
    assert figures["overflow_lost_expected"] > 0
    assert figures["overflow_lost_read"] == 2 * figures["overflow_lost_expected"]
    assert figures["overflow_lost_error"] >= figures["overflow_lost_expected"]
    assert figures["random_failures"] == 0


def test_reversed_spike_inputs_give_wrong_addresses(tmp_path):
    _, figures = run_bench(project_copy(tmp_path, "spike_inputs_reversed.patch"), "aer")
    assert figures["random_events"] == figures["random_spikes"]
    assert figures["random_wrong_address"] > 0
    assert figures["failures"] > 0


def test_toggle_on_falling_edge_is_late(tmp_path):
    _, figures = run_bench(project_copy(tmp_path, "toggle_on_fall.patch"), "aer")
    assert figures["random_late"] > 0
    assert figures["random_worst_latency"] > 8
    assert figures["burst_cycles"] > 8
    assert figures["failures"] > 0


def test_third_synchroniser_flop_adds_one_cycle(tmp_path):
    _, figures = run_bench(project_copy(tmp_path, "synchroniser_three_flops.patch"), "aer")
    assert figures["burst_cycles"] == 7
    assert figures["failures"] == 0


# The late neuron sits at either end of the spike vector, so the worst is
# taken over every neuron whichever one is slow.
@pytest.mark.parametrize("patch", ["neuron0_three_edges_late.patch", "neuron3_three_edges_late.patch"])
def test_worst_latency_follows_the_late_neuron_on_either_side(clean, tmp_path, patch):
    (_, figures), _ = clean
    _, late = run_bench(project_copy(tmp_path, patch), "aer")
    assert figures["random_worst_latency"] < late["random_worst_latency"] <= figures["random_worst_latency"] + 3


def test_lost_count_without_reset_is_unknown(tmp_path):
    work = project_copy(tmp_path, "lost_not_reset.patch")
    _, figures = run_bench(work, "aer")
    _, reset = run_bench(work, "reset")
    assert figures["random_unknown_cycles"] > 0
    assert reset["unknown_outputs"] > 0


def test_valid_without_reset_is_seen_in_reset(tmp_path):
    _, reset = run_bench(project_copy(tmp_path, "valid_not_reset.patch"), "reset")
    assert reset["wrong_reset_values"] > 0


# RUNS THAT MUST FAIL

def test_rtl_that_does_not_compile_fails(tmp_path):
    code, figures = run_bench(project_copy(tmp_path, "rtl_syntax_error.patch"), "aer")
    assert code != 0
    assert figures == {}


def test_bench_that_stops_early_fails(tmp_path):
    code, figures = run_bench(project_copy(tmp_path, "bench_stops_early.patch"), "aer")
    assert code != 0
    assert "failures" not in figures


def test_missing_netlist_fails(tmp_path):
    code, figures = run_bench(project_copy(tmp_path), "reset_netlist")
    assert code != 0
    assert figures == {}


def test_unknown_bench_fails(tmp_path):
    code, figures = run_bench(project_copy(tmp_path), "nobench")
    assert code != 0
    assert figures == {}


# GATE NETLIST

def test_reset_of_a_synthesised_netlist(tmp_path):
    work = project_copy(tmp_path)
    netlist = tmp_path / "azune_aer.synth.v"
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    script = (f"read_liberty -lib {liberty}; read_verilog -sv {work / 'rtl/azune_aer.sv'}; "
              f"synth -top azune_aer; dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
              f"opt_clean; write_verilog -noattr {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True)
    code, reset = run_bench(work, "reset_netlist", AER_NETLIST=str(netlist))
    assert code == 0
    assert reset["unknown_outputs"] == 0
    assert reset["checked_samples"] > 500
