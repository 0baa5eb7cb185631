"""make mac and make sweep: one evaluation, or the seventeen counts, of dinqa_top in ngspice.

Arguments are checked before anything is simulated; a bad one stops with exit status 2.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from dinqa import measure, stimulus
from dinqa.spicedata import SimulationDataError, read_raw

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": (1.80, 27, "nom"),
    "ss": (1.62, -40, "high"),
    "ff": (1.98, 125, "low"),
    "sf": (1.62, 125, "nom"),
    "fs": (1.62, -40, "nom"),
}
SUPPLY_RANGE = (1.62, 1.98)
TEMPERATURE_RANGE = (-40, 125)
LEAVES = ("dinqa_bitcell", "dinqa_precharge", "dinqa_rowdriver", "dinqa_dacdriver", "dinqa_comparator")
DRAWN = ("dinqa_column", "dinqa_cdac")

# The kit's standard cells give sizes in units of its .option scale, which ngspice applies
# in HSPICE compatibility mode; the sign-off runs start ngspice the same way.
STARTUP = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class UsageError(Exception):
    pass


def hex_word(text):
    if not re.fullmatch(r"0[xX][0-9a-fA-F]{1,4}", text or ""):
        raise UsageError(f"'{text}' is not a 16-bit hex word such as 0xA5C3")
    return int(text, 16)


def in_range(text, name, bounds, unit):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise UsageError(f"{name}={text} is not a number") from None
    if not bounds[0] <= value <= bounds[1]:
        raise UsageError(f"{name}={text} lies outside the specification's {bounds[0]:g} to {bounds[1]:g} {unit}")
    return value


def settings(arguments):
    if arguments.corner not in CORNERS:
        raise UsageError(f"CORNER={arguments.corner} is unknown; use one of {', '.join(CORNERS)}")
    supply, temperature, passives = CORNERS[arguments.corner]
    vdd = in_range(arguments.vdd, "VDD", SUPPLY_RANGE, "V") if arguments.vdd else supply
    temp = in_range(arguments.temp, "T", TEMPERATURE_RANGE, "C") if arguments.temp else temperature
    return arguments.corner, vdd, temp, passives


def model_lines(process, passives):
    """The kit's section for the process corner, with the capacitor and resistor corner swapped in."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    text = library.read_text()
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise UsageError(f"{library} has no section {process}")
    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include "):
            target = library.parent / line.split()[1].strip("\"'")
            name = str(target).replace("cap_nom", f"cap_{passives}").replace("res_nom", f"res_{passives}")
            if passives != "nom":
                name = name.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
            lines.append(f".include {name}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def build_files(corner):
    """The netlists of one corner: the logic as routed, with the wiring extracted at its RC setting."""
    cells = [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]
    drawn = [ROOT / "build" / "extracted" / f"{block}.spice" for block in DRAWN]
    kit = [Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")]
    files = kit + cells + drawn + [ROOT / "build" / "routed" / "extracted" / corner / "dinqa_ctrl.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise UsageError(f"not built: {', '.join(missing)}; run make first")
    return files


def run_folder(target, corner, vdd, temp):
    """A folder of its own for each run, so that runs at the same settings can go side by side."""
    parent = ROOT / "build" / target
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{corner}_{vdd:g}V_{temp:g}C_", dir=parent))


def simulate(plan, name, corner, vdd, temp, passives, folder):
    folder.mkdir(parents=True, exist_ok=True)
    levels = [str(ROOT / "spice" / "dinqa_top.spice")]
    body = stimulus.deck(plan, f"Dinqa {name} at {corner}, {vdd:g} V, {temp:g} C", f"{name}.raw", includes=levels)
    title, rest = body.split("\n", 1)
    header = [*model_lines(corner, passives), f".temp {temp:g}", f".param vdd={vdd:g}",
              *(f".include {path}" for path in build_files(corner))]
    (folder / f"{name}.sp").write_text("\n".join([title, *header, rest]))
    (folder / f"{name}.raw").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(Error|.*[Ff]atal)", line)]
    if done.returncode or trouble:
        raise SimulationDataError(f"ngspice failed in {folder}: {trouble[:1] or done.returncode}")
    return read_raw(folder / f"{name}.raw")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.run")
    parser.add_argument("target", choices=["mac", "sweep"])
    parser.add_argument("--weights", default="0xA5C3")
    parser.add_argument("--activations", default="0x0FF0")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--temp", default="")
    arguments = parser.parse_args(argv)
    try:
        corner, vdd, temp, passives = settings(arguments)
        if arguments.target == "mac":
            weights, x = hex_word(arguments.weights), hex_word(arguments.activations)
            plan = stimulus.mac_plan(weights, x)
        else:
            plan = stimulus.sweep_plan()
        build_files(corner)
    except UsageError as error:
        print(f"make {arguments.target}: {error}", file=sys.stderr)
        return 2

    folder = run_folder(arguments.target, corner, vdd, temp)
    try:
        vectors = simulate(plan, arguments.target, corner, vdd, temp, passives, folder)
        figures, rows, trials = measure.sweep_figures(vectors, plan)
    except (measure.MeasurementError, SimulationDataError) as error:
        print(f"make {arguments.target}: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.target} at {corner}, {vdd:g} V, {temp:g} C (column and DAC extracted, logic as routed, {folder.relative_to(ROOT)})")
    if arguments.target == "mac":
        count, code, decoded, _, column, error, _, wrong = rows[0]
        print(f"weights {arguments.weights}, activations {arguments.activations}")
        print(f"true count     {count}")
        print(f"code           {code}")
        print(f"decoded count  {decoded}{'  WRONG' if wrong else ''}")
        print(f"column voltage {column:.4f} V ({error:+.3f} LSB against count x VDD/16)")
        return 0 if not wrong else 1
    print("\n".join(measure.sweep_table(rows) + measure.trial_table(trials)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["count_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
