"""Clock-cycle plans for dinqa_top and the ngspice decks that play them.

Rising clock edge k lies at (k + 0.5) T. The inputs sampled at edge k change
0.1 T after edge k - 1, as if launched by the user's own flip-flops.
"""

import argparse
import sys
from dataclasses import dataclass, field

ROWS = 16
CYCLES_PER_EVALUATION = 8
SWEEP_WORDS = (0xA5C3, 0xFFFF)
READBACK_WORD = 0xAAAA
LAUNCH = 0.4          # inputs for edge k change at (k - LAUNCH) T
EDGE_TIME = "0.2n"
SOURCE_OHMS = 200
OUTPUT_LOAD = "5f"

INPUT_PINS = ["rst_n", "start", *(f"x{bit}" for bit in reversed(range(ROWS))), "we",
              *(f"waddr{bit}" for bit in reversed(range(4))), "wd"]
OUTPUT_PINS = [*(f"code{bit}" for bit in reversed(range(5))), *(f"count{bit}" for bit in reversed(range(5))), "done", "busy"]


def popcount(word):
    return bin(word).count("1")


def activations(weights, count):
    """An activation word with exactly count products of one: the lowest count set weights,
    plus every row whose weight is zero, so inactive products are exercised too."""
    rows = [row for row in range(ROWS) if weights >> row & 1]
    if not 0 <= count <= len(rows):
        raise ValueError(f"count {count} is not reachable with weights 0x{weights:04X}")
    word = sum(1 << row for row in rows[:count])
    return word | (~weights & 0xFFFF)


@dataclass
class Evaluation:
    edge: int              # the rising edge at which START is taken
    weights: int
    x: int
    aborted: bool = False

    @property
    def count(self):
        return popcount(self.weights & self.x)


@dataclass
class Plan:
    """Input levels for each rising edge, and the evaluations that they start."""
    cycles: list = field(default_factory=list)
    evaluations: list = field(default_factory=list)
    weights: int = 0
    rst_n_moved: dict = field(default_factory=dict)    # edge: RST_N launch time in periods

    def _cycle(self, **levels):
        base = dict(self.cycles[-1]) if self.cycles else {pin: 0 for pin in INPUT_PINS} | {"rst_n": 1}
        base.update(start=0, we=0)
        base.update(levels)
        self.cycles.append(base)

    def reset(self, cycles=2):
        for _ in range(cycles):
            self._cycle(rst_n=0)
        self._cycle(rst_n=1)

    def idle(self, cycles=1):
        for _ in range(cycles):
            self._cycle()

    def write(self, row, bit):
        self._cycle(we=1, wd=bit, **{f"waddr{index}": row >> index & 1 for index in range(4)})
        self.weights = self.weights & ~(1 << row) | bit << row

    def write_word(self, word, rows=range(ROWS)):
        for row in rows:
            self.write(row, word >> row & 1)

    def evaluate(self, x):
        self.evaluations.append(Evaluation(len(self.cycles), self.weights, x))
        self._cycle(start=1, **{f"x{row}": x >> row & 1 for row in range(ROWS)})
        self.idle(CYCLES_PER_EVALUATION - 1)

    def evaluate_and_reset(self, x, after_cycles=4.25, hold_cycles=2):
        """An evaluation cut short by RST_N, asserted after_cycles periods past its START edge."""
        start = len(self.cycles)
        self.evaluations.append(Evaluation(start, self.weights, x, aborted=True))
        self._cycle(start=1, **{f"x{row}": x >> row & 1 for row in range(ROWS)})
        self.idle(int(after_cycles))
        self.rst_n_moved[len(self.cycles)] = start + 0.5 + after_cycles
        for _ in range(hold_cycles):
            self._cycle(rst_n=0)
        self.idle(2)

    @property
    def rst_n_fall(self):
        """The mid-cycle RST_N assertion, in clock periods, or None."""
        return next(iter(self.rst_n_moved.values()), None)

    @property
    def length(self):
        return len(self.cycles) + 1


