"""Logic bench of dinqa_ctrl: the self-checking testbench in Icarus and in Verilator, and the
reset test in Icarus.

Run by signoff as a command bench in $SIGNOFF_DIR, or by hand with --out.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "dinqa_ctrl.sv"
BENCH = ROOT / "rtl" / "dinqa_ctrl_tb.sv"
RESET_BENCH = ROOT / "rtl" / "dinqa_ctrl_reset_tb.sv"

# The testbench truncates $random on purpose, models the bitcell as a latch, drops START with a
# nonblocking assignment and computes its delays, so these lint classes are waived.
VERILATOR_WAIVERS = ["-Wno-WIDTH", "-Wno-LATCH", "-Wno-INITIALDLY", "-Wno-ZERODLY"]

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
UNKNOWNS = re.compile(r"(\d+) samples, (\d+) unknown outputs")
SHOWN = 10


class BenchError(Exception):
    pass


def summary_line(text, pattern):
    found = [match for match in (pattern.fullmatch(line.strip()) for line in text.splitlines()) if match]
    if not found:
        raise BenchError("the output has no final count")
    if len(found) > 1:
        raise BenchError(f"the output has {len(found)} final counts")
    return [int(value) for value in found[0].groups()]


def bench_counts(text):
    """(passed, failed) from the testbench's output."""
    passed, failed = summary_line(text, SUMMARY)
    listed = sum(" FAIL " in line for line in text.splitlines())
    if passed == 0:
        raise BenchError("no check passed, so the testbench did not run")
    if listed > failed:
        raise BenchError(f"{listed} failures listed against a final count of {failed}")
    return passed, failed


def reset_unknowns(text):
    """Unknown outputs counted by the reset test."""
    samples, unknowns = summary_line(text, UNKNOWNS)
    listed = sum(" UNKNOWN " in line for line in text.splitlines())
    if samples == 0:
        raise BenchError("the reset test took no sample")
    if listed != unknowns:
        raise BenchError(f"{listed} unknown outputs listed against a final count of {unknowns}")
    return unknowns


def run(command, folder, log_name):
    """Output of one tool run in folder; a tool that is missing or exits non-zero is an error."""
    log_path = folder / log_name
    try:
        with open(log_path, "w") as log:
            done = subprocess.run([str(word) for word in command], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    if done.returncode:
        raise BenchError(f"{Path(str(command[0])).name} exited with status {done.returncode}, see {log_path}")
    return log_path.read_text(errors="replace")


def icarus(folder, top, bench):
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top, DESIGN, bench], folder, "build.log")
    return run(["vvp", "-n", f"{top}.vvp"], folder, "run.log")


def verilator(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--binary", "--timing", "-j", "2", *VERILATOR_WAIVERS, "--top-module", "dinqa_ctrl_tb",
         "-Mdir", "obj", "-o", "dinqa_ctrl_tb", DESIGN, BENCH], folder, "build.log")
    return run([folder / "obj" / "dinqa_ctrl_tb"], folder, "run.log")


def version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return "missing"
    lines = done.stdout.strip().splitlines()
    return lines[0] if lines else "unknown"


def show_failures(name, text):
    lines = [line.strip() for line in text.splitlines() if " FAIL " in line or line.strip() == "timeout"]
    for line in lines[:SHOWN]:
        print(f"{name}: {line}")
    if len(lines) > SHOWN:
        print(f"{name}: {len(lines) - SHOWN} more in its run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.logic")
    parser.add_argument("--out", type=Path, help="run folder, $SIGNOFF_DIR if not given")
    arguments = parser.parse_args(argv)
    if arguments.out:
        folder = arguments.out
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        parser.error("give --out, or run it as a signoff command bench")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print(f"icarus: {version(['iverilog', '-V'])}")
    print(f"verilator: {version(['verilator', '--version'])}")

    errors = []
    failures = {}
    for name, simulate in (("icarus", lambda: icarus(folder / "icarus", "dinqa_ctrl_tb", BENCH)),
                           ("verilator", lambda: verilator(folder / "verilator"))):
        try:
            text = simulate()
            passed, failures[name] = bench_counts(text)
        except BenchError as error:
            errors.append(f"{name}: {error}")
            continue
        print(f"{name}: {passed} passed, {failures[name]} failed")
        show_failures(name, text)

    unknowns = None
    try:
        text = icarus(folder / "reset", "dinqa_ctrl_reset_tb", RESET_BENCH)
        unknowns = reset_unknowns(text)
        for line in [line.strip() for line in text.splitlines() if " UNKNOWN " in line][:SHOWN]:
            print(f"reset: {line}")
    except BenchError as error:
        errors.append(f"reset: {error}")

    # a count is printed only when every simulation behind it ran to its end
    if len(failures) == 2:
        print(f"failures = {sum(failures.values())}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    for error in errors:
        print(f"dinqa.logic: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
