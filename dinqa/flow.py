"""OpenROAD flow of the control logic.

python3 -m dinqa.flow [--out FOLDER] [--cores N] takes build/dinqa_ctrl.v through the kit's
stock ORFS flow on sky130hd with flow/config.mk and prints the worst setup and hold slack over
the slow and fast corners and the violations left by the router as `name = value` lines. With
--simulated (under signoff, $SIGNOFF_NETLIST), the dinqa_ctrl in that netlist must be the one that
this run routed, with the wiring that it extracted.

LVS of the routed logic is not run. The flow's own `make lvs` fails as installed on sky130hd,
because its KLayout deck cannot read a resistor of the cells' CDL.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from dinqa import gates, routed

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
NETLIST = ROOT / "build" / "dinqa_ctrl.v"
SYNTHESISED = ROOT / "build" / "dinqa_ctrl.json"
FOLDERS = ("logs", "objects", "reports", "results")
STAGES = "sky130hd/dinqa_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
KEYS = [(corner, check) for corner in CORNERS for check in CHECKS]
# a slack this large means that OpenSTA timed no path
UNTIMED_NS = 1e3


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the corners report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (\w+) (-?\d+\.\d+)", line.strip())
        if not match or (match.group(1), match.group(2)) not in KEYS:
            raise ReportError(f"corners report, line {number}: {line.strip()!r}")
        key = match.group(1), match.group(2)
        if key in slacks:
            raise ReportError(f"corners report gives {' '.join(key)} twice")
        slack = float(match.group(3))
        if abs(slack) >= UNTIMED_NS:
            raise ReportError(f"corners report: {' '.join(key)} slack {slack:g} ns, so no path is timed")
        slacks[key] = slack
    missing = [" ".join(key) for key in KEYS if key not in slacks]
    if missing:
        raise ReportError(f"corners report has no {', '.join(missing)}")
    return slacks


def route_violations(log, drc):
    """DRC violations left by the detailed router, from its log and its DRC report, and antenna nets."""
    routing, complete, checks = log.partition("[INFO DRT-0198] Complete detail routing.")
    if not complete:
        raise ReportError("the router's log does not reach the end of detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", routing, re.M)
    if not counts:
        raise ReportError("the router's log gives no count of violations")
    antennas = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", checks, re.M)
    if not antennas:
        raise ReportError("the router's log gives no antenna check after routing")
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if drc.strip() and not listed:
        raise ReportError("the router's DRC report lists no violation in a form that can be read")
    if listed != int(counts[-1]):
        raise ReportError(f"the router's log counts {counts[-1]} violations and its DRC report lists {listed}")
    return listed, int(antennas[-1])


def spice_lines(path, including=()):
    """Logical lines of a SPICE file and of the files that it includes."""
    if path in including:
        raise ReportError(f"{path} includes itself")
    lines = []
    for line in logical_lines(read_report(path)):
        words = line.split()
        if words[:1] and words[0].lower() == ".include" and len(words) > 1:
            lines += spice_lines(path.parent / words[1].strip("\"'"), including + (path,))
        else:
            lines.append(line)
    return lines


def logical_lines(text):
    return re.sub(r"\n\s*\+", " ", text).splitlines()


def subcircuit(lines, name):
    """The lines of one .subckt, from its header to its .ends, each with its words single-spaced."""
    block = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1:2] == [name]:
            if block is not None:
                raise ReportError(f"the netlist holds .subckt {name} twice")
            block = []
        if block is not None and (not block or block[-1] != ".ends"):
            if words and not words[0].startswith("*"):
                block.append(" ".join(words))
    if block is None:
        raise ReportError(f"the simulated netlist has no .subckt {name}")
    if block[-1].lower() != ".ends":
        raise ReportError(f".subckt {name} has no .ends")
    return block


def check_simulated(spice, out, cap):
    """The transistor benches must simulate the netlist that this run of the flow routed, with the
    wiring that it extracted at the corner's RC setting."""
    simulated = subcircuit(spice_lines(spice), routed.DESIGN)
    results = out / "results" / STAGES
    try:
        design = routed.verilog_design(results / "6_final.v", Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / routed.LIBERTY)
        order = list(gates.top_module(json.loads(read_report(SYNTHESISED)), routed.DESIGN)[1]["ports"])
        spef = routed.spef_path(out, cap)
        text = routed.routed_spice(design, order, gates.load_kit(), routed.read_spef(read_report(spef)),
                                   f"6_final.v with {spef.name}")
    except (routed.RoutedError, gates.NetlistError, ValueError, KeyError) as error:
        raise ReportError(f"the routed netlist cannot be written as SPICE: {error}") from None
    built = subcircuit(logical_lines(text), routed.DESIGN)
    if simulated != built:
        differing = next((index for index, pair in enumerate(zip(simulated, built)) if pair[0] != pair[1]),
                         min(len(simulated), len(built)))
        shown = lambda lines: lines[differing] if differing < len(lines) else "the end"
        raise ReportError(f"{spice} simulates another dinqa_ctrl than the flow routed: line {differing + 1} "
                          f"is {shown(simulated)!r} against {shown(built)!r}")