def sweep_plan():
    """Counts 0 to 8 on the first word and 9 to 16 on the second, then a count of 15 cut by RST_N."""
    plan = Plan()
    plan.reset()
    plan.write_word(SWEEP_WORDS[0])
    plan.idle()
    for count in range(0, 9):
        plan.evaluate(activations(SWEEP_WORDS[0], count))
    # only the rows that change are written for the second word
    changed = [row for row in range(ROWS) if (SWEEP_WORDS[0] ^ SWEEP_WORDS[1]) >> row & 1]
    plan.write_word(SWEEP_WORDS[1], changed)
    for count in range(9, ROWS + 1):
        plan.evaluate(activations(SWEEP_WORDS[1], count))
    plan.evaluate_and_reset(activations(SWEEP_WORDS[1], 15))
    return plan


def model_plans():
    """Counts 0 to 8 on eight rows of ones and counts 9 to 16 on sixteen, each count on its lowest
    rows: the codes that the model is compared with, as two short sweeps that the model bench runs
    side by side. Rows that a sweep never writes are never activated in it."""
    low, high = Plan(), Plan()
    low.reset()
    low.write_word(0x00FF, range(8))
    low.idle()
    for count in range(9):
        low.evaluate((1 << count) - 1)
    high.reset()
    high.write_word(0xFFFF)
    high.idle()
    for count in range(9, ROWS + 1):
        high.evaluate((1 << count) - 1)
    return low, high


def model_low_plan():
    return model_plans()[0]


def model_high_plan():
    return model_plans()[1]


def writes_plan():
    """Back-to-back complementary writes to adjacent rows, then two counts that read every row: the
    rows last written with one, which must all count, and the rows written with zero, which must
    not. Within each count every row expects the same bit, so no wrong row can hide another."""
    plan = Plan()
    plan.reset()
    plan.write_word(0x5555)
    plan.write_word(READBACK_WORD)
    plan.idle()
    plan.evaluate(READBACK_WORD)
    plan.evaluate(~READBACK_WORD & 0xFFFF)
    return plan


def closed_latch_plan():
    """The sweep's first word and its counts up to 3.

    At ff, 1.98 V, 125 C with the passives high and steps of at most 0.25 ns, the closed bit-2
    SAR latch lost its one in count 3, at the tie of the bit-1 trial.
    """
    plan = Plan()
    plan.reset()
    plan.write_word(SWEEP_WORDS[0])
    plan.idle()
    for count in range(4):
        plan.evaluate(activations(SWEEP_WORDS[0], count))
    return plan


def mac_plan(weights, x):
    plan = Plan()
    plan.reset()
    plan.write_word(weights)
    plan.idle()
    plan.evaluate(x)
    plan.idle()
    return plan


def pwl_source(pin, words):
    """A PWL voltage source on PIN_in, its time-value words wrapped onto continuation lines."""
    lines, line = [], f"v{pin} {pin}_in 0 pwl("
    for word in words:
        if len(line) > 90:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + word
    lines.append(line + ")")
    return lines


def _pwl(levels, pin, moved=None):
    """PWL source of one input from its level at each edge; moved maps an edge to its own launch time."""
    moved = moved or {}
    points = [("0", levels[0])]
    for edge in range(1, len(levels)):
        if levels[edge] != levels[edge - 1]:
            launch = moved.get(edge, edge - LAUNCH)
            points.append((f"{{{launch:g}*tclk}}", levels[edge - 1]))
            points.append((f"{{{launch:g}*tclk+tedge}}", levels[edge]))
    words = [f"{time} {'{vdd}' if level else '0'}" for time, level in points]
    return pwl_source(pin, words)


