"""Transistor netlist of the synthesised logic.

python3 -m dinqa.gates NETLIST.v -o NETLIST.spice writes the gate-level Verilog
from Yosys as one .subckt of the kit's sky130_fd_sc_hd cells, each with its
pins in the order of the kit's own SPICE subcircuit.
"""

import argparse
import functools
import os
import re
import sys
from pathlib import Path

SUPPLY = "VDDD"
GROUND = "VSS"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
BUFFER_CELL = "sky130_fd_sc_hd__buf_1"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
LINE_LENGTH = 100


class NetlistError(Exception):
    """A gate-level netlist that cannot be written as SPICE."""


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


# kit

def spice_lines(text):
    """Logical lines of a SPICE file, with continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Pin order of every .subckt in a SPICE file."""
    pins = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def read_directions(text):
    """Pin directions of every module in the kit's blackbox Verilog."""
    directions = {}
    module = None
    for line in text.splitlines():
        match = re.match(r"\s*module\s+(\w+)", line)
        if match:
            module = directions.setdefault(match.group(1), {})
            continue
        match = re.match(r"\s*(input|output|inout)\s+(\w+)\s*;", line)
        if match and module is not None:
            module[match.group(2)] = match.group(1)
        elif line.strip().startswith("endmodule"):
            module = None
    return directions


class Kit:
    def __init__(self, pins, directions):
        self.pins = pins
        self.directions = directions

    def cell(self, name):
        if name not in self.pins:
            raise NetlistError(f"cell {name} is not in the kit's SPICE")
        if name not in self.directions:
            raise NetlistError(f"cell {name} has no pin directions in the kit's Verilog")
        directions = self.directions[name]
        for pin in self.pins[name]:
            if pin not in POWER_PINS and pin not in directions:
                raise NetlistError(f"pin {pin} of {name} has no direction in the kit's Verilog")
        return self.pins[name], directions


@functools.lru_cache(maxsize=4)
def load_kit(spice_path=None, verilog_path=None):
    folder = kit_folder()
    spice_path = Path(spice_path or folder / "spice" / "sky130_fd_sc_hd.spice")
    verilog_path = Path(verilog_path or folder / "verilog" / "sky130_fd_sc_hd__blackbox.v")
    return Kit(read_subcircuits(spice_path.read_text()), read_directions(verilog_path.read_text()))


# verilog reading

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE | re.DOTALL)

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment", "attribute"):
            value = match.group()
            if kind == "escaped":
                kind, value = "name", value[1:]
            line = text.count("\n", 0, position) + 1
            tokens.append((kind, value, line))
        position = match.end()
    return tokens


def constant_bits(text):
    """Bits of a sized Verilog constant, most significant first."""
    text = re.sub(r"\s", "", text).replace("_", "")
    size, _, rest = text.partition("'")
    rest = rest.lstrip("sS")
    radix, digits = rest[0].lower(), rest[1:]
    if not size:
        raise NetlistError(f"constant {text} has no width")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"constant {text} is not a defined level")
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[radix]
    try:
        value = int(digits, base)
    except ValueError:
        raise NetlistError(f"constant {text} is garbled") from None
    width = int(size)
    return [("const", (value >> index) & 1) for index in range(width - 1, -1, -1)]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise NetlistError(f"line {self.peek()[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("unexpected end of file")
        if value is not None and token[1] != value:
            self.fail(f"expected {value!r}, found {token[1]!r}")
        if kind is not None and token[0] != kind:
            self.fail(f"expected a {kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def name(self):
        value = self.take(kind="name")
        if value in KEYWORDS:
            self.fail(f"keyword {value!r} where a name belongs")
        return value

    def modules(self):
        modules = []
        while self.peek()[0] != "end":
            modules.append(self.module())
        if not modules:
            raise NetlistError("no module in the netlist")
        return modules

    def module(self):
        self.take("module")
        module = Module(self.name())
        self.take("(")
        if self.peek()[1] != ")":
            module.ports.append(self.name())
            while self.peek()[1] == ",":
                self.take(",")
                module.ports.append(self.name())
        self.take(")")
        self.take(";")
        while self.peek()[1] != "endmodule":
            self.statement(module)
        self.take("endmodule")
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"module {module.name}: port {port} has no direction")
        return module

    def range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take(kind="number"))
        self.take(":")
        low = int(self.take(kind="number"))
        self.take("]")
        return high, low

    def declare(self, module, name, span):
        known = module.ranges.get(name, span)
        if known != span:
            self.fail(f"{name} is declared with two widths")
        module.ranges[name] = span

    def statement(self, module):
        keyword = self.peek()[1]
        if keyword in ("input", "output", "inout"):
            self.take()
            span = self.range()
            for name in self.name_list():
                if name not in module.ports:
                    self.fail(f"{name} is declared {keyword} but is no port")
                module.directions[name] = keyword
                self.declare(module, name, span)
        elif keyword in ("wire", "reg"):
            self.take()
            span = self.range()
            for name in self.name_list():
                self.declare(module, name, span)
        elif keyword == "assign":
            self.take()
            line = self.peek()[2]
            target = self.expression()
            self.take("=")
            source = self.expression()
            self.take(";")
            module.assigns.append((target, source, line))
        elif self.peek()[0] == "name" and keyword not in KEYWORDS:
            self.instance(module)
        else:
            self.fail(f"unexpected {keyword!r}")

    def name_list(self):
        names = [self.name()]
        while self.peek()[1] == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        return names

    def instance(self, module):
        cell = self.name()
        name = self.name()
        line = self.peek()[2]
        self.take("(")
        connections = {}
        while self.peek()[1] != ")":
            if connections:
                self.take(",")
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            expression = self.expression() if self.peek()[1] != ")" else []
            self.take(")")
            if pin in connections:
                self.fail(f"pin {pin} of {name} is connected twice")
            connections[pin] = expression
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, connections, line))

    def expression(self):
        kind, value, _ = self.peek()
        if value == "{":
            self.take("{")
            bits = self.expression()
            while self.peek()[1] == ",":
                self.take(",")
                bits += self.expression()
            self.take("}")
            return bits
        if kind == "constant":
            return constant_bits(self.take())
        if kind == "name":
            name = self.name()
            if self.peek()[1] != "[":
                return [("ref", name, None)]
            self.take("[")
            high = int(self.take(kind="number"))
            low = high
            if self.peek()[1] == ":":
                self.take(":")
                low = int(self.take(kind="number"))
            self.take("]")
            return [("ref", name, (high, low))]
        self.fail(f"unexpected {value!r} in an expression")