def read_report(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def figures(out):
    reports, logs = out / "reports" / STAGES, out / "logs" / STAGES
    slacks = corner_slacks(read_report(reports / "6_corners.rpt"))
    drc, antennas = route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
    return {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "route_violations": drc + antennas,
    }, slacks


PARENT_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run_flow(out, cores):
    if not NETLIST.is_file():
        raise ReportError(f"{NETLIST.relative_to(ROOT)} is missing; run make first")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the ORFS flow")
    out.mkdir(parents=True, exist_ok=True)
    for folder in FOLDERS:
        if (out / folder).exists():
            shutil.rmtree(out / folder)

    # Yosys's abc can hang under a long TMPDIR. The flow's Makefile is not safe in parallel, so a
    # parent make's job server and flags must not reach it.
    environment = {name: value for name, value in os.environ.items() if name not in PARENT_MAKE}
    environment |= {"WORK_HOME": str(out), "DINQA_ROOT": str(ROOT), "NUM_CORES": str(cores), "TMPDIR": "/tmp"}
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    with open(out / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=out, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status:
        tail = (out / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise ReportError(f"the flow stopped with status {status}:\n" + "\n".join(tail))


def cores_argument(text):
    try:
        cores = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of cores") from None
    if cores < 1:
        raise argparse.ArgumentTypeError(f"{cores} cores")
    return cores


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.flow", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=cores_argument, help="threads for the flow (default $NUM_CORES, else 1)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    parser.add_argument("--simulated", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="a netlist that must hold the routed dinqa_ctrl (default $SIGNOFF_NETLIST)")
    parser.add_argument("--capacitors", default=os.environ.get("SIGNOFF_CAP") or "typ",
                        help="RC setting of the simulated wiring: high, low or typ (default $SIGNOFF_CAP, else typ)")
    arguments = parser.parse_args(argv)
    if arguments.capacitors not in routed.EXTRACTIONS:
        parser.error(f"capacitors {arguments.capacitors!r}: use one of {', '.join(routed.EXTRACTIONS)}")
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    try:
        cores = arguments.cores or cores_argument(os.environ.get("NUM_CORES") or "1")
    except argparse.ArgumentTypeError as error:
        parser.error(f"NUM_CORES: {error}")
    out = out.resolve()

    try:
        if not arguments.reports_only:
            run_flow(out, cores)
        values, slacks = figures(out)
        if arguments.simulated:
            check_simulated(arguments.simulated, out, arguments.capacitors)
    except (ReportError, OSError) as error:
        print(f"dinqa.flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[corner, 'setup']:.3f} ns, hold {slacks[corner, 'hold']:.3f} ns")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