# The column is simulated from its extraction, which is flat: a row's plate is xrowN_u. On the
# schematic column (signoff sim --schematic) it is xrowN.u. The decks save both, ngspice drops the
# names that the netlist lacks, and the measurement takes whichever set is complete.
PLATES = [f"v(xtop.xcolumn.xrow{row}_u)" for row in range(ROWS)]
SCHEMATIC_PLATES = [f"v(xtop.xcolumn.xrow{row}.u)" for row in range(ROWS)]
DAC_PLATES = [f"v(xtop.xcdac.p{half}{group})" for half in "sm" for group in ("3", "2", "1", "0", "x")]


# The logic's cells sit on supply branches by what they are for, each a zero-volt source from VDDD.
# A netlist that lacks a group has no such source, and ngspice drops its name.
LOGIC_GROUPS = ("synthesised", "inputs", "outputs", "clock", "hold", "repair")
LOGIC_BRANCHES = [f"i(v.xtop.xctrl.vsupply_{group})" for group in LOGIC_GROUPS]


def probes():
    return ["v(clk)", "v(vdda)", "v(vddd)", "v(vdda_in)", "v(vddd_in)", "i(vvdda)", "i(vvddd)", "v(rst_n)",
            "v(xtop.cl)", "v(xtop.vdac)", *(f"v({pin})" for pin in OUTPUT_PINS), *PLATES, *SCHEMATIC_PLATES,
            *DAC_PLATES, *LOGIC_BRANCHES]


LEVELS = ("../spice/dinqa_column.spice", "../spice/dinqa_cdac.spice", "../spice/dinqa_top.spice")


# the energy breakdown's dinqa_top puts each analog block on a zero-volt source of its own
# KLU stopped its first run at 71 ps with a timestep too small on CLK, so it uses the default solver.
BREAKDOWN_LEVELS = ("../spice/dinqa_cdac.spice", "../benches/breakdown_top.spice")
BREAKDOWN_BRANCHES = ("column", "drivers", "dac", "comparator")


# The closed-latch deck takes its step cap and tolerances from parameters for signoff sim --at,
# zero keeping the sweep's. They are applied in the control section, because the sweep's own
# settings written as parameter expressions moved the time points, and the latch then held.
TOLERANCE_OPTIONS = {"charge_tolerance": "chgtol", "relative_tolerance": "reltol", "truncation_tolerance": "trtol"}


def _transient_control(length):
    names = ["max_step", *TOLERANCE_OPTIONS]
    lines = [".param " + " ".join(f"{name}=0" for name in names), *(f".csparam {name}={{{name}}}" for name in names),
             f".csparam stop={{{length}*tclk}}"]
    control = []
    for name, option in TOLERANCE_OPTIONS.items():
        control += [f"if {name} > 0", f"  option {option}=$&{name}", "end"]
    control += ["if max_step > 0", "  tran $&max_step $&stop", "else", "  run", "end"]
    return lines, control


