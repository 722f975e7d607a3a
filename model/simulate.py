import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
TAILS = ("tail_50khz", "tail_nominal", "tail_150khz")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|could not find|"
                   r"no such command|no such variable|is not available|failed!", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    """A block simulation that failed or wrote output that cannot be read."""


class Corner:
    """Where the block decks run and what they include, from the signoff environment."""

    def __init__(self, environment=os.environ):
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.name = environment.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise SimulationError(f"no {missing.args[0]} in the environment") from None
        except ValueError:
            raise SimulationError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")


def run_deck(corner, deck, name, **values):
    """Fill in a deck of model/decks, run ngspice on it in the corner's folder and return its log."""
    text = (DECKS / deck).read_text()
    fields = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, **values}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise SimulationError(f"{deck}: nothing given for {', '.join(sorted(set(leftover)))}")

    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return log


def read_table(path, names):
    """Columns of a wrdata file (one scale, vector names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    with path.open() as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from None
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} fields under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


def read_echoes(log, keyword, count):
    """Rows of numbers echoed by a deck as 'keyword number ...'; exactly count rows."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == keyword:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise SimulationError(f"unreadable line: {line.strip()}") from None
    if len(rows) != count:
        raise SimulationError(f"{len(rows)} '{keyword}' lines, {count} expected")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"a '{keyword}' value that is not finite")
    return data


# BLOCK RUNS

def sweep(start, stop, step):
    return f"{start:.4f} {stop:.4f} {step:.4f}"


def branches(corner):
    """Current into vmem against vmem and each branch's gate, the other branch held off."""
    gates = sweep(-0.05, corner.vdd + 0.05, 0.01)
    run_deck(corner, "branches.sp", "branches", VMEM_SWEEP=sweep(-0.1, corner.vdd + 0.05, 0.01),
             KGATE_SWEEP=gates, GATE_SWEEP=gates)
    potassium = read_table(corner.folder / "potassium.dat", ["vmem", "k_gate", "current"])
    sodium = read_table(corner.folder / "sodium.dat", ["vmem", "na_gate", "current"])
    return potassium, sodium


def chain(corner):
    run_deck(corner, "chain.sp", "chain")
    return read_table(corner.folder / "chain.dat", ["time", "vmem", "na_gate", "k_gate"])


def capacitance(corner, levels):
    """Rows of vmem level, capacitance and the Schmitt output's level in the operating point."""
    log = run_deck(corner, "capacitance.sp", "capacitance", VMEM_LEVELS=" ".join(f"{level:.4f}" for level in levels))
    return read_echoes(log, "capacitance", len(levels))


def inputs(corner, tail):
    run_deck(corner, "inputs.sp", f"inputs_{tail}", TAIL=tail, VMEM_SWEEP=sweep(-0.1, corner.vdd + 0.05, 0.01))
    return read_table(corner.folder / "inputs.dat", ["vmem", "current"])


def macro(corner, tail):
    """Mean interval of the transistor macro at one tail, in seconds."""
    log = run_deck(corner, "macro.sp", f"macro_{tail}", TAIL=tail)
    return read_echoes(log, "interval_us", 1)[0, 0] * 1e-6


def coupling(corner, levels):
    """Capacitance from k_gate into vmem at each k_gate level, and the charge into vmem at the release."""
    log = run_deck(corner, "coupling.sp", "coupling", KGATE_LEVELS=" ".join(f"{level:.4f}" for level in levels))
    return read_echoes(log, "coupling", len(levels)), read_echoes(log, "release", 1)[0, 0]


def resistor(corner):
    """Instance name of the poly resistor R_k inside the core, as the netlist gives it."""
    inside = False
    for line in corner.netlist.read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", "azune_core"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and any("res_high_po" in field for field in fields):
            return fields[0]
    raise SimulationError(f"{corner.netlist}: no res_high_po in azune_core")


def noise(corner, level):
    """Noise current density on the membrane held at level, and R_k's and all noise at k_gate in V."""
    log = run_deck(corner, "noise.sp", "noise", LEVEL=f"{level:.4f}", RESISTOR=resistor(corner))
    spectrum = read_table(corner.folder / "noise.dat", ["frequency", "current_density"])
    return spectrum, read_echoes(log, "resistor", 1)[0]
