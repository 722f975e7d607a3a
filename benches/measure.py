#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

OUTPUT_LEVEL = 0.9  # volts on spike_out
HYSTERESIS = 0.1  # fraction of the rail


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wave(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, scale first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = lines[0].split() if lines else []
    missing = [name for name in [scale, *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {' '.join(missing)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than 2 data rows")

    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a value that is not finite at line {np.argwhere(~np.isfinite(data))[0][0] + 2}")
    backward = np.flatnonzero(np.diff(data[:, header.index(scale)]) <= 0)
    if len(backward):
        raise MeasureError(f"{path}: {scale} does not increase at line {backward[0] + 3}")
    return {name: data[:, header.index(name)] for name in [scale, *names]}


# CROSSINGS

def crossings(time, signal, level, band=0.0):
    """Times where signal rises through level, each counted only if signal has been below level - band
    since the crossing before (or, for the first, started below level)."""
    armed = np.where(signal < level - band, np.arange(len(signal)), -1)
    armed[0] = 0 if signal[0] < level else -1
    armed = np.maximum.accumulate(armed)

    after = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level)) + 1
    after = after[armed[after - 1] > np.append(-1, after[:-1])]
    before = after - 1
    fraction = (level - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def edges(time, signal, start, end):
    """Durations of the rises from below start to end, each from its last crossing of start."""
    ends = crossings(time, signal, end, end - start)
    starts = crossings(time, signal, start)
    last = np.searchsorted(starts, ends) - 1
    return ends[last >= 0] - starts[last[last >= 0]]


def spikes(wave, vdd):
    time, spike, band = wave["time"], wave["spike"], HYSTERESIS * vdd
    return crossings(time, spike, vdd / 2, band), crossings(time, -spike, -vdd / 2, band)


def pulses(wave, vdd_io):
    return crossings(wave["time"], wave["spike_out"], OUTPUT_LEVEL, HYSTERESIS * vdd_io)


def answers(rise, fall, pulse):
    """Width of each spike whose fall is in the data, and the delays of the pulses from its rise to the next."""
    for start, stop in zip(rise, np.append(rise[1:], np.inf)):
        later = fall[fall > start]
        if len(later):
            yield later[0] - start, pulse[(pulse >= start) & (pulse < stop)] - start


def unanswered(rise, found):
    """For each spike rise, whether no pulse comes between it and the next rise."""
    stops = np.append(rise[1:], np.inf)
    return np.array([not np.any((found >= start) & (found < stop)) for start, stop in zip(rise, stops)], dtype=bool)


def high_stretches(time, signal, level):
    """Start and end of each stretch of signal above level; one that runs off either end of the data ends there."""
    above = signal > level
    change = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[change]) / (signal[change + 1] - signal[change])
    times = time[change] + fraction * (time[change + 1] - time[change])
    if above[0]:
        times = np.append(time[0], times)
    if above[-1]:
        times = np.append(times, time[-1])
    return times.reshape(-1, 2)


def longest_high(time, signal, level):
    stretches = high_stretches(time, signal, level)
    return float(np.max(np.diff(stretches, axis=1))) if len(stretches) else 0.0


def window_mean(time, values, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    points = np.interp(grid, time, values)
    return np.sum((points[1:] + points[:-1]) * np.diff(grid)) / 2 / (stop - start)


# BENCHES

def tonic(wave, settings, skip=2, intervals=6):
    figures, found = {}, pulses(wave, settings.vdd_io)

    # Each spike's shifter delay against its own width, the worst spike counting
    rise, fall = spikes(wave, settings.vdd)
    answered = [(width, delays[0]) for width, delays in answers(rise[skip:], fall, found) if len(delays)]
    if len(answered) >= intervals:
        widths, delays = np.array(answered).T
        figures["spike_width_ns"] = widths.min() * 1e9
        figures["output_delay_ns"] = delays.max() * 1e9
        figures["delay_to_width"] = (delays / widths).max()

    kept = found[skip:]
    if len(kept) >= intervals + 1:
        figures["rate_khz"] = (len(kept) - 1) / (kept[-1] - kept[0]) / 1e3
    if len(kept) >= 2:
        inside = (wave["time"] >= kept[0]) & (wave["time"] <= kept[-1])
        figures["vmem_min_mv"] = wave["vmem"][inside].min() * 1e3
    return figures


def sweep(waves, settings, least=6):
    figures, rates, rises, falls = {}, [], [], []
    missed = extra = 0
    for step, wave in enumerate(waves):
        time, out, vdd_io = wave["time"], wave["spike_out"], settings.vdd_io
        rise, fall = spikes(wave, settings.vdd)

        # Spike 1 to 2 is start-up, so the rate runs from spike 2
        rates.append((len(rise) - 2) / (rise[-1] - rise[1]) / 1e3 if len(rise) >= least else None)
        if rates[-1] is not None:
            figures[f"rate_{step}_khz"] = rates[-1]
        figures[f"tail_{step}_na"] = window_mean(time, wave["itail"], time[0], time[-1]) * 1e9

        for _, delays in answers(rise, fall, pulses(wave, vdd_io)):
            missed += len(delays) == 0
            extra += max(len(delays) - 1, 0)
        rises.extend(edges(time, out, 0.1 * vdd_io, 0.9 * vdd_io))
        falls.extend(edges(time, -out, -0.9 * vdd_io, -0.1 * vdd_io))

    for name, rate in [("rate_lowest_khz", rates[0]), ("rate_highest_khz", rates[-1])]:
        if rate is not None:
            figures[name] = rate
    figures["steps_not_rising"] = sum(low is None or high is None or high <= low for low, high in zip(rates, rates[1:]))
    figures["missed_spikes"] = missed
    figures["extra_pulses"] = extra
    if rises:
        figures["rise_ns"] = max(rises) * 1e9
    if falls:
        figures["fall_ns"] = max(falls) * 1e9
    return figures


def jitter(wave, settings, skip=3, count=20):
    intervals = np.diff(pulses(wave, settings.vdd_io)[skip:skip + count + 1])
    if len(intervals) < count:
        return {}
    return {"interval_jitter_pct": 100 * np.std(intervals, ddof=1) / np.mean(intervals)}


def startup(wave, settings, steady=3, before=1e-6):
    found = pulses(wave, settings.vdd_io)

    # A pulse that starts while the rails are still ramping is a power-up
    # glitch, not the first spike, so it is counted apart.
    after = found[found >= settings.ramp_end]
    figures = {"ramp_pulses": len(found) - len(after)}
    if len(after):
        figures["first_spike_us"] = after[0] * 1e6

    # The first interval is left out of the steady mean
    if len(after) >= steady + 2:
        figures["first_spike_intervals"] = (after[0] - settings.ramp_end) / np.mean(np.diff(after)[-steady:])

        # The spike couples into the leak pin and moves the metered current by
        # a few percent at the pulse itself, so the leak at the first spike is
        # its mean over the microsecond before. Whole steady intervals hold as
        # much of that kick as of its return, and their mean is the settled leak.
        time, leak = wave["time"], wave["ileak"]
        settled = window_mean(time, leak, after[-steady - 1], after[-1])
        if not settled > 0:
            raise MeasureError(f"the settled leak current is {settled * 1e9:.3g} nA, not positive")
        figures["leak_at_first_spike"] = window_mean(time, leak, after[0] - before, after[0]) / settled
    return figures


def power(wave, settings, skip=2):
    kept = pulses(wave, settings.vdd_io)[skip:]
    if len(kept) < 4:
        return {}
    time = wave["time"]
    return {"neuron_nw": window_mean(time, wave["p_neuron"], kept[0], kept[-1]) * 1e9,
            "io_nw": window_mean(time, wave["p_io"], kept[0], kept[-1]) * 1e9}


def rest(wave, settings, least=200e-6):
    end = wave["time"][-1]
    if end < least:
        raise MeasureError(f"the run ends at {end * 1e6:g} us, short of {least * 1e6:g} us")
    return {"spikes": len(spikes(wave, settings.vdd)[0])}


OVERLOAD_TAILS = (40e-9, 80e-9, 120e-9, 200e-9)  # the steps of the overload bench
ONE_PULSE_TO = 80e-9  # every spike up to this tail gives a pulse


def overload(wave, settings):
    time, tail = wave["time"], wave["itail"]
    if (tail <= 0).any():
        raise MeasureError("the tail current is not positive throughout")

    # Each sample belongs to the step whose tail is nearest on a log scale
    nominal = np.array(OVERLOAD_TAILS)
    step = np.abs(np.log(tail[:, None] / nominal)).argmin(axis=1)
    rise, fall = spikes(wave, settings.vdd)
    found = pulses(wave, settings.vdd_io)
    step_at = lambda when: step[np.clip(np.searchsorted(time, when), 0, len(time) - 1)]

    figures = {}
    for index, value in enumerate(nominal):
        label = f"{value * 1e9:.0f}na"
        inside = step == index
        if not inside.any():
            raise MeasureError(f"no part of the run at a tail near {value * 1e9:g} nA")
        figures[f"tail_{label}"] = tail[inside].mean() * 1e9
        figures[f"spikes_{label}"] = int(np.sum(step_at(rise) == index))
        figures[f"pulses_{label}"] = int(np.sum(step_at(found) == index))

    # A spike's pulse is the one between its rise and the next rise
    counted = nominal[step_at(rise)] <= ONE_PULSE_TO * 1.001
    figures["missed_to_80na"] = int(np.sum(unanswered(rise, found) & counted))
    figures["longest_high_us"] = longest_high(time, wave["spike_out"], settings.vdd_io / 2) * 1e6
    return figures


RAIL_FLOOR = 0.05  # volts on vdd_n, under which the core cannot spike
SPIKE_LEAD = 3e-6  # a pulse with no spike rise this long before it is false


def sequence(wave, settings):
    time, rail, out = wave["time"], wave["vdd_n"], wave["spike_out"]

    # Spikes are counted against the rail as it is at that moment
    ratio = np.where(rail > RAIL_FLOOR, wave["spike"] / np.maximum(rail, RAIL_FLOOR), 0.0)
    rise = crossings(time, ratio, 0.5, HYSTERESIS)
    found = pulses(wave, settings.vdd_io)

    last = np.searchsorted(rise, found, side="right") - 1
    lead = found - np.where(last >= 0, rise[np.maximum(last, 0)], -np.inf)
    after = rise[rise >= settings.dip_end]
    missed = int(np.sum(unanswered(after, found)))
    return {"false_pulses": int(np.sum(lead > SPIKE_LEAD)),
            "longest_high_us": longest_high(time, out, settings.vdd_io / 2) * 1e6,
            "spikes_after_dip": len(after),
            "missed_after_dip": missed}


# COMMAND LINE

BENCHES = {
    "tonic": (tonic, ["vmem", "spike", "spike_out"], ["vdd", "vdd_io"]),
    "sweep": (sweep, ["spike", "spike_out", "itail"], ["vdd", "vdd_io"]),
    "jitter": (jitter, ["spike_out"], ["vdd_io"]),
    "startup": (startup, ["spike_out", "ileak"], ["vdd_io", "ramp_end"]),
    "power": (power, ["spike_out", "p_neuron", "p_io"], ["vdd_io"]),
    "rest": (rest, ["spike"], ["vdd"]),
    "overload": (overload, ["spike", "spike_out", "itail"], ["vdd", "vdd_io"]),
    "sequence": (sequence, ["spike", "spike_out", "vdd_n"], ["vdd_io", "dip_end"]),
}


def run(settings):
    measure, names, needed = BENCHES[settings.bench]
    for name in ["dir", *needed]:
        value, option = getattr(settings, name), "--" + name.replace("_", "-")
        if value is None:
            raise MeasureError(f"no {option} given")
        if name.startswith("vdd") and not value > 0:
            raise MeasureError(f"{option} is not a supply voltage")

    folder = Path(settings.dir)
    if settings.bench == "sweep":
        return measure([read_wave(folder / f"sweep_{step}.dat", names) for step in range(settings.steps)], settings)
    return measure(read_wave(folder / f"{settings.bench}.dat", names), settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the waveforms of an Azune testbench.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="default $SIGNOFF_VDD")
    parser.add_argument("--vdd-io", type=float, default=os.environ.get("SIGNOFF_VDD_IO"), help="default $SIGNOFF_VDD_IO")
    parser.add_argument("--steps", type=int, choices=range(1, 11), default=10, help="sweep files (default 10)")
    parser.add_argument("--ramp-end", type=float, help="end of the start-up ramp in s")
    parser.add_argument("--dip-end", type=float, help="end of the neuron rail's dip in s")
    settings = parser.parse_args(argv)

    # The sign-off tool reads stdout and stderr merged, so a failure starts
    # with "measure:" and can never be taken for a "name = number" line.
    try:
        figures = run(settings)
    except MeasureError as error:
        print(f"measure: {settings.bench}: failed: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        # Adding 0.0 turns -0.0 into 0.0
        text = str(value) if isinstance(value, (int, np.integer)) else f"{float(value) + 0.0:.9g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
