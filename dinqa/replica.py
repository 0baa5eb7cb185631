"""The DAC line beside the column line, from the two extractions.

python3 -m dinqa.replica build/extracted/dinqa_column.spice build/extracted/dinqa_cdac.spice

Each line's extracted capacitance is split by what lies on its other terminal. Coupling to a
bottom plate is driven by that plate, so it adds to the units; only coupling to static nets
attenuates the line. A difference in the static parts moves VDAC against CL in proportion to
the count, and a group whose units couple more or less than the others bends the DAC's levels.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROWS = 16
UNITS = 2 * ROWS
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}
SHOWN_COUNTS = (1, 8, 15)

# the kit's typical cap_mim_m3_1, per um2 of area and per um of perimeter
MIM_AREA_F = 2.0e-15
MIM_PERIMETER_F = 0.19e-15

COLUMN_PLATES = {f"xrow{row}_u": 2 for row in range(ROWS)}
DAC_PLATES = {"ps3": 8, "ps2": 4, "ps1": 2, "ps0": 1, "psx": 1, "pm3": 8, "pm2": 4, "pm1": 2, "pm0": 1, "pmx": 1}
LINES = {"dinqa_column": ("CL", COLUMN_PLATES), "dinqa_cdac": ("VDAC", DAC_PLATES)}
# the rows whose two units belong to different groups, drawn further apart
SHARED_ROWS = (("ps0", "psx"), ("pm0", "pmx"))


class ExtractionError(Exception):
    """An extracted netlist that cannot give a line's capacitance."""


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnaum]?)[fF]?", text)
    if not match:
        raise ExtractionError(f"'{text}' is no capacitance")
    return float(match[1]) * (SCALE[match[2].lower()] if match[2] else 1.0)


