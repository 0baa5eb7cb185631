"""The datasheet of dinqa_top, doc/datasheet.md, and its plots, written from finished runs.

python3 -m dinqa.datasheet [--signoff FOLDER...] [--column FOLDER] [--breakdown FOLDER]
[--model FOLDER | --no-model] [--out FILE] writes nothing unless every input is there and readable.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dinqa import measure, stimulus
from dinqa.spicedata import SimulationDataError, read_raw, read_table

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/dinqa.toml"
COLUMN_CONFIGURATION = "signoff/column.toml"
PENDING = "signoff/pending"
DEFAULTS = {
    "signoff": "build/signoff/dinqa",
    "column": "build/signoff/column",
    "breakdown": "build/signoff/dinqa.sim.breakdown",
    "model": "build/model",
    "out": "doc/datasheet.md",
}
MAKERS = {
    "signoff": "signoff run signoff/dinqa.toml (make signoff)",
    "column": "signoff run signoff/column.toml (make column)",
    "breakdown": "signoff sim signoff/dinqa.toml breakdown --corner tt --samples 0",
    "model": "make budget",
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
LSB_PER_VDD = 32

TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
TABLE_KEYS = ("about", "limit", "worst", "unit", "where", "least", "greatest", "status")
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
STATUS = re.compile(r"^(met|missed|not measured)\b")

# figures that a command bench takes from something other than a SPICE netlist
COMMAND_NETLISTS = {"logic": "RTL", "flow": "routed logic, OpenRCX"}
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic\s*$")

BREAKDOWN_FIGURES = ("column_pj", "drivers_pj", "dac_pj", "comparator_pj", "logic_pj", "rest_of_vdda_pj", "total_pj")
# the energy budget's lines, a short name for plots, the breakdown figure that measures each, and
# what that branch of the breakdown bench holds
ENERGY_BUDGET = [
    ("column plates", "column", 1.5, "column_pj", "the bitcells with their plate drivers (dinqa_bitcell)"),
    ("DAC", "DAC", 3.5, "dac_pj", "the DAC's drivers and units (dinqa_cdac)"),
    ("comparator, input switches and SR latch", "comparator", 1.0, "comparator_pj", "dinqa_comparator"),
    ("row, precharge and write drivers", "row drivers", 0.5, "drivers_pj",
     "the sixteen row drivers (dinqa_rowdriver); the precharge and bit-line drivers are standard cells on VDDD"),
    ("logic and its clock on VDDD", "logic", 2.0, "logic_pj", "every cell of dinqa_ctrl, on VDDD"),
    ("reserve", "reserve", 1.5, None, ""),
    ("rest of VDDA", "rest of VDDA", None, "rest_of_vdda_pj", "VDDA less the four branches above"),
]
ENERGY_LIMIT_PJ = 10.0
LAYOUT_PICTURE = "dinqa_column.png"

# the error budget's shares of M = VDD/32
ERROR_BUDGET = [
    ("attenuation", "parasitic attenuation of the column at n = 16, capacitors low", 3 / 8),
    ("injection", "charge injection and feedthrough at precharge release", 1 / 16),
    ("leakage", "hot off-state leakage of CL over 120 ns", 1 / 16),
    ("column", "column total, the specification's VDD/64", 1 / 2),
    ("offset", "comparator offset, 4 sigma", 1 / 4),
    ("lines", "mismatch between the two lines, and MIM unit mismatch", 1 / 8),
    ("noise", "kickback left by line mismatch, and noise at 6 sigma", 1 / 8),
]
OFFSET_SIGMAS = 4
NOISE_SIGMAS = 6


class DatasheetError(Exception):
    """An input that is missing, garbled or does not belong to the design as it stands."""


# sign-off tables

def split_cells(line):
    """Cells of one Markdown table line; an escaped bar stays in its cell."""
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_spec_table(path):
    """Rows of a sign-off spec/table.md, each a dict keyed by TABLE_KEYS."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [(index, line) for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if len(lines) < 2 or split_cells(lines[0][1]) != list(TABLE_HEADER) \
            or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1][1].strip()):
        raise DatasheetError(f"{path}: not a sign-off table (its header is not {' | '.join(TABLE_HEADER)})")
    rows = []
    for index, line in lines[2:]:
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{index}: not a row of {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_KEYS, cells))
        if not row["about"] or not STATUS.match(row["status"]):
            raise DatasheetError(f"{path}:{index}: no row text or no status ('{row['status']}')")
        rows.append(row)
    return rows


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: "Run" = None

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def detail(self):
        """The where text less its corner: parameters, sample or statistic."""
        return self.where[len(self.corner):].strip()


