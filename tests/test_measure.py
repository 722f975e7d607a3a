import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"

_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

VDD = 0.40
VDD_IO = 1.8
US = 1e-6
NS = 1e-9
NA = 1e-9
FIGURE_LINE = re.compile(r"[a-z0-9_]+ = -?[0-9.]+(?:e[-+][0-9]+)?")


# WAVEFORMS

def trapezoids(starts, high, rise, fall, width=200 * NS):
    """Corners of pulses from 0 to high, with linear ramps and a flat top of the given width."""
    corners = [(0.0, 0.0)]
    for start in starts:
        corners += [(start, 0.0), (start + rise, high), (start + rise + width, high), (start + rise + width + fall, 0.0)]
    return corners


def constant(value, stop):
    return [(0.0, value), (stop, value)]


def write_wave(path, stop, **columns):
    """Write piecewise-linear columns as ngspice wrdata on one nonuniform time grid that holds every corner."""
    random = np.random.default_rng(7)
    corners = [time for points in columns.values() for time, _ in points]
    grid = np.concatenate((random.uniform(0, stop, 300), np.geomspace(1e-12, stop, 100), corners, [0.0, stop]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    time = np.unique([float(f"{value:.8e}") for value in grid])

    table = [time] + [np.interp(time, *zip(*points)) for points in columns.values()]
    lines = [" " + " ".join(f"{name:<15}" for name in ["time", *columns])]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*table)]
    path.write_text("\n".join(lines) + "\n")
    return path


def output_pulses(starts, rise=2.5 * NS, fall=5 * NS, high=VDD_IO):
    return trapezoids(starts, high, rise, fall)


def figures(capsys, *argv):
    code = measure.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    assert code == 0, err
    found = {}
    for line in out.splitlines():
        assert FIGURE_LINE.fullmatch(line), line
        name, value = line.split(" = ")
        found[name] = float(value)
    for line in err.splitlines():
        assert line.startswith("measure: ")
    return found


def crossing(start, rise, high, level):
    return start + rise * level / high


# CROSSINGS AND EDGES

def test_hysteresis_counts_a_dip_once():
    time = np.arange(8.0)
    signal = np.array([0, 1, 0.45, 1, 0, 1, 0.35, 1])
    assert measure.crossings(time, signal, 0.5, 0.1) == pytest.approx([0.5, 4.5, 6 + 0.15 / 0.65])
    assert measure.crossings(time, -signal, -0.5, 0.1) == pytest.approx([1 + 0.5 / 0.55, 3.5, 5 + 0.5 / 0.65])
    assert measure.crossings(time, signal, 0.5) == pytest.approx([0.5, 2 + 0.05 / 0.55, 4.5, 6 + 0.15 / 0.65])


def test_edges_are_complete_and_not_swapped():
    rail = 1.8
    corners = [(0, 0.5 * rail), (30, rail), (100, rail), (105, 0), (200, 0), (202.5, rail), (300, rail), (340, 0.5 * rail)]
    time = np.unique(np.concatenate((np.linspace(0, 340, 97), [point for point, _ in corners])))
    signal = np.interp(time, *zip(*corners))
    assert measure.edges(time, signal, 0.1 * rail, 0.9 * rail) == pytest.approx([2.0])
    assert measure.edges(time, -signal, -0.9 * rail, -0.1 * rail) == pytest.approx([4.0])


def test_a_rise_that_falls_back_is_not_an_edge():
    rail = 1.8
    corners = [(0, 0), (10, 0), (12, 1.0), (14, 0), (20, 0), (25, rail), (40, rail)]
    time = np.unique(np.concatenate((np.linspace(0, 40, 33), [point for point, _ in corners])))
    signal = np.interp(time, *zip(*corners))
    assert measure.edges(time, signal, 0.1 * rail, 0.9 * rail) == pytest.approx([4.0])
    assert len(measure.edges(time, -signal, -0.9 * rail, -0.1 * rail)) == 0


# TONIC

def write_tonic(folder, starts, stop):
    vmem = [(0, 0.2), (8 * US, -0.05), (20 * US, 0.2), (50 * US, 0.025), (60 * US, 0.2), (stop - 1 * US, 0.01), (stop, 0.2)]
    return write_wave(folder / "tonic.dat", stop, vmem=vmem, spike=trapezoids(starts, VDD, 5 * NS, 5 * NS),
                      spike_out=output_pulses([start + 20 * NS for start in starts]))


