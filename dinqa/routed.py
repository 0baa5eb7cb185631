"""The control logic as the flow routes it, on the kit cells' transistors.

python3 -m dinqa.routed FLOW --synthesised JSON --out FOLDER CONFIG [CONFIG ...] writes, for every
corner of the configurations, FOLDER/extracted/CORNER/dinqa_ctrl.spice and
FOLDER/ideal/CORNER/dinqa_ctrl.spice from the flow's final netlist in FLOW. The first view lumps
each net's extracted capacitance at the net, from the SPEF that follows the corner's capacitor
setting; the second has no wire. Both keep the port order of the synthesised netlist, and put each
group of cells on a supply branch of its own.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from dinqa import gates
from dinqa.gates import NetlistError

DESIGN = "dinqa_ctrl"
STAGES = "sky130hd/dinqa_ctrl/base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# the flow's corners.tcl writes one SPEF for each of the kit's three RC rule sets; a corner that
# sets no capacitors is typical, as signoff takes it
EXTRACTIONS = {"high": "max", "low": "min", "typ": "nom"}
VIEWS = ("extracted", "ideal")

# The flow names what it adds to the synthesised netlist by what it is for. The resizer keeps
# the synthesised names of the cells that it only resizes, so those stay in the logic group.
GROUPS = [
    ("inputs", r"input\d+"),
    ("outputs", r"output\d+"),
    ("clock", r"clkbuf_\d+_.*|clkload\d+|delaybuf_\d+_.*|clock_root\d*"),
    ("hold", r"hold\d+"),
    ("repair", r"(rebuffer|split|wire|max_cap|max_length|place|fanout|load_slew)\d+"),
]


class RoutedError(Exception):
    """A routed netlist or extraction that cannot be turned into the simulated view."""


# spef

def spef_name(text):
    """A SPEF net name as the Verilog netlist spells it: escapes dropped."""
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(text):
    """{net name: total capacitance in farads} from the *D_NET records of a SPEF file."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|UF)\s*$", text, re.M)
    if not units:
        raise RoutedError("the SPEF gives no *C_UNIT")
    scale = float(units[1]) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}[units[2]]
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:POWER_NETS|GROUND_NETS|PORTS|D_NET)", text, re.M | re.S)
    for line in (mapping[1] if mapping else "").splitlines():
        if line.strip():
            words = line.split()
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise RoutedError(f"garbled *NAME_MAP line: {line.strip()!r}")
            names[words[0]] = spef_name(words[1])
    loads = {}
    records = re.findall(r"^\*D_NET\b(.*)$", text, re.M)
    if not records:
        raise RoutedError("the SPEF holds no *D_NET")
    for record in records:
        words = record.split()
        if len(words) != 2 or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", words[1]):
            raise RoutedError(f"garbled *D_NET line: {record.strip()!r}")
        name = names.get(words[0]) if words[0].startswith("*") else spef_name(words[0])
        if name is None:
            raise RoutedError(f"*D_NET {words[0]} is not in the *NAME_MAP")
        if name in loads:
            raise RoutedError(f"net {name} has two *D_NET records")
        loads[name] = float(words[1]) * scale
    ends = len(re.findall(r"^\*END\s*$", text, re.M))
    if ends != len(records):
        raise RoutedError(f"{len(records)} *D_NET records but {ends} *END lines, so the file is cut")
    return loads


# netlist

def net_bits(module):
    """{Verilog name of one bit: net number}, bus bits as NAME[INDEX]."""
    bits = {}
    for name, net in gates.field(module, "netnames", dict, "the module").items():
        signals = gates.field(net, "bits", list, f"net {name}")
        for position, bit in enumerate(signals):
            if type(bit) is not int:
                continue
            index = gates.bit_index(net, position, len(signals), f"net {name}")
            bits[f"{name}[{index}]" if len(signals) > 1 or "offset" in net else name] = bit
    return bits


def wire_loads(module, spef):
    """{net number: farads} for every net of the SPEF, which must all be in the module."""
    bits = net_bits(module)
    unknown = sorted(name for name in spef if name not in bits)
    if unknown:
        raise RoutedError(f"the SPEF has nets that the netlist lacks: {', '.join(unknown[:5])}")
    return {bits[name]: farads for name, farads in spef.items()}


