#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, pulses, read_wave, spikes

NEURONS = 4
WINDOW_CYCLES = 8  # rising clk edges from the spike_out rise to the event
MARGIN = 1e-6  # spikes in the last microsecond of the run are not counted
DIGITAL = ["clk", "rst_n", "ready", "valid", "addr1", "addr0", "overflow"]
OUTPUTS = ["valid", "addr1", "addr0", "overflow"]
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


# VALUE CHANGE DUMP

def read_vcd(path, names=DIGITAL):
    """Times and values ('0', '1', 'x' or 'z') of each named one-bit signal in an ngspice eprvcd file."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    codes, unit, time, index = {}, None, None, 0
    changes = {}
    while index < len(words):
        word = words[index]
        if word in ("$date", "$version", "$comment", "$scope", "$upscope", "$enddefinitions"):
            index = skip_to_end(words, index, path)
        elif word in ("$dumpvars", "$dumpall", "$end"):
            index += 1
        elif word == "$timescale":
            end = skip_to_end(words, index, path)
            unit = timescale("".join(words[index + 1:end - 1]), path)
            index = end
        elif word == "$var":
            end = skip_to_end(words, index, path)
            fields = words[index + 1:end - 1]
            if len(fields) < 4 or fields[1] != "1":
                raise MeasureError(f"{path}: cannot read $var {' '.join(fields)}")
            codes[fields[2]] = fields[3]
            changes[fields[3]] = []
            index = end
        elif word.startswith("#"):
            try:
                now = int(word[1:])
            except ValueError:
                raise MeasureError(f"{path}: bad time {word}") from None
            if time is not None and now < time:
                raise MeasureError(f"{path}: time goes back to {word}")
            time, index = now, index + 1
        elif word[0].lower() in "01xz" and word[1:] in codes:
            if unit is None:
                raise MeasureError(f"{path}: a value change before $timescale")
            changes[codes[word[1:]]].append((time or 0, word[0].lower()))
            index += 1
        else:
            raise MeasureError(f"{path}: cannot read '{word}'")

    missing = [name for name in names if name not in changes]
    if missing:
        raise MeasureError(f"{path}: no signal {' '.join(missing)}")
    return {name: (np.array([time for time, _ in changes[name]], dtype=float) * unit,
                   np.array([value for _, value in changes[name]], dtype="<U1"))
            for name in names}


def skip_to_end(words, start, path):
    """The index after the $end that closes the keyword at start."""
    try:
        return words.index("$end", start) + 1
    except ValueError:
        raise MeasureError(f"{path}: {words[start]} has no $end") from None


def timescale(text, path):
    number = text.rstrip("afmnpsu")
    try:
        return float(number) * UNITS[text[len(number):]]
    except (ValueError, KeyError):
        raise MeasureError(f"{path}: bad timescale '{text}'") from None


def value_before(signal, times):
    """The value of a signal just before each time, so a change at the same instant is not yet seen."""
    change_times, values = signal
    position = np.searchsorted(change_times, times, side="left") - 1
    return np.where(position >= 0, values[np.maximum(position, 0)], "x")


def rising(signal):
    change_times, values = signal
    previous = np.append("x", values[:-1])
    return change_times[(values == "1") & (previous != "1")]


# EVENTS

def taken_events(digital):
    """Times and addresses of the events taken: event_valid and event_ready high at a rising clk."""
    edges = rising(digital["clk"])
    valid = value_before(digital["valid"], edges)
    ready = value_before(digital["ready"], edges)
    high = edges[(valid == "1") & (ready == "1")]
    bits = [value_before(digital[name], high) for name in ("addr1", "addr0")]
    known = (bits[0] != "x") & (bits[0] != "z") & (bits[1] != "x") & (bits[1] != "z")
    address = np.where(known, 2 * (bits[0] == "1") + (bits[1] == "1"), -1)
    return high, address, edges


def unknown_outputs(digital, release):
    """Unknown or high-impedance values on the outputs that are still in force after the reset release."""
    count = 0
    for name in OUTPUTS:
        change_times, values = digital[name]
        until = np.append(change_times[1:], np.inf)
        count += int(np.sum(np.isin(values, ["x", "z"]) & (until > release)))
    return count


def pair(outputs, events, edges, counted):
    """Match each output rise, in time order, with the first free event within the window.

    outputs holds one output rise for each spike, NaN for a spike without one. Returns the
    counted spikes left without an event, the events taken by spikes not counted, and the
    events left over.
    """
    free = np.ones(len(events), dtype=bool)
    missing = uncounted = 0
    for output, count in zip(outputs, counted):
        matched = False
        if np.isfinite(output):
            last = np.searchsorted(edges, output, side="right") + WINDOW_CYCLES - 1
            limit = edges[last] if last < len(edges) else np.inf
            candidates = np.flatnonzero(free & (events > output) & (events <= limit))
            if len(candidates):
                free[candidates[0]] = False
                matched = True
                uncounted += not count
        missing += count and not matched
    return missing, uncounted, int(np.sum(free))


# MEASUREMENT

def array_figures(wave, digital, settings):
    end = wave["time"][-1]
    clock = rising(digital["clk"])
    release = rising(digital["rst_n"])
    if len(clock) < 2:
        raise MeasureError("the clock never runs")
    period = np.median(np.diff(clock))
    if end - clock[-1] > 2 * period:
        raise MeasureError(f"the clock stops at {clock[-1] * 1e6:g} us, before the end at {end * 1e6:g} us")
    if len(release) == 0:
        raise MeasureError("rst_n is never released")

    times, addresses, edges = taken_events(digital)
    figures, totals = {}, {"missing": 0, "extra": 0}
    for neuron in range(NEURONS):
        single = {"time": wave["time"], "spike": wave[f"spike{neuron}"], "spike_out": wave[f"spike_out{neuron}"]}
        rise = spikes(single, settings.vdd)[0]
        found = pulses(single, settings.vdd_io)
        counted = rise <= end - MARGIN
        if np.sum(counted) < settings.least:
            raise MeasureError(f"neuron {neuron} has {np.sum(counted)} spikes, fewer than {settings.least}")

        # The first output rise between a spike and the next is that spike's pulse
        following = np.append(rise[1:], np.inf)
        index = np.minimum(np.searchsorted(found, rise), max(len(found) - 1, 0))
        outputs = np.full(len(rise), np.nan)
        if len(found):
            inside = (found[index] >= rise) & (found[index] < following)
            outputs[inside] = found[index][inside]

        own = times[addresses == neuron]
        missing, uncounted, extra = pair(outputs, own, edges, counted)
        figures[f"spikes_{neuron}"] = int(np.sum(counted))
        figures[f"events_{neuron}"] = len(own) - uncounted
        figures[f"missing_{neuron}"] = missing
        figures[f"extra_{neuron}"] = extra
        totals["missing"] += missing
        totals["extra"] += extra

    # An event of unknown address belongs to no neuron
    totals["extra"] += int(np.sum(addresses < 0))
    figures.update(totals)
    figures["unknown"] = unknown_outputs(digital, release[0])
    figures["overflow"] = int(value_before(digital["overflow"], [end])[0] == "1")
    return figures


def run(settings):
    for name in ["dir", "vdd", "vdd_io"]:
        value, option = getattr(settings, name), "--" + name.replace("_", "-")
        if value is None:
            raise MeasureError(f"no {option} given")
        if name.startswith("vdd") and not value > 0:
            raise MeasureError(f"{option} is not a supply voltage")

    folder = Path(settings.dir)
    columns = [f"spike{neuron}" for neuron in range(NEURONS)] + [f"spike_out{neuron}" for neuron in range(NEURONS)]
    wave = read_wave(folder / "array.dat", columns)
    digital = read_vcd(folder / "array.vcd")
    return array_figures(wave, digital, settings)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spikes and address events of the Azune array testbench.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="default $SIGNOFF_VDD")
    parser.add_argument("--vdd-io", type=float, default=os.environ.get("SIGNOFF_VDD_IO"), help="default $SIGNOFF_VDD_IO")
    parser.add_argument("--least", type=int, default=4, help="fewest counted spikes of any neuron (default 4)")
    settings = parser.parse_args(argv)

    # The sign-off tool reads stdout and stderr merged, so a failure starts
    # with "array:" and can never be taken for a "name = number" line.
    try:
        figures = run(settings)
    except MeasureError as error:
        print(f"array: failed: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