def good_tonic(folder):
    return write_tonic(folder, [3 * US, 15 * US] + [(25 + 10 * k) * US for k in range(8)], 100 * US)


def test_tonic_rate_skips_settling(tmp_path, capsys):
    good_tonic(tmp_path)
    found = figures(capsys, "tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert found["rate_khz"] == pytest.approx(100.0, rel=1e-7)
    assert found["vmem_min_mv"] == pytest.approx(25.0, rel=1e-6)


def test_tonic_output_delay_against_spike_width(tmp_path, capsys):
    good_tonic(tmp_path)
    found = figures(capsys, "tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)

    # Spike at half rail 2.5 ns after its start and back down 205 ns later,
    # output at 0.9 V 21.25 ns after the start.
    assert found["spike_width_ns"] == pytest.approx(205.0, rel=1e-6)
    assert found["output_delay_ns"] == pytest.approx(18.75, rel=1e-6)
    assert found["delay_to_width"] == pytest.approx(18.75 / 205.0, rel=1e-6)


@pytest.mark.parametrize("late", [2, 8])
def test_tonic_takes_the_slowest_output_in_either_order(tmp_path, capsys, late):
    starts = [3 * US, 15 * US] + [(25 + 10 * k) * US for k in range(8)]
    delays = [20 * NS] * len(starts)
    delays[late] = 120 * NS
    write_wave(tmp_path / "tonic.dat", 100 * US, vmem=constant(0.1, 100 * US),
               spike=trapezoids(starts, VDD, 5 * NS, 5 * NS),
               spike_out=output_pulses([start + delay for start, delay in zip(starts, delays)]))
    found = figures(capsys, "tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert found["output_delay_ns"] == pytest.approx(118.75, rel=1e-6)
    assert found["delay_to_width"] == pytest.approx(118.75 / 205.0, rel=1e-6)


@pytest.mark.parametrize("narrow", [2, 8])
def test_tonic_takes_the_narrowest_spike_in_either_order(tmp_path, capsys, narrow):
    starts = [3 * US, 15 * US] + [(25 + 10 * k) * US for k in range(8)]
    spike = [(0.0, 0.0)]
    for index, start in enumerate(starts):
        spike += trapezoids([start], VDD, 5 * NS, 5 * NS, width=95 * NS if index == narrow else 200 * NS)[1:]
    write_wave(tmp_path / "tonic.dat", 100 * US, vmem=constant(0.1, 100 * US), spike=spike,
               spike_out=output_pulses([start + 20 * NS for start in starts]))

    # Half rail to half rail, the narrow spike is 100 ns wide
    found = figures(capsys, "tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert found["spike_width_ns"] == pytest.approx(100.0, rel=1e-6)
    assert found["output_delay_ns"] == pytest.approx(18.75, rel=1e-6)
    assert found["delay_to_width"] == pytest.approx(18.75 / 100.0, rel=1e-6)


@pytest.mark.parametrize("kept, rate", [(6, None), (7, 100.0)])
def test_tonic_needs_six_intervals_after_settling(tmp_path, capsys, kept, rate):
    write_tonic(tmp_path, [3 * US, 15 * US] + [(25 + 10 * k) * US for k in range(kept)], 100 * US)
    found = figures(capsys, "tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert found.get("rate_khz") == (pytest.approx(rate, rel=1e-7) if rate else None)
    assert found["vmem_min_mv"] == pytest.approx(25.0, rel=1e-6)


# SWEEP

def regular_spikes(period, count, first=5 * US):
    """Spike starts whose first interval is 1.5 periods, so that a rate taken from spike 1 comes out wrong."""
    return [first] + [first + (1.5 + k) * period for k in range(count - 1)]


def write_step(folder, step, spikes, pulses, stop, tail=2 * NA, rise=2.5 * NS, fall=5 * NS):
    return write_wave(folder / f"sweep_{step}.dat", stop,
                      spike=trapezoids(spikes, VDD, 5 * NS, 5 * NS),
                      spike_out=output_pulses(pulses, rise, fall),
                      itail=[(0.0, 0.5 * tail), (stop, 1.5 * tail)])


@pytest.mark.parametrize("ramps", [[(2.5, 1.0), (1.0, 1.0), (1.0, 5.0)], [(1.0, 5.0), (1.0, 1.0), (2.5, 1.0)]])
def test_sweep_rates_tails_and_slowest_edges(tmp_path, capsys, ramps):
    periods = [50 * US, 20 * US, 10 * US]
    for step, (period, (rise, fall)) in enumerate(zip(periods, ramps)):
        spikes = regular_spikes(period, 8)
        write_step(tmp_path, step, spikes, [start + 20 * NS for start in spikes], spikes[-1] + period / 2,
                   tail=(step + 1) * 2 * NA, rise=rise * NS, fall=fall * NS)
    found = figures(capsys, "sweep", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO, "--steps", 3)
    for step, rate in enumerate([20.0, 50.0, 100.0]):
        assert found[f"rate_{step}_khz"] == pytest.approx(rate, rel=1e-7)
        assert found[f"tail_{step}_na"] == pytest.approx((step + 1) * 2.0, rel=1e-6)
    assert found["rate_lowest_khz"] == pytest.approx(20.0, rel=1e-7)
    assert found["rate_highest_khz"] == pytest.approx(100.0, rel=1e-7)
    assert found["steps_not_rising"] == 0
    assert found["missed_spikes"] == 0
    assert found["extra_pulses"] == 0
    assert found["rise_ns"] == pytest.approx(2.0, rel=1e-5)
    assert found["fall_ns"] == pytest.approx(4.0, rel=1e-5)


def test_sweep_missed_and_extra_pulses(tmp_path, capsys):
    period = 10 * US
    spikes = regular_spikes(period, 8)

    # Step 0: a pulse before the first spike, and spike 5 with no pulse
    pulses = [1 * US] + [start + 20 * NS for index, start in enumerate(spikes) if index != 4]
    write_step(tmp_path, 0, spikes, pulses, spikes[-1] + period / 2)

    # Step 1: spike 4 with three pulses, and a last spike cut off at its top with no pulse
    pulses = sorted([start + 20 * NS for start in spikes] + [spikes[3] + 2 * US, spikes[3] + 4 * US])
    write_step(tmp_path, 1, spikes + [spikes[-1] + period], pulses, spikes[-1] + period + 100 * NS)

    found = figures(capsys, "sweep", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO, "--steps", 2)
    assert found["missed_spikes"] == 1
    assert found["extra_pulses"] == 2


@pytest.mark.parametrize("rates, not_rising", [
    ([20, None, 50, 40, 40], 4),
    ([None, 20, 50], 1),
    ([20, 50, None], 1),
])
def test_sweep_steps_not_rising(tmp_path, capsys, rates, not_rising):
    for step, rate in enumerate(rates):
        period = 1 / (rate * 1e3) if rate else 10 * US
        spikes = regular_spikes(period, 6 if rate else 5)
        write_step(tmp_path, step, spikes, [start + 20 * NS for start in spikes], spikes[-1] + period / 2)
    found = figures(capsys, "sweep", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO, "--steps", len(rates))
    assert found["steps_not_rising"] == not_rising
    for step, rate in enumerate(rates):
        if rate:
            assert found[f"rate_{step}_khz"] == pytest.approx(rate, rel=1e-7)
        else:
            assert f"rate_{step}_khz" not in found
        assert f"tail_{step}_na" in found
    assert ("rate_lowest_khz" in found) == (rates[0] is not None)
    assert ("rate_highest_khz" in found) == (rates[-1] is not None)


# JITTER, STARTUP, POWER, REST

def write_jitter(folder, starts):
    write_wave(folder / "jitter.dat", starts[-1] + 5 * US, spike_out=output_pulses(starts))


def test_jitter_of_alternating_intervals(tmp_path, capsys):
    starts = [1 * US, 4 * US, 20 * US]
    for index in range(21):
        starts.append(30 * US + sum(9 * US if k % 2 == 0 else 11 * US for k in range(index)))
    write_jitter(tmp_path, starts + [starts[-1] + 30 * US])

    # Intervals alternate 9 and 11 us: mean 10 us, sample deviation sqrt(20 / 19) us
    found = figures(capsys, "jitter", "--dir", tmp_path, "--vdd-io", VDD_IO)
    assert found["interval_jitter_pct"] == pytest.approx(10 * math.sqrt(20 / 19), rel=1e-6)

    # Three settling pulses and 19 intervals are too few
    write_jitter(tmp_path, starts[:-1])
    assert figures(capsys, "jitter", "--dir", tmp_path, "--vdd-io", VDD_IO) == {}


def startup_leak(crossings, low=1.0 * NA, high=1.4 * NA):
    """ileak rising from 0 to low at the fourth crossing from the end, then a triangle up to high and back over each
    interval after it, so that the last three intervals average (low + high) / 2."""
    corners = [(0.0, 0.0)]
    for start, stop in zip(crossings[-4:], crossings[-3:]):
        corners += [(start, low), ((start + stop) / 2, high)]
    return corners + [(crossings[-1], low)]


@pytest.mark.parametrize("first, ramp_pulses", [(8 * US, 1), (25 * US, 0)])
def test_startup_first_spike(tmp_path, capsys, first, ramp_pulses):
    vdd_io, rise = 1.62, 1 * US
    starts = [first]
    for interval in [14, 12, 10, 10, 10]:
        starts.append(starts[-1] + interval * US)
    found_at = [crossing(start, rise, vdd_io, 0.9) for start in starts]
    write_wave(tmp_path / "startup.dat", starts[-1] + 5 * US,
               spike_out=trapezoids(starts, vdd_io, rise, 5 * NS, width=1 * US), ileak=startup_leak(found_at))

    # spike_out is counted at 0.9 V, not at half of its rail. A pulse during
    # the ramp is a glitch, and the first spike is the next one.
    found = figures(capsys, "startup", "--dir", tmp_path, "--vdd-io", vdd_io, "--ramp-end", 10e-6)
    first_crossing = found_at[ramp_pulses]
    assert found["ramp_pulses"] == ramp_pulses
    assert found["first_spike_us"] == pytest.approx(first_crossing / US, rel=1e-7)
    assert found["first_spike_intervals"] == pytest.approx((first_crossing - 10 * US) / (10 * US), abs=1e-7)

    # The leak ramp over the microsecond before the first spike, against 1.2 nA
    before = 1.0 * (first_crossing - 0.5 * US) / found_at[-4]
    assert found["leak_at_first_spike"] == pytest.approx(before / 1.2, rel=1e-6)

    # Five pulses after the ramp are needed
    write_wave(tmp_path / "startup.dat", starts[-2] + 5 * US,
               spike_out=trapezoids(starts[:-1], vdd_io, rise, 5 * NS, width=1 * US), ileak=startup_leak(found_at))
    found = figures(capsys, "startup", "--dir", tmp_path, "--vdd-io", vdd_io, "--ramp-end", 10e-6)
    assert ("first_spike_intervals" in found) == (ramp_pulses == 0)
    assert ("leak_at_first_spike" in found) == (ramp_pulses == 0)


def test_startup_pulse_only_during_ramp(tmp_path, capsys):
    write_wave(tmp_path / "startup.dat", 100 * US, spike_out=output_pulses([5 * US]), ileak=constant(1.2 * NA, 100 * US))
    found = figures(capsys, "startup", "--dir", tmp_path, "--vdd-io", VDD_IO, "--ramp-end", 10e-6)
    assert found == {"ramp_pulses": 1}


STARTUP_GARBLED = {
    "missing": "no column ileak",
    "not a number": "could not convert string",
    "nan": "not finite at line 6",
    "reversed": "settled leak current is -1.2 nA, not positive",
}


@pytest.mark.parametrize("kind", STARTUP_GARBLED)
def test_cli_fails_on_a_bad_leak_column(tmp_path, kind):
    starts = [(15 + 10 * k) * US for k in range(8)]
    leak = -1.2 * NA if kind == "reversed" else 1.2 * NA
    columns = {"spike_out": output_pulses(starts), "ileak": constant(leak, 100 * US)}
    if kind == "missing":
        del columns["ileak"]
    path = write_wave(tmp_path / "startup.dat", 100 * US, **columns)
    lines = path.read_text().splitlines()
    if kind == "not a number":
        replace_line(path, 5, lines[5].replace("e-09", "e-0x", 1))
    elif kind == "nan":
        replace_line(path, 5, " ".join(lines[5].split()[:2] + ["nan"]))

    done = run_cli("startup", "--dir", tmp_path, "--vdd-io", VDD_IO, "--ramp-end", 10e-6)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("measure: startup: failed") and done.stderr.count("\n") == 1
    assert STARTUP_GARBLED[kind] in done.stderr


def test_power_over_whole_intervals(tmp_path, capsys):
    period = 10 * US
    starts = [(5 + 10 * k) * US for k in range(7)]
    stop = starts[-1] + 7 * US

    # Triangles of period 10 us from pulse 2 on, heavy draw before
    neuron = [(0, 5e-6), (starts[1] - 1 * US, 5e-6)]
    io = [(0, 5e-6), (starts[1] - 1 * US, 5e-6)]
    for start in starts[1:]:
        neuron += [(start, 10e-9), (start + period / 2, 30e-9)]
        io += [(start, 100e-9), (start + period / 2, 500e-9)]
    neuron.append((stop, 30e-9))
    io.append((stop, 500e-9))
    write_wave(tmp_path / "power.dat", stop, spike_out=output_pulses(starts), p_neuron=neuron, p_io=io)

    found = figures(capsys, "power", "--dir", tmp_path, "--vdd-io", VDD_IO)
    assert found["neuron_nw"] == pytest.approx(20.0, rel=1e-6)
    assert found["io_nw"] == pytest.approx(300.0, rel=1e-6)

    # Two settling pulses and three whole intervals are needed
    write_wave(tmp_path / "power.dat", starts[4] + 7 * US, spike_out=output_pulses(starts[:5]), p_neuron=neuron, p_io=io)
    assert figures(capsys, "power", "--dir", tmp_path, "--vdd-io", VDD_IO) == {}


@pytest.mark.parametrize("spikes, count", [([], 0), ([40 * US, 120 * US], 2)])
def test_rest_counts_spikes(tmp_path, capsys, spikes, count):
    # A bump to 0.19 V stays under vdd_n/2
    corners = sorted(trapezoids(spikes, VDD, 5 * NS, 5 * NS) + [(80 * US, 0.0), (81 * US, 0.19), (82 * US, 0.0)])
    write_wave(tmp_path / "rest.dat", 200 * US, spike=corners)
    assert figures(capsys, "rest", "--dir", tmp_path, "--vdd", VDD) == {"spikes": count}


# COMMAND LINE

# OVERLOAD AND SEQUENCING

OVERLOAD_STEPS = [(40 * NA, 4 * US), (80 * NA, 3 * US), (120 * NA, 2.5 * US), (200 * NA, 2 * US)]


def overload_spikes(length=40 * US):
    """Spike starts and the tail for four steps of the given length, a spike 1 us into each interval."""
    starts, tail = [], []
    for index, (current, period) in enumerate(OVERLOAD_STEPS):
        begin = index * length
        starts += list(np.arange(begin + 1 * US, begin + length - 0.5 * US, period))
        tail += [(begin, current), (begin + length - 50 * NS, current)]
    return starts, tail, 4 * length


def high_span(width, rise=2.5 * NS, fall=5 * NS):
    """Time above half of the rail for a trapezoid with a flat top of the given width."""
    return width + rise / 2 + fall / 2


@pytest.mark.parametrize("stuck_first", [True, False])
def test_overload_counts_and_longest_high_in_either_order(tmp_path, capsys, stuck_first):
    starts, tail, stop = overload_spikes()

    # Every spike up to 80 nA gets a pulse but the fourth at 80 nA. One output
    # stretch of 7 us and one of 3 us sit at 120 and 200 nA, in either order.
    at_80 = [start for start in starts if 40 * US <= start < 80 * US]
    normal = [start + 20 * NS for start in starts if start < 80 * US and start != at_80[3]]
    long_at, short_at = (81 * US, 121 * US) if stuck_first else (121 * US, 81 * US)
    out = sorted(trapezoids(normal, VDD_IO, 2.5 * NS, 5 * NS)[1:] + trapezoids([long_at], VDD_IO, 2.5 * NS, 5 * NS, 7 * US)[1:]
                 + trapezoids([short_at], VDD_IO, 2.5 * NS, 5 * NS, 3 * US)[1:])
    write_wave(tmp_path / "overload.dat", stop, spike=trapezoids(starts, VDD, 5 * NS, 5 * NS),
               spike_out=[(0.0, 0.0)] + out, itail=tail)

    found = figures(capsys, "overload", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    for current, period in OVERLOAD_STEPS:
        label = f"{current / NA:.0f}na"
        assert found[f"tail_{label}"] == pytest.approx(current / NA, rel=1e-6)
        assert found[f"spikes_{label}"] == len(np.arange(1 * US, 39.5 * US, period))
    assert found["pulses_40na"] == 10
    assert found["pulses_80na"] == 12
    assert found["pulses_120na"] + found["pulses_200na"] == 2
    assert found["missed_to_80na"] == 1
    assert found["longest_high_us"] == pytest.approx(high_span(7 * US) / US, rel=1e-6)


def test_overload_stretch_at_the_end_runs_to_the_end(tmp_path, capsys):
    starts, tail, stop = overload_spikes()
    pulses = [start + 20 * NS for start in starts if start < 80 * US]
    out = trapezoids(pulses, VDD_IO, 2.5 * NS, 5 * NS) + [(150 * US, 0.0), (150 * US + 2.5 * NS, VDD_IO), (stop, VDD_IO)]
    write_wave(tmp_path / "overload.dat", stop, spike=trapezoids(starts, VDD, 5 * NS, 5 * NS), spike_out=out, itail=tail)
    found = figures(capsys, "overload", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert found["missed_to_80na"] == 0
    assert found["longest_high_us"] == pytest.approx((stop - 150 * US - 1.25 * NS) / US, rel=1e-6)


OVERLOAD_GARBLED = {
    "missing": "no column itail",
    "reversed": "tail current is not positive",
    "no 200 nA step": "no part of the run at a tail near 200 nA",
}


@pytest.mark.parametrize("kind", OVERLOAD_GARBLED)
def test_cli_fails_on_a_bad_overload_tail(tmp_path, kind):
    starts, tail, stop = overload_spikes()
    if kind == "reversed":
        tail = [(time, -current) for time, current in tail]
    elif kind == "no 200 nA step":
        tail = [(time, min(current, 120 * NA)) for time, current in tail]
    columns = {"spike": trapezoids(starts, VDD, 5 * NS, 5 * NS), "spike_out": output_pulses(starts), "itail": tail}
    if kind == "missing":
        del columns["itail"]
    write_wave(tmp_path / "overload.dat", stop, **columns)
    done = run_cli("overload", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("measure: overload: failed") and done.stderr.count("\n") == 1
    assert OVERLOAD_GARBLED[kind] in done.stderr


def sequence_rail(stop):
    """The neuron rail up over 100 us, a dip to 0.1 V from 150 to 160 us, then steady."""
    return [(0.0, 0.0), (100 * US, VDD), (150 * US, VDD), (151 * US, 0.1), (160 * US, 0.1), (161 * US, VDD), (stop, VDD)]


def test_sequence_false_pulses_and_recovery(tmp_path, capsys):
    stop = 240 * US
    rail = sequence_rail(stop)

    # Spikes scaled to the rail of their moment: one at 60 us on 0.24 V, one in
    # the dip on 0.1 V, and regular ones from 110 us and from 170 us.
    spikes = [(60 * US, 0.24), (153 * US, 0.1)] + [(time * US, VDD) for time in [110, 120, 130, 140, 170, 180, 190, 200, 210, 220]]
    spike = [(0.0, 0.0)]
    for start, high in spikes:
        spike += [(start, 0.0), (start + 5 * NS, high), (start + 205 * NS, high), (start + 210 * NS, 0.0)]

    # Good pulses 20 ns after each spike but the one at 200 us (missed after the
    # dip); false ones at 20 us (vdd_n at 0.016 V, under the floor), at 80 us
    # (no spike) and 4 us after the spike at 130 us; one 2 us after the spike at
    # 140 us is not false.
    good = [start + 20 * NS for start, _ in spikes if start not in (130 * US, 140 * US, 200 * US)]
    false = [20 * US, 80 * US, 134 * US]
    pulses = sorted(good + false + [142 * US])
    write_wave(tmp_path / "sequence.dat", stop, spike=sorted(spike), vdd_n=rail, spike_out=output_pulses(pulses))
    found = figures(capsys, "sequence", "--dir", tmp_path, "--vdd-io", VDD_IO, "--dip-end", 161e-6)
    assert found["false_pulses"] == 3
    assert found["spikes_after_dip"] == 6
    assert found["missed_after_dip"] == 1
    assert found["longest_high_us"] == pytest.approx(high_span(200 * NS) / US, rel=1e-6)


def test_sequence_spike_scaled_to_a_low_rail(tmp_path, capsys):
    stop = 240 * US
    # A spike of 0.1 V in the dip is a spike, and the same 0.1 V on the full
    # rail is not, so the pulse after it at 200 us is false.
    spike = [(0.0, 0.0), (153 * US, 0.0), (153.005e-6, 0.1), (153.2e-6, 0.1), (153.205e-6, 0.0),
             (200 * US, 0.0), (200.005e-6, 0.1), (200.2e-6, 0.1), (200.205e-6, 0.0), (stop, 0.0)]
    write_wave(tmp_path / "sequence.dat", stop, spike=spike, vdd_n=sequence_rail(stop),
               spike_out=output_pulses([153.1e-6, 200.1e-6]))
    found = figures(capsys, "sequence", "--dir", tmp_path, "--vdd-io", VDD_IO, "--dip-end", 161e-6)
    assert found["false_pulses"] == 1
    assert found["spikes_after_dip"] == 0


def test_cli_fails_on_a_bad_sequence_run(tmp_path):
    stop = 240 * US
    write_wave(tmp_path / "sequence.dat", stop, spike=constant(0.0, stop), spike_out=output_pulses([50 * US]))
    done = run_cli("sequence", "--dir", tmp_path, "--vdd-io", VDD_IO, "--dip-end", 161e-6)
    assert done.returncode == 2 and "no column vdd_n" in done.stderr
    write_wave(tmp_path / "sequence.dat", stop, spike=constant(0.0, stop), spike_out=output_pulses([50 * US]),
               vdd_n=sequence_rail(stop))
    done = run_cli("sequence", "--dir", tmp_path, "--vdd-io", VDD_IO)
    assert done.returncode == 2 and "no --dip-end given" in done.stderr


def run_cli(*argv, env=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, argv)], cwd=ROOT, env=clean | (env or {}),
                          capture_output=True, text=True, timeout=60)


def test_cli_reads_settings_from_environment(tmp_path):
    good_tonic(tmp_path)
    done = run_cli("tonic", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.4", "SIGNOFF_VDD_IO": "1.8"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:3] == ["spike_width_ns = 205", "output_delay_ns = 18.75", "delay_to_width = 0.0914634146"]
    assert done.stdout.splitlines()[3:] == ["rate_khz = 100", "vmem_min_mv = 25"]


def replace_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


def garble(kind, folder):
    path = good_tonic(folder)
    lines = path.read_text().splitlines()
    if kind == "missing file":
        path.unlink()
    elif kind == "missing column":
        path.write_text(path.read_text().replace("vmem", "vgate"))
    elif kind == "empty file":
        path.write_text("")
    elif kind == "no data rows":
        path.write_text(lines[0] + "\n")
    elif kind == "not a number":
        replace_line(path, 5, lines[5].replace("e+00", "e+0x", 1))
    elif kind == "field count":
        replace_line(path, 5, lines[5].rsplit(maxsplit=1)[0])
    elif kind == "header count":
        replace_line(path, 0, lines[0] + " vextra")
    elif kind == "time repeated":
        replace_line(path, 6, lines[5])
    elif kind == "time falling":
        lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "nan":
        fields = lines[5].split()
        fields[1] = "nan"
        replace_line(path, 5, " ".join(fields))


GARBLED = {
    "missing file": "No such file",
    "missing column": "no column vmem",
    "empty file": "no column time",
    "no data rows": "fewer than 2 data rows",
    "not a number": "could not convert string",
    "field count": "number of columns",
    "header count": "4 columns under a header of 5",
    "time repeated": "time does not increase at line 7",
    "time falling": "time does not increase at line 7",
    "nan": "not finite at line 6",
}


@pytest.mark.parametrize("kind", GARBLED)
def test_cli_fails_on_garbled_input(tmp_path, kind):
    garble(kind, tmp_path)
    done = run_cli("tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("measure: tonic: failed") and done.stderr.count("\n") == 1
    assert GARBLED[kind] in done.stderr


def test_cli_fails_on_missing_settings_and_steps(tmp_path):
    good_tonic(tmp_path)
    for argv, message in [
        (["tonic", "--vdd", VDD, "--vdd-io", VDD_IO], "no --dir given"),
        (["tonic", "--dir", tmp_path, "--vdd-io", VDD_IO], "no --vdd given"),
        (["tonic", "--dir", tmp_path, "--vdd", VDD], "no --vdd-io given"),
        (["tonic", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", "abc"], "--vdd-io: invalid float value"),
        (["tonic", "--dir", tmp_path, "--vdd", "nan", "--vdd-io", VDD_IO], "--vdd is not a supply voltage"),
        (["startup", "--dir", tmp_path, "--vdd-io", VDD_IO], "no --ramp-end given"),
    ]:
        done = run_cli(*argv)
        assert done.returncode == 2 and message in done.stderr and done.stdout == ""

    spikes = regular_spikes(10 * US, 8)
    for step in (0, 2):
        write_step(tmp_path, step, spikes, spikes, spikes[-1] + 5 * US)
    done = run_cli("sweep", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO, "--steps", 3)
    assert done.returncode == 2 and "sweep_1.dat" in done.stderr and done.stdout == ""


def test_cli_fails_on_a_short_rest_run(tmp_path):
    write_wave(tmp_path / "rest.dat", 150 * US, spike=constant(0.0, 150 * US))
    done = run_cli("rest", "--dir", tmp_path, "--vdd", VDD)
    assert done.returncode == 2 and "short of 200 us" in done.stderr and done.stdout == ""
    write_wave(tmp_path / "rest.dat", 200 * US, spike=constant(0.0, 200 * US))
    assert run_cli("rest", "--dir", tmp_path, "--vdd", VDD).stdout == "spikes = 0\n"


# NGSPICE

DECK = """\
* measure test deck
vspike spike 0 pulse(0 0.4 1u 5n 5n 200n 10u)
vout spike_out 0 pulse(0 1.8 1.02u 2.5n 5n 200n 10u)
isource 0 tail dc 2n
rtail tail 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 75u
let itail = v(tail) / 1meg
wrdata sweep_0.dat spike spike_out itail
.endc
.end
"""


def test_ngspice_file(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    (tmp_path / "deck.sp").write_text(DECK)
    subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)

    # Spikes at 1, 11, ... 71 us: the rate runs from 11 to 71 us
    found = figures(capsys, "sweep", "--dir", tmp_path, "--vdd", VDD, "--vdd-io", VDD_IO, "--steps", 1)
    assert found["rate_0_khz"] == pytest.approx(100.0, rel=1e-6)
    assert found["tail_0_na"] == pytest.approx(2.0, rel=1e-4)
    assert found["missed_spikes"] == 0 and found["extra_pulses"] == 0
    assert found["rise_ns"] == pytest.approx(2.0, rel=1e-3)
    assert found["fall_ns"] == pytest.approx(4.0, rel=1e-3)


def test_read_wave_with_another_scale(tmp_path):
    # A DC sweep's file, as the synapse bench writes it: v-sweep is the scale
    path = tmp_path / "synapse.dat"
    path.write_text(" v-sweep difference i_out\n 0.0 -0.2 7e-9\n 0.2 0.0 1e-9\n 0.4 0.2 -6e-9\n")
    wave = measure.read_wave(path, ["difference", "i_out"], scale="v-sweep")
    assert list(wave["difference"]) == [-0.2, 0.0, 0.2]
    assert list(wave["i_out"]) == [7e-9, 1e-9, -6e-9]
    with pytest.raises(measure.MeasureError, match="no column time"):
        measure.read_wave(path, ["i_out"])
    path.write_text(" v-sweep i_out\n 0.4 7e-9\n 0.2 1e-9\n 0.0 -6e-9\n")
    with pytest.raises(measure.MeasureError, match="v-sweep does not increase at line 3"):
        measure.read_wave(path, ["i_out"], scale="v-sweep")
