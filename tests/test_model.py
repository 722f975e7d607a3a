import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402
import run  # noqa: E402
import simulate  # noqa: E402
import dataclasses  # noqa: E402

from morris_lecar import Branch, MembraneNoise, ModelError, Neuron  # noqa: E402

VDD = 0.4
CAPACITANCE = 100e-15
TAIL = 5e-9


def branch(on_current):
    """A branch that carries on_current with its gate at vdd and nothing with it at vss, at any vmem."""
    gates = np.array([0.0, VDD])
    levels = np.array([-1.0, 1.0])
    return Branch(gates, levels, np.array([[0.0, 0.0], [on_current, on_current]]))


def neuron(potassium=100e-9, tau_off=0.1e-9, release=0.0):
    return Neuron(vdd=VDD, v_high=0.3, v_low=0.15, delay_on=0.0, tau_on=0.1e-9, delay_off=0.0, tau_off=tau_off,
                  potassium=branch(potassium), sodium=branch(0.0), activation=lambda vmem: VDD,
                  capacitance=lambda vmem: CAPACITANCE, inputs=fit.curve(np.array([-1.0, 1.0]), np.array([TAIL, TAIL])),
                  coupling=lambda k_gate: 0.0, release_charge=release)


# KNOWN ANSWERS

def test_first_trip_with_the_potassium_branch_off_is_charge_over_current():
    trips = neuron(potassium=0.0).trips(1)
    assert trips[0] == pytest.approx(CAPACITANCE * 0.3 / TAIL, rel=0.01)


def test_potassium_branch_off_never_resets():
    with pytest.raises(ModelError, match="never crossed"):
        neuron(potassium=0.0).trips(2)


def test_interval_is_charge_up_and_reset_down():
    # Up from the lower trip at the tail, down to it at the potassium current less the tail
    swing = CAPACITANCE * (0.3 - 0.15)
    expected = swing / TAIL + swing / (100e-9 - TAIL)
    intervals = neuron().intervals(5)
    assert intervals[-1] == pytest.approx(expected, rel=0.01)


def test_release_charge_is_charged_back_by_the_tail_and_taken_by_potassium():
    plain = neuron().intervals(5)[-1]
    kicked = neuron(release=10e-15).intervals(5)[-1]
    assert kicked - plain == pytest.approx(10e-15 / TAIL + 10e-15 / (100e-9 - TAIL), rel=0.01)


def test_statistics_of_known_intervals():
    mean, spread = run.statistics([9.0, 1.0, 10.0, 12.0, 8.0])
    assert mean == pytest.approx(10.0)
    assert spread == pytest.approx(0.2)


def test_statistics_needs_steady_intervals():
    with pytest.raises(ModelError):
        run.statistics([1.0, 2.0, 3.0])


# NOISE

def white(density, step=50e-9, duration=1e-3, seed=1):
    return MembraneNoise(np.array([1e3, 1e8]), np.array([density, density]), step, duration, seed)


def test_white_noise_has_the_density_it_was_given():
    noise = white(1e-13)
    assert np.std(noise.samples) == pytest.approx(1e-13 / np.sqrt(2 * 50e-9), rel=0.03)


def test_noise_repeats_with_its_seed_and_not_with_another():
    assert np.array_equal(white(1e-13).samples, white(1e-13).samples)
    assert not np.array_equal(white(1e-13).samples, white(1e-13, seed=2).samples)


def test_noise_fails_past_its_record():
    with pytest.raises(ModelError):
        white(1e-13, duration=1e-6)(2e-6)


def test_noise_jitter_of_the_charging_ramp():
    # Charging C by dV at I through white noise S: sigma_T = sqrt(S T_charge / 2) / I
    density = 2e-13
    charging = CAPACITANCE * 0.15 / TAIL
    noisy = dataclasses.replace(neuron(), noise=white(density, duration=1e-3))
    intervals = noisy.intervals(81)[1:]
    expected = np.sqrt(density ** 2 * charging / 2) / TAIL
    assert np.std(intervals) == pytest.approx(expected, rel=0.25)


# WORST ERROR

@pytest.mark.parametrize("model, expected", [
    ({"50khz": 22.0, "100khz": 10.5}, 10.0),
    ({"50khz": 21.0, "100khz": 12.0}, 20.0),
])
def test_worst_error_whichever_tail_is_worst(model, expected):
    worst, _ = run.worst_error_pct(model, {"50khz": 20.0, "100khz": 10.0})
    assert worst == pytest.approx(expected)


def test_worst_error_counts_a_short_model_as_much_as_a_long_one():
    worst, _ = run.worst_error_pct({"50khz": 18.0, "100khz": 10.5}, {"50khz": 20.0, "100khz": 10.0})
    assert worst == pytest.approx(10.0)


def test_worst_error_needs_the_same_tails():
    with pytest.raises(ModelError):
        run.worst_error_pct({"50khz": 20.0}, {"100khz": 10.0})


# FITS

