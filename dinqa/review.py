"""Tables of the review and crossing runs, read from the logs that make review and make crossings leave.

python3 -m dinqa.review review|crossings LOG... prints the tables and the command of every run.
A log that is missing, has no command beside it, shows a failed run or lacks a figure that the
table needs makes the exit status 1, after the tables are printed.
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("signoff/dinqa.limits.toml", "signoff/dinqa.toml", "signoff/dac.limits.toml", "benches/crossings.toml")
LEVELS = ("0.03125", "0.5", "0.96875")

# Shares of the architecture's error budget, in LSB = VDD/32, that the review runs are held to.
# Kickback shares its eighth with noise at 6 sigma, and line mismatch its eighth with MIM mismatch.
KICKBACK_SHARE_LSB = 1 / 8
LINE_SHARE_LSB = 1 / 8

SHOWN = {
    "bitcell": ["snm_mv"],
    "comparator": ["offset_mv"],
    "dac_levels": ["even_worst_lsb", "odd_worst_lsb", "distance_31_lsb", "margin_lsb", "decision_errors"],
    "dac": ["level_error_lsb"],
    "sweep": ["count_errors", "column_error_lsb", "lowest_plate_v", "lowest_plate_rst_n_v", "energy_pj"],
}
LINE_FIGURES = ("even_worst_lsb", "odd_worst_lsb", "distance_31_lsb")
DAC_FIGURES = [
    ("dac_29_lsb", "VDAC at code 29"), ("dac_30_lsb", "VDAC at code 30"), ("dac_31_lsb", "VDAC at code 31"),
    ("column_14_lsb", "CL at count 14"), ("column_15_lsb", "CL at count 15"), ("column_16_lsb", "CL at count 16"),
    ("distance_29_lsb", "code 29 from the midpoint of counts 14 and 15"),
    ("distance_30_lsb", "code 30 from count 15"),
    ("distance_31_lsb", "code 31 from the midpoint of counts 15 and 16"),
    ("even_worst_lsb", "worst even code 2n from count n"), ("even_worst_code", "at code"),
    ("odd_worst_lsb", "worst odd code from its counts' midpoint"), ("odd_worst_code", "at code"),
    ("margin_lsb", "smallest distance of an odd code from either of its counts"),
    ("decision_errors", "DEC wrong at odd codes"),
]
CASES = {
    "ss_hot": "ss, 1.62 V, 125 C",
    "ff_low_supply": "ff, 1.62 V, 125 C",
    "fs_high_supply": "fs, 1.98 V, -40 C",
    "sf_high_supply": "sf, 1.98 V, -40 C",
    "ss_passives_low": "ss, 1.62 V, -40 C, R and C low",
    "ff_passives_high": "ff, 1.98 V, 125 C, R and C high",
    "ss": "ss, 1.62 V, -40 C, R and C high",
    "ff": "ff, 1.98 V, 125 C, R and C low",
}

RESULT = re.compile(r"^(?P<bench>[a-z_]+) (?P<where>[^:]+): (?P<rest>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(?P<name>[A-Za-z_]\w*)=(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?$")


class ReviewError(Exception):
    """A log that cannot give the figures of its run."""


@dataclass
class Run:
    name: str
    bench: str
    case: str
    command: str
    results: dict = field(default_factory=dict)     # where (corner and parameters): figures
    failures: list = field(default_factory=list)
    number: int = 0
    netlists: str = ""                              # signoff's words on what was simulated

    def figure(self, name, level=None):
        for where, figures in self.results.items():
            if level is None or f"level={level}" in where.split():
                if name in figures:
                    return figures[name]
        return None


def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        try:
            low = float(match["low"])
            high = float(match["high"]) if match["high"] else low
        except ValueError:
            return None
        figures[match["name"]] = low if low == high else (low, high)
    return figures


def read_run(path):
    """A run from LOG and LOG's command file, named BENCH_CASE after the make target."""
    path = Path(path)
    if not path.is_file():
        raise ReviewError(f"{path}: no such log; run make first")
    command_file = path.with_suffix(".cmd")
    if not command_file.is_file():
        raise ReviewError(f"{command_file}: no command beside the log")
    command = command_file.read_text().strip()
    words = command.split()
    if len(words) < 5 or words[:2] != ["signoff", "sim"]:
        raise ReviewError(f"{command_file}: not a signoff sim command")
    bench = words[3]
    if not path.stem.startswith(bench + "_"):
        raise ReviewError(f"{path}: the log is not named after its bench {bench}")
    run = Run(path.stem, bench, path.stem[len(bench) + 1:], command)
    status = None
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("exit status "):
            status = line.split()[-1]
            continue
        if line.startswith("Not a sign-off. "):
            run.netlists = line[len("Not a sign-off. "):].split("; runs in")[0]
            continue
        match = RESULT.match(line)
        if not match or match["bench"] != bench:
            continue
        figures = parse_figures(match["rest"])
        if figures is None:
            run.failures.append(f"{match['where']}: {match['rest']}")
        else:
            run.results[match["where"]] = figures
    if status is None:
        run.failures.append("the log is cut short (no exit status)")
    if not run.results and not run.failures:
        run.failures.append("no figures in the log")
    return run


