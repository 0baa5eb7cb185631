"""Wiring loads of the DAC line, taken from the drawn column's extraction.

CL's extracted capacitance is split by what lies on its other terminal. Coupling to a row's
plate is driven by that plate, so it belongs to the units: each DAC unit gets the column's
average coupling per unit from its top plate to its own bottom plate. Only the coupling to
static nets loads VDAC to VSS.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROWS = 16
UNITS = 2 * ROWS
LINE = "CL"
PLATE = re.compile(r"xrow(\d+)_u")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    """An extracted netlist that cannot give the line's loads."""


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnaum]?)[fF]?", text)
    if not match:
        raise ExtractionError(f"'{text}' is no capacitance")
    return float(match[1]) * (SCALE[match[2].lower()] if match[2] else 1.0)


def line_capacitance(text, cell="dinqa_column"):
    """(coupling to each row's plate, coupling to every other net) of CL, in farads."""
    lines = text.splitlines()
    header = next((line for line in lines if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if header is None:
        raise ExtractionError(f"no subcircuit {cell}")
    if LINE not in header.split()[2:]:
        raise ExtractionError(f"{cell} has no port {LINE}")
    plates, static = {}, {}
    for line in lines:
        if not line[:1] in "cC" or line.lower().startswith(".subckt"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ExtractionError(f"unreadable capacitor: {line}")
        _, first, second, value = words
        if LINE not in (first, second) or first == second:
            continue
        other = second if first == LINE else first
        capacitance = farads(value)
        plate = PLATE.fullmatch(other)
        if plate:
            row = int(plate[1])
            if not 0 <= row < ROWS:
                raise ExtractionError(f"plate of row {row} in a column of {ROWS}")
            plates[row] = plates.get(row, 0.0) + capacitance
        else:
            static[other] = static.get(other, 0.0) + capacitance
    if not static:
        raise ExtractionError(f"no wiring capacitance on {LINE}")
    return plates, static


def loads_file(plates, static, source):
    coupling = sum(plates.values())
    wiring = sum(static.values())
    return "\n".join([
        f"* wiring loads of the DAC line, written by python3 -m dinqa.loads from {source}",
        f"* CL couples {coupling * 1e15:.3f} fF to the row plates and {wiring * 1e15:.3f} fF to static nets",
        f".param dac_unit_coupling={coupling / UNITS * 1e15:.5g}f dac_static_wiring={wiring * 1e15:.5g}f",
    ]) + "\n"


def column_area(report):
    """The drawn column's area from the sign-off's report."""
    if not report.is_file():
        raise ExtractionError(f"{report}: no such file")
    try:
        return float(json.loads(report.read_text())["figures"]["dinqa_column.area_um2"])
    except (ValueError, KeyError, TypeError) as error:
        raise ExtractionError(f"{report}: no area of dinqa_column") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.loads")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("-o", "--output", type=Path, help="write the DAC's load parameters here")
    parser.add_argument("--report", type=Path, help="the column's sign-off report, for its area")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.extracted.is_file():
            raise ExtractionError(f"{arguments.extracted}: no such file")
        plates, static = line_capacitance(arguments.extracted.read_text())
        area = column_area(arguments.report) if arguments.report else None
    except ExtractionError as error:
        print(f"dinqa.loads: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        arguments.output.write_text(loads_file(plates, static, arguments.extracted))
    if area is not None:
        print(f"column area          {area:.1f} um2")
    print(f"CL to row plates     {sum(plates.values()) * 1e15:.3f} fF over {len(plates)} rows")
    print(f"CL to static nets    {sum(static.values()) * 1e15:.3f} fF ({', '.join(sorted(static))})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
