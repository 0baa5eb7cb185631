"""DAC levels against the column line, both lines on the comparator and sampled at the trial that meets them.

python3 -m dinqa.levels deck writes benches/dac_levels.sp; python3 -m dinqa.levels post [FOLDER]
prints the tables and the figures for the sign-off tool, FOLDER defaulting to $SIGNOFF_DIR.
The actions linearity and conversion write the DAC's own benches (dac_linearity.sp, dac.sp), read
back by linearity-post and conversion-post.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from dinqa.measure import (LSB_PER_VDD, MeasurementError, crossings, logic_level, trial_levels, value_at,
                           worst_magnitude)
from dinqa.spicedata import SimulationDataError, read_raw

ROWS = 16
BITS = 5
CODES = 1 << BITS
CLOCK_NS = 20
EVALUATION_NS = 8 * CLOCK_NS
FIRST_NS = 20
WRITE_NS = (2, 12)
EDGE_NS = 0.2
SAMPLE_BEFORE_NS = 0.2
SHOWN_CODES = (29, 30, 31)
SHOWN_COUNTS = (14, 15, 16)


def pairs():
    """(code, count) of each evaluation: an even code 2n meets its count n, and an odd code
    2n + 1 meets both counts n and n + 1, one LSB either side of it."""
    found = []
    for code in range(1, CODES):
        half = code // 2
        found += [(code, half)] if code % 2 == 0 else [(code, half), (code, half + 1)]
    return found


def lowest_bit(code):
    return (code & -code).bit_length() - 1


def evaluation_start(index):
    return FIRST_NS + EVALUATION_NS * index


def trial_edge(bit):
    """Rising edge of trial BITk from the evaluation's start: RESET, COMPUTE, then BIT4 to BIT0."""
    return (2 + BITS - 1 - bit) * CLOCK_NS


def expected_decision(code, count):
    if 2 * count == code:
        return None
    return 1 if 2 * count > code else 0


# deck

def pwl(intervals, idle_high=False, end_ns=None):
    """A PWL between 0 and {vdd} with EDGE_NS edges, high within each (start, stop) in ns
    (low within them when idle_high)."""
    low, high = ("{vdd}", "0") if idle_high else ("0", "{vdd}")
    points = [("0", low)]
    for start, stop in intervals:
        if start <= 0:
            points = [("0", high)]
        else:
            points += [(f"{start:g}n", low), (f"{start + EDGE_NS:g}n", high)]
        if end_ns is None or stop < end_ns:
            points += [(f"{stop:g}n", high), (f"{stop + EDGE_NS:g}n", low)]
    words = [f"{time} {level}" for time, level in points]
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


DRIVES = ("ds3", "ds2", "ds1", "ds0", "dsx", "dm3", "dm2", "dm1", "dm0")


def drive_intervals(codes=None):
    """The SAR's path to each code, its trial bit last, on the split DAC: the split half (DS and
    DSX) rises in the low half of COMPUTE, and the decision on bit k + 1 lowers split group k or
    raises main group k at the trial of bit k. Whatever is up falls in the low half of DONE.
    One evaluation a code, the codes of pairs() unless given."""
    if codes is None:
        codes = [code for code, _ in pairs()]
    intervals = {name: [] for name in DRIVES}
    for index, code in enumerate(codes):
        start = evaluation_start(index)
        end = start + EVALUATION_NS - CLOCK_NS // 2
        first = start + CLOCK_NS + CLOCK_NS // 2
        intervals["dsx"].append((first, end))
        for group in range(BITS - 1):
            reached = group >= lowest_bit(code)
            kept = code >> (group + 1) & 1
            lowered = start + trial_edge(group) if reached and not kept else end
            intervals[f"ds{group}"].append((first, lowered))
            if reached and kept:
                intervals[f"dm{group}"].append((start + trial_edge(group), end))
    return intervals


def split_drive(level):
    """The split array's groups, high (1.0) or low (0.0), as the SAR leaves them at the trial
    that meets level: groups below the trial bit untouched, the others set by the bits above."""
    if not 0 <= level < CODES:
        raise ValueError(f"DAC level {level} is outside 0 to {CODES - 1}")
    drive = {name: 0.0 for name in DRIVES}
    if level == 0:
        return drive
    trial = lowest_bit(level)
    drive["dsx"] = 1.0
    for group in range(BITS - 1):
        above = float(level >> (group + 1) & 1)
        drive[f"ds{group}"] = 1.0 if group < trial else above
        drive[f"dm{group}"] = 0.0 if group < trial else above
    return drive


