"""Error and noise model of the Dinqa converter, with its parameters from block simulations.

python3 -m dinqa.model bench is the command bench `model` (signoff sets $SIGNOFF_*);
python3 -m dinqa.model report FOLDER prints what a bench run wrote, with the yield over
mismatch draws; python3 -m dinqa.model budget FOLDER... prints the error and energy budget.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import integrate

from dinqa import levels, measure, replica, shares, stimulus
from dinqa.measure import MeasurementError
from dinqa.spicedata import SimulationDataError, read_raw, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BITS = 5
CODES = 1 << BITS
LSB_PER_VDD = measure.LSB_PER_VDD
ROWS = 16
UNITS = 2 * ROWS
OFFSET_LEVELS = (1 / 32, 1 / 2, 31 / 32)
# BIT4's decision follows a long reset and draws on the input switches more than the later ones
FIRINGS = ("first", "later")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BOLTZMANN = 1.380649e-23
PERIOD = 20e-9
# A trial whose residual lies within this band of zero may go either way in the model. At a
# count's own level only the two lines' mismatch separates them, and this is its budget share.
TIE_BAND_LSB = 1 / 8
YIELD_DRAWS = 10000
YIELD_SEED = 1
# the column bench samples CL 0.02 periods before BIT4 and holds the plates until 7.5 periods
DROOP_PERIODS = 4.97


class ModelError(Exception):
    """A block simulation that failed or left output the model cannot read."""


# DAC drive

DAC_UNITS = {"ds3": 8, "ds2": 4, "ds1": 2, "ds0": 1, "dsx": 1, "dm3": 8, "dm2": 4, "dm1": 2, "dm0": 1}


def dac_drive(level):
    """Drive-node voltages of dinqa_cdac, as fractions of VDDA, for VDAC at level LSB.

    The nodes come in the order of the cell's ports; DAC_UNITS gives the units on each.
    """
    if not 0 <= level < CODES:
        raise ValueError(f"DAC level {level} is outside 0 to {CODES - 1}")
    return levels.split_drive(level)


def dac_instance():
    return f"xcdac vdac {' '.join(dac_drive(0))} vdda rstd rstdb vdda 0 dinqa_cdac"


def dac_units_high(level):
    """Units on each drive node that a level drives high, summing to the level."""
    units = {node: DAC_UNITS[node] * volts for node, volts in dac_drive(level).items()}
    if not math.isclose(sum(units.values()), level):
        raise ValueError(f"the drive of level {level} puts {sum(units.values())} units high")
    return units


# decks

def compose(title, body, header, netlist):
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def bench_deck(name, header, netlist, cells):
    """A committed bench, its cells taken from the netlist and its other includes made absolute."""
    text = (BENCHES / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    lines = []
    for line in body.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            path = (BENCHES / match[1]).resolve()
            if not path.is_file():
                raise ModelError(f"benches/{name}.sp includes {match[1]}, which does not exist")
            defined = subcircuits(path.read_text())
            if defined and defined <= cells:
                continue
            line = f".include \"{path}\""
        lines.append(line)
    return compose(title, "\n".join(lines) + "\n", header, netlist)


def set_params(text, values):
    for name, value in values.items():
        text, done = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", text, count=1)
        if not done:
            raise ModelError(f"the deck sets no {name}")
    return text


def pwl(name, node, points, source_ohms="{rsource}"):
    """A PWL source through a resistor; points are (time in ns, volts), held between changes."""
    words = [f"0 {points[0][1]:.6g}"]
    level = points[0][1]
    for moment, volts in points[1:]:
        if volts != level:
            words += [f"{moment:g}n {level:.6g}", f"{moment + 0.2:g}n {volts:.6g}"]
            level = volts
    return [*stimulus.pwl_source(name, words), f"r{name} {name}_in {node} {source_ohms}"]


LINE = [
    "rlinep sourcep inp 2k",
    "xlinep inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1",
    "cwirep inp 0 20f",
]

# DAC block: one evaluation of 100 ns for each level, times in ns from its start
DAC_EVALUATION_NS = 100
DAC_RESET_NS = (10, 20)
DAC_DRIVE_NS = 30
DAC_CONNECT_NS = 50
DAC_FIRINGS_NS = (60, 80)
SAMPLE_BEFORE_NS = 0.2


def dac_deck(header, netlist, vdd, unit_size):
    """Every DAC level from 0 to 31, each sampled on its line, on the comparator's input and
    after two firings with opposite decisions."""
    lsb = vdd / LSB_PER_VDD
    end = DAC_EVALUATION_NS * CODES
    starts = [DAC_EVALUATION_NS * level for level in range(CODES)]
    lines = [
        ".param rsource=200",
        "vsupply vdda 0 {vdd}",
        "",
        "* drive, reset at the start of each evaluation, released slowly as in DONE (FASTB high)",
    ]
    for level in range(CODES):
        dac_units_high(level)
    for node in dac_drive(0):
        points = [(0.0, dac_drive(0)[node] * vdd)]
        for level, start in enumerate(starts):
            points += [(start, dac_drive(0)[node] * vdd), (start + DAC_DRIVE_NS, dac_drive(level)[node] * vdd)]
        lines += pwl(node, node, points)
    reset = [(0.0, vdd)] + [point for start in starts[1:] for point in ((start + DAC_RESET_NS[0], vdd), (start + DAC_RESET_NS[1], 0.0))]
    reset.insert(1, (DAC_RESET_NS[1], 0.0))
    connect = [(0.0, 0.0)] + [point for start in starts for point in ((start + DAC_CONNECT_NS, vdd), (start + DAC_EVALUATION_NS - 1, 0.0))]
    firing = [(0.0, 0.0)] + [point for start in starts for fire in DAC_FIRINGS_NS for point in ((start + fire, vdd), (start + fire + 10, 0.0))]
    lines += pwl("rstd", "rstd", reset) + pwl("rstdb", "rstdb", [(moment, vdd - volts) for moment, volts in reset])
    lines += pwl("conn", "conn", connect) + pwl("connb", "connb", [(moment, vdd - volts) for moment, volts in connect])
    lines += pwl("clkc", "clkc", firing)

    # the other input decides 1 at the first firing and 0 at the second
    other = [(0.0, 2 * lsb)]
    for level, start in enumerate(starts):
        other += [(start, min(level + 2, LSB_PER_VDD) * lsb), (start + DAC_FIRINGS_NS[0] + 11, max(level - 3, 0) * lsb)]
    lines += ["", "* the comparator's other input on a driven line, as in the comparator bench"]
    lines += pwl("line", "sourcep", other, source_ohms="0.1") + LINE
    lines += [
        "",
        dac_instance(),
        "xcomparator inp vdac conn connb clkc dec vdda 0 dinqa_comparator",
        "cdec dec 0 10f",
        "",
        "* capacitance of VDAC and of one unit at 1 MHz",
        "idac 0 vdac dc 0 ac 1",
        f"xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W={unit_size[0]:g} L={unit_size[1]:g} MF=1 m=1",
        "runit unit 0 1G",
        "iunit 0 unit dc 0 ac 1",
        "",
        ".options method=gear reltol=1e-4",
        ".save v(vdac) v(clkc) v(dec) v(vdda) v(unit)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 0.1n {end}n",
        "write dac.raw",
        "ac lin 1 1meg 1meg",
        "let dac_total_ff = imag(1/v(vdac))/(2*pi*1e6)*1e15",
        "let unit_ff = imag(1/v(unit))/(2*pi*1e6)*1e15",
        "print dac_total_ff unit_ff",
        ".endc",
        ".end",
    ]
    return compose("dinqa DAC levels 0 to 31 for the model", "\n".join(lines) + "\n", header, netlist)


def ramp_deck(header, netlist, vdd, level):
    """The comparator bench at one level, with the drains of the N pair saved for the integration time."""
    text = set_params((BENCHES / "comparator.sp").read_text(), {"vdd": vdd, "level": level})
    probes = "v(xcomparator.drainp) v(xcomparator.drainn)"
    text, saved = re.subn(r"(?m)^(\.save .*)$", rf"\1 {probes}", text, count=1)
    text, written = re.subn(r"(?m)^(wrdata comparator\.dat .*)$", rf"\1 {probes}", text, count=1)
    if not saved or not written:
        raise ModelError("the comparator bench has no .save or wrdata line to extend")
    title, _, body = text.partition("\n")
    return compose(title, body, header, netlist)


SEARCH_VOLTS = 0.04
SEARCH_STEPS = 13


def bisection_deck(header, netlist, vdd, level, cases, firings=1):
    """Offsets found by bisection of single decisions from reset, one search for each case.

    cases is a list of (label, alter lines, restore lines). Each search prints
    `bisection LABEL LOW HIGH`, the input difference where DEC turns from 0 to 1 lying between.
    """
    lines = [
        f".param vcm={level * vdd:.6g}",
        "vsupply vdda 0 {vdd}",
        "vcm cm 0 {vcm}",
        "vdiffp sourcep cm dc 0",
        "vdiffn sourcen cm dc 0",
        *LINE,
        "rlinen sourcen inn 2k",
        "xlinen inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1",
        "cwiren inn 0 20f",
        "vconn conn 0 {vdd}",
        "vconnb connb 0 0",
        "vclkc clkcdrive 0 pulse(0 {vdd} 1n 0.2n 0.2n 9.8n 20n)",
        "rclkc clkcdrive clkc 1k",
        "xcomparator inp inn conn connb clkc dec vdda 0 dinqa_comparator",
        "cdec dec 0 10f",
        ".option reltol=1e-4",
        ".save v(dec)",
        ".control",
        "set num_threads=1",
        "setplot const",
    ]
    for label, alters, restores in cases:
        lines += [
            *alters,
            f"let low = {-SEARCH_VOLTS}",
            f"let high = {SEARCH_VOLTS}",
            "let step = 0",
            f"while step < {SEARCH_STEPS}",
            "  let middle = (low + high)/2",
            "  let plus = middle/2",
            "  let minus = -middle/2",
            "  alter vdiffp dc = $&plus",
            "  alter vdiffn dc = $&minus",
            f"  tran 0.05n {11 + 20 * (firings - 1)}n",
            "  let last = v(dec)[length(v(dec))-1]",
            "  set decision = $&last",
            "  setplot const",
            "  destroy all",
            f"  if $decision > {vdd / 2:.6g}",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  let step = step + 1",
            "end",
            f"echo bisection {label} $&low $&high",
            *restores,
        ]
    lines += [".endc", ".end"]
    title = f"dinqa comparator offset by bisection at {level * 32:g}/32 of VDD"
    return compose(title, "\n".join(lines) + "\n", header, netlist)


def noise_deck(header, netlist, vdd, level, pairs):
    """The comparator's input pairs and tails at the start of an evaluation, for .noise.

    The N pair's drains sit at VDDA and the P pair's at VSS, as reset leaves them, and the
    difference of each pair's drain currents is read by noiseless controlled sources.
    """
    def device(name, drain, gate, source, body, spec):
        model, width, length = spec
        return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={width:g} "
                f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")

    lines = [
        "vsupply vdda 0 {vdd}",
        f"vcm cm 0 {level * vdd:.6g}",
        "vin inp cm dc 0 ac 1",
        "",
        "* n pair",
        device("xminp", "dnp", "inp", "tailn", "0", pairs["xminp"]),
        device("xminn", "dnn", "cm", "tailn", "0", pairs["xminn"]),
        device("xmtailn", "tailn", "vdda", "0", "0", pairs["xmtailn"]),
        "vsensenp vdda dnp 0",
        "vsensenn vdda dnn 0",
        "hnp outn middlen vsensenp 1k",
        "hnn middlen 0 vsensenn -1k",
        "",
        "* p pair",
        device("xmpinp", "dpp", "inp", "tailp", "vdda", pairs["xmpinp"]),
        device("xmpinn", "dpn", "cm", "tailp", "vdda", pairs["xmpinn"]),
        device("xmtailp", "tailp", "0", "vdda", "vdda", pairs["xmtailp"]),
        "vsensepp dpp 0 0",
        "vsensepn dpn 0 0",
        "hpp outp middlep vsensepp 1k",
        "hpn middlep 0 vsensepn -1k",
        "",
        "* the fold turns the P pair's current the way of the N pair's",
        "eout out 0 outn outp 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) vin dec 20 1k 100g",
        "setplot noise1",
        "wrdata noise.dat inoise_spectrum",
        ".endc",
        ".end",
    ]
    title = f"dinqa comparator input pairs at {level * 32:g}/32 of VDD, .noise without KLU"
    return compose(title, "\n".join(lines) + "\n", header, netlist)


# simulation

@dataclass
class Run:
    name: str
    text: str
    cpu_s: float = 0.0
    log: str = ""


def simulate(folder, run):
    """One ngspice run on one thread in a folder of its own; any failure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(run.text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    run.log = (folder / "run.log").read_text(errors="replace")
    if code:
        raise ModelError(f"{run.name}: ngspice exited with {code} in {folder}")
    errors = [line for line in run.log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise ModelError(f"{run.name}: {errors[0].strip()} in {folder}")
    return run


def printed(log, names):
    """Values printed as `name = number` in a log; every name must be there."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", log):
        found.setdefault(name, float(value))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the log prints no {', '.join(missing)}")
    return {name: found[name] for name in names}


# block figures

def column_block(vectors, log):
    """Column voltage per count at the end of COMPUTE, its droop while the plates are held, and the
    line's capacitance at 1 MHz."""
    plan = stimulus.column_plan()
    _, rows = measure.column_figures(vectors, plan)
    time_s, line = vectors["time"], vectors["v(cl)"]
    droop = []
    for count, moment in plan.samples:
        start, stop = moment * PERIOD, (moment + DROOP_PERIODS) * PERIOD
        first, last = measure.value_at(time_s, line, start), measure.value_at(time_s, line, stop)
        droop.append(((first + last) / 2, (last - first) / (stop - start)))
    capacitance = printed(log, ["cl_total_ff", "unit_ff"])
    return {
        "counts": [count for count, _, _ in rows],
        "volts": [volts for _, volts, _ in rows],
        "errors_lsb": [error for _, _, error in rows],
        "droop": droop,
        "total": capacitance["cl_total_ff"] * 1e-15,
        "unit": capacitance["unit_ff"] * 1e-15,
    }


def dac_block(vectors, log):
    """Per level: VDAC on its own line, at the first and second firing, after both, and the decisions."""
    need = ["time", "v(vdac)", "v(clkc)", "v(dec)", "v(vdda)"]
    missing = [name for name in need if name not in vectors]
    if missing:
        raise ModelError(f"the DAC run lacks {', '.join(missing)}")
    time_s, vdac, dec = vectors["time"], vectors["v(vdac)"], vectors["v(dec)"]
    vdd = float(np.median(vectors["v(vdda)"]))
    fires = measure.crossings(time_s, vectors["v(clkc)"], vdd / 2)
    planned = np.array([(DAC_EVALUATION_NS * level + fire) * 1e-9 for level in range(CODES) for fire in DAC_FIRINGS_NS])
    if len(fires) != len(planned) or np.max(np.abs(fires - planned - 0.1e-9)) > 1e-9:
        raise ModelError(f"{len(fires)} firings in the DAC run, the plan has {len(planned)}")
    sample = lambda moment: measure.value_at(time_s, vdac, (moment - SAMPLE_BEFORE_NS) * 1e-9)
    levels = []
    for level in range(CODES):
        start = DAC_EVALUATION_NS * level
        decisions = [measure.logic_level(measure.value_at(time_s, dec, (start + fire + 9.8) * 1e-9), vdd)
                     for fire in DAC_FIRINGS_NS]
        levels.append({
            "level": level,
            "line": sample(start + DAC_CONNECT_NS),
            "fires": [sample(start + fire) for fire in DAC_FIRINGS_NS],
            "after": sample(start + DAC_EVALUATION_NS - 1),
            "decisions": decisions,
        })
    capacitance = printed(log, ["dac_total_ff", "unit_ff"])
    return {"levels": levels, "total": capacitance["dac_total_ff"] * 1e-15, "unit": capacitance["unit_ff"] * 1e-15}


def integration_time(table, vdd):
    """Median time from each firing of CLKC to the mean of the N pair's drains falling to half the supply."""
    time_s = table["time"]
    drains = (table["v(xcomparator.drainp)"] + table["v(xcomparator.drainn)"]) / 2
    fires = measure.crossings(time_s, table["v(clkc)"], vdd / 2)
    falls = measure.crossings(time_s, drains, vdd / 2, rising=False)
    times = []
    for fire in fires:
        later = falls[(falls > fire) & (falls < fire + PERIOD / 2)]
        if len(later):
            times.append(float(later[0] - fire))
    if len(times) < len(fires) / 2:
        raise ModelError(f"the drains fell in only {len(times)} of {len(fires)} firings")
    return float(np.median(times))


def ramp_block(folder, vdd):
    names = ["time", "v(inp)", "v(inn)", "v(clkc)", "v(dec)", "v(xcomparator.drainp)", "v(xcomparator.drainn)"]
    table = read_table(folder / "comparator.dat", names)
    taken = measure.decisions(table["time"], table["v(inp)"], table["v(inn)"], table["v(clkc)"], table["v(dec)"])
    return measure.offset_volts(taken), integration_time(table, vdd)


def bisection_block(log, labels):
    found = {}
    for label, low, high in re.findall(r"(?m)^bisection (\S+) (\S+) (\S+)\s*$", log):
        low, high = float(low), float(high)
        if high >= SEARCH_VOLTS * (1 - 1e-6) or low <= -SEARCH_VOLTS * (1 - 1e-6) or not 0 < high - low < 1e-3:
            raise ModelError(f"the offset search for {label} ended at {low:g} to {high:g} V, outside its range")
        found[label] = (low + high) / 2
    missing = [label for label in labels if label not in found]
    if missing:
        raise ModelError(f"no offset search result for {', '.join(missing)}")
    return found


def noise_block(folder, integration):
    """Input-referred noise of the comparator, integrated over one evaluation's integration window.

    An integration over t weighs the input-referred density by sinc(pi f t) squared.
    """
    table = read_table(folder / "noise.dat", ["frequency", "inoise_spectrum"])
    frequency, density = table["frequency"], table["inoise_spectrum"]
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise spectrum is not positive over a rising frequency")
    weight = np.sinc(frequency * integration) ** 2
    return float(math.sqrt(integrate.trapezoid(density ** 2 * weight, frequency)))


SWEEPS = ("model_low", "model_high")


def sweep_block(runs):
    """The transistor codes of counts 0 to 16 from the model's two sweeps, each (vectors, plan)."""
    counts, trials, margins, errors, wrong = {}, {}, [], [], 0
    for vectors, plan in runs:
        figures, rows, taken = measure.sweep_figures(vectors, plan)
        counts |= {count: code for count, code, *_ in rows}
        trials |= {count: steps for count, steps in taken}
        margins.append(figures["decode_margin_lsb"])
        errors.append(figures["column_error_lsb"])
        wrong += figures["count_errors"]
    if sorted(counts) != list(range(ROWS + 1)):
        raise ModelError(f"the sweeps ran counts {sorted(counts)}, not 0 to {ROWS}")
    return {"codes": [counts[count] for count in range(ROWS + 1)],
            "trials": trials,
            "decode_margin_lsb": min(margins),
            "column_error_lsb": max(errors),
            "count_errors": wrong}


# netlist facts

def subcircuit_text(netlist_text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist_text)
    if not body:
        raise ModelError(f"the netlist holds no {cell}")
    return body[0]


def drawn(netlist_text, cell):
    """The cell's extraction from the netlist; a schematic has no wiring capacitors."""
    body = subcircuit_text(netlist_text, cell)
    if not re.search(r"(?im)^c\S*\s", body):
        raise ModelError(f"{cell} in the netlist is no extraction: it has no wiring capacitance")
    return body


def dac_unit_size(netlist_text):
    """The MIM unit of the extracted dinqa_cdac."""
    sizes = replica.units(drawn(netlist_text, "dinqa_cdac"), "dinqa_cdac")
    if len(set(sizes)) != 1:
        raise ModelError(f"dinqa_cdac holds MIM units of {len(set(sizes))} sizes, not one")
    return sizes[0]


def row_coupling(netlist_text):
    """CL's extracted coupling to one row's plate."""
    plates, _ = replica.line_capacitance(drawn(netlist_text, "dinqa_column"), "dinqa_column")
    return sum(plates.values()) / ROWS


def dac_coupling(netlist_text):
    """VDAC's extracted coupling to the bottom plates, shared over its units as the column's is."""
    plates, _ = replica.line_capacitance(drawn(netlist_text, "dinqa_cdac"), "dinqa_cdac")
    return sum(plates.values()) / UNITS


def header_includes(header_text):
    return [Path(path) for path in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", header_text)]


def mim_matching(header_text):
    """The kit's MIM matching constant (relative sigma times the square root of the area in um2)."""
    for path in header_includes(header_text):
        if path.name == "models_global.spice":
            match = re.search(r"sw_mm_cmim\s*=\s*([\d.eE+-]+)", path.read_text())
            if match:
                return float(match[1])
    raise ModelError("the header includes no models_global.spice with sw_mm_cmim")


# parameters

@dataclass
class Parameters:
    """The model's parameters at one corner, in volts, farads, amperes and seconds."""
    corner: str
    vdd: float
    temp: float
    unit: float
    unit_sigma: float
    row_coupling: float
    column_total: float
    column_total_ac: float
    column_injection: float
    dac_coupling: float
    dac_total: float
    dac_total_ac: float
    dac_injection: float
    input_volts: list
    input_charge: list
    kick_volts: list
    kick_low: list
    kick_high: list
    leak_volts: list
    leak_current: list
    offset: dict
    sensitivity: dict
    pair_sigma: dict
    comparator_noise: list
    integration: list
    labels: dict = field(default_factory=dict)

    @property
    def lsb(self):
        return self.vdd / LSB_PER_VDD

    @property
    def column_unit(self):
        """A column unit with its share of CL's coupling to the row's plate, which the plate drives."""
        return self.unit + self.row_coupling / 2

    @property
    def dac_unit(self):
        return self.unit + self.dac_coupling

    @property
    def cp(self):
        return self.column_total - UNITS * self.column_unit

    @property
    def cp_dac(self):
        return self.dac_total - UNITS * self.dac_unit

    def offset_sigma(self, firing="later"):
        """Offset sigma at each offset level from the pairs' sensitivities and the kit's matching."""
        return [math.sqrt(sum((self.sensitivity[firing][pair][index] * self.pair_sigma[pair]) ** 2 for pair in self.pair_sigma))
                for index in range(len(OFFSET_LEVELS))]

    def ktc(self):
        kelvin = self.temp + 273.15
        return math.sqrt(BOLTZMANN * kelvin / self.column_total), math.sqrt(BOLTZMANN * kelvin / self.dac_total)

    def noise_sigma(self):
        """Total noise at each offset level: kT/C of both lines and the comparator's, in volts."""
        column, dac = self.ktc()
        return [math.sqrt(column ** 2 + dac ** 2 + comparator ** 2) for comparator in self.comparator_noise]


# equations

def column_voltage(p, count):
    """V_CL(n) = n x 2 Cu x VDD / (32 Cu + Cp) + injection, before CONN closes."""
    return count * 2 * p.column_unit * p.vdd / (UNITS * p.column_unit + p.cp) + p.column_injection


def dac_voltage(p, level):
    """VDAC(level) = level x Cu x VDD / (32 Cu + Cp_dac) + injection, before CONN closes."""
    return level * p.dac_unit * p.vdd / (UNITS * p.dac_unit + p.cp_dac) + p.dac_injection


def interpolate(x, xs, ys):
    return np.interp(x, np.asarray(xs, float), np.asarray(ys, float))


def input_charge(p, volts):
    """Charge that the comparator's input node draws from a line at volts once CONN has closed.

    Beyond the DAC's levels (CL reaches 32 LSB, VDAC 31) the charge goes on along the straight
    line through the last four points.
    """
    xs, ys = np.asarray(p.input_volts, float), np.asarray(p.input_charge, float)
    volts = np.asarray(volts, float)
    inside = np.interp(volts, xs, ys)
    low = np.polyfit(xs[:4], ys[:4], 1)
    high = np.polyfit(xs[-4:], ys[-4:], 1)
    return np.where(volts < xs[0], ys[0] + low[0] * (volts - xs[0]),
                    np.where(volts > xs[-1], ys[-1] + high[0] * (volts - xs[-1]), inside))


def island_voltage(p, total, charge):
    """Voltage of a line joined to the comparator's input: total x V + Q_in(V) = charge, by Newton's method."""
    volts = np.asarray(charge / total, float)
    slopes = np.gradient(np.asarray(p.input_charge, float), np.asarray(p.input_volts, float))
    for _ in range(6):
        mismatch = total * volts + input_charge(p, volts) - charge
        volts = volts - mismatch / (total + interpolate(volts, p.input_volts, slopes))
    return volts


def kick(p, volts, decision):
    """Charge that one firing leaves on the comparator's INN line for a decision (1: INP above)."""
    return np.where(decision, interpolate(volts, p.kick_volts, p.kick_high), interpolate(volts, p.kick_volts, p.kick_low))


def piecewise(cm, vdd, values):
    """A figure given at OFFSET_LEVELS, linear in the common mode between them; values may hold draws."""
    points = np.array(OFFSET_LEVELS) * vdd
    values = np.asarray(values, float)
    cm = np.clip(cm, points[0], points[-1])
    upper = cm > points[1]
    left = np.where(upper, values[1], values[0])
    right = np.where(upper, values[2], values[1])
    start = np.where(upper, points[1], points[0])
    width = np.where(upper, points[2] - points[1], points[1] - points[0])
    return left + (right - left) * (cm - start) / width


@dataclass
class Draw:
    """One set of mismatch and noise draws for each of N conversions; zeros give the nominal model."""
    column_units: np.ndarray      # (N, 32) relative deviation of each CL unit, row r owns 2r and 2r + 1
    dac_units: np.ndarray         # (N, 32) the DAC's, grouped as DAC_UNITS in order, the termination last
    offset: np.ndarray            # (N, 2, 3) offset of the first and later firings at OFFSET_LEVELS, added to the nominal
    column_noise: np.ndarray      # (N,) kT/C charge on CL
    dac_noise: np.ndarray         # (N,) kT/C charge on VDAC
    comparator_noise: np.ndarray  # (N, 5) standard normal, one for each trial

    @classmethod
    def nominal(cls, count=1):
        return cls(np.zeros((count, UNITS)), np.zeros((count, UNITS)), np.zeros((count, 2, 3)),
                   np.zeros(count), np.zeros(count), np.zeros((count, BITS)))

    @classmethod
    def random(cls, p, count, seed, offset_scale=1.0):
        generator = np.random.default_rng(seed)
        sensitivity = np.array([[p.sensitivity[firing][pair] for pair in p.pair_sigma] for firing in FIRINGS])
        thresholds = generator.standard_normal((count, len(p.pair_sigma))) * np.array(list(p.pair_sigma.values()))
        column, dac = p.ktc()
        return cls(generator.standard_normal((count, UNITS)) * p.unit_sigma,
                   generator.standard_normal((count, UNITS)) * p.unit_sigma,
                   offset_scale * np.einsum("np,fpl->nfl", thresholds, sensitivity),
                   generator.standard_normal(count) * column * p.column_total,
                   generator.standard_normal(count) * dac * p.dac_total,
                   generator.standard_normal((count, BITS)))


def dac_groups():
    """(first unit, units) of each drive node of the DAC, in DAC_UNITS order."""
    groups, first = {}, 0
    for node, units in DAC_UNITS.items():
        groups[node] = (first, units)
        first += units
    return groups


class Converter:
    """The two lines, the comparator and the SAR for N conversions of one count at once."""

    def __init__(self, p, count, draw, noise=False):
        self.p, self.noise, self.draw = p, noise, draw
        size = len(draw.column_noise)
        unit = p.unit * (1 + draw.column_units)
        rows = unit[:, 0::2] + unit[:, 1::2] + p.row_coupling
        self.column_total = p.column_total + np.sum(unit - p.unit, axis=1)
        plates = np.sum(rows[:, :count], axis=1) * p.vdd
        self.column_charge = plates + p.column_injection * p.column_total + draw.column_noise
        dac = p.unit * (1 + draw.dac_units) + p.dac_coupling
        self.dac_total = p.dac_total + np.sum(dac - p.dac_unit, axis=1)
        groups = dac_groups()
        self.dac_weights = {node: np.sum(dac[:, first:first + units], axis=1) for node, (first, units) in groups.items()}
        self.dac_charge = p.dac_injection * p.dac_total + draw.dac_noise
        self.code = np.zeros(size, int)
        self.elapsed = 0.0

    def plates(self, level):
        """Charge that the DAC's plates put on VDAC for each conversion's level."""
        total = np.zeros(len(level))
        for candidate in np.unique(level):
            drive = dac_drive(int(candidate))
            charge = sum(self.dac_weights[node] * volts for node, volts in drive.items()) * self.p.vdd
            total = np.where(level == candidate, charge, total)
        return total

    def fire(self, bit):
        """Both lines at the firing edge of a trial bit, and the residual the comparator sees."""
        p = self.p
        level = self.code | 1 << bit
        column = island_voltage(p, self.column_total, self.column_charge)
        dac = island_voltage(p, self.dac_total, self.dac_charge + self.plates(level))
        cm = (column + dac) / 2
        firing = 0 if bit == BITS - 1 else 1
        offset = np.asarray(p.offset[FIRINGS[firing]]) + self.draw.offset[:, firing, :]
        residual = column - dac - piecewise(cm, p.vdd, offset.T)
        if self.noise:
            residual = residual + self.draw.comparator_noise[:, BITS - 1 - bit] * piecewise(cm, p.vdd, p.comparator_noise)
        return column, dac, residual

    def decide(self, bit, decision, column, dac):
        decision = np.asarray(decision, bool)
        self.dac_charge = self.dac_charge + kick(self.p, dac, decision)
        self.column_charge = self.column_charge + kick(self.p, column, ~decision)
        self.code = self.code | decision.astype(int) << bit


def convert(p, count, draw=None, noise=False):
    """Codes of N conversions of one count, each decision taken by the sign of its residual."""
    draw = draw or Draw.nominal()
    converter = Converter(p, count, draw, noise)
    for bit in reversed(range(BITS)):
        column, dac, residual = converter.fire(bit)
        converter.decide(bit, residual > 0, column, dac)
    return converter.code


def model_codes(p, count, band=TIE_BAND_LSB):
    """Every code the nominal model allows: a trial within band LSB of zero goes both ways.

    Returns {code: [(level, CL - VDAC in LSB, residual in LSB), ...]} for each path.
    """
    results = {}

    def walk(decisions):
        converter = Converter(p, count, Draw.nominal())
        path = []
        for index, bit in enumerate(reversed(range(BITS))):
            column, dac, residual = converter.fire(bit)
            level = int(converter.code[0] | 1 << bit)
            path.append((level, float((column - dac)[0]) / p.lsb, float(residual[0]) / p.lsb))
            if index < len(decisions):
                decision = decisions[index]
            elif abs(path[-1][2]) < band:
                walk(decisions + [False])
                walk(decisions + [True])
                return
            else:
                decision = bool(residual[0] > 0)
                decisions = decisions + [decision]
            converter.decide(bit, [decision], column, dac)
        results[int(converter.code[0])] = path

    walk([])
    return results


def path_residuals(p, count, code):
    """CL - VDAC in LSB at each trial along the path that ends on code, as the transistors took it."""
    converter = Converter(p, count, Draw.nominal())
    differences = []
    for bit in reversed(range(BITS)):
        column, dac, _ = converter.fire(bit)
        differences.append(float((column - dac)[0]) / p.lsb)
        converter.decide(bit, [bool(code >> bit & 1)], column, dac)
    return differences


def code_difference(allowed, transistor):
    """|model code - transistor code|, against the nearest code the model allows."""
    if not allowed:
        raise ModelError("the model allows no code")
    return min(abs(code - transistor) for code in allowed)


def compare(p, transistor_codes, transistor_trials):
    """Per count: the model's codes, the transistors' code, their difference and the residual error."""
    if len(transistor_codes) != ROWS + 1:
        raise ModelError(f"{len(transistor_codes)} transistor codes, expected {ROWS + 1}")
    rows = []
    for count, code in enumerate(transistor_codes):
        allowed = model_codes(p, count)
        taken = transistor_trials[count]
        if [level for level, _ in taken] != measure.trial_levels(code):
            raise ModelError(f"count {count}: the trials do not follow code {code}")
        predicted = path_residuals(p, count, code)
        error = max(abs(model - measured) for model, (_, measured) in zip(predicted, taken))
        own = next((index for index, (level, _) in enumerate(taken) if level == 2 * count), None)
        rows.append({
            "count": count,
            "transistor": code,
            "model": sorted(allowed),
            "diff": code_difference(allowed, code),
            "residual_error_lsb": error,
            "tie_model_lsb": None if own is None else predicted[own],
            "tie_transistor_lsb": None if own is None else taken[own][1],
        })
    return rows


def yields(p, draws=YIELD_DRAWS, seed=YIELD_SEED, offset_scale=1.0):
    """Share of draws that decode each count right, with mismatch, kT/C and comparator noise."""
    result = []
    for count in range(ROWS + 1):
        draw = Draw.random(p, draws, seed + count, offset_scale)
        codes = convert(p, count, draw, noise=True)
        result.append(float(np.mean((codes + 1) >> 1 == count)))
    return result


def mim_line_sigma_lsb(p, count=ROWS // 2, draws=YIELD_DRAWS, seed=YIELD_SEED):
    """Sigma of CL - VDAC at a count's own even level from MIM mismatch alone, before CONN."""
    generator = np.random.default_rng(seed)
    draw = Draw.nominal(draws)
    draw.column_units = generator.standard_normal((draws, UNITS)) * p.unit_sigma
    draw.dac_units = generator.standard_normal((draws, UNITS)) * p.unit_sigma
    converter = Converter(p, count, draw)
    column = converter.column_charge / converter.column_total
    dac = (converter.dac_charge + converter.plates(np.full(draws, 2 * count))) / converter.dac_total
    return float(np.std(column - dac)) / p.lsb


# fitting

def line_fit(steps, volts):
    """Slope and intercept of a line's voltage against its count of driven units, by least squares."""
    slope, intercept = np.polyfit(np.asarray(steps, float), np.asarray(volts, float), 1)
    return float(slope), float(intercept)


def fit(corner, vdd, temp, column, dac, ramps, bisections, sigma, noise, netlist_text, header_text):
    """Parameters from the block figures; every one comes from a block run or the kit's files.

    Each line's total capacitance follows from the slope of its charge sharing, the driven units
    being the kit's MIM unit plus the plate coupling of the extraction.
    """
    unit = column["unit"]
    width, length = dac_unit_size(netlist_text)
    coupling, dac_extra = row_coupling(netlist_text), dac_coupling(netlist_text)
    slope, column_injection = line_fit(column["counts"], column["volts"])
    dac_slope, dac_injection = line_fit([entry["level"] for entry in dac["levels"]], [entry["line"] for entry in dac["levels"]])
    column_total = (2 * unit + coupling) * vdd / slope
    dac_total = (unit + dac_extra) * vdd / dac_slope

    # leakage of CL against its voltage while it floats with the comparator's switches open
    volts, rates = zip(*sorted(column["droop"]))
    leak_current = [-column_total * rate for rate in rates]

    def sensitivity(firing):
        found = bisections[firing]
        return {pair: [(found[level][pair] - found[level]["nominal"]) / sigma[pair] for level in OFFSET_LEVELS] for pair in sigma}

    p = Parameters(
        corner=corner, vdd=vdd, temp=temp, unit=unit,
        unit_sigma=mim_matching(header_text) / math.sqrt(width * length),
        row_coupling=coupling,
        column_total=column_total,
        column_total_ac=column["total"],
        column_injection=column_injection,
        dac_coupling=dac_extra,
        dac_total=dac_total,
        dac_total_ac=dac["total"],
        dac_injection=dac_injection,
        input_volts=[0.0, 1.0], input_charge=[0.0, 0.0],
        kick_volts=[0.0, 1.0], kick_low=[0.0, 0.0], kick_high=[0.0, 0.0],
        leak_volts=list(volts), leak_current=leak_current,
        offset={"first": [bisections["first"][level]["nominal"] for level in OFFSET_LEVELS],
                "later": [ramps[level][0] for level in OFFSET_LEVELS]},
        sensitivity={firing: sensitivity(firing) for firing in FIRINGS},
        pair_sigma=dict(sigma),
        comparator_noise=[noise[level] for level in OFFSET_LEVELS],
        integration=[ramps[level][1] for level in OFFSET_LEVELS],
    )

    # Charge drawn by the comparator's input node when CONN closes. Leakage of the joined line up
    # to the first firing, and up to the next one after each firing, is inside these and the kicks.
    points = sorted((entry["fires"][0], p.dac_total * (entry["line"] - entry["fires"][0])) for entry in dac["levels"])
    p.input_volts, p.input_charge = [float(v) for v, _ in points], [float(q) for _, q in points]

    # charge that a firing leaves on the line, by its decision
    island = lambda volts: p.dac_total * volts + float(input_charge(p, volts))
    kicks = {0: [], 1: []}
    for entry in dac["levels"]:
        marks = [*entry["fires"], entry["after"]]
        for index, decision in enumerate(entry["decisions"]):
            before, after = marks[index], marks[index + 1]
            kicks[decision].append((before, island(after) - island(before)))
    if not kicks[0] or not kicks[1]:
        raise ModelError("the DAC run never decided one of the two ways")
    grid = sorted({round(volts, 6) for volts, _ in kicks[0] + kicks[1]})
    fill = lambda pairs_: list(interpolate(grid, *zip(*sorted(pairs_))))
    p.kick_volts, p.kick_low, p.kick_high = grid, fill(kicks[0]), fill(kicks[1])
    return p


# the bench

def block_runs(header, netlist, netlist_text, vdd):
    cells = subcircuits(netlist_text)
    pairs = shares.devices(netlist_text)
    missing = [name for _, *pair in shares.PAIRS for name in pair if name not in pairs]
    missing += [name for name in ("xmtailn", "xmtailp") if name not in pairs]
    if missing:
        raise ModelError(f"the comparator lacks {', '.join(missing)}")
    sigma = {label: shares.pair_sigma(*pairs[instance])[1] for label, instance, _ in shares.PAIRS}
    cases = [("nominal", [], [])]
    for index, (label, instance, _) in enumerate(shares.PAIRS):
        model = pairs[instance][0]
        device = f"@m.xcomparator.{instance}.msky130_fd_pr__{model}[delvto]"
        cases.append((label.replace(" ", "_"), [f"let base{index} = {device}", f"alter {device} = base{index} + {sigma[label]:.6g}"],
                      [f"alter {device} = base{index}"]))
    runs = {
        **{name: Run(name, bench_deck(name, header, netlist, cells)) for name in SWEEPS},
        "column": Run("column", bench_deck("column", header, netlist, cells)),
        "dac": Run("dac", dac_deck(header, netlist, vdd, dac_unit_size(netlist_text))),
    }
    for level in OFFSET_LEVELS:
        tag = f"{round(level * 32):02d}"
        runs[f"ramp_{tag}"] = Run(f"ramp_{tag}", ramp_deck(header, netlist, vdd, level))
        for firings, firing in enumerate(FIRINGS, start=1):
            runs[f"{firing}_{tag}"] = Run(f"{firing}_{tag}", bisection_deck(header, netlist, vdd, level, cases, firings))
        runs[f"noise_{tag}"] = Run(f"noise_{tag}", noise_deck(header, netlist, vdd, level, pairs))
    return runs, {label.replace(" ", "_"): sigma[label] for label, _, _ in shares.PAIRS}


def run_bench(folder, header, netlist, corner, vdd, temp, jobs):
    netlist_text, header_text = Path(netlist).read_text(), Path(header).read_text()
    runs, sigma = block_runs(header, netlist, netlist_text, vdd)
    with ThreadPoolExecutor(jobs) as pool:
        pending = [pool.submit(simulate, folder / name, run) for name, run in runs.items()]
        try:
            for future in pending:
                future.result()
        except BaseException:
            for future in pending:
                future.cancel()
            raise

    column = column_block(read_raw(folder / "column" / "column.raw"), runs["column"].log)
    dac = dac_block(read_raw(folder / "dac" / "dac.raw"), runs["dac"].log)
    ramps, noise = {}, {}
    bisections = {firing: {} for firing in FIRINGS}
    for level in OFFSET_LEVELS:
        tag = f"{round(level * 32):02d}"
        ramps[level] = ramp_block(folder / f"ramp_{tag}", vdd)
        for firing in FIRINGS:
            bisections[firing][level] = bisection_block(runs[f"{firing}_{tag}"].log, ["nominal", *sigma])
        noise[level] = noise_block(folder / f"noise_{tag}", ramps[level][1])
    plans = (stimulus.model_low_plan(), stimulus.model_high_plan())
    sweep = sweep_block([(read_raw(folder / name / f"{name}.raw"), plan) for name, plan in zip(SWEEPS, plans)])
    p = fit(corner, vdd, temp, column, dac, ramps, bisections, sigma, noise, netlist_text, header_text)
    p.labels = {"column": "extracted", "dac": "extracted"}
    rows = compare(p, sweep["codes"], sweep["trials"])
    return {
        "parameters": asdict(p),
        "column": column,
        "dac": {"total": dac["total"], "levels": dac["levels"]},
        "sweep": sweep,
        "comparison": rows,
        "cpu_s": {name: run.cpu_s for name, run in runs.items()},
    }


def figures(result):
    """The bench's figures as (name, value), code_diff_lsb first."""
    p = Parameters(**result["parameters"])
    rows = result["comparison"]
    column = result["column"]
    lsb = p.lsb
    sigma, first, noise = p.offset_sigma(), p.offset_sigma("first"), p.noise_sigma()
    column_ktc, dac_ktc = p.ktc()
    out = [
        ("code_diff_lsb", max(row["diff"] for row in rows)),
        ("residual_error_lsb", max(row["residual_error_lsb"] for row in rows)),
        ("cp_ff", p.cp * 1e15),
        ("cp_dac_ff", p.cp_dac * 1e15),
        ("cl_total_ff", p.column_total * 1e15),
        ("cl_total_ac_ff", p.column_total_ac * 1e15),
        ("dac_total_ff", p.dac_total * 1e15),
        ("dac_total_ac_ff", p.dac_total_ac * 1e15),
        ("unit_ff", p.unit * 1e15),
        ("column_unit_ff", p.column_unit * 1e15),
        ("dac_unit_ff", p.dac_unit * 1e15),
        ("attenuation_16_lsb", 2 * ROWS * p.cp / (UNITS * p.column_unit + p.cp)),
        ("column_injection_lsb", p.column_injection / lsb),
        ("dac_injection_lsb", p.dac_injection / lsb),
        ("column_fit_error_lsb", max(abs(column_voltage(p, count) - volts) / lsb for count, volts in zip(column["counts"], column["volts"]))),
        ("dac_fit_error_lsb", max(abs(dac_voltage(p, entry["level"]) - entry["line"]) / lsb for entry in result["dac"]["levels"])),
        ("leak_120ns_lsb", max(abs(current) for current in p.leak_current) * 120e-9 / p.column_total / lsb),
        ("unit_sigma_pct", p.unit_sigma * 100),
    ]
    for index, tag in enumerate(("low", "mid", "high")):
        out += [(f"offset_{tag}_mv", p.offset["later"][index] * 1e3),
                (f"offset_first_{tag}_mv", p.offset["first"][index] * 1e3),
                (f"offset_sigma_{tag}_mv", sigma[index] * 1e3),
                (f"offset_sigma_first_{tag}_mv", first[index] * 1e3),
                (f"comparator_noise_{tag}_uv", p.comparator_noise[index] * 1e6),
                (f"noise_sigma_{tag}_uv", noise[index] * 1e6)]
    out += [("ktc_column_uv", column_ktc * 1e6), ("ktc_dac_uv", dac_ktc * 1e6),
            ("transistor_decode_margin_lsb", result["sweep"]["decode_margin_lsb"]),
            ("model_decode_margin_lsb", model_decode_margin(p))]
    return out


def model_decode_margin(p):
    """Smallest |CL - VDAC| over the model's trials away from each count's own level, as the sweep measures it."""
    margins = []
    for count in range(ROWS + 1):
        for path in model_codes(p, count).values():
            margins += [abs(difference) for level, difference, _ in path if level != 2 * count]
    return min(margins)


def comparison_table(result, good=None, draws=None):
    """Model against transistors per count, with the yield over mismatch draws when it is given."""
    p = Parameters(**result["parameters"])
    head = "count  transistor  model     diff  tie CL-VDAC LSB (model, transistor)  worst residual error LSB"
    lines = [head + ("  yield" if good else "")]
    for row in result["comparison"]:
        model = "/".join(str(code) for code in row["model"])
        tie = "-" if row["tie_model_lsb"] is None else f"{row['tie_model_lsb']:+.4f}, {row['tie_transistor_lsb']:+.4f}"
        line = f"{row['count']:5d}  {row['transistor']:10d}  {model:8s}  {row['diff']:4d}  {tie:35s}  {row['residual_error_lsb']:24.4f}"
        if good:
            share = good[row["count"]]
            line += f"  {share * 100:.2f} % ({round((1 - share) * draws)} of {draws} wrong)"
        lines.append(line)
    lines.append(f"A model code pair n/m marks a trial within {TIE_BAND_LSB:g} LSB of a tie, where either decision is legal. "
                 f"LSB = {p.lsb * 1e3:.2f} mV.")
    return lines


def bench(arguments):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"dinqa.model: {error.args[0]} is not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    try:
        result = run_bench(folder, header, netlist, corner, vdd, temp, arguments.jobs)
    except (ModelError, MeasurementError, SimulationDataError, replica.ExtractionError, OSError, ValueError, KeyError) as error:
        print(f"dinqa.model: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps(result, indent=1))
    print("\n".join(comparison_table(result)))
    print("ngspice CPU s: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in result["cpu_s"].items()))
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    return 0


# reading a bench run

def load(folder):
    """The model.json of a bench run: the file itself, or the one under FOLDER/spec/model/*/."""
    folder = Path(folder)
    found = [folder] if folder.is_file() else sorted(folder.glob("spec/model/*/model.json")) + sorted(folder.glob("model.json"))
    if len(found) != 1:
        raise ModelError(f"{folder}: {len(found)} model runs found, expected one")
    try:
        result = json.loads(found[0].read_text())
        Parameters(**result["parameters"])
        for key in ("comparison", "column", "sweep"):
            result[key]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{found[0]}: not a model run ({error})") from error
    return result, found[0]


def report(arguments):
    try:
        result, path = load(arguments.folder)
        p = Parameters(**result["parameters"])
        if arguments.mim_sigma is not None:
            p.unit_sigma = arguments.mim_sigma / 100
        good = yields(p, arguments.draws, offset_scale=arguments.offset_scale)
    except ModelError as error:
        print(f"dinqa.model report: {error}", file=sys.stderr)
        return 1
    sigma = p.offset_sigma()
    first = p.offset_sigma("first")
    print(f"model at {p.corner}, {p.vdd:g} V, {p.temp:g} C, from {path}")
    print()
    print("\n".join(comparison_table(result, good, arguments.draws)))
    print(f"Yield over {arguments.draws} draws (seeds {YIELD_SEED} to {YIELD_SEED + ROWS}, one for each count), "
          f"at 1/32, 1/2 and 31/32 of VDD: MIM units {p.unit_sigma * 100:.3f} %; comparator offset sigma "
          + ", ".join(f"{value * 1e3:.2f}" for value in np.asarray(sigma) * arguments.offset_scale) + " mV ("
          + ", ".join(f"{value * 1e3:.2f}" for value in np.asarray(first) * arguments.offset_scale) + " mV for BIT4); noise "
          + ", ".join(f"{value * 1e6:.0f}" for value in p.noise_sigma()) + " uV (estimate from .noise and kT/C).")
    print()
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    return 0


# budget

BUDGET = [
    ("attenuation", "parasitic attenuation of the column at n = 16", 3 / 8),
    ("injection", "charge injection and feedthrough at precharge release", 1 / 16),
    ("leakage", "off-state leakage of CL over 120 ns", 1 / 16),
    ("column", "column total (the specification's VDD/64)", 1 / 2),
    ("offset", "comparator offset, 4 sigma", 1 / 4),
    ("lines", "mismatch between the two lines and MIM unit mismatch, 4 sigma", 1 / 8),
    ("noise", "kickback left by the lines, and noise at 6 sigma", 1 / 8),
]


def budget_figures(result):
    """Each contributor's figure in LSB, with its source."""
    p = Parameters(**result["parameters"])
    lsb = p.lsb
    column = result["column"]
    kind = p.labels.get("column", "extracted")
    dac_levels = {entry["level"]: entry["line"] for entry in result["dac"]["levels"]}
    lines_systematic = max(abs(volts - dac_levels[2 * count]) for count, volts in zip(column["counts"], column["volts"]) if 2 * count < CODES)
    kicks = [abs(high - low) for high, low in zip(p.kick_high, p.kick_low)]
    kick_lsb = max(kicks) / p.dac_total / lsb
    leak_lsb = max(abs(current) for current in p.leak_current) * 120e-9 / p.column_total / lsb
    return {
        "attenuation": (2 * ROWS * p.cp / (UNITS * p.column_unit + p.cp), f"{kind}, column block: Cp from the charge sharing"),
        "injection": (abs(p.column_injection) / lsb, f"{kind}, column block: CL at count 0"),
        "leakage": (leak_lsb, f"{kind}, column block: droop of CL with the plates held"),
        "column": (max(abs(error) for error in column["errors_lsb"]), f"{kind}, column block: worst count"),
        "offset": (4 * max(p.offset_sigma()) / lsb, "schematic, offset search: pair sensitivities and the kit's matching"),
        "lines": (4 * mim_line_sigma_lsb(p) + lines_systematic / lsb,
                  f"model (MIM, kit's matching) and {kind} column against schematic DAC"),
        "noise": (kick_lsb + 6 * max(p.noise_sigma()) / lsb, "schematic DAC block (kickback); estimate from .noise and kT/C"),
    }


BREAKDOWN = [("column_pj", "column plates", 1.5), ("dac_pj", "DAC", 3.5), ("comparator_pj", "comparator, switches, SR latch", 1.0),
             ("drivers_pj", "row, precharge and write drivers", 0.5), ("logic_pj", "logic and its clock on VDDD", 2.0)]
ENERGY_LIMIT_PJ = 10.0


def energy_breakdown(path):
    """Energy figures of the breakdown bench from its values.csv, run.log, command.log or post.log,
    or from a signoff --out folder that holds one of them. Every figure must be there."""
    path = Path(path)
    names = [name for name, _, _ in BREAKDOWN] + ["total_pj"]
    if path.is_dir():
        candidates = sorted(path.glob("spec/breakdown/*/command.log")) + sorted(path.glob("spec/breakdown/*/post.log")) \
            + sorted(path.glob("spec/breakdown/*/run.log")) + sorted(path.glob("*.log")) + sorted(path.glob("spec/values.csv"))
    else:
        candidates = [path] if path.is_file() else []
    if not candidates:
        raise ModelError(f"no energy breakdown at {path}: run the breakdown bench "
                         f"(signoff sim signoff/dinqa.toml breakdown --corner tt --samples 0 --out {path})")
    errors = []
    for candidate in candidates:
        text = candidate.read_text(errors="replace")
        if candidate.suffix == ".csv":
            found = {}
            for line in text.splitlines()[1:]:
                cells = line.split(",")
                if len(cells) >= 3 and cells[0] in names:
                    found[cells[0]] = cells[2]
        else:
            found = dict(re.findall(r"(?m)^\s*(\w+_pj)\s*=\s*(\S+)\s*$", text))
        try:
            values = {name: float(found[name]) for name in names}
        except KeyError as error:
            errors.append(f"{candidate} has no {error.args[0]}")
            continue
        except ValueError as error:
            raise ModelError(f"{candidate}: {error}") from error
        if not all(math.isfinite(value) for value in values.values()) or values["total_pj"] <= 0:
            raise ModelError(f"{candidate}: energy figures are not finite and positive")
        return values, candidate
    raise ModelError("; ".join(errors))


def budget(arguments):
    try:
        results = [load(folder) for folder in arguments.folders]
    except ModelError as error:
        print(f"dinqa.model budget: {error}", file=sys.stderr)
        return 1
    corners = [Parameters(**result["parameters"]).corner for result, _ in results]
    if len(set(corners)) != len(corners):
        print(f"dinqa.model budget: corners repeat ({', '.join(corners)})", file=sys.stderr)
        return 1
    table = {corner: budget_figures(result) for corner, (result, _) in zip(corners, results)}
    print("Error budget: each contributor's share of M = VDD/32 and its figure at each corner, in LSB")
    print("| contributor | share | " + " | ".join(corners) + " | source |")
    print("|---|---|" + "---|" * len(corners) + "---|")
    for key, name, share in BUDGET:
        cells = []
        for corner in corners:
            value, _ = table[corner][key]
            cells.append(f"{value:.3f}" + (" over" if value > share else ""))
        print(f"| {name} | {share:g} | " + " | ".join(cells) + f" | {table[corners[0]][key][1]} |")
    print()
    for corner, (result, path) in zip(corners, results):
        p = Parameters(**result["parameters"])
        print(f"{corner}: LSB {p.lsb * 1e3:.2f} mV; run `signoff sim signoff/dinqa.toml model --corner {corner} --samples 0` "
              f"in {path.parent}, {sum(result['cpu_s'].values()) / 60:.1f} min of ngspice CPU")
    print("Labels: extracted (the drawn column's extraction), schematic (the DAC and the comparator), model (the kit's "
          "MIM matching through the model); noise is an estimate from .noise and kT/C.")
    for corner, (result, _) in zip(corners, results):
        p = Parameters(**result["parameters"])
        first = 4 * max(p.offset_sigma("first")) / p.lsb
        print(f"{corner}: BIT4, decided after a long reset, has a 4 sigma offset of {first:.3f} LSB against the 2 LSB "
              f"of its nearest trial that is no tie; decode margin {model_decode_margin(p):.3f} LSB in the model, "
              f"{result['sweep']['decode_margin_lsb']:.3f} LSB on the transistors")
    print()
    try:
        energy, source = energy_breakdown(arguments.breakdown)
    except ModelError as error:
        print(f"dinqa.model budget: energy: {error}", file=sys.stderr)
        return 1
    print(f"Energy budget at tt, 1.8 V, 27 C, per evaluation averaged over the seventeen counts, from {source}")
    print("| consumer | budget pJ | measured pJ |")
    print("|---|---|---|")
    for name, label, share in BREAKDOWN:
        print(f"| {label} | {share:g} | {energy[name]:.3f} |")
    rest = energy["total_pj"] - sum(energy[name] for name, _, _ in BREAKDOWN)
    print(f"| not assigned to a block | | {rest:.3f} |")
    print(f"| total | {ENERGY_LIMIT_PJ:g} | {energy['total_pj']:.3f} |")
    return 0


# command line

def check(arguments):
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.model")
    actions = parser.add_subparsers(dest="action", required=True)
    run = actions.add_parser("bench", help="the command bench; signoff sets $SIGNOFF_*")
    run.add_argument("--jobs", type=int, choices=[1, 2], default=2 if os.environ.get("DINQA_MODEL_JOBS") != "1" else 1)
    corner = actions.add_parser("check", help="exits 2 on an unknown corner")
    corner.add_argument("--corner", choices=CORNERS, required=True)
    shown = actions.add_parser("report", help="a bench run's comparison and the yield over mismatch draws")
    shown.add_argument("folder")
    shown.add_argument("--draws", type=int, default=YIELD_DRAWS)
    shown.add_argument("--offset-scale", type=float, default=1.0, help="multiplies the comparator's offset sigma")
    shown.add_argument("--mim-sigma", type=float, help="MIM unit sigma in percent, in place of the kit's")
    totals = actions.add_parser("budget", help="the error budget from bench runs, and the energy breakdown")
    totals.add_argument("folders", nargs="+")
    totals.add_argument("--breakdown", required=True, help="values.csv or log of the breakdown bench, or its --out folder")
    arguments = parser.parse_args(argv)
    if arguments.action == "report" and (arguments.draws < 1 or arguments.offset_scale < 0
                                         or (arguments.mim_sigma is not None and arguments.mim_sigma < 0)):
        parser.error("draws must be positive and scales not negative")
    return {"bench": bench, "check": check, "report": report, "budget": budget}[arguments.action](arguments)


if __name__ == "__main__":
    sys.exit(main())
