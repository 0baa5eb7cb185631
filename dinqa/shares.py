"""Offset shares of dinqa_comparator's matched pairs.

A command bench: `signoff sim signoff/dinqa.toml shares --corner tt --samples 0` runs it with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Each pair gets a threshold step on its INP-side device
alone, the comparator bench finds the shift of the input-referred offset, and the shift per
volt of step times the pair's threshold sigma is that pair's share. The step is one sigma of
the pair unless --step is given, so the ramp's resolution counts alike in every share.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dinqa import measure
from dinqa.spicedata import SimulationDataError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comparator.sp"
LEVELS = (1 / 32, 1 / 2, 31 / 32)

# matched pairs, INP-side device first
PAIRS = (
    ("input switch n", "xmswnp", "xmswnn"),
    ("input switch p", "xmswpp", "xmswpn"),
    ("input hold", "xmholdp", "xmholdn"),
    ("n input pair", "xminp", "xminn"),
    ("p input pair", "xmpinp", "xmpinn"),
    ("fold clear", "xmclrfp", "xmclrfn"),
    ("fold", "xmfoldp", "xmfoldn"),
    ("latch n", "xmlnp", "xmlnn"),
    ("latch p", "xmlpp", "xmlpn"),
    ("latch reset", "xmrstlp", "xmrstln"),
    ("drain reset", "xmrstdp", "xmrstdn"),
    ("buffer n", "xmb1np", "xmb1nn"),
    ("buffer p", "xmb1pp", "xmb1pn"),
)

# threshold matching constants of the kit's models_global.spice, V um, for one device
MATCHING = {
    "nfet_01v8": 3.356e-3,
    "pfet_01v8": 5.856e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8_lvt": 10.89e-3,
}


def drawn_scale(model, width, length):
    """Factor by which the kit's ngspice model scales a device's threshold draw.

    Only nfet_01v8 puts its mismatch term inside the geometry scaling of delvto, so short and
    narrow devices of that flavour draw more than the matching constant says.
    """
    if model != "nfet_01v8":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def pair_sigma(model, width, length):
    """Sigma of the threshold difference of a pair, in volts: (constant, as the model draws it)."""
    plain = MATCHING[model] * math.sqrt(2 / (width * length))
    return plain, plain * drawn_scale(model, width, length)


def devices(netlist_text, cell="dinqa_comparator"):
    """{instance: (model, W, L)} of one subcircuit, in um."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not body:
        raise measure.MeasurementError(f"the netlist holds no {cell}")
    found = {}
    for line in body[1].splitlines():
        match = re.match(r"(x\w+)\s+(?:\S+\s+){4}sky130_fd_pr__(\w+)\s+(.*)", line, re.I)
        if match:
            sizes = {name.lower(): float(value) for name, value in re.findall(r"\b([wl])=([\d.]+)", match[3], re.I)}
            found[match[1].lower()] = (match[2].lower(), sizes["w"], sizes["l"])
    return found


def deck(bench_text, header, netlist, vdd, level, span, alters):
    """The comparator bench at one level and ramp span, with alter lines ahead of its transient."""
    text = bench_text
    for name, value in (("vdd", vdd), ("level", level), ("span", span)):
        text, done = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", text, count=1)
        if not done:
            raise measure.MeasurementError(f"the comparator bench sets no {name}")
    text, done = re.subn(r"(?m)^tran\b", "\n".join(alters + ["tran"]), text, count=1)
    if not done:
        raise measure.MeasurementError("the comparator bench runs no tran in its control section")
    title, _, rest = text.partition("\n")
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{rest}"


def alter_lines(instance, model, step):
    device = f"@m.xcomparator.{instance}.msky130_fd_pr__{model}[delvto]"
    return [f"let base = {device}", f"alter {device} = base + {step}"]


def offset(folder):
    table = read_table(folder / "comparator.dat", ["time", "v(inp)", "v(inn)", "v(clkc)", "v(dec)"])
    taken = measure.decisions(table["time"], table["v(inp)"], table["v(inn)"], table["v(clkc)"], table["v(dec)"])
    return measure.offset_volts(taken)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise measure.MeasurementError(f"ngspice failed in {folder}")
    return offset(folder)


def level_name(level):
    return f"{round(level * 32)}/32"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.shares")
    parser.add_argument("--step", type=float, help="threshold step in V, one pair sigma if not given")
    parser.add_argument("--span", type=float, default=24e-3, help="span of the differential ramp in V")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"dinqa.shares: {error.args[0]} is not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    bench_text = BENCH.read_text()
    found = devices(Path(netlist).read_text())
    missing = [name for _, *pair in PAIRS for name in pair if name not in found]
    if missing:
        print(f"dinqa.shares: the comparator lacks {', '.join(missing)}", file=sys.stderr)
        return 1

    # one run per level and pair, and a nominal run per level
    steps = {label: arguments.step or pair_sigma(*found[instance])[1] for label, instance, _ in PAIRS}
    jobs = {}
    for level in LEVELS:
        jobs[level, None] = deck(bench_text, header, netlist, vdd, level, arguments.span, [])
        for label, instance, _ in PAIRS:
            model = found[instance][0]
            jobs[level, label] = deck(bench_text, header, netlist, vdd, level, arguments.span,
                                      alter_lines(instance, model, steps[label]))
    names = {key: f"{round(key[0] * 32):02d}_{(key[1] or 'nominal').replace(' ', '_')}" for key in jobs}
    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = dict(zip(jobs, pool.map(lambda key: simulate(folder / names[key], jobs[key]), jobs)))
    except (measure.MeasurementError, SimulationDataError) as error:
        print(f"dinqa.shares: {error}", file=sys.stderr)
        return 1

    # table
    heads = [level_name(level) for level in LEVELS]
    lines = ["| pair | device | W/L um | pair sigma mV (constant, model) | "
             + " | ".join(f"sensitivity {head}" for head in heads) + " | "
             + " | ".join(f"share {head} mV" for head in heads) + " |",
             "|" + "---|" * (4 + 2 * len(LEVELS))]
    squares = {level: 0.0 for level in LEVELS}
    for label, instance, _ in PAIRS:
        model, width, length = found[instance]
        plain, drawn = pair_sigma(model, width, length)
        gains = [(results[level, label] - results[level, None]) / steps[label] for level in LEVELS]
        shares = [abs(gain) * drawn for gain in gains]
        for level, share in zip(LEVELS, shares):
            squares[level] += share ** 2
        lines.append(f"| {label} | {model} | {width:g}/{length:g} | {plain * 1e3:.2f}, {drawn * 1e3:.2f} | "
                     + " | ".join(f"{gain:+.3f}" for gain in gains) + " | "
                     + " | ".join(f"{share * 1e3:.2f}" for share in shares) + " |")
    total = ["root sum of squares", "", "", "", *[""] * len(LEVELS), *(f"{math.sqrt(squares[level]) * 1e3:.2f}" for level in LEVELS)]
    lines.append("| " + " | ".join(total) + " |")
    lines.append("")
    lines.append("nominal offsets: " + ", ".join(f"{head} {results[level, None] * 1e3:.3f} mV" for head, level in zip(heads, LEVELS)))
    (folder / "shares.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for tag, level in zip(("low", "mid", "high"), LEVELS):
        print(f"share_rss_{tag}_mv = {math.sqrt(squares[level]) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