def chain_run(v_high=0.3, v_low=0.1, delay=50e-9, tau_on=100e-9, tau_off=200e-9):
    """Waveforms of the chain deck for a chain with known trips and a first-order potassium gate."""
    time = np.arange(0, 140e-6, 5e-9)
    vmem = np.interp(time, [0, 10e-6, 50e-6, 60e-6, 100e-6, 110e-6, 120e-6, 130e-6, 130.05e-6, 140e-6],
                     [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    na_gate = np.full_like(time, VDD)
    k_gate = np.zeros_like(time)
    state, switched = 0, 0.0
    for index in range(1, len(time)):
        if state == 0 and vmem[index] >= v_high:
            state, switched = 1, time[index] + delay
        elif state == 1 and vmem[index] <= v_low:
            state, switched = 0, time[index] + delay
        since = time[index] - switched
        if state == 1:
            na_gate[index] = 0.0 if since >= 0 else VDD
            k_gate[index] = VDD * (1 - np.exp(-since / tau_on)) if since >= 0 else k_gate[index - 1]
        else:
            na_gate[index] = VDD if since >= 0 else 0.0
            k_gate[index] = VDD * np.exp(-since / tau_off) if since >= 0 else k_gate[index - 1]
    return {"time": time, "vmem": vmem, "na_gate": na_gate, "k_gate": k_gate}


def test_chain_fit_finds_both_trips_in_order():
    v_high, v_low, *_ = fit.chain(chain_run(v_high=0.3, v_low=0.1), VDD)
    assert v_high == pytest.approx(0.3, abs=2e-3)
    assert v_low == pytest.approx(0.1, abs=2e-3)


def test_chain_fit_finds_the_delays_and_time_constants():
    v_high, _, delay_on, tau_on, delay_off, tau_off, _ = fit.chain(chain_run(), VDD)
    # The slow ramp's trip holds part of the delay, so trip and delay together
    # must give the switch on the second rise, 50 ns after vmem passes 0.3 V.
    slope = VDD / 10e-6
    assert v_high + slope * delay_on == pytest.approx(0.3 + slope * 50e-9, abs=0.2e-3)
    assert tau_on == pytest.approx(100e-9, rel=0.1)
    assert delay_off == pytest.approx(50e-9, abs=10e-9)
    assert tau_off == pytest.approx(200e-9, rel=0.1)


def test_chain_fit_fails_without_a_trip():
    run_data = chain_run()
    run_data["na_gate"][:] = VDD
    with pytest.raises(ModelError):
        fit.chain(run_data, VDD)


def test_membrane_leaves_out_tripped_levels():
    rows = np.array([[0.0, 100e-15, VDD], [0.1, 110e-15, VDD], [0.2, 120e-15, 0.9 * VDD], [0.3, 300e-15, 0.0]])
    capacitance = fit.membrane(rows, VDD)
    assert capacitance(0.15) == pytest.approx(115e-15)
    assert capacitance(0.3) == pytest.approx(120e-15)


def test_membrane_fails_with_too_few_resting_levels():
    rows = np.array([[0.0, 100e-15, VDD], [0.1, 110e-15, 0.0], [0.2, 120e-15, 0.0]])
    with pytest.raises(ModelError):
        fit.membrane(rows, VDD)


def test_branch_takes_the_off_row_away_and_keeps_the_sign():
    gates, levels = np.array([0.0, 0.2, 0.4]), np.array([0.0, 0.2, 0.4])
    table = {
        "vmem": np.tile(levels, 3),
        "k_gate": np.repeat(gates, 3),
        "current": -np.repeat([1e-12, 1e-9, 1e-6], 3),
    }
    potassium = fit.potassium(table)
    assert potassium.current(0.4, 0.2) == pytest.approx(1e-6 - 1e-12, rel=1e-6)
    assert potassium.current(0.0, 0.2) == pytest.approx(0.0, abs=1e-18)


# MISSING AND GARBLED OUTPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="no such file"):
        simulate.read_table(tmp_path / "chain.dat", ["vmem"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "chain.dat"
    path.write_text("time vmem\n0 0.1\n1e-9 0.x2\n")
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(path, ["vmem"])


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "chain.dat"
    path.write_text("time vmem\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(simulate.SimulationError, match="no column k_gate"):
        simulate.read_table(path, ["k_gate"])


def test_table_with_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "chain.dat"
    path.write_text("time vmem\n0 0.1\n1e-9 nan\n")
    with pytest.raises(simulate.SimulationError, match="not finite"):
        simulate.read_table(path, ["vmem"])


def test_echoes_must_match_their_count():
    log = "capacitance 0.1 1e-13 0.4\ncapacitance 0.2 1.1e-13 0.4\n"
    assert simulate.read_echoes(log, "capacitance", 2).shape == (2, 3)
    with pytest.raises(simulate.SimulationError):
        simulate.read_echoes(log, "capacitance", 3)


def test_garbled_echo_fails():
    with pytest.raises(simulate.SimulationError, match="unreadable"):
        simulate.read_echoes("interval_us 1O.5\n", "interval_us", 1)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("broken deck\nr1 a 0 1k\n.control\nrun\nnosuchcommand\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setattr(simulate, "DECKS", tmp_path)
    corner = simulate.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.4"})
    with pytest.raises(simulate.SimulationError, match="ngspice failed"):
        simulate.run_deck(corner, "broken.sp", "broken")


def test_missing_environment_fails():
    with pytest.raises(simulate.SimulationError, match="SIGNOFF_HEADER"):
        simulate.Corner({})


def test_bench_exits_non_zero_without_its_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.4")
    assert run.main() == 1
    assert "interval_error_pct" not in capsys.readouterr().out