def subcircuit(text, cell):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if start is None:
        raise ExtractionError(f"no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractionError(f"subcircuit {cell} has no .ends")
    return lines[start], lines[start + 1:end]


def line_capacitance(text, cell="dinqa_column"):
    """(coupling to each bottom-plate net, coupling to every other net) of the cell's line, in farads."""
    if cell not in LINES:
        raise ExtractionError(f"no line is known for {cell}")
    line, plate_units = LINES[cell]
    header, body = subcircuit(text, cell)
    if line not in header.split()[2:]:
        raise ExtractionError(f"{cell} has no port {line}")
    plates, static = {}, {}
    for entry in body:
        if not entry[:1] in "cC":
            continue
        words = entry.split()
        if len(words) != 4:
            raise ExtractionError(f"unreadable capacitor: {entry}")
        _, first, second, value = words
        if line not in (first, second) or first == second:
            continue
        other = second if first == line else first
        target = plates if other in plate_units else static
        target[other] = target.get(other, 0.0) + farads(value)
    if sorted(plates) != sorted(plate_units):
        raise ExtractionError(f"{line} couples to plates {', '.join(sorted(plates)) or 'none'}, "
                              f"not to every one of {', '.join(sorted(plate_units))}")
    if not static:
        raise ExtractionError(f"no wiring capacitance on {line}")
    return plates, static


def units(text, cell):
    """(width, length) in um of every MIM unit whose top plate is the cell's line."""
    line, _ = LINES[cell]
    _, body = subcircuit(text, cell)
    found = []
    for entry in body:
        words = entry.split()
        if len(words) < 4 or words[3].lower() != "sky130_fd_pr__cap_mim_m3_1" or words[1] != line:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            found.append((float(sizes["w"]), float(sizes["l"])))
        except (KeyError, ValueError):
            raise ExtractionError(f"MIM unit without its size: {entry}") from None
    if len(found) != UNITS:
        raise ExtractionError(f"{cell} holds {len(found)} MIM units on {line}, not {UNITS}")
    return found


def unit_farads(width, length):
    return MIM_AREA_F * width * length + MIM_PERIMETER_F * 2 * (width + length)


class Line:
    """One line's units and wiring from its extraction."""

    def __init__(self, text, cell):
        self.cell = cell
        self.name, self.plate_units = LINES[cell]
        self.plates, self.static = line_capacitance(text, cell)
        self.units = sum(unit_farads(*size) for size in units(text, cell))

    @property
    def coupled(self):
        return sum(self.plates.values())

    @property
    def wiring(self):
        return sum(self.static.values())

    @property
    def total(self):
        return self.units + self.coupled + self.wiring

    def per_unit(self, plate):
        return self.plates[plate] / self.plate_units[plate]


def static_error_lsb(column, dac, count):
    """VDAC - CL in LSB at a count's level that the difference of the static parts causes."""
    return 2 * count * (column.wiring - dac.wiring) / column.total


def group_error_lsb(dac, plate):
    """A group's level error in LSB from its units' plate coupling against the DAC's mean."""
    mean = dac.coupled / UNITS
    unit = dac.units / UNITS + mean
    return dac.plate_units[plate] * (dac.per_unit(plate) - mean) / unit


def table(column, dac):
    femto = 1e15
    lines = [
        "| figure | CL | VDAC | VDAC - CL |",
        "|---|---|---|---|",
        f"| units, kit typical, fF | {column.units * femto:.1f} | {dac.units * femto:.1f} | {(dac.units - column.units) * femto:+.2f} |",
        f"| wiring to bottom plates, fF | {column.coupled * femto:.3f} | {dac.coupled * femto:.3f} | {(dac.coupled - column.coupled) * femto:+.3f} |",
        f"| wiring to static nets, fF | {column.wiring * femto:.3f} | {dac.wiring * femto:.3f} | {(dac.wiring - column.wiring) * femto:+.3f} |",
        f"| total, fF | {column.total * femto:.1f} | {dac.total * femto:.1f} | {(dac.total - column.total) * femto:+.2f} |",
        f"| plate coupling per unit, fF | {column.coupled / UNITS * femto:.4f} | {dac.coupled / UNITS * femto:.4f} | {(dac.coupled - column.coupled) / UNITS * femto:+.4f} |",
    ]
    for count in SHOWN_COUNTS:
        lines.append(f"| static difference at count {count}, LSB | | | {static_error_lsb(column, dac, count):+.4f} |")
    lines += ["", "| DAC group | units | plate coupling per unit, fF | against the column's mean, fF | level error against the DAC's mean, LSB |",
              "|---|---|---|---|---|"]
    mean = column.coupled / UNITS
    for plate, count in dac.plate_units.items():
        shared = " (shared row)" if any(plate in row for row in SHARED_ROWS) else ""
        lines.append(f"| {plate}{shared} | {count} | {dac.per_unit(plate) * femto:.4f} | "
                     f"{(dac.per_unit(plate) - mean) * femto:+.4f} | {group_error_lsb(dac, plate):+.4f} |")
    lines.append(f"| static nets of CL | {', '.join(sorted(column.static))} | | | |")
    lines.append(f"| static nets of VDAC | {', '.join(sorted(dac.static))} | | | |")
    return lines


def column_area(report):
    """The drawn column's area from the sign-off's report."""
    if not report.is_file():
        raise ExtractionError(f"{report}: no such file")
    try:
        return float(json.loads(report.read_text())["figures"]["dinqa_column.area_um2"])
    except (ValueError, KeyError, TypeError) as error:
        raise ExtractionError(f"{report}: no area of dinqa_column") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.replica")
    parser.add_argument("column", type=Path, help="the column's extraction")
    parser.add_argument("dac", type=Path, nargs="?", help="the DAC's extraction")
    parser.add_argument("--report", type=Path, help="the column's sign-off report, for its area")
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.column, arguments.dac):
            if path is not None and not path.is_file():
                raise ExtractionError(f"{path}: no such file")
        column = Line(arguments.column.read_text(), "dinqa_column")
        dac = Line(arguments.dac.read_text(), "dinqa_cdac") if arguments.dac else None
        area = column_area(arguments.report) if arguments.report else None
    except ExtractionError as error:
        print(f"dinqa.replica: {error}", file=sys.stderr)
        return 1
    if area is not None:
        print(f"column area          {area:.1f} um2")
    print(f"CL to row plates     {column.coupled * 1e15:.3f} fF over {len(column.plates)} rows")
    print(f"CL to static nets    {column.wiring * 1e15:.3f} fF ({', '.join(sorted(column.static))})")
    if dac is not None:
        print("\n".join(table(column, dac)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
