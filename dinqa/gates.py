"""Transistor netlist of the synthesised logic.

python3 -m dinqa.gates NETLIST.json -o NETLIST.spice writes the JSON netlist from Yosys
as one .subckt of the kit's sky130_fd_sc_hd cells, each with its pins in the order of
the kit's own SPICE subcircuit.
"""

import argparse
import functools
import json
import os
import re
import sys
from pathlib import Path

SUPPLY = "VDDD"
GROUND = "VSS"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
BUFFER_CELL = "sky130_fd_sc_hd__buf_1"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
# the supply branch of the cells that synthesis placed
SYNTHESISED = "synthesised"
# two output ports on one routed net are joined by a wire
JOIN_OHMS = 1
LINE_LENGTH = 100


class NetlistError(Exception):
    """A netlist that cannot be written as SPICE."""


@functools.lru_cache(maxsize=4)
def load_kit(path=None):
    """Pin order of every .subckt in the kit's cell SPICE."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = Path(path or root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    pins = {}
    for line in re.sub(r"\n\s*\+", " ", path.read_text()).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


# json reading

def field(record, key, kind, where):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, kind):
        raise NetlistError(f"{where} has no {key}")
    return value


def signal(bit, where):
    """A net number or a constant level."""
    if type(bit) is int:
        return bit
    if bit in ("0", "1"):
        return f"constant {bit}"
    raise NetlistError(f"{where} is {bit!r}, not a defined level")


def top_module(design, top):
    modules = field(design, "modules", dict, "the netlist")
    if top is not None:
        if top not in modules:
            raise NetlistError(f"no module {top} in the netlist")
        return top, modules[top]
    names = [name for name, module in modules.items()
             if not (isinstance(module, dict) and "blackbox" in module.get("attributes", {}))]
    if len(names) != 1:
        raise NetlistError(f"the netlist holds {len(names)} modules, name the top with --top")
    return names[0], modules[names[0]]


def port_bits(module):
    """Every port bit, most significant first, with its SPICE name and direction."""
    bits = []
    for name, port in field(module, "ports", dict, "the module").items():
        direction = field(port, "direction", str, f"port {name}")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {name} is {direction}, which the logic never needs")
        signals = [signal(bit, f"port {name}") for bit in field(port, "bits", list, f"port {name}")]
        for position in reversed(range(len(signals))):
            index = bit_index(port, position, len(signals), f"port {name}")
            spice_name = f"{name}{index}" if len(signals) > 1 or "offset" in port else name
            bits.append((signals[position], spice_name, direction))
    return bits


def bit_index(record, position, width, where):
    offset = record.get("offset", 0)
    if type(offset) is not int:
        raise NetlistError(f"{where} has a garbled offset")
    return offset + (width - 1 - position if record.get("upto") else position)


def public_names(module):
    """The first visible name of every net, as name and bit index."""
    names = {}
    for name, net in sorted(field(module, "netnames", dict, "the module").items()):
        bits = field(net, "bits", list, f"net {name}")
        if net.get("hide_name"):
            continue
        for position, bit in enumerate(bits):
            if type(bit) is int and bit not in names:
                index = bit_index(net, position, len(bits), f"net {name}")
                names[bit] = plain_name(f"{name}_{index}" if len(bits) > 1 else name)
    return names


def read_cells(module, kit):
    cells = []
    for name, cell in field(module, "cells", dict, "the module").items():
        kind = field(cell, "type", str, f"cell {name}")
        if kind not in kit:
            raise NetlistError(f"cell {kind} is not in the kit's SPICE")
        directions = field(cell, "port_directions", dict, f"cell {name}")
        connections = field(cell, "connections", dict, f"cell {name}")
        bound = {}
        for pin, bits in connections.items():
            if pin in POWER_PINS:
                raise NetlistError(f"supply pin {pin} of {name} is connected in the netlist")
            if pin not in kit[kind]:
                raise NetlistError(f"{kind} has no pin {pin}")
            if not isinstance(bits, list) or len(bits) > 1:
                raise NetlistError(f"pin {pin} of {name} takes {bits!r}, not one bit")
            if bits:
                bound[pin] = signal(bits[0], f"pin {pin} of {name}")
        for pin in kit[kind]:
            if pin in POWER_PINS:
                continue
            if directions.get(pin) not in ("input", "output"):
                raise NetlistError(f"pin {pin} of {name} ({kind}) has no direction in the netlist")
            if pin not in bound and directions[pin] == "input":
                raise NetlistError(f"input {pin} of {name} ({kind}) is not connected")
        cells.append((kind, name, cell.get("hide_name"), directions, bound))
    return cells


# spice writing

def plain_name(text):
    name = re.sub(r"[^A-Za-z0-9]+", "_", str(text)).strip("_")
    return name if name[:1].isalpha() else "n" + name


class Names:
    """Hands out SPICE names, unique without regard to case."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def claim(self, name):
        if name.lower() in self.used:
            raise NetlistError(f"two nets would both be called {name}")
        self.used.add(name.lower())
        return name

    def fresh(self, base):
        name, suffix = base, 1
        while name.lower() in self.used:
            suffix += 1
            name = f"{base}_{suffix}"
        self.used.add(name.lower())
        return name