def group_of(cell_name):
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, cell_name):
            return group
    return gates.SYNTHESISED


def in_port_order(module, order):
    """The module with its ports in the given order, which must name the same ports."""
    ports = gates.field(module, "ports", dict, "the routed module")
    if sorted(ports) != sorted(order):
        extra, missing = sorted(set(ports) - set(order)), sorted(set(order) - set(ports))
        raise RoutedError(f"the routed netlist's ports differ from the synthesised ones: more {extra}, fewer {missing}")
    return module | {"ports": {name: ports[name] for name in order}}


def routed_spice(design, order, kit, spef=None, source="", top=DESIGN):
    """The routed module as SPICE, with the SPEF's loads when one is given."""
    name, module = gates.top_module(design, top)
    module = in_port_order(module, order)
    cells = gates.field(module, "cells", dict, "the routed module")
    supplies = {cell: group_of(cell) for cell in cells}
    loads = wire_loads(module, spef) if spef is not None else None
    return gates.write_subcircuit(name, module, kit, source, loads=loads, supplies=supplies, joined="wire")


def verilog_design(verilog, liberty):
    """The Yosys JSON netlist of a gate-level Verilog file over the kit's cells."""
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "routed.json"
        script = f"read_liberty -lib {liberty}; read_verilog {verilog}; hierarchy -check -top {DESIGN}; write_json {output}"
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=os.environ | {"TMPDIR": "/tmp"})
        if done.returncode:
            raise RoutedError(f"yosys could not read {verilog}: {(done.stderr or done.stdout).strip()[-400:]}")
        return json.loads(output.read_text())


# corners

def corners(paths):
    """{corner name: capacitor setting} of the configurations' [[corner]] entries."""
    found = {}
    for path in paths:
        try:
            entries = tomllib.loads(Path(path).read_text()).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RoutedError(f"cannot read {path}: {error}") from None
        for entry in entries:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise RoutedError(f"{path} has a corner with no name")
            cap = entry.get("cap", "typ")
            if cap not in EXTRACTIONS:
                raise RoutedError(f"corner {entry['name']} of {path} has capacitors {cap!r}")
            if found.get(entry["name"], cap) != cap:
                raise RoutedError(f"corner {entry['name']} is given twice with other capacitors")
            found[entry["name"]] = cap
    if not found:
        raise RoutedError("the configurations name no corner")
    return found


def spef_path(flow, cap):
    return Path(flow) / "results" / STAGES / f"6_final_{EXTRACTIONS[cap]}.spef"


def write_views(flow, synthesised, out, corner_caps, kit):
    flow, out = Path(flow), Path(out)
    verilog = flow / "results" / STAGES / "6_final.v"
    if not verilog.is_file():
        raise RoutedError(f"{verilog} is missing; run the flow first")
    order = list(gates.field(gates.top_module(json.loads(Path(synthesised).read_text()), DESIGN)[1], "ports", dict,
                             "the synthesised module"))
    design = verilog_design(verilog, Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY)
    loads = {cap: read_spef(spef_path(flow, cap).read_text()) for cap in set(corner_caps.values())}
    for corner, cap in sorted(corner_caps.items()):
        spef = spef_path(flow, cap)
        views = {"extracted": routed_spice(design, order, kit, loads[cap], f"{verilog.name} with {spef.name}"),
                 "ideal": routed_spice(design, order, kit, None, f"{verilog.name} without wires")}
        for view, text in views.items():
            path = out / view / corner / f"{DESIGN}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.routed", description=__doc__.splitlines()[0])
    parser.add_argument("flow", type=Path, help="the flow's work folder")
    parser.add_argument("configs", type=Path, nargs="+", help="configurations whose corners get a view")
    parser.add_argument("--synthesised", type=Path, required=True, help="Yosys JSON of the synthesised logic")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        write_views(arguments.flow, arguments.synthesised, arguments.out, corners(arguments.configs), gates.load_kit())
    except (RoutedError, NetlistError, OSError, ValueError) as error:
        print(f"dinqa.routed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