def bit_indices(span):
    high, low = span
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def expand(module, bits):
    """Resolves name references to single bits, most significant first."""
    expanded = []
    for bit in bits:
        if bit[0] == "const":
            expanded.append(bit)
            continue
        _, name, select = bit
        if name not in module.ranges:
            raise NetlistError(f"net {name} is not declared")
        span = module.ranges[name]
        if span is None:
            if select is not None:
                raise NetlistError(f"net {name} has no bits to select")
            expanded.append(("net", name, None))
            continue
        if select is None:
            select = span
        for index in bit_indices(select):
            if index not in bit_indices(span):
                raise NetlistError(f"bit {index} of {name} is out of range")
            expanded.append(("net", name, index))
    return expanded


# spice writing

def clean(text):
    return re.sub(r"[^A-Za-z0-9]+", "_", str(text)).strip("_")


def plain_name(text):
    name = clean(text)
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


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
        name = base
        suffix = 1
        while name.lower() in self.used:
            suffix += 1
            name = f"{base}_{suffix}"
        self.used.add(name.lower())
        return name


class Nets:
    """Union-find over single bits."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def port_bits(module):
    """Every port bit in module order with its SPICE name and direction."""
    bits = []
    for port in module.ports:
        span = module.ranges[port]
        if span is None:
            bits.append((("net", port, None), port, module.directions[port]))
        else:
            for index in bit_indices(span):
                bits.append((("net", port, index), f"{port}{index}", module.directions[port]))
    return bits


def write_subcircuit(module, kit, source=""):
    ports = port_bits(module)
    names = Names([SUPPLY, GROUND])
    for _, spice_name, direction in ports:
        if direction == "inout":
            raise NetlistError(f"port {spice_name} is inout, which the logic never needs")
        names.claim(spice_name)
    port_of = {bit: (spice_name, direction) for bit, spice_name, direction in ports}

    nets = Nets()
    for bit, _, _ in ports:
        nets.find(bit)
    for target, source_bits, line in module.assigns:
        target = expand(module, target)
        source_bits = expand(module, source_bits)
        if len(target) != len(source_bits):
            raise NetlistError(f"line {line}: assign of {len(source_bits)} bits to {len(target)}")
        for left, right in zip(target, source_bits):
            if left[0] == "const":
                raise NetlistError(f"line {line}: assign to a constant")
            nets.join(left, right)

    # cells
    cells = []
    instance_names = Names()
    for cell, name, connections, line in module.instances:
        pins, directions = kit.cell(cell)
        bound = {}
        for pin, bits in connections.items():
            if pin in POWER_PINS:
                raise NetlistError(f"line {line}: supply pin {pin} of {name} is connected in the netlist")
            if pin not in pins:
                raise NetlistError(f"line {line}: {cell} has no pin {pin}")
            bits = expand(module, bits)
            if len(bits) > 1:
                raise NetlistError(f"line {line}: pin {pin} of {name} takes {len(bits)} bits")
            if bits:
                bound[pin] = bits[0]
                nets.find(bits[0])
        for pin in pins:
            if pin not in POWER_PINS and pin not in bound and directions[pin] != "output":
                raise NetlistError(f"line {line}: input {pin} of {name} ({cell}) is not connected")
        cells.append((cell, instance_names.fresh("X" + (clean(name) or "cell")), pins, directions, bound))

    # drivers and loads of each net
    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), {"bits": [], "drivers": [], "loads": 0})["bits"].append(bit)
    for cell, instance, pins, directions, bound in cells:
        for pin, bit in bound.items():
            group = groups[nets.find(bit)]
            if directions[pin] == "output":
                group["drivers"].append(f"{instance}.{pin}")
            else:
                group["loads"] += 1

    node_of = {}
    buffers = []
    tie_nodes = {}
    for root, group in groups.items():
        members = group["bits"]
        inputs = [port_of[bit][0] for bit in members if port_of.get(bit, ("", ""))[1] == "input"]
        outputs = [port_of[bit][0] for bit in members if port_of.get(bit, ("", ""))[1] == "output"]
        levels = sorted({bit[1] for bit in members if bit[0] == "const"})
        drivers = group["drivers"] + inputs + [f"constant {level}" for level in levels]
        label = outputs[0] if outputs else plain_name(str(members[0][1]))
        if len(drivers) > 1:
            raise NetlistError(f"net {label} has more than one driver: {', '.join(drivers)}")
        if not drivers and (outputs or group["loads"]):
            raise NetlistError(f"net {label} is not driven")

        if inputs:
            node = inputs[0]
            buffered = outputs
        elif levels:
            level = levels[0]
            if level not in tie_nodes:
                tie_nodes[level] = names.fresh("tie_high" if level else "tie_low")
            node = tie_nodes[level]
            buffered = outputs
        elif outputs:
            ordered = [spice_name for _, spice_name, _ in ports if spice_name in outputs]
            node = ordered[0]
            buffered = ordered[1:]
        else:
            named = sorted(members, key=lambda bit: (str(bit[1]).startswith("_"), str(bit[1]), bit[2] or 0))
            bit = named[0]
            base = plain_name(bit[1] if bit[2] is None else f"{bit[1]}_{bit[2]}")
            node = names.fresh(base)
            buffered = []
        node_of[root] = node
        for output in buffered:
            buffers.append((node, output))

    # lines
    lines = []
    if tie_nodes:
        pins, _ = kit.cell(TIE_CELL)
        high = tie_nodes.get(1) or names.fresh("tie_high")
        low = tie_nodes.get(0) or names.fresh("tie_low")
        nodes = {"HI": high, "LO": low, **POWER_PINS}
        lines.append(instance_line(instance_names.fresh("Xtie"), [nodes[pin] for pin in pins], TIE_CELL))
    for cell, instance, pins, directions, bound in cells:
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in bound:
                nodes.append(node_of[nets.find(bound[pin])])
            else:
                nodes.append(names.fresh(plain_name(f"open_{instance}_{pin}")))
        lines.append(instance_line(instance, nodes, cell))
    if buffers:
        pins, directions = kit.cell(BUFFER_CELL)
        for node, output in buffers:
            connections = {"A": node, "X": output, **POWER_PINS}
            lines.append(instance_line(instance_names.fresh(f"Xbuffer_{output}"),
                                       [connections[pin] for pin in pins], BUFFER_CELL))

    header = wrap([".subckt", module.name] + [spice_name for _, spice_name, _ in ports] + [SUPPLY, GROUND])
    title = f"* {module.name}, kit cells from {source}" if source else f"* {module.name}, kit cells"
    return "\n".join([title] + header + lines + [".ends", ""])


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


def convert(text, kit, top=None, source=""):
    modules = Parser(text).modules()
    if top is None:
        if len(modules) > 1:
            raise NetlistError("the netlist holds several modules, name the top with --top")
        module = modules[0]
    else:
        matches = [module for module in modules if module.name == top]
        if not matches:
            raise NetlistError(f"no module {top} in the netlist")
        module = matches[0]
    return write_subcircuit(module, kit, source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.gates", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="gate-level Verilog written by Yosys")
    parser.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write, when the netlist holds several")
    parser.add_argument("--kit-spice", type=Path, help="the kit's cell SPICE (default under PDK_ROOT)")
    parser.add_argument("--kit-verilog", type=Path, help="the kit's blackbox Verilog (default under PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        kit = load_kit(arguments.kit_spice, arguments.kit_verilog)
        text = convert(arguments.netlist.read_text(), kit, arguments.top, arguments.netlist.as_posix())
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"dinqa.gates: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
