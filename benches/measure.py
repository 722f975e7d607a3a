#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Input that is missing, garbled or too short to be measured."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOKEN = re.compile(NUMBER)
OUTPUT_THRESHOLD = 0.9  # volts on spike_out
HYSTERESIS = 0.1  # fraction of the rail


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as {name: array}."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1].split()
    if TOKEN.fullmatch(header[0]):
        raise MeasureError(f"{path}: no header line of vector names")
    if header[0] != "time":
        raise MeasureError(f"{path}: the first column is {header[0]}, not time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        rows.append(fields)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # numpy also takes nan, inf and 1_0, so a file that fails here or holds any of them is searched token by token.
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)) or any("_" in line for _, line in lines[1:]):
        for (number, _), fields in zip(lines[1:], rows):
            for field in fields:
                if not TOKEN.fullmatch(field):
                    finite = field.lower().lstrip("+-") not in ("nan", "inf", "infinity")
                    kind = "a token that is not a number" if finite else "a value that is not finite"
                    raise MeasureError(f"{path}: line {number} has {kind} ({field})")
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: line {lines[row + 1][0]} has a value out of range")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at line {lines[row + 1][0]}")

    return {name: data[:, header.index(name)] for name in ["time", *names]}


# CROSSINGS

def _up_steps(signal, level):
    """Indices k of the steps from sample k-1 to k that go from below level to level or above."""
    below = signal < level
    return np.flatnonzero(below[:-1] & ~below[1:]) + 1