def read_values(path):
    """Values of a sign-off spec/values.csv, one for each figure that a row judged."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != VALUES_HEADER:
        raise DatasheetError(f"{path}: not a sign-off values file (its header is not {','.join(VALUES_HEADER)})")
    values = []
    for index, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{index}: '{text}' is not a number") from None
        if not math.isfinite(value) or not re.fullmatch(r"[a-z_][a-z0-9_]*", row) or not where.strip() or not netlist:
            raise DatasheetError(f"{path}:{index}: garbled value of row '{row}'")
        values.append(Value(row, where.strip(), value, unit, netlist))
    return values


def figures_printed(path, names):
    """The `name = number` figures that a bench printed in one log, every name in names required."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(found[match[1]]):
                raise DatasheetError(f"{path}: {match[1]} is {match[2]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


# configuration

@dataclass
class Row:
    name: str
    about: str
    bench: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: tuple = ()
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    locked: bool = False

    def limit(self):
        parts = []
        if self.high is not None:
            parts.append(f"at most {number(self.high)}")
        if self.low is not None:
            parts.append(f"at least {number(self.low)}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass
class Configuration:
    path: str
    corners: dict
    rows: dict
    benches: set


def read_configuration(path, root=ROOT):
    """Corners, rows and benches of a sign-off configuration, after the files that it includes."""
    corners, rows, benches = {}, {}, set()

    def load(name, depth=0):
        file = root / name
        try:
            with open(file, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{file}: {error}") from None
        if "include" in data and depth < 4:
            load(data["include"], depth + 1)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        benches.update(bench["name"] for bench in data.get("bench", []))
        for spec in data.get("spec", []):
            rows[spec["name"]] = dict(spec, locked=depth > 0)

    load(path)
    table = {}
    for name, spec in rows.items():
        if "figure" not in spec:
            raise DatasheetError(f"{path}: row {name} has no figure")
        bench = spec["figure"].split(".")[0]
        chosen = tuple(spec.get("corners", ()))
        if not chosen:
            chosen = ("tt",) if spec.get("samples") and "tt" in corners else tuple(corners)
        table[name] = Row(name, spec.get("about", name), bench, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                          chosen, int(spec.get("samples", 0)), spec.get("statistic", ""), bool(spec.get("stretch")),
                          spec["locked"])
    return Configuration(str(path), corners, table, benches)


def read_pending(path=ROOT / PENDING):
    """Reasons of the pending list, by key (dinqa:spec:energy, model, ...)."""
    reasons = {}
    path = Path(path)
    if not path.is_file():
        return reasons
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


# runs

@dataclass
class Run:
    folder: Path
    table: list
    values: list
    report: dict = None
    benches: list = field(default_factory=list)

    @property
    def name(self):
        try:
            return str(self.folder.resolve().relative_to(ROOT))
        except ValueError:
            return str(self.folder)

    def describe(self):
        if self.report:
            return f"signoff run {self.report['name']} ({self.report['verdict']}) in {self.name}"
        return f"signoff sim of {', '.join(self.benches)} in {self.name}"


def read_run(folder, what):
    """A sign-off run, or a signoff sim run, from the folder that signoff wrote."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder; it is made by {MAKERS[what]}")
    spec = folder / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise DatasheetError(f"{spec / name}: no such file, so {folder} is no finished run; "
                                 f"it is made by {MAKERS[what]}")
    run = Run(folder, read_spec_table(spec / "table.md"), read_values(spec / "values.csv"))
    for value in run.values:
        value.run = run
    run.benches = sorted(path.name for path in spec.iterdir() if path.is_dir())
    report = folder / "report.json"
    if report.is_file():
        try:
            run.report = json.loads(report.read_text())
            for key in ("name", "verdict", "inputs", "checks"):
                run.report[key]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report}: not a sign-off report ({error})") from None
    return run


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def changed_inputs(run, root=ROOT):
    """Inputs of a sign-off run that differ now from what it simulated."""
    if not run.report:
        return []
    changed = []
    for name, expected in run.report["inputs"].items():
        path = (root / name).resolve()
        if not path.is_file() or digest(path) != expected:
            changed.append(name)
    return changed


def run_folders(bench_folder, where):
    """The run folders of one where: the corner and parameters, and each sample of them."""
    stem = where.split(",")[0].strip().replace(" ", "_").replace("=", "_")
    found = [path for path in sorted(bench_folder.glob(f"{stem}*"))
             if path.is_dir() and (path.name == stem or re.fullmatch(re.escape(stem) + r"_sample_\d+", path.name))]
    if not found:
        raise DatasheetError(f"{bench_folder}: no run folder for {where}")
    return found


def extracted_cells(cells_file):
    """Cells that a run simulated from their extraction, from the cells file that signoff wrote."""
    path = Path(cells_file)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path}: not the cells file of a bench")
    return sorted({match[1] for line in lines if (match := EXTRACTED.match(line))})


LOGIC_VIEWS = [
    (re.compile(r"(^|/)build/routed/extracted/[^/]+/dinqa_ctrl\.spice$"), "routed"),
    (re.compile(r"(^|/)build/routed/ideal/[^/]+/dinqa_ctrl\.spice$"), "routed without wires"),
    (re.compile(r"(^|/)build/dinqa_ctrl\.spice$"), "synthesised"),
]
LOGIC_WORDS = {
    "routed": "the logic as the flow routes it, with its extracted wiring",
    "routed without wires": "the logic as the flow routes it, without its wiring",
    "synthesised": "the logic as synthesised, with ideal wires",
}
# the logic's supply branches, as the sweep and the breakdown bench name them
LOGIC_GROUPS = [
    ("synthesised", "the cells placed by synthesis"),
    ("inputs", "port buffers of the user's inputs"),
    ("outputs", "port buffers of the user's outputs"),
    ("clock", "the clock buffer"),
    ("hold", "hold buffers"),
    ("repair", "buffers of the flow's timing repair"),
]


def logic_view(cells_file):
    """Which view of dinqa_ctrl a bench's cells file includes, or None for a bench without it."""
    text = Path(cells_file).read_text(errors="replace")
    included = [match[1] for match in re.finditer(r'(?m)^\.include\s+"?([^"\s]*dinqa_ctrl\.spice)"?\s*$', text)]
    if not included:
        return None
    if len(included) > 1:
        raise DatasheetError(f"{cells_file}: dinqa_ctrl is included {len(included)} times")
    for pattern, view in LOGIC_VIEWS:
        if pattern.search(included[0]):
            return view
    raise DatasheetError(f"{cells_file}: {included[0]} is no view of dinqa_ctrl known to the datasheet")


def netlist_of(cells_file):
    """What a bench's cells file simulates: its extracted cells, or schematic, and the logic's view."""
    cells = extracted_cells(cells_file)
    view = logic_view(cells_file)
    netlist = f"{', '.join(cells)} extracted" if cells else "schematic"
    return f"{netlist}, logic {view}" if view else netlist


def simulated(value, row):
    """What a value was simulated on: schematic, extracted cells, RTL or routed logic."""
    if value.netlist == "layout":
        return "extracted"
    if value.netlist == "configured" and row.bench in COMMAND_NETLISTS:
        return COMMAND_NETLISTS[row.bench]
    # a deck whose every block is extracted or configured runs on configured netlists, and its
    # cells file says which
    if value.netlist not in ("schematic", "configured"):
        raise DatasheetError(f"row {row.name}: unknown netlist '{value.netlist}'")
    folders = run_folders(value.run.folder / "spec" / row.bench, value.where)
    kinds = {netlist_of(folder / "cells.spice") for folder in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"row {row.name} at {value.where}: its samples simulated different netlists")
    return kinds.pop()


# rows

def number(value, unit=""):
    if unit in ("counts", "rows", "") and float(value).is_integer():
        return str(int(value))
    return f"{value:.4g}"


def worst(values, low=None, high=None):
    """The value nearest to its limit: the least under a lower limit, the greatest under an upper one."""
    if not values:
        raise DatasheetError("no values to take the worst of")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value.value - low, high - value.value))
    if low is not None:
        return min(values, key=lambda value: value.value)
    return max(values, key=lambda value: value.value)


def corner_cell(row, values):
    """One corner of a row: its only value, its range over samples, or its worst with where it lies."""
    if not values:
        return ""
    if len(values) == 1:
        text = number(values[0].value, row.unit)
        detail = values[0].detail
        return f"{text} ({detail})" if detail and "sample" not in detail else text
    if all(re.search(r"\bsample \d+$", value.where) for value in values):
        low, high = min(value.value for value in values), max(value.value for value in values)
        if low == high:
            return f"{number(low, row.unit)} in each of {len(values)} samples"
        return f"{number(low, row.unit)} to {number(high, row.unit)} over {len(values)} samples"
    chosen = worst(values, row.low, row.high)
    detail = f"{chosen.detail}, " if chosen.detail else ""
    return f"{number(chosen.value, row.unit)} ({detail}worst of {len(values)})"


@dataclass
class Result:
    row: Row
    values: list
    status: str
    netlists: list
    pending: str = ""


def collect(configuration, runs, pending):
    """Every row of a configuration from its runs. A row or corner that no run gives is a hole, unless
    the row is on the pending list and no run could have measured it."""
    by_about = {}
    for run in runs:
        for entry in run.table:
            by_about.setdefault(entry["about"], []).append((run, entry))
    owner = {}
    for run in runs:
        for key in {(value.row, value.where) for value in run.values}:
            if key in owner:
                raise DatasheetError(f"row {key[0]} at {key[1]}: given by both {owner[key].name} and {run.name}")
            owner[key] = run
    config_name = Path(configuration.path).stem
    results, holes = [], []
    for row in configuration.rows.values():
        values = [value for run in runs for value in run.values if value.row == row.name]
        entries = by_about.get(row.about, [])
        statuses = []
        for _, entry in entries:
            if entry["status"] not in statuses:
                statuses.append(entry["status"])
        reason = pending.get(f"{config_name}:spec:{row.name}", "")
        for run, _ in entries:
            if run.report:
                for item in run.report["checks"].get("spec", {}).get("items", []):
                    if item.get("name") == row.name and item.get("pending"):
                        reason = item["pending"]
        if not values:
            unmeasurable = row.bench not in configuration.benches or (entries and statuses == ["not measured"])
            if reason and unmeasurable:
                results.append(Result(row, [], "not measured", [], reason))
            else:
                holes.append(f"{row.name}: no value in the runs given")
            continue
        missing = [corner for corner in row.corners if corner not in {value.corner for value in values}]
        if missing:
            holes.append(f"{row.name}: no value at {', '.join(missing)}")
        if row.samples and not row.statistic:
            for corner in row.corners:
                samples = {value.where for value in values if value.corner == corner and "sample" in value.where}
                if len(samples) != row.samples:
                    holes.append(f"{row.name}: {len(samples)} of {row.samples} samples at {corner}")
        netlists = sorted({simulated(value, row) for value in values})
        status = "; ".join(statuses) if statuses else ""
        if not status:
            holes.append(f"{row.name}: no status in the runs' tables")
        results.append(Result(row, values, status, netlists, reason if not status.startswith("met") else ""))
    if holes:
        raise DatasheetError(f"{configuration.path}: the runs given leave holes: " + "; ".join(holes))
    return results


def values_of(results, name):
    for result in results:
        if result.row.name == name:
            return result.values
    raise DatasheetError(f"no row {name}")


# energy breakdown

@dataclass
class Breakdown:
    figures: dict
    netlist: str
    run: Run


def read_breakdown(folder, corner="tt"):
    """The breakdown bench's figures, which it prints and judges against no row."""
    run = read_run(folder, "breakdown")
    bench = Path(folder) / "spec" / "breakdown" / corner
    if not bench.is_dir():
        raise DatasheetError(f"{bench}: no breakdown run at {corner}; it is made by {MAKERS['breakdown']}")
    figures = figures_printed(bench / "post.log", BREAKDOWN_FIGURES)
    parts = sum(value for name, value in figures.items() if name != "total_pj")
    if abs(parts - figures["total_pj"]) > 1e-3 * max(1.0, abs(figures["total_pj"])):
        raise DatasheetError(f"{bench / 'post.log'}: the parts add up to {parts:.4f} pJ, the total is {figures['total_pj']:.4f} pJ")
    groups = logic_groups(bench / "post.log", "logic_{}_pj", figures["logic_pj"])
    return Breakdown(figures | groups, netlist_of(bench / "cells.spice"), run)


def logic_groups(log, name, vddd_pj):
    """The logic's supply branches that a log prints, which must add up to the logic's VDDD."""
    printed = Path(log).read_text(errors="replace")
    present = [name.format(group) for group, _ in LOGIC_GROUPS if re.search(rf"(?m)^\s*{name.format(group)}\s*=", printed)]
    if not present:
        return {}
    groups = figures_printed(log, present)
    if abs(sum(groups.values()) - vddd_pj) > 0.02 * abs(vddd_pj):
        raise DatasheetError(f"{log}: the logic's branches add up to {sum(groups.values()):.4f} pJ against {vddd_pj:.4f} pJ")
    return groups


# error and noise model, whose output is read here and nowhere else

MODEL_FIGURES = (
    "code_diff_lsb", "attenuation_16_lsb", "column_injection_lsb", "leak_120ns_lsb", "model_decode_margin_lsb",
    "offset_sigma_low_mv", "offset_sigma_mid_mv", "offset_sigma_high_mv",
    "noise_sigma_low_uv", "noise_sigma_mid_uv", "noise_sigma_high_uv",
)


def model_figures(folder, configuration):
    """The error and noise model's figures at each corner, from the model's own output files.

    Expects one model bench run for each corner, FOLDER/CORNER, as `make budget` leaves them, each
    with the figures printed by the command bench in spec/model/CORNER/command.log. Returns
    {corner: {contributor of ERROR_BUDGET, "code_diff" or "decode_margin": LSB}}; a contributor that the
    model does not give is left out. Any corner, file or figure missing stops the datasheet.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no model runs; they are made by {MAKERS['model']}, "
                             "and MODEL_RUNS=none leaves the model out")
    result = {}
    for corner in [corner for corner in CORNERS if corner in configuration.corners]:
        log = folder / corner / "spec" / "model" / corner / "command.log"
        printed = figures_printed(log, MODEL_FIGURES)
        lsb_mv = 1e3 * corner_vdd(configuration, corner) / LSB_PER_VDD
        result[corner] = {
            "attenuation": abs(printed["attenuation_16_lsb"]),
            "injection": abs(printed["column_injection_lsb"]),
            "leakage": abs(printed["leak_120ns_lsb"]),
            "offset": OFFSET_SIGMAS * max(printed[f"offset_sigma_{tag}_mv"] for tag in ("low", "mid", "high")) / lsb_mv,
            "noise": NOISE_SIGMAS * max(printed[f"noise_sigma_{tag}_uv"] for tag in ("low", "mid", "high")) / 1e3 / lsb_mv,
            "code_diff": printed["code_diff_lsb"],
            "decode_margin": printed["model_decode_margin_lsb"],
        }
    return result


def corner_vdd(configuration, corner):
    try:
        return float(configuration.corners[corner]["vdd"])
    except KeyError:
        raise DatasheetError(f"{configuration.path}: no corner {corner} with a supply") from None


# plots' data

def sweep_rows(results, corners=CORNERS):
    """Counts, codes and column voltages of the sweep at each corner, decoded from its raw file by
    dinqa.measure, with the worst column error checked against the run's own value."""
    errors = {value.corner: value for value in values_of(results, "column_error") if value.where in corners}
    curves = {}
    for corner in corners:
        value = errors.get(corner)
        if value is None:
            raise DatasheetError(f"no column error at {corner} in the runs given")
        raw = value.run.folder / "spec" / "sweep" / corner / "sweep.raw"
        try:
            figures, rows, _ = measure.sweep_figures(read_raw(raw), stimulus.sweep_plan())
        except (SimulationDataError, measure.MeasurementError) as error:
            raise DatasheetError(f"{raw}: {error}") from None
        if abs(figures["column_error_lsb"] - value.value) > 1e-4 * max(1.0, value.value):
            raise DatasheetError(f"{raw}: column error {figures['column_error_lsb']:.6g} LSB, "
                                 f"the run's values say {value.value:.6g}")
        curves[corner] = (value.run, rows)
    return curves


def offsets_by_level(results, levels=("0.03125", "0.5", "0.96875")):
    """Offset of every mismatch sample at each level, from the comparator's own tables, in mV; the
    sigma of each level must be the run's own."""
    offsets = {}
    for value in values_of(results, "comparator_offset"):
        level = re.search(r"level=([0-9.]+)", value.where)
        if not level or level[1] not in levels:
            continue
        folders = run_folders(value.run.folder / "spec" / "comparator", value.where)
        samples = []
        for folder in folders:
            try:
                table = read_table(folder / "comparator.dat", ["time", "v(inp)", "v(inn)", "v(clkc)", "v(dec)"])
                taken = measure.decisions(table["time"], table["v(inp)"], table["v(inn)"], table["v(clkc)"], table["v(dec)"])
                samples.append(measure.offset_volts(taken) * 1e3)
            except (SimulationDataError, measure.MeasurementError) as error:
                raise DatasheetError(f"{folder}: {error}") from None
        sigma = float(np.std(samples, ddof=1)) if len(samples) > 1 else float("nan")
        if not abs(sigma - value.value) <= 1e-3 * max(1.0, value.value):
            raise DatasheetError(f"comparator at level {level[1]}: {len(samples)} samples give a sigma of "
                                 f"{sigma:.4g} mV, the run's values say {value.value:.4g} mV")
        offsets[level[1]] = (value.run, samples)
    missing = [level for level in levels if level not in offsets]
    if missing:
        raise DatasheetError(f"no comparator offset at level {', '.join(missing)} in the runs given")
    return offsets


# document

PINS = [
    ("VDDA", "supply", "Analog supply and conversion reference, for the plate drivers, the DAC drivers and the comparator."),
    ("VDDD", "supply", "Logic supply at the same voltage as VDDA, kept apart so that the logic's energy can be measured."),
    ("VSS", "ground", "Ground of both supplies."),
    ("CLK", "input", "Clock, 50 MHz. An evaluation takes eight cycles."),
    ("RST_N", "input", "Asynchronous reset, active low. It stops a conversion and releases the plates slowly, and the weights survive it."),
    ("START", "input", "Starts an evaluation at a rising edge of CLK while BUSY is low."),
    ("X[15:0]", "input", "Activations, captured in latches in the low half of the cycle before the edge that takes START."),
    ("WE", "input", "Writes WD into row WADDR at a rising edge of CLK while BUSY is low."),
    ("WADDR[3:0]", "input", "Row address of a write."),
    ("WD", "input", "Weight of a write."),
    ("CODE[4:0]", "output", "Code of the conversion, valid while DONE is high."),
    ("COUNT[4:0]", "output", "Dot-product count, 0 to 16, equal to (CODE + 1) >> 1 and valid while DONE is high."),
    ("DONE", "output", "High from the end of an evaluation until the next START is taken."),
    ("BUSY", "output", "High from the edge that takes START to the edge that raises DONE. WE and START are ignored while it is high."),
]

# one evaluation, from the RTL of dinqa_ctrl, eight characters a cycle with the rising edge first
TIMING_STATES = ("idle", "RESET", "COMPUTE", "BIT4", "BIT3", "BIT2", "BIT1", "BIT0", "DONE")
LOW, HIGH, UNKNOWN, VALID = "________", "‾" * 8, "xxxxxxxx", "========"
TIMING_WAVES = {
    "CLK": ["/‾‾‾\\___"] * 9,
    "START": ["_/" + "‾" * 6, "‾‾\\_____", *[LOW] * 7],
    "X[15:0]": ["xxxx<===", "==>xxxxx", *[UNKNOWN] * 7],
    "BUSY": [LOW, "/" + "‾" * 7, *[HIGH] * 6, "\\_______"],
    "CONN": [*[LOW] * 3, "/" + "‾" * 7, *[HIGH] * 4, "\\_______"],
    "CLKC": [*[LOW] * 3, "____/‾‾‾", *["\\___/‾‾‾"] * 4, "\\_______"],
    "DONE": [HIGH, "\\_______", *[LOW] * 6, "/" + "‾" * 7],
    "CODE, COUNT": [*[VALID] * 3, *[UNKNOWN] * 5, "<======="],
}


def timing_diagram():
    width = max(len(name) for name in TIMING_WAVES) + 2
    lines = [(" " * width + "".join(f"|{state:<7}" for state in TIMING_STATES)).rstrip(),
             (" " * width + "".join(f"|{cycle:<7}" for cycle in range(-1, len(TIMING_STATES) - 1))).rstrip()]
    for name, cycles in TIMING_WAVES.items():
        if len(cycles) != len(TIMING_STATES) or any(len(cycle) != 8 for cycle in cycles):
            raise DatasheetError(f"timing diagram: {name} is not {len(TIMING_STATES)} cycles of 8 characters")
        lines.append(f"{name:<{width}}" + "".join(cycles))
    return lines


CYCLES = [
    ("0", "RESET", "BUSY rises and DONE falls. PRE and RSTD close in the low half and ground CL and VDAC."),
    ("1", "COMPUTE", "PRE and RSTD open at the rising edge. At the falling edge XB falls on every row whose "
     "activation is one, the plates of the rows that also hold a one rise to VDDA, and the DAC's split half "
     "(16 units) rises while the comparator is still off both lines."),
    ("2", "BIT4", "CONN closes the comparator's input switches. CLKC fires the comparator at the falling edge."),
    ("3 to 6", "BIT3 to BIT0", "One group of the trial's weight moves: its main group rises after a decision of one, "
     "its split group falls after a zero. CLKC fires the comparator at the falling edge."),
    ("7", "DONE", "CODE, COUNT and DONE are valid, BUSY falls and CONN opens. The plates are released at the "
     "rising edge, and the DAC's plates fall slowly in the low half, so VDAC floats near 0 V however long DONE "
     "lasts."),
]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


@dataclass
class Inputs:
    configuration: Configuration
    column_configuration: Configuration
    runs: list
    column_run: Run
    results: list
    column_results: list
    breakdown: Breakdown
    model: dict
    model_folder: Path
    pending: dict


def first_line(inputs):
    runs = [run.describe() for run in inputs.runs] + [inputs.column_run.describe(), inputs.breakdown.run.describe()]
    if inputs.model:
        model = f"and the model's runs in {inputs.model_folder}"
    else:
        model = "and without the error and noise model, left out with MODEL_RUNS=none"
    return f"Generated by `make datasheet` from the {', the '.join(runs)}, {model}. Edit dinqa/datasheet.py, not this file."


def ordered(inputs):
    """Results as printed: the binding and design rows, the column alone, then the stretch rows."""
    everything = inputs.results + inputs.column_results
    return [result for result in everything if not result.row.stretch] + [result for result in everything if result.row.stretch]


def row_name(inputs, result):
    name = result.row.name
    if result in inputs.column_results:
        name = f"{name}, column alone"
    return f"{name} (stretch)" if result.row.stretch else name


def results_section(inputs, corners):
    header = ["row", "limit", *corners, "simulated", "status"]
    rows = []
    for result in ordered(inputs):
        cells = [corner_cell(result.row, [value for value in result.values if value.corner == corner]) for corner in corners]
        rows.append([row_name(inputs, result), result.row.limit(), *cells, "; ".join(result.netlists), result.status])
    return table(header, rows)


def verdicts(inputs):
    """Each sign-off run's verdict, and whatever failed in it that the pending list does not hold."""
    lines = []
    for run in [*inputs.runs, inputs.column_run]:
        if not run.report:
            continue
        failed = [f"{name} {item['name']} ({item['text']})" for name, check in run.report["checks"].items()
                  for item in check.get("items", []) if item.get("status") == "fail" and not item.get("pending")]
        text = f"The sign-off run of {run.report['name']} in {run.name} ended SIGNOFF {run.report['verdict']}"
        if failed:
            text += ". It failed outside the pending list in " + "; ".join(failed)
        lines += [text + ".", ""]
    return lines


def document(inputs, figures):
    configuration = inputs.configuration
    corners = [corner for corner in CORNERS if corner in configuration.corners]
    lines = [first_line(inputs), "", "# Dinqa datasheet", ""]

    lines += [
        "Dinqa (dinqa_top) is a 16-row charge-domain compute-in-memory column for SKY130. It stores sixteen binary",
        "weights in 6T bitcells, takes sixteen binary activations, and returns their dot-product count, 0 to 16,",
        "through a 5-bit successive-approximation conversion at a 50 MHz clock, from 1.62 V to 1.98 V and -40 C",
        "to 125 C. Each row whose weight and activation are both one drives the bottom plates of its two MIM units",
        "to VDDA, and the column line (CL) settles to n x VDD x 2 Cu / (32 Cu + Cp). A DAC line (VDAC) of 32 equal",
        "units, a StrongARM comparator and SAR latches in the logic compare CL against levels in steps of VDD/32.",
        "Counts sit on even codes, and COUNT = (CODE + 1) >> 1, so any total error under VDD/32 still decodes",
        "correctly. The chain is ratiometric to VDDA and needs no reference, bias current or amplifier.",
        "",
        "The DAC is a split array. Its first trial is a split half of 16 units (groups of 8, 4, 2 and 1 and a",
        "spare unit), raised before the comparator joins the lines. Each later trial moves one group of its own",
        "weight, the main group up after a decision of one or the split group down after a zero, so VDAC steps by",
        "exactly that weight and no group switches twice in a conversion. The main half's termination unit stays",
        "at VSS. Every unit on both lines is a 5.0 um x 5.0 um cap_mim_m3_1. The SAR latch of each bit is open",
        "for its whole trial and closes as the state leaves it, a flop delay after the rising edge that ends it.",
        "",
        "## Pins",
        "",
        *table(["pin", "direction", "function"], PINS),
        "",
        "## Operating conditions",
        "",
        "Every row below is judged at these corners, where it names no fewer. The process corner is that of the",
        "kit's transistor models, and resistors and capacitors follow it where a corner names them.",
        "",
        *table(["corner", "process", "VDD", "temperature", "resistors and capacitors"],
               [[name, configuration.corners[name]["process"], f"{configuration.corners[name]['vdd']:g} V",
                 f"{configuration.corners[name]['temp']:g} C", configuration.corners[name].get("cap", "typical")]
                for name in corners]),
        "",
        "## Operation",
        "",
        "An evaluation takes eight cycles. START is taken at a rising edge while BUSY is low, and X[15:0] is",
        "captured in the low half before that edge. DONE rises with CODE and COUNT and holds them until the next",
        "START is taken. That can be at the first rising edge after DONE rises, so evaluations can follow each",
        "other every eight cycles. The diagram follows the RTL of dinqa_ctrl. CONN and CLKC are internal and",
        "drive the comparator.",
        "",
        "```",
        *timing_diagram(),
        "```",
        "",
        *table(["cycle", "state", "action"], CYCLES),
        "",
        "A write takes one cycle while BUSY is low. WADDR and WD are registered at the rising edge, the bit lines",
        "take the data at the falling edge, and the word line of WADDR is high for the low half of the cycle.",
        "RST_N stops an evaluation at once and parks the precharge at the first rising edge after it rises. The",
        "weights survive RST_N and are undefined at power-up.",
        "",
        "## Results",
        "",
        "Each figure is the worst at its corner, over the parameters and samples that its row names, from the",
        "runs named at the top. The simulated column says what each row ran on. Where it names dinqa_column and",
        "dinqa_cdac as extracted, the whole circuit ran on transistors with the extractions of the drawn column",
        "and DAC, and the comparator and the leaf cells as schematics. Where it adds \"logic routed\", the logic",
        "ran as the flow routes it, its final netlist on the kit cells' transistors with each net's extracted",
        "capacitance at the corner's RC setting. The sign-off tool says \"on the schematic\" wherever any block",
        "of a bench is a schematic. The logic rows come from one run with no process corner and stand in the tt",
        "column.",
        "",
        *results_section(inputs, corners),
        "",
        *verdicts(inputs),
    ]

    open_rows = [result for result in ordered(inputs) if result.pending]
    if open_rows:
        lines += ["Rows not met, each with its entry in the pending list as the run read it:", ""]
        lines += [f"- {row_name(inputs, result)}: {result.pending}" for result in open_rows]
        lines += [""]

    lines += ["What each row measures, and whether its limit is the specification's (from the locked limits",
              "files) or the project's own, set by the design review:", ""]
    lines += table(["row", "limit from", "figure"], [[row_name(inputs, result), "specification" if result.row.locked else "design review",
                                                     figure_words(result.row)] for result in ordered(inputs)])
    lines += [""]

    lines += error_budget_section(inputs, corners)
    lines += energy_section(inputs)
    lines += figures_section(inputs, figures)
    return "\n".join(lines).rstrip() + "\n"


# rows whose figure depends on how the sweep drives and loads the circuit
SWEEP_CONDITIONS = ("energy", "energy_5pj")


def sweep_conditions(plan=None, load=None):
    """The sweep's output load and patterns, in a sentence, from the plan that writes its deck."""
    plan = plan or stimulus.sweep_plan()
    load = load or stimulus.OUTPUT_LOAD
    farads = re.fullmatch(r"(\d+(?:\.\d+)?)f", load)
    if not farads:
        raise DatasheetError(f"the sweep's output load {load!r} is not in femtofarads")
    words = {}
    for evaluation in plan.evaluations:
        if evaluation.aborted:
            continue
        if evaluation.x != stimulus.activations(evaluation.weights, evaluation.count):
            raise DatasheetError(f"the sweep's count {evaluation.count} has activations 0x{evaluation.x:04X}, "
                                 "not its lowest rows of weight one and every row of weight zero")
        words.setdefault(evaluation.weights, []).append(evaluation.count)
    if not words:
        raise DatasheetError("the sweep has no complete evaluation")
    for word, counts in words.items():
        if sorted(counts) != list(range(min(counts), max(counts) + 1)):
            raise DatasheetError(f"the sweep's counts on 0x{word:04X} are not one run: {sorted(counts)}")
    runs = [f"{min(counts)} to {max(counts)} on {'the weight word ' if not index else ''}0x{word:04X}"
            for index, (word, counts) in enumerate(words.items())]
    listed = f"{', '.join(runs[:-1])} and {runs[-1]}" if len(runs) > 1 else runs[0]
    return (f"The sweep loads each of CODE, COUNT, DONE and BUSY with {farads[1]} fF, runs counts {listed}, and for "
            "each count activates its lowest rows of weight one and every row of weight zero.")


def figure_words(row):
    return f"{row.about}. {sweep_conditions()}" if row.name in SWEEP_CONDITIONS else row.about


def error_budget_section(inputs, corners):
    configuration = inputs.configuration
    low_vdd = min(float(configuration.corners[corner]["vdd"]) for corner in corners)
    lsb_low = 1e3 * low_vdd / LSB_PER_VDD
    measured = {}

    shares = {key: share for key, _, share in ERROR_BUDGET}

    def against(key, lsb):
        return "within its share" if lsb <= shares[key] else "over its share"

    column = values_of(inputs.results, "column_error")
    column_alone = values_of(inputs.column_results, "column_error")
    top = worst(column, high=1)
    alone = worst(column_alone, high=1)
    measured["column"] = (f"{number(top.value)} at {top.corner} in dinqa_top "
                          f"({simulated(top, configuration.rows['column_error'])}), "
                          f"{number(alone.value)} at {alone.corner} for the column alone (extracted), "
                          f"{against('column', max(top.value, alone.value))}")
    sigma = worst(values_of(inputs.results, "comparator_offset"), high=1)
    lsb_sigma = 1e3 * corner_vdd(configuration, sigma.corner) / LSB_PER_VDD
    offset = OFFSET_SIGMAS * sigma.value / lsb_sigma
    measured["offset"] = (f"{number(offset)} at {sigma.corner}, 4 x {number(sigma.value)} mV, the sigma at "
                          f"{sigma.detail.split(',')[0]} ({simulated(sigma, configuration.rows['comparator_offset'])}), "
                          f"{against('offset', offset)}")

    header = ["contributor", "share", "LSB", f"mV at {low_vdd:g} V"]
    if inputs.model:
        header += [f"model, {corner}" for corner in corners]
    header += ["measured on transistors, LSB"]
    rows = []
    for key, text, share in ERROR_BUDGET:
        fraction = {3 / 8: "3/8", 1 / 16: "1/16", 1 / 2: "1/2", 1 / 4: "1/4", 1 / 8: "1/8"}[share]
        row = [text, fraction, f"{share:.4g}", f"{share * lsb_low:.1f}"]
        if inputs.model:
            row += [number(inputs.model[corner][key]) if key in inputs.model[corner] else "" for corner in corners]
        row.append(measured.get(key, ""))
        rows.append(row)
    margin = worst(values_of(inputs.results, "decode_margin"), low=0)
    row = ["decode margin left, smallest CL - VDAC at a firing edge", "", "", ""]
    if inputs.model:
        row += [number(inputs.model[corner]["decode_margin"]) for corner in corners]
    row.append(f"{number(margin.value)} at {margin.corner}")
    rows.append(row)

    lines = [
        "## Error budget",
        "",
        f"The decoding margin is M = VDD/32 on each side of an even code ({lsb_low:.1f} mV at {low_vdd:g} V). Each",
        "contributor was given its share of M before any sizing. Offset is counted at 4 sigma and noise at 6 sigma.",
        "The measured column is the worst over the corners of the sign-off rows, in LSB of each corner's own",
        "supply. The decode margin is what the comparator is left to resolve once every contributor has acted.",
    ]
    if inputs.model:
        lines += ["The model columns come from the error and noise model, fitted from block simulations at each",
                  "corner. Its figure for the last contributor is the noise alone at 6 sigma, an estimate from .noise",
                  "and kT/C."]
    else:
        lines += ["The error and noise model was left out of this datasheet, so no contributor is split out",
                  "below the column total."]
    lines += ["", *table(header, rows), ""]
    if inputs.model:
        agreement = ", ".join(f"{corner} {number(inputs.model[corner]['code_diff'])}" for corner in corners)
        lines += [f"Model codes against transistor codes, worst difference over counts 0 to 16, LSB: {agreement}.", ""]
    return lines


def energy_section(inputs):
    figures = inputs.breakdown.figures
    rows = []
    for text, _, budget, name, holds in ENERGY_BUDGET:
        measured = figures[name] if name else None
        over = f"{measured - budget:+.2f}" if name and budget is not None else ""
        rows.append([text, "" if budget is None else f"{budget:.1f}", "" if measured is None else f"{measured:.2f}", over, holds])
        if name == "logic_pj":
            rows += [[f"of the logic: {words}", "", f"{figures[f'logic_{group}_pj']:.2f}", "", f"the branch vsupply_{group}"]
                     for group, words in LOGIC_GROUPS if f"logic_{group}_pj" in figures]
    rows.append(["total", f"{ENERGY_LIMIT_PJ:.1f}", f"{figures['total_pj']:.2f}",
                 f"{figures['total_pj'] - ENERGY_LIMIT_PJ:+.2f}", "VDDA and VDDD"])
    lines = [
        "## Energy",
        "",
        "Energy per evaluation and conversion at tt, 1.8 V, 27 C, averaged over the seventeen counts, against the",
        "lines of the energy budget. The breakdown bench runs the sweep's counts with each analog block on a",
        "supply branch of its own, and draws the column out from its schematic so that the row drivers have a",
        f"branch too. The {inputs.breakdown.run.describe()} simulated {netlist_words(inputs.breakdown.netlist)}.",
    ]
    for value in values_of(inputs.results, "energy"):
        if value.where != "tt":
            continue
        log = value.run.folder / "spec" / "sweep" / "tt" / "post.log"
        supplies = figures_printed(log, ("energy_pj", "energy_vdda_pj", "energy_vddd_pj"))
        if abs(supplies["energy_pj"] - value.value) > 1e-4 * value.value:
            raise DatasheetError(f"{log}: energy {supplies['energy_pj']:.6g} pJ, the run's values say {value.value:.6g} pJ")
        lines += [f"The energy row of the results, simulated on {netlist_words(simulated(value, inputs.configuration.rows['energy']))}, "
                  f"reads {value.value:.2f} pJ, {supplies['energy_vdda_pj']:.2f} pJ from VDDA and "
                  f"{supplies['energy_vddd_pj']:.2f} pJ from VDDD."]
        groups = logic_groups(log, "energy_vddd_{}_pj", supplies["energy_vddd_pj"])
        if groups:
            shares = [f"{groups[f'energy_vddd_{group}_pj']:.2f} pJ for {words}" for group, words in LOGIC_GROUPS
                      if f"energy_vddd_{group}_pj" in groups]
            listed = f"{', '.join(shares[:-1])} and {shares[-1]}" if len(shares) > 1 else shares[0]
            lines += [f"The logic's supply branches share out its VDDD as {listed}."]
    return lines + ["", *table(["consumer", "budget pJ", "measured pJ", "over pJ", "branch"], rows), ""]


def netlist_words(netlist):
    """What a run simulated, in words for a sentence that begins "simulated on"."""
    netlist, _, view = netlist.partition(", logic ")
    if view and view not in LOGIC_WORDS:
        raise DatasheetError(f"no words for the logic's view {view!r}")
    logic = f", and {LOGIC_WORDS[view]}" if view else ""
    if netlist == "schematic":
        return "the schematics" + logic
    if netlist.endswith(" extracted"):
        return f"the extracted layout of {netlist[:-len(' extracted')]} and the schematics of the other analog blocks" + logic
    return netlist + logic


def figures_section(inputs, figures):
    lines = ["## Figures", ""]
    for entry in figures:
        lines += [f"![{entry.name}]({entry.path})", "", entry.caption, ""]
    checks = inputs.column_run.report["checks"] if inputs.column_run.report else {}
    verdicts = []
    for check in ("drc", "lvs"):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{inputs.column_run.name}: the column's run has no {check} check")
        verdicts.append(f"{check.upper()} {items[0]['status']}ed ({items[0]['text']})")
    area = inputs.column_run.report["figures"].get("dinqa_column.area_um2")
    if area is None:
        raise DatasheetError(f"{inputs.column_run.name}: the column's run gives no area")
    lines += [
        f"![dinqa_column]({LAYOUT_PICTURE})",
        "",
        "The drawn column, dinqa_column, as layout/dinqa_column.tcl draws it in Magic, rendered from its GDS by",
        f"`klayout -zz -rd cell=dinqa_column -r doc/layout_png.py`; a layout, not a simulation. In the {inputs.column_run.describe()}",
        f"its area is {area:.1f} um2, {' and '.join(verdicts)}. The DAC is drawn the same way by layout/dinqa_cdac.tcl,",
        "the comparator is not drawn yet, and the logic is laid out by the OpenROAD flow alone.",
        "",
    ]
    return lines


# command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.datasheet")
    parser.add_argument("--signoff", nargs="+", default=[DEFAULTS["signoff"]],
                        help="sign-off run of signoff/dinqa.toml, or signoff sim runs that together stand in for it")
    parser.add_argument("--column", default=DEFAULTS["column"], help="sign-off run of signoff/column.toml")
    parser.add_argument("--breakdown", default=DEFAULTS["breakdown"], help="signoff sim run of the breakdown bench")
    model = parser.add_mutually_exclusive_group()
    model.add_argument("--model", default=DEFAULTS["model"], help="the model's runs, one folder a corner")
    model.add_argument("--no-model", action="store_true", help="leave the model out, and say so in the datasheet")
    parser.add_argument("--out", default=DEFAULTS["out"], help="the datasheet; its plots go beside it")
    arguments = parser.parse_args(argv)
    if not arguments.out.endswith(".md"):
        parser.error(f"--out {arguments.out}: the datasheet is a .md file")
    return arguments


def gather(arguments):
    configuration = read_configuration(CONFIGURATION)
    column_configuration = read_configuration(COLUMN_CONFIGURATION)
    pending = read_pending()
    runs = [read_run(folder, "signoff") for folder in arguments.signoff]
    column_run = read_run(arguments.column, "column")
    stale = {run.name: changed_inputs(run) for run in [*runs, column_run]}
    stale = {name: files for name, files in stale.items() if files}
    if stale:
        raise DatasheetError("runs made from other files than the work tree's, to be run again: " + "; ".join(
            f"{name} ({', '.join(files)})" for name, files in stale.items())
            + ". Magic writes time stamps into the GDS, so a rebuilt layout always counts as changed.")
    results = collect(configuration, runs, pending)
    column_results = collect(column_configuration, [column_run], pending)
    breakdown = read_breakdown(arguments.breakdown)
    model = None if arguments.no_model else model_figures(arguments.model, configuration)
    return Inputs(configuration, column_configuration, runs, column_run, results, column_results, breakdown, model,
                  None if arguments.no_model else Path(arguments.model), pending)


def main(argv=None):
    arguments = parse(argv)
    out = Path(arguments.out)
    try:
        from dinqa import plots
        inputs = gather(arguments)
        entries = plots.figures(inputs)
        text = document(inputs, entries)
    except DatasheetError as error:
        print(f"dinqa.datasheet: {error}", file=sys.stderr)
        print("dinqa.datasheet: nothing written", file=sys.stderr)
        return 1
    plots.render(entries, out.parent)
    out.write_text(text)
    print(f"wrote {out} and {len(entries)} plots under {out.parent / plots.PREFIX}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
