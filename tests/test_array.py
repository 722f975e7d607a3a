import importlib.util
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "array"
sys.path.insert(0, str(ROOT / "benches"))

_spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches" / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)

VDD = 0.40
VDD_IO = 1.8
US = 1e-6
NS = 1e-9
PERIOD = 50 * NS
FIRST_EDGE = 25 * NS
OUTPUT_DELAY = 60 * NS
FIGURE_LINE = re.compile(r"[a-z0-9_]+ = [0-9]+")


# MADE-UP RUNS

def edges_until(stop):
    return FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)


def trapezoids(starts, high, rise, width, fall):
    corners = [(0.0, 0.0)]
    for start in starts:
        corners += [(start, 0.0), (start + rise, high), (start + rise + width, high), (start + rise + width + fall, 0.0)]
    return corners


def write_dat(path, stop, columns):
    grid = {0.0, stop}
    for points in columns.values():
        grid.update(time for time, _ in points)
    time = np.unique([float(f"{value:.8e}") for value in grid if 0 <= value <= stop])
    table = [time] + [np.interp(time, *zip(*points)) for points in columns.values()]
    lines = [" " + " ".join(f"{name:<15}" for name in ["time", *columns])]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*table)]
    path.write_text("\n".join(lines) + "\n")


def write_vcd(path, changes, initial):
    codes = {name: chr(33 + index) for index, name in enumerate(initial)}
    lines = ["$date made up $end", "$version test $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in initial]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{value}{codes[name]}" for name, value in initial.items()]
    lines.append("$end")
    now = None
    for time, name, value in sorted(changes, key=lambda change: change[0]):
        stamp = round(time / 1e-12)
        if stamp != now:
            lines.append(f"#{stamp}")
            now = stamp
        lines.append(f"{value}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, case):
    """Waveforms and events of a made-up run: each spike's output pulse 60 ns after its rise, and
    its event taken at the fourth rising clk after the pulse, unless the case says otherwise."""
    stop = case["stop_us"] * US
    edges = edges_until(stop)
    columns, taken = {}, []
    no_pulse = {tuple(item) for item in case.get("no_pulse", [])}
    no_event = {tuple(item) for item in case.get("no_event", [])}
    for neuron, times in enumerate(case["spikes_us"]):
        rises = np.array(times) * US
        outputs = [rise + OUTPUT_DELAY for index, rise in enumerate(rises) if (neuron, index) not in no_pulse]
        columns[f"spike{neuron}"] = trapezoids(rises, VDD, 20 * NS, 200 * NS, 20 * NS)
        columns[f"spike_out{neuron}"] = trapezoids(outputs, VDD_IO, 2 * NS, 150 * NS, 4 * NS)
        for index, rise in enumerate(rises):
            if (neuron, index) in no_pulse or (neuron, index) in no_event:
                continue
            key = f"{neuron}:{index}"
            cycle = case.get("event_cycle", {}).get(key, 4)
            first = np.searchsorted(edges, rise + OUTPUT_DELAY, side="right")
            taken.append((first + cycle - 1, case.get("event_address", {}).get(key, neuron)))
    for time, address in case.get("extra_events_us", []):
        taken.append((np.searchsorted(edges, time * US, side="right"), address))
    columns = {name: columns[name] for name in sorted(columns, key=lambda name: (name.startswith("spike_out"), name))}
    write_dat(folder / "array.dat", stop, columns)

    # Each event is offered two cycles before it is taken, with event_ready low at the first of
    # them and high only around the rising edge of the second, so a sampler that reads the
    # falling edge or the first offer gets a different answer.
    changes = []
    for edge in edges:
        changes += [(edge, "clk", "1"), (edge + PERIOD / 2, "clk", "0")]
    release = case.get("release_us", 0.5)
    if release is not None:
        changes.append((release * US, "rst_n", "1"))
    for index, address in taken:
        offer, take = edges[index - 2], edges[index]
        at_edge = case.get("valid_falls_at_edge", False)
        changes += [(offer + NS, "valid", "1"), (take if at_edge else take + NS, "valid", "0"),
                    (offer + NS, "addr1", str(address >> 1)), (offer + NS, "addr0", str(address & 1)),
                    (take - 5 * NS, "ready", "1"), (take + 2 * NS, "ready", "0")]
    for name, start, end in case.get("unknown_us", []):
        changes += [(start * US, name, "x"), (end * US, name, "0")]
    initial = {"clk": "0", "rst_n": "0", "ready": "0", "valid": "0", "addr1": "1", "addr0": "1", "overflow": "0"}
    write_vcd(folder / "array.vcd", changes, initial)


def figures(capsys, folder, *extra):
    code = array_bench.main(["--dir", str(folder), "--vdd", str(VDD), "--vdd-io", str(VDD_IO), *extra])
    out, err = capsys.readouterr()
    assert code == 0, err
    found = {}
    for line in out.splitlines():
        assert FIGURE_LINE.fullmatch(line), line
        name, value = line.split(" = ")
        found[name] = int(value)
    return found


def failure(capsys, folder, *extra):
    code = array_bench.main(["--dir", str(folder), "--vdd", str(VDD), "--vdd-io", str(VDD_IO), *extra])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert err.startswith("array: failed: ")
    return err


# KNOWN ANSWERS

CASE_FILES = sorted(CASES.glob("*.json"))


@pytest.mark.parametrize("path", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(path, tmp_path, capsys):
    case = json.loads(path.read_text())
    make_run(tmp_path, case)
    if case.get("fails"):
        assert re.search(case["fails"], failure(capsys, tmp_path))
        return
    found = figures(capsys, tmp_path)
    for name, value in case["expected"].items():
        assert found[name] == value, f"{name} = {found[name]}, expected {value}"


def test_cases_present():
    assert len(CASE_FILES) >= 8


def test_run_totals_match_neurons(tmp_path, capsys):
    make_run(tmp_path, json.loads((CASES / "swapped_address.json").read_text()))
    found = figures(capsys, tmp_path)
    assert found["missing"] == sum(found[f"missing_{neuron}"] for neuron in range(4))
    assert found["extra"] == sum(found[f"extra_{neuron}"] for neuron in range(4))
    for neuron in range(4):
        assert found[f"events_{neuron}"] == found[f"spikes_{neuron}"] - found[f"missing_{neuron}"] + found[f"extra_{neuron}"]


def test_least_spikes_option(tmp_path, capsys):
    make_run(tmp_path, json.loads((CASES / "clean.json").read_text()))
    assert "fewer than 9" in failure(capsys, tmp_path, "--least", "9")
    assert figures(capsys, tmp_path, "--least", "5")["spikes_0"] == 5


# VALUE CHANGE DUMP

def test_value_before_is_the_value_ahead_of_the_edge():
    signal = (np.array([0.0, 10.0, 20.0]), np.array(["0", "1", "0"]))
    assert list(array_bench.value_before(signal, [5.0, 10.0, 15.0, 20.0, 25.0])) == ["0", "0", "1", "1", "0"]
    assert list(array_bench.value_before(signal, [-1.0])) == ["x"]


def test_timescale_units(tmp_path):
    for unit, scale in [("1 ps", 1e-12), ("10ns", 1e-8), ("1 us", 1e-6)]:
        path = tmp_path / "scale.vcd"
        path.write_text(f"$timescale {unit} $end\n$var wire 1 ! clk $end\n$enddefinitions $end\n#0\n0!\n#3\n1!\n")
        times, values = array_bench.read_vcd(path, ["clk"])["clk"]
        assert times[1] == pytest.approx(3 * scale)
        assert list(values) == ["0", "1"]


# MISSING OR GARBLED INPUT

def clean_run(folder):
    make_run(folder, json.loads((CASES / "clean.json").read_text()))


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_no_vcd(tmp_path, capsys):
    clean_run(tmp_path)
    (tmp_path / "array.vcd").unlink()
    assert "array.vcd" in failure(capsys, tmp_path)


def test_no_dat(tmp_path, capsys):
    clean_run(tmp_path)
    (tmp_path / "array.dat").unlink()
    assert "array.dat" in failure(capsys, tmp_path)


def test_dat_without_a_column(tmp_path, capsys):
    clean_run(tmp_path)
    edit(tmp_path / "array.dat", "spike_out3", "spike_outX")
    assert "spike_out3" in failure(capsys, tmp_path)


def test_dat_with_text_in_it(tmp_path, capsys):
    clean_run(tmp_path)
    lines = (tmp_path / "array.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "q", 1)
    (tmp_path / "array.dat").write_text("\n".join(lines) + "\n")
    failure(capsys, tmp_path)


def test_vcd_with_an_unreadable_line(tmp_path, capsys):
    clean_run(tmp_path)
    edit(tmp_path / "array.vcd", "#25000\n", "#25000\nb01 !\n")
    assert "cannot read" in failure(capsys, tmp_path)


def test_vcd_without_a_signal(tmp_path, capsys):
    clean_run(tmp_path)
    edit(tmp_path / "array.vcd", " ready $end", " event_ready $end")
    assert "ready" in failure(capsys, tmp_path)


def test_vcd_cut_short(tmp_path, capsys):
    clean_run(tmp_path)
    text = (tmp_path / "array.vcd").read_text()
    (tmp_path / "array.vcd").write_text(text[:len(text) // 2].rsplit("\n#", 1)[0] + "\n")
    assert "clock stops" in failure(capsys, tmp_path)


def test_vcd_time_going_back(tmp_path, capsys):
    clean_run(tmp_path)
    edit(tmp_path / "array.vcd", "#75000\n", "#7500\n")
    assert "time goes back" in failure(capsys, tmp_path)


def test_vcd_without_timescale(tmp_path, capsys):
    clean_run(tmp_path)
    edit(tmp_path / "array.vcd", "$timescale 1 ps $end\n", "")
    failure(capsys, tmp_path)


def test_empty_vcd(tmp_path, capsys):
    clean_run(tmp_path)
    (tmp_path / "array.vcd").write_text("")
    failure(capsys, tmp_path)


def test_no_supply_given(tmp_path, capsys, monkeypatch):
    clean_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert array_bench.main(["--dir", str(tmp_path), "--vdd-io", str(VDD_IO)]) != 0
    assert capsys.readouterr().out == ""


def test_vcd_keyword_left_open(tmp_path, capsys):
    clean_run(tmp_path)
    edit(tmp_path / "array.vcd", "$enddefinitions $end", "$enddefinitions")
    edit(tmp_path / "array.vcd", "$dumpvars", "$comment cut")
    text = (tmp_path / "array.vcd").read_text().replace("$end\n", "")
    (tmp_path / "array.vcd").write_text(text)
    assert "no $end" in failure(capsys, tmp_path)