def _crossing_times(time, signal, level, steps):
    before, after = steps - 1, steps
    fraction = (level - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def _rising_with_hysteresis(time, signal, threshold, band):
    up = _up_steps(signal, threshold)
    rearm = np.flatnonzero(signal < threshold - band)
    armed = signal[0] < threshold
    accepted = []
    last = -1
    for step in up:
        if not armed:
            # Re-armed by any sample below the band after the last accepted crossing.
            position = np.searchsorted(rearm, last)
            armed = position < len(rearm) and rearm[position] <= step - 1
        if armed:
            accepted.append(step)
            last, armed = step, False
    steps = np.array(accepted, dtype=int)
    return _crossing_times(time, signal, threshold, steps)


def crossings(time, signal, threshold, band):
    """Rising and falling crossing times of threshold, each re-armed only past threshold -/+ band."""
    rising = _rising_with_hysteresis(time, signal, threshold, band)
    falling = _rising_with_hysteresis(time, -signal, -threshold, band)
    return rising, falling


def spike_crossings(time, spike, vdd):
    return crossings(time, spike, vdd / 2, HYSTERESIS * vdd)


def pulse_crossings(time, spike_out, vdd_io):
    return crossings(time, spike_out, OUTPUT_THRESHOLD, HYSTERESIS * vdd_io)


# EDGES

def _rising_edge_times(time, signal, low, high):
    low_up = _up_steps(signal, low)
    high_up = _up_steps(signal, high)
    starts = _crossing_times(time, signal, low, low_up)
    ends = _crossing_times(time, signal, high, high_up)

    # A rise that falls back below low is followed by a new low crossing, which takes its place.
    # Within one step the low crossing comes first.
    events = sorted([(step, 0, when) for step, when in zip(low_up, starts)]
                    + [(step, 1, when) for step, when in zip(high_up, ends)])
    durations = []
    start = None
    for _, kind, when in events:
        if kind == 0:
            start = when
        elif start is not None:
            durations.append(when - start)
            start = None
    return np.array(durations)


def rising_edges(time, signal, rail):
    """10-90% times of the complete rising edges."""
    return _rising_edge_times(time, signal, 0.1 * rail, 0.9 * rail)


def falling_edges(time, signal, rail):
    """90-10% times of the complete falling edges."""
    return _rising_edge_times(time, -signal, -0.9 * rail, -0.1 * rail)


# AVERAGES

def window_mean(time, values, start, stop):
    """Trapezoid mean of values over [start, stop], interpolating at both ends."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((points[1:] + points[:-1]) * np.diff(times)) / 2 / (stop - start))


# BENCHES

class Report:
    def __init__(self, bench):
        self.bench = bench
        self.figures = {}
        self.notes = []

    def add(self, name, value):
        self.figures[name] = value

    def note(self, text):
        self.notes.append(text)


def _spike_windows(spike_rise, spike_fall, pulses):
    """Rise, fall and output pulses, from this rise to the next, of each spike whose fall is in the data."""
    for index, start in enumerate(spike_rise):
        after = spike_fall[spike_fall > start]
        if len(after) == 0:
            continue
        stop = spike_rise[index + 1] if index + 1 < len(spike_rise) else math.inf
        yield start, after[0], pulses[(pulses >= start) & (pulses < stop)]


def _output_delays(spike_rise, spike_fall, pulses):
    """Width of each whole spike and the delay from its rise to the first output pulse within it or after it."""
    widths, delays = [], []
    for start, end, answer in _spike_windows(spike_rise, spike_fall, pulses):
        if len(answer) == 0:
            continue
        widths.append(end - start)
        delays.append(answer[0] - start)
    return np.array(widths), np.array(delays)


def tonic(wave, vdd, vdd_io, skip=2, intervals=6):
    report = Report("tonic")
    pulses, _ = pulse_crossings(wave["time"], wave["spike_out"], vdd_io)
    kept = pulses[skip:]
    report.note(f"{len(pulses)} output pulses, {len(kept)} after skipping {skip}")

    # Each spike's shifter delay against its own width, the worst spike counting.
    rise, fall = spike_crossings(wave["time"], wave["spike"], vdd)
    widths, delays = _output_delays(rise[skip:], fall, pulses)
    if len(widths) >= intervals:
        report.add("spike_width_ns", float(np.min(widths)) * 1e9)
        report.add("output_delay_ns", float(np.max(delays)) * 1e9)
        report.add("delay_to_width", float(np.max(delays / widths)))
    else:
        report.note(f"no delay_to_width: {len(widths)} spikes answered after settling, {intervals} needed")

    if len(kept) >= intervals + 1:
        report.add("rate_khz", (len(kept) - 1) / (kept[-1] - kept[0]) / 1e3)
    else:
        report.note(f"no rate_khz: {len(kept)} pulses after settling, {intervals + 1} needed")

    if len(kept) >= 2:
        time = wave["time"]
        inside = (time >= kept[0]) & (time <= kept[-1])
        report.add("vmem_min_mv", float(np.min(wave["vmem"][inside])) * 1e3)
    else:
        report.note("no vmem_min_mv: fewer than 2 pulses after settling")
    return report


def _match_pulses(spike_rise, spike_fall, pulses):
    """Missed spikes and extra pulses. A spike whose fall is not in the data is not judged."""
    missed = extra = 0
    for _, _, answer in _spike_windows(spike_rise, spike_fall, pulses):
        if len(answer) == 0:
            missed += 1
        else:
            extra += len(answer) - 1
    return missed, extra


def sweep(waves, vdd, vdd_io, min_spikes=6):
    report = Report("sweep")
    rates = []
    missed = extra = 0
    rises, falls = [], []

    for step, wave in enumerate(waves):
        time = wave["time"]
        rise, fall = spike_crossings(time, wave["spike"], vdd)
        pulses, _ = pulse_crossings(time, wave["spike_out"], vdd_io)
        report.note(f"step {step}: {len(rise)} spikes, {len(pulses)} output pulses")

        # Spike 1 to 2 is start-up, so the rate runs from spike 2.
        if len(rise) >= max(min_spikes, 3):
            rate = (len(rise) - 2) / (rise[-1] - rise[1]) / 1e3
            report.add(f"rate_{step}_khz", rate)
        else:
            rate = None
            report.note(f"no rate_{step}_khz: {len(rise)} spikes, {min_spikes} needed")
        rates.append(rate)
        report.add(f"tail_{step}_na", window_mean(time, wave["itail"], time[0], time[-1]) * 1e9)

        step_missed, step_extra = _match_pulses(rise, fall, pulses)
        missed += step_missed
        extra += step_extra
        rises.extend(rising_edges(time, wave["spike_out"], vdd_io))
        falls.extend(falling_edges(time, wave["spike_out"], vdd_io))

    if rates[0] is not None:
        report.add("rate_lowest_khz", rates[0])
    else:
        report.note("no rate_lowest_khz: the first step has no rate")
    if rates[-1] is not None:
        report.add("rate_highest_khz", rates[-1])
    else:
        report.note("no rate_highest_khz: the last step has no rate")
    report.add("steps_not_rising", sum(1 for low, high in zip(rates, rates[1:])
                                       if low is None or high is None or high <= low))
    report.add("missed_spikes", missed)
    report.add("extra_pulses", extra)

    if rises:
        report.add("rise_ns", max(rises) * 1e9)
    else:
        report.note("no rise_ns: no complete rising edge on spike_out")
    if falls:
        report.add("fall_ns", max(falls) * 1e9)
    else:
        report.note("no fall_ns: no complete falling edge on spike_out")
    return report


def jitter(wave, vdd_io, skip=3, count=20):
    report = Report("jitter")
    pulses, _ = pulse_crossings(wave["time"], wave["spike_out"], vdd_io)
    kept = pulses[skip:skip + count + 1]
    if len(kept) < count + 1:
        report.note(f"no interval_jitter_pct: {len(pulses)} output pulses, {skip + count + 1} needed")
        return report
    intervals = np.diff(kept)
    report.add("interval_jitter_pct", 100 * float(np.std(intervals, ddof=1) / np.mean(intervals)))
    return report


def startup(wave, vdd_io, ramp_end, steady=3):
    report = Report("startup")
    pulses, _ = pulse_crossings(wave["time"], wave["spike_out"], vdd_io)

    # A pulse that starts while the rails are still ramping is a power-up
    # glitch, not the first spike, so it is counted apart.
    early = pulses[pulses < ramp_end]
    pulses = pulses[pulses >= ramp_end]
    report.add("ramp_pulses", len(early))
    if len(pulses) == 0:
        report.note("no first spike: no output pulse after the ramp")
        return report
    first = pulses[0]
    report.add("first_spike_us", first * 1e6)

    # The first interval is left out of the steady mean.
    if len(pulses) < steady + 2:
        report.note(f"no first_spike_intervals: {len(pulses)} output pulses after the ramp, {steady + 2} needed")
        return report
    period = float(np.mean(np.diff(pulses)[-steady:]))
    report.add("first_spike_intervals", (first - ramp_end) / period)
    return report


def power(wave, vdd_io, skip=2):
    report = Report("power")
    time = wave["time"]
    pulses, _ = pulse_crossings(time, wave["spike_out"], vdd_io)
    kept = pulses[skip:]
    if len(kept) < 4:
        report.note(f"no figures: {max(len(kept) - 1, 0)} whole intervals after settling, 3 needed")
        return report
    report.add("neuron_nw", window_mean(time, wave["p_neuron"], kept[0], kept[-1]) * 1e9)
    report.add("io_nw", window_mean(time, wave["p_io"], kept[0], kept[-1]) * 1e9)
    return report


def rest(wave, vdd, min_time=200e-6):
    report = Report("rest")
    end = wave["time"][-1]
    if end < min_time:
        raise MeasureError(f"the run ends at {end * 1e6:g} us, short of {min_time * 1e6:g} us")
    rise, _ = spike_crossings(wave["time"], wave["spike"], vdd)
    report.add("spikes", len(rise))
    return report


# COMMAND LINE

COLUMNS = {
    "tonic": ["vmem", "spike", "spike_out"],
    "sweep": ["spike", "spike_out", "itail"],
    "jitter": ["spike", "spike_out"],
    "startup": ["spike_out"],
    "power": ["spike_out", "p_neuron", "p_io"],
    "rest": ["spike"],
}
RAILS = {
    "tonic": ["vdd", "vdd_io"],
    "sweep": ["vdd", "vdd_io"],
    "jitter": ["vdd_io"],
    "startup": ["vdd_io"],
    "power": ["vdd_io"],
    "rest": ["vdd"],
}


def _count(least):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a whole number: {text}") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{value} is below {least}")
        return value
    return parse


def _seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"not a time: {text}")
    return value


def _parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    common.add_argument("--vdd", help="neuron rail vdd_n in V (default $SIGNOFF_VDD)")
    common.add_argument("--vdd-io", help="1.8 V rail in V (default $SIGNOFF_VDD_IO)")

    parser = argparse.ArgumentParser(description="Figures from the waveforms of an Azune testbench.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH",
                                    help="tonic, sweep, jitter, startup, power or rest")

    bench = benches.add_parser("tonic", parents=[common])
    bench.add_argument("--skip", type=_count(0), default=2)
    bench.add_argument("--intervals", type=_count(1), default=6)

    bench = benches.add_parser("sweep", parents=[common])
    bench.add_argument("--steps", type=_count(1), default=10)
    bench.add_argument("--min-spikes", type=_count(3), default=6)

    bench = benches.add_parser("jitter", parents=[common])
    bench.add_argument("--skip", type=_count(0), default=3)
    bench.add_argument("--count", type=_count(2), default=20)

    bench = benches.add_parser("startup", parents=[common])
    bench.add_argument("--ramp-end", type=_seconds, required=True)
    bench.add_argument("--steady", type=_count(1), default=3)

    bench = benches.add_parser("power", parents=[common])
    bench.add_argument("--skip", type=_count(0), default=2)

    bench = benches.add_parser("rest", parents=[common])
    bench.add_argument("--min-time", type=_seconds, default=200e-6)
    return parser


def _setting(given, variable, what):
    text = given if given is not None else os.environ.get(variable)
    if text is None or not text.strip():
        raise MeasureError(f"no {what}: give it or set {variable}")
    return text


def _rail(given, variable, what):
    text = _setting(given, variable, what)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} is not a supply voltage: {text}")
    return value


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    # Adding 0.0 turns -0.0 into 0.0.
    return f"{float(value) + 0.0:.9g}"


def run(arguments):
    directory = Path(_setting(arguments.dir, "SIGNOFF_DIR", "run folder (--dir)"))
    rails = {}
    if "vdd" in RAILS[arguments.bench]:
        rails["vdd"] = _rail(arguments.vdd, "SIGNOFF_VDD", "neuron rail (--vdd)")
    if "vdd_io" in RAILS[arguments.bench]:
        rails["vdd_io"] = _rail(arguments.vdd_io, "SIGNOFF_VDD_IO", "1.8 V rail (--vdd-io)")
    columns = COLUMNS[arguments.bench]

    if arguments.bench == "sweep":
        waves = [read_wrdata(directory / f"sweep_{step}.dat", columns) for step in range(arguments.steps)]
        return sweep(waves, rails["vdd"], rails["vdd_io"], arguments.min_spikes)

    wave = read_wrdata(directory / f"{arguments.bench}.dat", columns)
    if arguments.bench == "tonic":
        return tonic(wave, rails["vdd"], rails["vdd_io"], arguments.skip, arguments.intervals)
    if arguments.bench == "jitter":
        return jitter(wave, rails["vdd_io"], arguments.skip, arguments.count)
    if arguments.bench == "startup":
        return startup(wave, rails["vdd_io"], arguments.ramp_end, arguments.steady)
    if arguments.bench == "power":
        return power(wave, rails["vdd_io"], arguments.skip)
    return rest(wave, rails["vdd"], arguments.min_time)


def main(argv=None):
    arguments = _parser().parse_args(argv)

    # The sign-off tool reads figures from stdout and stderr merged, so every message starts with "measure:"
    # and none can be taken for a "name = number" line.
    try:
        report = run(arguments)
    except MeasureError as error:
        print(f"measure: {arguments.bench}: failed: {error}", file=sys.stderr)
        return 2
    for text in report.notes:
        print(f"measure: {report.bench}: {text}", file=sys.stderr)
    for name, value in report.figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
