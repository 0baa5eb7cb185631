"""Run time of a whole sign-off run, by bench, read from signoff's run folders.

python3 -m dinqa.cputime build/signoff/column build/signoff/dac build/signoff/dinqa

signoff writes NAME.log.cmd when it queues a tool and creates NAME.log when the tool starts, so a
tool's run lasts from the log's creation to its last change. Every tool that signoff starts here
runs on one thread, so this is its core time when it has a core to itself, and more when runs
share the cores. The model bench runs two ngspice processes at once and prints their CPU time
itself, which is taken instead.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

MODEL_CPU = re.compile(r"^ngspice CPU s: (.*)$", re.M)


class TimingError(Exception):
    """A run folder whose times cannot be read."""


def printed_cpu(log_text):
    """CPU seconds that a command bench printed for its own ngspice runs, or None."""
    match = MODEL_CPU.search(log_text)
    if not match:
        return None
    total = 0.0
    for entry in match[1].split(","):
        words = entry.split()
        if len(words) != 2:
            raise TimingError(f"unreadable CPU entry '{entry.strip()}'")
        try:
            total += float(words[1])
        except ValueError:
            raise TimingError(f"unreadable CPU entry '{entry.strip()}'") from None
    return total


def created(path):
    """A file's creation time in seconds, which Python's os.stat does not give on Linux."""
    done = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True, text=True)
    try:
        seconds = float(done.stdout)
    except ValueError:
        seconds = 0.0
    if done.returncode or seconds <= 0:
        raise TimingError(f"{path}: the file system gives no creation time")
    return seconds


def tool_seconds(command):
    """Seconds of the tool queued by one NAME.log.cmd file."""
    log = command.with_suffix("")
    if not log.is_file():
        raise TimingError(f"{command} has no {log.name}")
    printed = printed_cpu(log.read_text(errors="replace"))
    if printed is not None:
        return printed
    seconds = log.stat().st_mtime - created(log)
    if seconds < 0:
        raise TimingError(f"{log} changed before it was created")
    return seconds


def group(command, root):
    """The bench of a run under spec/BENCH/RUN, or the folder's first part (cells, faults)."""
    parts = command.relative_to(root).parts
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1]
    return parts[0] if len(parts) > 1 else "signoff"


def runs(root):
    """{group: [seconds of each run]} of one configuration's sign-off folder. A run is a folder of
    its own (or a tool in the configuration's top folder), its tools added up."""
    root = Path(root)
    if not (root / "report.json").is_file():
        raise TimingError(f"{root} holds no finished sign-off run (no report.json)")
    commands = sorted(root.rglob("*.log.cmd"))
    if not commands:
        raise TimingError(f"{root} holds no tool runs")
    folders = {}
    for command in commands:
        key = (group(command, root), command.parent)
        folders[key] = folders.get(key, 0.0) + tool_seconds(command)
    table = {}
    for (name, _), seconds in folders.items():
        table.setdefault(name, []).append(seconds)
    return table


def table(roots):
    """Markdown rows of configuration, bench, runs, run-min and longest run, longest bench first,
    then the total."""
    rows, total = [], 0.0
    for root in roots:
        config = Path(root).name
        for name, seconds in runs(root).items():
            rows.append((sum(seconds), config, name, len(seconds), max(seconds)))
            total += sum(seconds)
    rows.sort(key=lambda row: (-row[0], row[1], row[2]))
    lines = ["| configuration | bench | runs | run-min | longest run, min |", "|---|---|---|---|---|"]
    lines += [f"| {config} | {name} | {count} | {seconds / 60:.1f} | {longest / 60:.1f} |"
              for seconds, config, name, count, longest in rows]
    lines.append(f"| all | | {sum(row[3] for row in rows)} | {total / 60:.1f} | |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.cputime")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff run folders, build/signoff/NAME")
    arguments = parser.parse_args(argv)
    try:
        lines = table(arguments.folders)
    except (TimingError, OSError) as error:
        print(f"dinqa.cputime: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