def deck(plan, title, raw_name, step="0.25n", includes=LEVELS, saves=(), klu=True, tunable=False):
    settings, control = _transient_control(plan.length) if tunable else ([], ["run"])
    levels = {pin: [cycle[pin] for cycle in plan.cycles] for pin in INPUT_PINS}
    lines = [
        title,
        "* written by python3 -m dinqa.stimulus; edit the plan there, not this file",
        ".param fclk_mhz=50",
        ".param tclk={1/(fclk_mhz*1e6)}",
        f".param tedge={EDGE_TIME}",
        f".param rsource={SOURCE_OHMS}",
        *(f".include {path}" for path in includes),
        "",
        "* supplies",
        "vvdda vdda_in 0 {vdd}",
        "rvdda vdda_in vdda 0.5",
        "vvddd vddd_in 0 {vdd}",
        "rvddd vddd_in vddd 0.5",
        "",
        "* clock, rising edge k at (k + 0.5) T",
        "vclk clk_in 0 pulse(0 {vdd} {0.5*tclk-0.5*tedge} {tedge} {tedge} {0.5*tclk-tedge} {tclk})",
        "rclk clk_in clk {rsource}",
        "",
        "* inputs",
    ]
    for pin in INPUT_PINS:
        lines += _pwl(levels[pin], pin, plan.rst_n_moved if pin == "rst_n" else None)
        lines.append(f"r{pin} {pin}_in {pin} {{rsource}}")
    ports = " ".join(["vdda", "vddd", "0", "clk", *INPUT_PINS, *OUTPUT_PINS])
    lines += [
        "",
        "* device under test",
        f"xtop {ports} dinqa_top",
        *(f"c{pin} {pin} 0 {OUTPUT_LOAD}" for pin in OUTPUT_PINS),
        "",
        ".save " + " ".join(probes()[:12]),
        *(".save " + " ".join(probes()[start:start + 8]) for start in range(12, len(probes()), 8)),
        *([".save " + " ".join(saves)] if saves else []),
        "* KLU halves the time of this mostly digital netlist. Gear integration: with the",
        "* trapezoidal rule, coarse steps through a comparator decision rang and flipped closed latches.",
        "* Steps of at most 0.25 ns: with 0.5 ns a closed SAR latch flipped within one step while the",
        "* comparator hung on equal inputs. Tighter reltol, trtol or chgtol at 0.5 ns held it too, at a higher cost.",
        ".options klu method=gear" if klu else ".options method=gear",
        f".tran {step} {{{plan.length}*tclk}}",
        *settings,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *control,
        f"write {raw_name}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the column alone

COLUMN_PERIOD_NS = 20
COLUMN_PINS = ["bl", "blb", *(f"wl{row}" for row in reversed(range(ROWS))), *(f"xb{row}" for row in reversed(range(ROWS))),
               "pre", "preb"]


@dataclass
class ColumnPlan:
    """Level changes of dinqa_column's pins, as (time in periods, level), and the evaluations.

    Rising edge k lies at (k + 0.5) T as in the whole circuit. Each row is written with a one,
    then count n activates rows 0 to n - 1 in an evaluation of eight cycles: PRE closes at the
    falling edge of RESET and opens at the rising edge of COMPUTE, XB falls at the falling edge
    of COMPUTE, and the plates are released at the rising edge of DONE.
    """
    changes: dict = field(default_factory=lambda: {pin: [] for pin in COLUMN_PINS})
    samples: list = field(default_factory=list)     # (count, time in periods)
    length: int = 0

    def set(self, pin, time, level):
        self.changes[pin].append((time, level))

    def start_level(self, pin):
        return {"pre": 1, "preb": 0, "bl": 0, "blb": 0}.get(pin, 1 if pin.startswith("xb") else 0)


def column_plan(counts=range(ROWS + 1)):
    plan = ColumnPlan()
    plan.set("bl", 0.6, 1)
    for row in range(ROWS):
        edge = 1 + row
        plan.set(f"wl{row}", edge + 1.0, 1)
        plan.set(f"wl{row}", edge + 1.5, 0)
    first = ROWS + 2
    for number, count in enumerate(counts):
        edge = first + number * CYCLES_PER_EVALUATION
        if number:
            plan.set("pre", edge + 1.0, 1)
            plan.set("preb", edge + 1.0, 0)
        plan.set("pre", edge + 1.5, 0)
        plan.set("preb", edge + 1.5, 1)
        for row in range(count):
            plan.set(f"xb{row}", edge + 2.0, 0)
            plan.set(f"xb{row}", edge + 7.5, 1)
        plan.samples.append((count, edge + 2.5 - 0.02))
    plan.length = first + len(counts) * CYCLES_PER_EVALUATION + 1
    return plan


def _column_pwl(plan, pin):
    level = plan.start_level(pin)
    words = [f"0 {'{vdd}' if level else '0'}"]
    for time, new in sorted(plan.changes[pin]):
        if new == level:
            continue
        words += [f"{{{time:g}*tclk}} {'{vdd}' if level else '0'}", f"{{{time:g}*tclk+tedge}} {'{vdd}' if new else '0'}"]
        level = new
    return pwl_source(pin, words)


def column_deck(plan, step="0.25n"):
    ports = " ".join([*COLUMN_PINS[:-2], "pre", "preb", "cl", "vdda", "0"])
    lines = [
        "Dinqa column alone: counts 0 to 16 with the comparator's open switch as load",
        "* written by python3 -m dinqa.stimulus; edit the plan there, not this file",
        f".param tclk={COLUMN_PERIOD_NS}n",
        f".param tedge={EDGE_TIME}",
        f".param rsource={SOURCE_OHMS}",
        ".include ../build/xschem/dinqa_comparator.spice",
        "",
        "* supply",
        "vvdda vdda_in 0 {vdd}",
        "rvdda vdda_in vdda 0.5",
        "",
        "* pins, driven as by the logic's standard cells",
    ]
    for pin in COLUMN_PINS:
        lines += _column_pwl(plan, pin)
        lines.append(f"r{pin} {pin}_in {pin} {{rsource}}")
    lines += [
        "",
        "* device under test",
        f"xcolumn {ports} dinqa_column",
        "",
        "* next stage: the comparator with its input switches open",
        "vconnb connb_in 0 {vdd}",
        "rconnb connb_in connb {rsource}",
        "rconn conn 0 {rsource}",
        "rclkc clkc 0 {rsource}",
        "rother other 0 {rsource}",
        "xload cl other conn connb clkc dec vdda 0 dinqa_comparator",
        "cdec dec 0 10f",
        "",
        "* line capacitance: a unit current at 1 MHz into CL, and into one unit alone",
        "icl 0 cl dc 0 ac 1",
        "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0 MF=1 m=1",
        "runit unit 0 1G",
        "iunit 0 unit dc 0 ac 1",
        "",
        ".save v(cl) v(vdda) v(vdda_in) v(unit)",
        ".options klu method=gear",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step} {plan.length * COLUMN_PERIOD_NS}n",
        "write column.raw",
        "ac lin 1 1meg 1meg",
        "let cl_total_ff = imag(1/v(cl))/(2*pi*1e6)*1e15",
        "let unit_ff = imag(1/v(unit))/(2*pi*1e6)*1e15",
        "let cl_parasitic_ff = cl_total_ff - 32*unit_ff",
        "print cl_total_ff unit_ff cl_parasitic_ff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PLANS = {
    "sweep": (sweep_plan, "Dinqa sweep: counts 0 to 16 through dinqa_top"),
    "writes": (writes_plan, "Dinqa writes: complementary writes read back as two counts"),
    "model_low": (model_low_plan, "Dinqa model sweep: counts 0 to 8, for the model's comparison"),
    "model_high": (model_high_plan, "Dinqa model sweep: counts 9 to 16, for the model's comparison"),
    "closed_latch": (closed_latch_plan, "Dinqa closed latch: the sweep's writes and counts 0 to 3"),
}


def bench_deck(name):
    if name == "column":
        return column_deck(column_plan())
    if name == "breakdown":
        return deck(sweep_plan(), "Dinqa energy breakdown: the sweep's counts with each block on a supply branch of its own",
                    "breakdown.raw", includes=BREAKDOWN_LEVELS,
                    saves=[f"i(v.xtop.v{branch})" for branch in BREAKDOWN_BRANCHES], klu=False)
    plan, title = PLANS[name]
    return deck(plan(), title, f"{name}.raw", tunable=name == "closed_latch")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.stimulus")
    parser.add_argument("plan", choices=sorted([*PLANS, "column", "breakdown"]))
    sys.stdout.write(bench_deck(parser.parse_args(argv).plan))


if __name__ == "__main__":
    main()
