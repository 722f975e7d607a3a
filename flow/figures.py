#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "aer"
LIB_DIR = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"


class ReportError(Exception):
    pass


def liberty_names(config):
    names = {}
    for corner in ("slow", "fast"):
        pattern = rf"^export {corner.upper()}_LIB_FILES = \$\(HD_LIB_DIR\)/(\S+\.lib)\s*$"
        found = re.findall(pattern, config, re.M)
        if len(found) != 1:
            raise ReportError(f"no single {corner} Liberty in the flow's config.mk")
        names[corner] = found[0]
    return names


# The router's report lists each violation left, and its log ends each run
# with a count. Both must exist and agree, since an empty report alone
# cannot tell a clean route from a run that never wrote it.
def drc_violations(report, log):
    if "Complete detail routing" not in log:
        raise ReportError("the detailed router's log does not show a finished run")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed router's log has no violation count")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise ReportError(f"the router's report lists {listed} violations and its log counts {counts[-1]}")
    return listed


def number(field, what):
    try:
        value = float(field)
    except ValueError:
        raise ReportError(f"cannot read {what} from {field!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {field}")
    return value


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one {what}, found {len(found)}")
    return number(found[0], what)


def worst_slacks(text):
    setup = one_number(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = one_number(r"^worst slack min (\S+)\s*$", text, "hold slack")
    return setup, hold


def slew_violations(text):
    return int(one_number(r"^max slew violations (\S+)\s*$", text, "max slew violation count"))


def spike_buffers(text):
    lines = re.findall(r"^spike buffer (.*)$", text, re.M)
    kept = set()
    for line in lines:
        fields = line.split()
        if len(fields) != 5:
            raise ReportError(f"cannot read spike buffer line {line!r}")
        name, master, source, power, ground = fields
        neuron = re.search(r"g_neuron\\?\[(\d)\\?\]", name)
        if not neuron:
            raise ReportError(f"cannot tell the neuron of {name}")
        index = int(neuron.group(1))
        if (master == "sky130_fd_sc_hd__clkbuf_1" and source == f"spike_out[{index}]"
                and power != "-" and ground != "-"):
            kept.add(index)
    return len(kept)


def cell_area(text):
    return one_number(r"^cell area (\S+) um2\s*$", text, "cell area")


def total_power_uw(text):
    rows = re.findall(r"^Total((?:\s+\S+){5})\s*$", text, re.M)
    if len(rows) != 1:
        raise ReportError(f"expected one total power row, found {len(rows)}")
    fields = rows[0].split()
    if not fields[4].endswith("%"):
        raise ReportError(f"cannot read the total power row {rows[0]!r}")
    return number(fields[3], "total power") * 1e6


def run_sta(liberty, power, log):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ReportError("openroad is not on the PATH")
    environment = dict(os.environ, AER_LIBERTY=str(liberty), AER_POWER="1" if power else "0")
    result = subprocess.run([openroad, "-no_init", "-exit", "flow/sta.tcl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"openroad failed on {liberty.name}, see {log}")
    return result.stdout


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def main():
    if "PDK_ROOT" not in os.environ:
        raise ReportError("PDK_ROOT is not set")
    lib_dir = Path(os.environ["PDK_ROOT"]) / LIB_DIR
    names = liberty_names(read(ROOT / "flow" / "config.mk"))

    logs = Path(os.environ.get("SIGNOFF_DIR", OUT))
    figures = {}
    figures["route_drc_violations"] = drc_violations(read(OUT / "route_drc.rpt"), read(OUT / "route.log"))

    # SLACK AT EACH CORNER
    for corner in ("slow", "fast"):
        text = run_sta(lib_dir / names[corner], False, logs / f"sta_{corner}.log")
        setup, hold = worst_slacks(text)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        figures[f"slew_violations_{corner}"] = slew_violations(text)

    # AREA AND POWER AT TT
    text = run_sta(lib_dir / TYPICAL_LIB, True, logs / "sta_tt.log")
    figures["spike_buffers"] = spike_buffers(text)
    figures["cell_area_um2"] = cell_area(text)
    figures["power_tt_uw"] = total_power_uw(text)

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