def supply(run):
    """VDD of a run: its --at vdd, else its corner's."""
    words = run.command.split()
    for word in words:
        if word.startswith("vdd="):
            return float(word[4:])
    corner = words[words.index("--corner") + 1] if "--corner" in words else None
    for name in CONFIGURATIONS:
        with open(ROOT / name, "rb") as handle:
            for row in tomllib.load(handle).get("corner", []):
                if row["name"] == corner:
                    return float(row["vdd"])
    raise ReviewError(f"{run.name}: no supply for corner {corner}")


def bars():
    """(min, max) of each figure that a locked or project row holds at every corner."""
    found = {}
    for name in CONFIGURATIONS:
        with open(ROOT / name, "rb") as handle:
            configuration = tomllib.load(handle)
        for row in configuration.get("spec", []):
            if row.get("stretch") or row.get("statistic") or row.get("corners") == ["tt"]:
                continue
            found[row["figure"]] = (row.get("min"), row.get("max"))
    return found


def judge(value, bar):
    if value is None:
        return "missing"
    if isinstance(value, tuple):
        value = value[0] if bar[0] is not None else value[1]
    low, high = bar
    if low is not None and value < low:
        return f"fails (min {low:g})"
    if high is not None and value > high:
        return f"fails (max {high:g})"
    return ""


def show(value, digits=3):
    if value is None:
        return "missing"
    if isinstance(value, tuple):
        return f"{value[0]:.{digits}f} to {value[1]:.{digits}f}"
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.{digits}f}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def commands(runs):
    lines = ["", "Runs, each with what signoff says it simulated; cells it does not name as schematics are extracted:", ""]
    for run in runs:
        lines.append(f"{run.number}. `{run.command}`" + (f" ({run.netlists})" if run.netlists else ""))
        lines += [f"   failed: {failure}" for failure in run.failures]
    return lines


def kickback_table(runs, problems):
    by_key = {(run.bench, run.case): run for run in runs}
    rows = []
    for case in [run.case for run in runs if run.bench == "kickback"]:
        floating, driven = by_key[("kickback", case)], by_key.get(("comparator", case))
        for level in LEVELS:
            offset = floating.figure("offset_mv", level)
            reference = driven.figure("offset_mv", level) if driven else None
            try:
                lsb = supply(floating) / 32 * 1e3
            except ReviewError as error:
                problems.append(str(error))
                lsb = None
            drift = floating.figure("kick_fifth_mv", level)
            numbers = (offset, reference, drift, lsb)
            if any(value is None or isinstance(value, tuple) for value in numbers):
                problems.append(f"kickback at {case}, level {level}: a figure is missing")
                rows.append([CASES.get(case, case), level, show(offset), show(reference), "missing", show(drift),
                             "", "", f"{floating.number}, {driven.number if driven else 'none'}"])
                continue
            left = offset - reference
            share = KICKBACK_SHARE_LSB * lsb
            worst = max(abs(left), abs(left + drift))
            rows.append([CASES.get(case, case), level, f"{offset:+.3f}", f"{reference:+.3f}", f"{left:+.3f}",
                         f"{drift:+.3f}", f"{share:.2f}", "fails" if worst > share else "met",
                         f"{floating.number}, {driven.number}"])
    return markdown(["corner", "level x VDD", "floating lines mV", "driven lines mV", "kickback mV",
                     "line drift by the fifth firing mV", "1/8 LSB mV", "share", "runs"], rows)