# DAC linearity bench: the DAC alone, stepped through every level after one reset

LINEARITY_STEP_NS = 20
LINEARITY_START_NS = 20


def linearity_deck():
    lines = [
        "dinqa DAC alone, stepped through levels 1 to 31 after one reset",
        "* written by python3 -m dinqa.levels linearity; edit the plan there, not this file",
        ".param rsource=200",
        ".include ../spice/dinqa_cdac.spice",
        "",
        "vsupply vdda 0 {vdd}",
        "",
        "* reset to 10 ns, then each level for 20 ns from 20 ns, groups moved fast (FASTB low)",
        f"vrstd rstd_in 0 {pwl([(0, 10)])}",
        f"vrstdb rstdb_in 0 {pwl([(0, 10)], idle_high=True)}",
        "rrstd rstd_in rstd {rsource}",
        "rrstdb rstdb_in rstdb {rsource}",
        "vfastb fastb 0 0",
    ]
    for name in DRIVES:
        spans, rise = [], None
        for level in range(1, CODES):
            start = LINEARITY_START_NS + LINEARITY_STEP_NS * (level - 1)
            high = split_drive(level)[name] > 0
            if high and rise is None:
                rise = start
            if not high and rise is not None:
                spans.append((rise, start))
                rise = None
        end = LINEARITY_START_NS + LINEARITY_STEP_NS * (CODES - 1)
        if rise is not None:
            spans.append((rise, end))
        lines += [f"v{name} {name}_in 0 {pwl(spans, end_ns=end)}", f"r{name} {name}_in {name} {{rsource}}"]
    end = LINEARITY_START_NS + LINEARITY_STEP_NS * (CODES - 1)
    lines += [
        "",
        "xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb vdda 0 dinqa_cdac",
        "",
        ".options method=gear reltol=1e-4",
        ".save v(vdda) v(vdac)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 0.1n {end:g}n",
        "write dac_linearity.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integral_nonlinearity(volts):
    """Worst deviation in LSB of the DAC's levels 1 to 31 from the line through levels 1 and 31,
    one LSB being that line's step."""
    volts = list(volts)
    if len(volts) != CODES - 1:
        raise MeasurementError(f"{len(volts)} DAC levels, expected {CODES - 1}")
    step = (volts[-1] - volts[0]) / (CODES - 2)
    if step <= 0:
        raise MeasurementError("the DAC's levels do not rise")
    return worst_magnitude((volt - volts[0]) / step - index for index, volt in enumerate(volts))


def linearity_post(folder):
    vectors = read_raw(folder / "dac_linearity.raw")
    missing = [name for name in ("time", "v(vdac)") if name not in vectors]
    if missing:
        raise MeasurementError(f"the run lacks {', '.join(missing)}")
    time = vectors["time"]
    samples = [value_at(time, vectors["v(vdac)"], (LINEARITY_START_NS + LINEARITY_STEP_NS * level - 1) * 1e-9)
               for level in range(1, CODES)]
    return {"inl_lsb": integral_nonlinearity(samples)}


def complementary(pin, intervals):
    """A signal high over intervals and its complement, each driven through the source resistance."""
    return [f"v{pin} {pin}_in 0 {pwl(intervals)}", f"v{pin}b {pin}b_in 0 {pwl(intervals, idle_high=True)}",
            f"r{pin} {pin}_in {pin} {{rsource}}", f"r{pin}b {pin}b_in {pin}b {{rsource}}"]


def drive_sources(codes, end_ns):
    """The DAC's drive pins on the paths to codes, each through the source resistance."""
    lines = []
    for name, intervals in drive_intervals(codes).items():
        lines += [f"v{name} {name}_in 0 {pwl(intervals, end_ns=end_ns)}", f"r{name} {name}_in {name} {{rsource}}"]
    return lines


def evaluation_controls(count):
    """Starts, reset (RSTD), CONN and CLKC intervals of count evaluations from FIRST_NS. The reset
    of the first one runs from 0 ns."""
    starts = [evaluation_start(index) for index in range(count)]
    precharge = [(0, starts[0] + 20)] + [(start + 10, start + 20) for start in starts[1:]]
    connected = [(start + 40, start + 140) for start in starts]
    firing = [(start + trial_edge(bit) + 10, start + trial_edge(bit) + 20) for start in starts
              for bit in reversed(range(BITS))]
    return starts, precharge, connected, firing


def deck():
    evaluations = pairs()
    end_ns = evaluation_start(len(evaluations))
    starts, precharge, connected, firing = evaluation_controls(len(evaluations))
    rows = {row: [(start + 30, start + 140) for start, (_, count) in zip(starts, evaluations) if count > row]
            for row in range(ROWS)}
    wl_names = " ".join(f"wl{row}" for row in reversed(range(ROWS)))
    xb_names = " ".join(f"xb{row}" for row in reversed(range(ROWS)))

    lines = [
        "dinqa DAC levels for codes 1 to 31 beside the column at counts 0 to 16",
        "* written by python3 -m dinqa.levels deck; edit the plan there, not this file",
        ".param vdd=1.8",
        ".param rsource=200",
        ".include ../spice/dinqa_column.spice",
        ".include ../spice/dinqa_cdac.spice",
        "",
        "vsupply vdda 0 {vdd}",
        "",
        "* every row written to weight 1 at once",
        f"vbl bl_in 0 {pwl([(1, end_ns)], end_ns=end_ns)}",
        "rbl bl_in bl {rsource}",
        "vblb blb_in 0 0",
        "rblb blb_in blb {rsource}",
        f"vwl wl_in 0 {pwl([WRITE_NS])}",
        *(f"rwl{row} wl_in wl{row} {{rsource}}" for row in reversed(range(ROWS))),
        "",
        f"* evaluations of eight cycles from {FIRST_NS} ns, as the sequencer plays them: DAC plates down in the low half of DONE,",
        "* precharge in its low half, rows 0 to count - 1 active from the low half of COMPUTE,",
        "* CONN from BIT4 to DONE, CLKC in the low half of BIT4 to BIT0, the code's path through its trials",
    ]
    for row in reversed(range(ROWS)):
        lines += [f"vxb{row} xb{row}_in 0 {pwl(rows[row], idle_high=True)}", f"rxb{row} xb{row}_in xb{row} {{rsource}}"]
    lines += [
        *complementary("pre", precharge),
        "rrstd pre_in rstd {rsource}",
        "rrstdb preb_in rstdb {rsource}",
    ]
    lines += drive_sources(None, end_ns)
    lines += [
        *complementary("conn", connected),
        f"vclkc clkc_in 0 {pwl(firing)}",
        "rclkc clkc_in clkc {rsource}",
        "",
        "* the converter as in dinqa_top, column and DAC extracted",
        f"xcolumn bl blb {wl_names}",
        f"+ {xb_names} pre preb cl vdda 0 dinqa_column",
        "xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 connb rstd rstdb vdda 0 dinqa_cdac",
        "xcomparator cl vdac conn connb clkc dec vdda 0 dinqa_comparator",
        "",
        "* sar latches of dinqa_ctrl on DEC, the trial bit open while CLKC is high",
        "xsar4 dec clkc vdda 0 0 vdda vdda sar4 sky130_fd_sc_hd__dlrtp_1",
        *(f"xsar{bit} dec 0 vdda 0 0 vdda vdda sar{bit} sky130_fd_sc_hd__dlrtp_1" for bit in reversed(range(4))),
        "",
        ".options method=gear reltol=1e-4",
        ".save v(vdda) v(cl) v(vdac) v(clkc) v(dec)",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 0.1n {end_ns:g}n",
        "write dac_levels.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures

def firings(vectors, need, clock, expected):
    """Time, VDD from v(vdda), and the rising and falling edges of clock, of a run that holds
    every vector in need and fires exactly expected times."""
    missing = [name for name in need if name not in vectors]
    if missing:
        raise MeasurementError(f"the run lacks {', '.join(missing)}")
    time = vectors["time"]
    vdd = float(np.median(vectors["v(vdda)"]))
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V")
    fires = crossings(time, vectors[clock], vdd / 2)
    ends = crossings(time, vectors[clock], vdd / 2, rising=False)
    if len(fires) != expected or len(ends) != expected:
        raise MeasurementError(f"{len(fires)} firings and {len(ends)} resets, the plan has {expected}")
    return time, vdd, fires, ends


def worst_of(values):
    """The key of the value of largest magnitude, the first one on a tie, and that magnitude."""
    magnitude = worst_magnitude(values.values())
    return next(key for key, value in values.items() if abs(value) == magnitude), magnitude


def levels(vectors):
    """Per evaluation: VDAC and CL in LSB at the firing edge of its code's trial, and DEC as that
    firing ends (None at no logic level, which a tie may leave)."""
    need = ["time", "v(vdda)", "v(cl)", "v(vdac)", "v(clkc)", "v(dec)"]
    evaluations = pairs()
    time, vdd, fires, ends = firings(vectors, need, "v(clkc)", BITS * len(evaluations))
    lsb = vdd / LSB_PER_VDD
    rows = []
    for index, (code, count) in enumerate(evaluations):
        firing = BITS * index + BITS - 1 - lowest_bit(code)
        sample = fires[firing] - SAMPLE_BEFORE_NS * 1e-9
        try:
            decision = logic_level(value_at(time, vectors["v(dec)"], ends[firing] - 0.1e-9), vdd)
        except MeasurementError:
            decision = None
        rows.append((code, count, value_at(time, vectors["v(vdac)"], sample) / lsb,
                     value_at(time, vectors["v(cl)"], sample) / lsb, decision))
    return rows


def figures(rows):
    if [(code, count) for code, count, *_ in rows] != pairs():
        raise MeasurementError("the evaluations do not follow the plan")
    line = {(code, count): column for code, count, _, column, _ in rows}
    dac = {}
    for code, _, level, _, _ in rows:
        dac.setdefault(code, []).append(level)
    spread = max(max(values) - min(values) for values in dac.values())
    dac = {code: float(np.mean(values)) for code, values in dac.items()}
    column = {}
    for (code, count), level in line.items():
        column.setdefault(count, []).append(level)
    column = {count: float(np.mean(values)) for count, values in column.items()}

    distance = {}
    for code in range(1, CODES):
        half = code // 2
        if code % 2:
            distance[code] = dac[code] - (line[(code, half)] + line[(code, half + 1)]) / 2
        else:
            distance[code] = dac[code] - line[(code, half)]
    margin = min(min(dac[code] - line[(code, code // 2)], line[(code, code // 2 + 1)] - dac[code])
                 for code in range(1, CODES, 2))

    even_code, even_worst = worst_of({code: distance[code] for code in range(2, CODES, 2)})
    odd_code, odd_worst = worst_of({code: distance[code] for code in range(1, CODES, 2)})
    wrong = sum(1 for code, count, _, _, decision in rows
                if expected_decision(code, count) is not None and decision != expected_decision(code, count))

    result = {
        "even_worst_lsb": even_worst,
        "even_worst_code": even_code,
        "odd_worst_lsb": odd_worst,
        "odd_worst_code": odd_code,
        "margin_lsb": margin,
        "decision_errors": wrong,
        "dac_repeat_lsb": spread,
    }
    for code in SHOWN_CODES:
        result[f"dac_{code}_lsb"] = dac[code]
    for count in SHOWN_COUNTS:
        result[f"column_{count}_lsb"] = column[count]
    for code in SHOWN_CODES:
        result[f"distance_{code}_lsb"] = distance[code]
    return result, dac, distance


def tables(rows, dac, distance):
    lines = ["evaluation  code  trial  count  VDAC LSB  CL LSB  VDAC - CL  DEC  expected"]
    for index, (code, count, level, column, decision) in enumerate(rows):
        expected = expected_decision(code, count)
        shown = "-" if decision is None else str(decision)
        mark = "tie" if expected is None else str(expected) + ("" if decision == expected else "  wrong")
        lines.append(f"{index:10d}  {code:4d}  BIT{lowest_bit(code)}  {count:5d}  {level:8.3f}  {column:6.3f}"
                     f"  {level - column:+9.3f}  {shown:>3s}  {mark}")
    lines += ["", "code  VDAC LSB  against                     distance LSB"]
    for code in range(1, CODES):
        half = code // 2
        against = f"count {half}" if code % 2 == 0 else f"midpoint of counts {half} and {half + 1}"
        lines.append(f"{code:4d}  {dac[code]:8.3f}  {against:26s}  {distance[code]:+12.3f}")
    return lines


def post(folder):
    rows = levels(read_raw(folder / "dac_levels.raw"))
    result, dac, distance = figures(rows)
    return result, tables(rows, dac, distance)



# DAC alone through the conversions to the odd codes, which between them meet every level

CONVERSION_CODES = tuple(range(1, CODES, 2))
CONVERSION_NEEDS = ["time", "v(vdda)", "v(vdac)", "v(fire)"]


def conversion_deck(step="0.25n"):
    _, precharge, connected, firing = evaluation_controls(len(CONVERSION_CODES))
    end_ns = evaluation_start(len(CONVERSION_CODES))
    lines = [
        "dinqa DAC alone through the conversions to the odd codes, the comparator's open switch as load",
        "* written by python3 -m dinqa.levels conversion; edit the plan there, not this file",
        ".param rsource=200",
        ".include ../build/xschem/dinqa_comparator.spice",
        ".include ../spice/dinqa_cdac.spice",
        "",
        "* supply",
        "vvdda vdda_in 0 {vdd}",
        "rvdda vdda_in vdda 0.5",
        "",
        "* reset, then the path to each code, groups moved fast (FASTB low) while CONN would be high",
        *complementary("rstd", precharge),
        f"vfastb fastb_in 0 {pwl(connected, idle_high=True)}",
        "rfastb fastb_in fastb {rsource}",
        *drive_sources(CONVERSION_CODES, end_ns),
        "",
        "* firing edges of CLKC to time the readings, not wired to the comparator, which stays idle",
        f"vfire fire 0 {pwl(firing)}",
        "",
        "xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 fastb rstd rstdb vdda 0 dinqa_cdac",
        "",
        "* load: the comparator with both input switches open",
        *(f"r{pin} {pin} 0 {{rsource}}" for pin in ("inp", "conn", "clkc")),
        "vconnb connb_in 0 {vdd}",
        "rconnb connb_in connb {rsource}",
        "xload inp vdac conn connb clkc dec vdda 0 dinqa_comparator",
        "cdec dec 0 10f",
        "",
        "* steps of 0.25 ns at most, as every level has settled for 10 ns when read (0.1 ns moves none by 0.001 LSB)",
        ".options method=gear reltol=1e-4",
        ".save " + " ".join(CONVERSION_NEEDS[1:]),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {step} {end_ns:g}n",
        "write dac_conversion.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def conversion_readings(vectors):
    """(level, VDAC in LSB) just before every firing, conversion by conversion, most significant
    trial first."""
    time, vdd, fires, _ = firings(vectors, CONVERSION_NEEDS, "v(fire)", BITS * len(CONVERSION_CODES))
    lsb = vdd / LSB_PER_VDD
    readings = []
    for index, code in enumerate(CONVERSION_CODES):
        for firing, level in enumerate(trial_levels(code), start=BITS * index):
            sample = fires[firing] - SAMPLE_BEFORE_NS * 1e-9
            readings.append((level, value_at(time, vectors["v(vdac)"], sample) / lsb))
    return readings


def level_errors(readings):
    """Per level 1 to 31: its readings in LSB and the one farthest from the level."""
    found = {}
    for level, value in readings:
        found.setdefault(level, []).append(value)
    missing = sorted(set(range(1, CODES)) - set(found))
    if missing:
        raise MeasurementError(f"no trial meets levels {', '.join(map(str, missing))}")
    return {level: (values, max(values, key=lambda value: abs(value - level)))
            for level, values in sorted(found.items())}


def conversion_figures(vectors):
    errors = level_errors(conversion_readings(vectors))
    worst_level, worst = worst_of({level: farthest - level for level, (_, farthest) in errors.items()})
    lines = ["level  trial  readings  VDAC LSB  error LSB"]
    for level, (values, farthest) in errors.items():
        lines.append(f"{level:5d}   BIT{lowest_bit(level)}  {len(values):8d}  {farthest:8.3f}  {farthest - level:+9.3f}")
    return {"level_error_lsb": worst, "level_error_code": worst_level}, lines + [""]


def conversion_post(folder):
    return conversion_figures(read_raw(folder / "dac_conversion.raw"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.levels")
    parser.add_argument("action", choices=["deck", "post", "linearity", "linearity-post", "conversion", "conversion-post"])
    parser.add_argument("folder", nargs="?")
    arguments = parser.parse_args(argv)
    if arguments.action == "deck":
        sys.stdout.write(deck())
        return 0
    if arguments.action == "linearity":
        sys.stdout.write(linearity_deck())
        return 0
    if arguments.action == "conversion":
        sys.stdout.write(conversion_deck())
        return 0
    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
        if arguments.action == "linearity-post":
            result, lines = linearity_post(Path(folder)), []
        elif arguments.action == "conversion-post":
            result, lines = conversion_post(Path(folder))
        else:
            result, lines = post(Path(folder))
    except (MeasurementError, SimulationDataError) as error:
        print(f"dinqa.levels: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