def write_subcircuit(name, module, kit, source="", loads=None, supplies=None, joined="buffer"):
    """The module as one .subckt. loads maps a net to its wire capacitance in farads, lumped at the
    net; supplies maps a cell to a group whose VPWR and VPB come through a zero-volt source of its
    own, vsupply_GROUP, so that a bench can read each group's current. Output ports that share a
    net are joined by a buffer, or by a wire of JOIN_OHMS where the layout joins them so."""
    if joined not in ("buffer", "wire"):
        raise NetlistError(f"outputs are joined by a buffer or a wire, not {joined!r}")
    loads, supplies = loads or {}, supplies or {}
    ports = port_bits(module)
    cells = read_cells(module, kit)
    names = Names([SUPPLY, GROUND])
    for _, spice_name, _ in ports:
        names.claim(spice_name)
    for group in set(supplies.values()) | ({SYNTHESISED} if supplies else set()):
        if not re.fullmatch(r"[a-z]+", group):
            raise NetlistError(f"supply group {group!r} is not a lower-case word")
        names.claim(supply_node(group))

    # drivers and loads of each net
    nets = {}

    def net(bit):
        return nets.setdefault(bit, {"drivers": [], "loads": 0, "outputs": []})

    for bit, spice_name, direction in ports:
        if direction == "input":
            net(bit)["drivers"].append(spice_name)
        else:
            net(bit)["outputs"].append(spice_name)
    width = len(str(len(cells)))
    instance_names = Names()
    instances = []
    for index, (kind, cell_name, hidden, directions, bound) in enumerate(cells):
        instance = instance_names.fresh(f"X{index:0{width}d}" if hidden else "X" + plain_name(cell_name))
        instances.append((kind, instance, bound, supplies.get(cell_name)))
        for pin, bit in bound.items():
            if directions[pin] == "output":
                net(bit)["drivers"].append(f"{instance}.{pin}")
            else:
                net(bit)["loads"] += 1
    for bit in nets:
        if isinstance(bit, str):
            net(bit)["drivers"].append(bit)

    # one node for each net, buffers for the ports that share it
    visible = public_names(module)
    port_names = {spice_name for _, spice_name, _ in ports}
    node_of = {}
    buffers = []
    hidden_count = 0
    for bit, group in nets.items():
        label = (group["outputs"] or [visible.get(bit, f"net {bit}")])[0]
        if len(group["drivers"]) > 1:
            raise NetlistError(f"net {label} has more than one driver: {', '.join(group['drivers'])}")
        if not group["drivers"]:
            raise NetlistError(f"net {label} is not driven")
        driver = group["drivers"][0]
        if isinstance(bit, str):
            node = names.fresh("tie_high" if bit.endswith("1") else "tie_low")
        elif driver in port_names:
            node = driver
        elif group["outputs"]:
            node = group["outputs"][0]
        elif bit in visible:
            node = names.fresh(visible[bit])
        else:
            node = names.fresh(f"n{hidden_count:03d}")
            hidden_count += 1
        node_of[bit] = node
        buffers += [(node, output) for output in group["outputs"] if output != node]

    # the tie cell and the port buffers that this writer adds go with the synthesised cells
    added = SYNTHESISED if supplies else None

    def power(group):
        return {pin: supply_node(group) if group and net == SUPPLY else net for pin, net in POWER_PINS.items()}

    groups = sorted({group for *_, group in instances if group} | ({added} if added else set()))
    lines = [f"vsupply_{group} {SUPPLY} {supply_node(group)} 0" for group in groups]
    if any(isinstance(bit, str) for bit in nets):
        nodes = {"HI": node_of.get("constant 1") or names.fresh("tie_high"),
                 "LO": node_of.get("constant 0") or names.fresh("tie_low"), **power(added)}
        lines.append(instance_line(instance_names.fresh("Xtie"), [nodes[pin] for pin in kit[TIE_CELL]], TIE_CELL))
    for kind, instance, bound, group in instances:
        nodes = []
        for pin in kit[kind]:
            if pin in POWER_PINS:
                nodes.append(power(group)[pin])
            elif pin in bound:
                nodes.append(node_of[bound[pin]])
            else:
                nodes.append(names.fresh(plain_name(f"open_{instance}_{pin}")))
        lines.append(instance_line(instance, nodes, kind))
    for node, output in buffers:
        if joined == "wire":
            lines.append(f"rjoin_{output} {node} {output} {JOIN_OHMS}")
            continue
        connections = {"A": node, "X": output, **power(added)}
        lines.append(instance_line(instance_names.fresh(f"Xbuffer_{output}"),
                                   [connections[pin] for pin in kit[BUFFER_CELL]], BUFFER_CELL))
    unknown = [bit for bit in loads if bit not in node_of]
    if unknown:
        raise NetlistError(f"a wire load is given for {len(unknown)} nets that the module does not have")
    for bit, farads in loads.items():
        if farads < 0:
            raise NetlistError(f"net {node_of[bit]} has a negative wire load")
        if farads > 0:
            lines.append(f"cwire_{node_of[bit]} {node_of[bit]} {GROUND} {farads * 1e15:.6g}f")

    header = wrap([".subckt", name] + [spice_name for _, spice_name, _ in ports] + [SUPPLY, GROUND])
    title = f"* {name}, kit cells from {source}" if source else f"* {name}, kit cells"
    return "\n".join([title] + header + lines + [".ends", ""])


def supply_node(group):
    return f"{SUPPLY.lower()}_{group}"


def instance_line(instance, nodes, cell):
    return " ".join([instance] + nodes + [cell])


def wrap(words):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_LENGTH:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def convert(text, kit, top=None, source="", group=None):
    """The JSON netlist as SPICE; group puts every cell on one supply branch of that name."""
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"garbled JSON: {error}") from None
    name, module = top_module(design, top)
    supplies = {cell: group for cell in field(module, "cells", dict, "the module")} if group else None
    return write_subcircuit(name, module, kit, source, supplies=supplies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.gates", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="JSON netlist written by Yosys")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write, when the netlist holds several")
    parser.add_argument("--kit-spice", type=Path, help="the kit's cell SPICE (default under PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        kit = load_kit(arguments.kit_spice)
        text = convert(arguments.netlist.read_text(), kit, arguments.top, arguments.netlist.as_posix(), SYNTHESISED)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"dinqa.gates: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