def dac_table(runs, problems):
    levels = [run for run in runs if run.bench == "dac_levels"]
    rows = []
    for name, label in DAC_FIGURES:
        cells = []
        for run in levels:
            value = run.figure(name)
            if value is None:
                problems.append(f"dac_levels at {run.case}: no {name}")
            cells.append(show(value))
        rows.append([label, *cells])
    status = []
    for run in levels:
        worst = [run.figure(name) for name in ("even_worst_lsb", "odd_worst_lsb", "decision_errors")]
        if any(value is None or isinstance(value, tuple) for value in worst):
            status.append("missing")
        elif worst[2] > 0:
            status.append("fails: DEC wrong")
        elif max(worst[:2]) > LINE_SHARE_LSB:
            status.append(f"fails: over {LINE_SHARE_LSB:g} LSB")
        else:
            status.append(f"met ({LINE_SHARE_LSB:g} LSB)")
    rows.append(["against the line-mismatch share", *status])
    rows.append(["run", *(str(run.number) for run in levels)])
    return markdown(["LSB of VDD/32", *(CASES.get(run.case, run.case) for run in levels)], rows)


def case_of(log):
    """The case of a log named BENCH_CASE.log, whether or not the log exists."""
    stem = Path(log).stem
    for bench in sorted(["kickback", *SHOWN], key=len, reverse=True):
        if stem.startswith(bench + "_"):
            return stem[len(bench) + 1:]
    return stem


def crossings_table(runs, problems, cases):
    limits = bars()
    by_key = {(run.bench, run.case): run for run in runs}
    rows = []
    for bench in SHOWN:
        bench_runs = [by_key.get((bench, case)) for case in cases]
        if not any(bench_runs):
            continue
        levels = LEVELS if bench == "comparator" else (None,)
        for figure in SHOWN[bench]:
            for level in levels:
                label = f"{bench}.{figure}" + (f" at {level}" if level else "")
                cells = []
                for case, run in zip(cases, bench_runs):
                    value = run.figure(figure, level) if run else None
                    if value is None:
                        problems.append(f"{bench} at {case}: no {figure}" + (f" at level {level}" if level else ""))
                    verdict = judge(value, limits.get(f"{bench}.{figure}", (None, None)))
                    if bench == "dac_levels" and figure in LINE_FIGURES and value is not None:
                        verdict = verdict or ("fails (1/8 LSB)" if abs(value) > LINE_SHARE_LSB else "")
                    if bench == "dac_levels" and figure == "decision_errors" and value:
                        verdict = "fails (max 0)"
                    cells.append(show(value) + (f" {verdict}" if verdict and verdict != "missing" else ""))
                rows.append([label, *cells])
        rows.append([f"{bench} run", *(str(run.number) if run else "none" for run in bench_runs)])
    return markdown(["figure", *(CASES.get(case, case) for case in cases)], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.review")
    parser.add_argument("table", choices=["review", "crossings"])
    parser.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)
    problems, runs = [], []
    for log in arguments.logs:
        try:
            runs.append(read_run(log))
        except ReviewError as error:
            problems.append(str(error))
    for number, run in enumerate(runs, start=1):
        run.number = number
        problems += [f"{run.name}: {failure}" for failure in run.failures]

    if arguments.table == "review":
        present = {run.bench for run in runs}
        problems += [f"no {bench} run" for bench in ("kickback", "comparator", "dac_levels") if bench not in present]
        lines = ["Comparator offset on floating real lines against driven lines (input difference at the turn)", ""]
        lines += kickback_table(runs, problems)
        lines += ["", "DAC levels against the column, comparator switched onto both lines", ""]
        lines += dac_table(runs, problems)
    else:
        lines = ["Shortest benches at the crossings", ""]
        lines += crossings_table(runs, problems, list(dict.fromkeys(case_of(log) for log in arguments.logs)))
    lines += commands(runs)
    print("\n".join(lines))
    if problems:
        print("\n".join(["", "Problems:", *(f"- {problem}" for problem in dict.fromkeys(problems))]))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
