"""Figures of the Dinqa benches, computed from what ngspice wrote.

python3 -m dinqa.measure sweep|writes|closed_latch|comparator|bitcell|resolution|tie [FOLDER]
prints `name = value` lines for the sign-off tool; FOLDER defaults to $SIGNOFF_DIR.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from dinqa import stimulus
from dinqa.spicedata import SimulationDataError, read_raw, read_table

LSB_PER_VDD = 32
CODE_BITS = 5
# every level from 1/32 to 31/32 takes two decisions of opposite sign
RESOLUTION_EDGES = 2 * (LSB_PER_VDD - 1)
# VDAC has settled once it stays within this of its level at the firing edge
SETTLING_BAND_LSB = 1 / 8


class MeasurementError(Exception):
    """A figure that cannot be taken from the data."""


# decoding

def logic_level(volts, vdd):
    if volts > 0.7 * vdd:
        return 1
    if volts < 0.3 * vdd:
        return 0
    raise MeasurementError(f"{volts:.3f} V is no logic level at {vdd:.3f} V")


def word(levels, vdd):
    """An unsigned word from bit voltages, most significant first."""
    value = 0
    for volts in levels:
        value = value << 1 | logic_level(volts, vdd)
    return value


def count_from_code(code):
    """Counts sit on even codes, so the count is half the code rounded up."""
    if not 0 <= code < 1 << CODE_BITS:
        raise MeasurementError(f"code {code} is out of range")
    return (code + 1) >> 1


def column_error_lsb(volts, count, vdd):
    """Column voltage against count x VDD/16, in LSB = VDD/32."""
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V")
    return (volts - count * vdd / 16) / (vdd / LSB_PER_VDD)


def trial_levels(code):
    """DAC levels tried by the SAR, most significant bit first, for the code that it ended on."""
    if not 0 <= code < 1 << CODE_BITS:
        raise MeasurementError(f"code {code} is out of range")
    levels = []
    for bit in reversed(range(CODE_BITS)):
        kept = code >> (bit + 1) << (bit + 1)
        levels.append(kept | 1 << bit)
    return levels


def decode_margin_lsb(trials, count):
    """Smallest |CL - VDAC| over the trials whose level is not the count's own even level.

    trials holds (DAC level in LSB, CL - VDAC at the firing edge in LSB) for each bit.
    """
    others = [abs(difference) for level, difference in trials if level != 2 * count]
    if not others:
        raise MeasurementError(f"count {count} has no trial away from its own level")
    return min(others)


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise MeasurementError("no values to take the worst of")
    return max(abs(value) for value in values)


# waveforms

def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, wave))


def settling_time(time, wave, start, stop, band):
    """Time from start until wave last enters, and then stays within, band of its value at stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    final = value_at(time, wave, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside]))
    values = np.concatenate(([value_at(time, wave, start)], wave[inside]))
    outside = np.flatnonzero(np.abs(values - final) > band)
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 == len(points):
        return stop - start
    return float(points[last + 1] - start)


def energy(time, power, start, stop):
    """Integral of power from start to stop, by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


# sweep

def plate_names(vectors):
    """The sixteen row plates of a run: the extracted column's names, else the schematic column's."""
    for names in (stimulus.PLATES, stimulus.SCHEMATIC_PLATES):
        if all(name in vectors for name in names):
            return names
    return stimulus.PLATES


SUPPLY_VECTORS = ["time", "v(clk)", "v(vdda)", "v(vddd)", "v(vdda_in)", "v(vddd_in)", "i(vvdda)", "i(vvddd)"]


def plan_edges(vectors, plan, need):
    """(time, VDD, rising clock edges) of a run of plan that holds every vector in need."""
    missing = [name for name in need if name not in vectors]
    if missing:
        raise MeasurementError(f"the run lacks {', '.join(missing)}")
    time = vectors["time"]
    vdd = float(np.median(vectors["v(vdda_in)"]))
    edges = crossings(time, vectors["v(clk)"], vdd / 2)
    if len(edges) != plan.length:
        raise MeasurementError(f"{len(edges)} rising clock edges, the plan has {plan.length}")
    return time, vdd, edges


def sweep_figures(vectors, plan):
    """Decoded counts, column error, energy and lowest plate voltages of a plan's evaluations."""
    plates = plate_names(vectors)
    need = [*SUPPLY_VECTORS, "v(rst_n)", "v(xtop.cl)", "v(xtop.vdac)",
            *(f"v({pin})" for pin in stimulus.OUTPUT_PINS), *plates, *stimulus.DAC_PLATES]
    time, vdd, edges = plan_edges(vectors, plan, need)
    period = float(np.median(np.diff(edges)))
    power_vdda = -vectors["v(vdda_in)"] * vectors["i(vvdda)"]
    power_vddd = -vectors["v(vddd_in)"] * vectors["i(vvddd)"]
    lines = [*plates, *stimulus.DAC_PLATES, "v(xtop.cl)", "v(xtop.vdac)"]

    def lowest(start, stop):
        inside = (time >= start) & (time <= stop)
        return min(float(np.min(vectors[name][inside])) for name in lines)

    falls = crossings(time, vectors["v(clk)"], vdd / 2, rising=False)
    rows, trials, errors, columns, margins, vdda_energy, vddd_energy = [], [], 0, [], [], [], []
    settling = []
    for evaluation in plan.evaluations:
        start = edges[evaluation.edge]
        if evaluation.aborted:
            continue
        done_time = edges[evaluation.edge + 7] + 0.75 * period
        bits = lambda prefix: [value_at(time, vectors[f"v({prefix}{bit})"], done_time) for bit in reversed(range(CODE_BITS))]
        code, count = word(bits("code"), vdd), word(bits("count"), vdd)
        done = logic_level(value_at(time, vectors["v(done)"], done_time), vdd)
        wrong = count != evaluation.count or count != count_from_code(code) or not done
        errors += wrong

        # the comparator fires at the falling edge of each bit cycle, 2 to 6
        taken = []
        for cycle, level in enumerate(trial_levels(code), start=2):
            fire = falls[(falls > edges[evaluation.edge + cycle]) & (falls < edges[evaluation.edge + cycle + 1])]
            if len(fire) != 1:
                raise MeasurementError(f"{len(fire)} falling clock edges in cycle {cycle} of the evaluation at edge {evaluation.edge}")
            difference = value_at(time, vectors["v(xtop.cl)"], fire[0]) - value_at(time, vectors["v(xtop.vdac)"], fire[0])
            taken.append((level, difference / (vdd / LSB_PER_VDD)))
            launch = edges[evaluation.edge + cycle]
            settling.append(settling_time(time, vectors["v(xtop.vdac)"], launch, fire[0], SETTLING_BAND_LSB * vdd / LSB_PER_VDD))
        margins.append(decode_margin_lsb(taken, evaluation.count))
        trials.append((evaluation.count, taken))
        sample = edges[evaluation.edge + 2] - 0.02 * period
        column = value_at(time, vectors["v(xtop.cl)"], sample)
        columns.append(column_error_lsb(column, evaluation.count, value_at(time, vectors["v(vdda)"], sample)))
        stop = edges[evaluation.edge + stimulus.CYCLES_PER_EVALUATION]
        vdda_energy.append(energy(time, power_vdda, start, stop))
        vddd_energy.append(energy(time, power_vddd, start, stop))
        rows.append((evaluation.count, code, count, done, column, columns[-1], vdda_energy[-1] + vddd_energy[-1], wrong))

    figures = {
        "count_errors": errors,
        "column_error_lsb": worst_magnitude(columns),
        "decode_margin_lsb": min(margins),
        "energy_pj": (np.mean(vdda_energy) + np.mean(vddd_energy)) * 1e12,
        "energy_vdda_pj": np.mean(vdda_energy) * 1e12,
        "energy_vddd_pj": np.mean(vddd_energy) * 1e12,
        "lowest_plate_v": lowest(edges[plan.evaluations[0].edge], time[-1]),
        "vdac_settling_ns": max(settling) * 1e9,
    }
    windows = [(edges[evaluation.edge], edges[evaluation.edge + stimulus.CYCLES_PER_EVALUATION])
               for evaluation in plan.evaluations if not evaluation.aborted]
    groups = logic_energy(vectors, time, windows, figures["energy_vddd_pj"])
    figures |= {f"energy_vddd_{group}_pj": value for group, value in groups.items()}
    resets = crossings(time, vectors["v(rst_n)"], vdd / 2, rising=False)
    aborted = [evaluation for evaluation in plan.evaluations if evaluation.aborted]
    if aborted:
        after = resets[resets > edges[aborted[0].edge]]
        if not len(after):
            raise MeasurementError("RST_N never falls during the evaluation that it should cut")
        figures["lowest_plate_rst_n_v"] = lowest(after[0], after[0] + 2 * period)
    return figures, rows, trials


# the logic's branches and VDDD differ by the decoupling and the supply resistor alone
BRANCH_SUM_TOLERANCE = 0.02


def logic_energy(vectors, time, windows, vddd_pj):
    """{group: energy in pJ} of the logic's supply branches, averaged over the windows. Their sum
    must be the energy drawn from VDDD, so a group that the netlist has and the run lacks fails."""
    present = {group: name for group, name in zip(stimulus.LOGIC_GROUPS, stimulus.LOGIC_BRANCHES) if name in vectors}
    if not present:
        raise MeasurementError("the run has no supply branch of the logic")
    power = {group: vectors["v(vddd)"] * vectors[name] for group, name in present.items()}
    groups = {group: np.mean([energy(time, power[group], start, stop) for start, stop in windows]) * 1e12
              for group in present}
    if abs(sum(groups.values()) - vddd_pj) > BRANCH_SUM_TOLERANCE * abs(vddd_pj):
        raise MeasurementError(f"the logic's branches draw {sum(groups.values()):.3f} pJ against {vddd_pj:.3f} pJ from VDDD")
    return groups


def breakdown_figures(vectors, plan):
    """Energy of each supply branch averaged over a plan's evaluations, pJ."""
    branches = {name: f"i(v.xtop.v{name})" for name in stimulus.BREAKDOWN_BRANCHES}
    time, _, edges = plan_edges(vectors, plan, [*SUPPLY_VECTORS, *branches.values()])
    powers = {name: vectors["v(vdda)"] * vectors[vector] for name, vector in branches.items()}
    powers["vdda"] = -vectors["v(vdda_in)"] * vectors["i(vvdda)"]
    powers["logic"] = -vectors["v(vddd_in)"] * vectors["i(vvddd)"]
    windows = [(edges[evaluation.edge], edges[evaluation.edge + stimulus.CYCLES_PER_EVALUATION])
               for evaluation in plan.evaluations if not evaluation.aborted]
    if not windows:
        raise MeasurementError("the plan has no complete evaluation")
    mean = {name: np.mean([energy(time, power, start, stop) for start, stop in windows]) * 1e12
            for name, power in powers.items()}
    figures = {f"{name}_pj": mean[name] for name in (*stimulus.BREAKDOWN_BRANCHES, "logic")}
    figures["rest_of_vdda_pj"] = mean["vdda"] - sum(mean[name] for name in stimulus.BREAKDOWN_BRANCHES)
    figures["total_pj"] = mean["vdda"] + mean["logic"]
    groups = logic_energy(vectors, time, windows, mean["logic"])
    figures |= {f"logic_{group}_pj": value for group, value in groups.items()}
    return figures


def trial_table(trials):
    lines = ["count  CL - VDAC at each trial, LSB (DAC level in brackets)"]
    for count, taken in trials:
        lines.append(f"{count:5d}  " + "  ".join(f"[{level:2d}] {difference:+7.3f}" for level, difference in taken))
    return lines


def readback_errors(rows):
    """Rows read back wrongly by counts over rows that all expect the same bit: each wrong row
    moves its count by one, and an evaluation wrong in any other way counts at least one."""
    if not rows:
        raise MeasurementError("no evaluation to read back")
    return sum(max(abs(decoded - count), int(wrong)) for count, _, decoded, _, _, _, _, wrong in rows)


def sweep_table(rows):
    lines = ["count  code  decoded  done  column V  error LSB  energy pJ"]
    for count, code, decoded, done, column, error, joules, wrong in rows:
        mark = "  wrong" if wrong else ""
        lines.append(f"{count:5d}  {code:4d}  {decoded:7d}  {done:4d}  {column:8.4f}  {error:9.3f}  {joules * 1e12:9.3f}{mark}")
    return lines


# column alone

def column_figures(vectors, plan):
    """Column error of each count, sampled at the end of COMPUTE."""
    missing = [name for name in ("time", "v(cl)", "v(vdda)") if name not in vectors]
    if missing:
        raise MeasurementError(f"the run lacks {', '.join(missing)}")
    time = vectors["time"]
    period = stimulus.COLUMN_PERIOD_NS * 1e-9
    if time[-1] < (plan.length - 1) * period:
        raise MeasurementError(f"the run stops at {time[-1]:.4g} s, the plan needs {(plan.length - 1) * period:.4g} s")
    rows = []
    for count, moment in plan.samples:
        column = value_at(time, vectors["v(cl)"], moment * period)
        vdd = value_at(time, vectors["v(vdda)"], moment * period)
        rows.append((count, column, column_error_lsb(column, count, vdd)))
    return {"column_error_lsb": worst_magnitude(error for _, _, error in rows)}, rows


def column_table(rows):
    return ["count  column V  error LSB", *(f"{count:5d}  {column:8.4f}  {error:9.3f}" for count, column, error in rows)]


# comparator

def decisions(time, vinp, vinn, clkc, dec):
    """(input difference at each firing, decision read when that evaluation ends)."""
    high, pairs = firings(time, clkc)
    taken = [(value_at(time, vinp, fire) - value_at(time, vinn, fire), logic_level(value_at(time, dec, end), high))
             for fire, end in pairs]
    if len(taken) < 4:
        raise MeasurementError(f"only {len(taken)} decisions in the run")
    return taken


def offset_volts(taken, allowed_misses=2):
    """The input difference where decisions turn from 0 to 1, at the split that leaves fewest misses."""
    taken = sorted(taken)
    if len({decision for _, decision in taken}) < 2:
        raise MeasurementError("the decision never changes across the ramp, so the offset lies outside it")
    ones_below = np.concatenate(([0], np.cumsum([decision for _, decision in taken])))
    zeros_above = np.concatenate((np.cumsum([1 - decision for _, decision in taken][::-1])[::-1], [0]))
    misses = ones_below + zeros_above
    split = int(np.argmin(misses))
    if misses[split] > allowed_misses or split in (0, len(taken)):
        raise MeasurementError(f"decisions do not follow the input ({int(misses[split])} misses at the best split)")
    return (taken[split - 1][0] + taken[split][0]) / 2


# resolution and ties

def firings(time, clkc):
    """(swing, [(firing edge, end of that evaluation)]) of a comparator clock."""
    low, high = float(np.min(clkc)), float(np.max(clkc))
    if high - low < 0.5:
        raise MeasurementError("CLKC never swings")
    middle = (low + high) / 2
    fires, ends = crossings(time, clkc, middle), crossings(time, clkc, middle, rising=False)
    pairs = []
    for fire in fires:
        later = ends[ends > fire]
        if len(later):
            pairs.append((fire, float(later[0])))
    return high, pairs


def resolution_times(time, vinp, vinn, clkc, dec):
    """Time from each firing of CLKC to DEC crossing half its swing.

    Every decision must end at the level that the sign of INP - INN asks for. A decision equal to
    the one before leaves DEC still, so it is checked but gives no time.
    """
    high, pairs = firings(time, clkc)
    times, previous = [], None
    for number, (fire, end) in enumerate(pairs, start=1):
        wanted = int(value_at(time, vinp, fire) > value_at(time, vinn, fire))
        taken = logic_level(value_at(time, dec, end), high)
        if taken != wanted:
            raise MeasurementError(f"decision {number} at {fire * 1e9:.1f} ns is {taken}, the input asks for {wanted}")
        if previous is not None and wanted != previous:
            edges = crossings(time, dec, high / 2, rising=bool(wanted))
            edges = edges[(edges > fire) & (edges <= end)]
            if not len(edges):
                raise MeasurementError(f"decision {number} at {fire * 1e9:.1f} ns moved DEC outside its evaluation")
            times.append(float(edges[-1] - fire))
        previous = wanted
    if not times:
        raise MeasurementError("no decision moved DEC")
    return times


def rail_time(time, wave, start, stop, vdd, band=0.1):
    """When wave last reached the rail on which it stays from then to stop, or None if it is at no rail at stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    if values[-1] > (1 - band) * vdd:
        away = values <= (1 - band) * vdd
        level = (1 - band) * vdd
    elif values[-1] < band * vdd:
        away = values >= band * vdd
        level = band * vdd
    else:
        return None
    if not away.any():
        return float(start)
    last = int(np.flatnonzero(away)[-1])
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(points[last] + fraction * (points[last + 1] - points[last]))


def tie_timing(time, gates, vinp, vinn, clkc, waves, outputs, tie_volts=1e-4):
    """For each firing on equal inputs: when each wave and that tie's output reach their last rail, from the firing edge.

    waves are the comparator's nodes that must settle before the next firing; gates and outputs
    hold the gate and the output of one SAR latch for each tie, in order. The output must settle
    before the end of the run. "done" is where the gate next falls after the firing, closing the
    latch. Each result is {name: seconds after the firing, "done": seconds from firing to close}.
    """
    high, pairs = firings(time, clkc)
    fires = [fire for fire, _ in pairs]
    ties = [fire for fire in fires if abs(value_at(time, vinp, fire) - value_at(time, vinn, fire)) < tie_volts]
    if len(ties) != len(outputs) or len(ties) != len(gates):
        raise MeasurementError(f"{len(ties)} firings on equal inputs, {len(gates)} latch gates and {len(outputs)} latch outputs to read them")
    results = []
    for fire, gate, output in zip(ties, gates, outputs):
        closes = crossings(time, gate, high / 2, rising=False)
        done = closes[closes > fire]
        if not len(done):
            raise MeasurementError(f"no latch gate closes after the tie at {fire * 1e9:.1f} ns")
        later = [other for other in fires if other > fire]
        horizon = later[0] if later else float(time[-1])
        timing = {"done": float(done[0] - fire)}
        for name, wave in [*waves.items(), ("sar", output)]:
            stop = float(time[-1]) if name == "sar" else horizon
            moment = rail_time(time, wave, fire, stop, high)
            if moment is None:
                raise MeasurementError(f"{name} is at no rail {(stop - fire) * 1e9:.1f} ns after the tie at {fire * 1e9:.1f} ns")
            timing[name] = moment - fire
        results.append(timing)
    return results


def tie_margins(timing):
    """(DEC's setup, slack) of one tie in seconds, from a tie_timing result.

    The setup runs from the later of DEC and its complement reaching a rail to where the SAR latch
    closes; the slack from the later of DEC and the SAR latch's output reaching a rail to the same.
    """
    return timing["done"] - max(timing["dec"], timing["decb"]), timing["done"] - max(timing["dec"], timing["sar"])


# bitcell

def noise_margin(force, a_qb, b_q):
    """Hold noise margin of a butterfly: the side of the largest square in its smaller lobe.

    Curve A is QB against a forced Q, curve B is Q against a forced QB. On each line of slope one
    (QB = Q + c) a square's diagonal joins the two curves, and its side is half their spread in Q + QB.
    """
    if len(force) < 10 or np.any(np.diff(force) <= 0):
        raise MeasurementError("the forced voltage is no rising sweep")
    c_a, t_a = a_qb - force, a_qb + force
    c_b, t_b = force - b_q, force + b_q
    order_a, order_b = np.argsort(c_a), np.argsort(c_b)
    low, high = max(c_a.min(), c_b.min()), min(c_a.max(), c_b.max())
    if high <= low:
        raise MeasurementError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 2001)
    spread = np.interp(grid, c_a[order_a], t_a[order_a]) - np.interp(grid, c_b[order_b], t_b[order_b])
    swing = float(force[-1] - force[0])
    ends_meet = abs(spread[0]) < 0.05 * swing and abs(spread[-1]) < 0.05 * swing
    if not ends_meet:
        return 0.0
    return min(max(float(np.max(spread)), 0.0), max(float(-np.min(spread)), 0.0)) / 2


# command line

def _folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
    return Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dinqa.measure")
    parser.add_argument("bench", choices=["sweep", "writes", "closed_latch", "breakdown", "column", "comparator", "bitcell", "resolution", "tie"])
    parser.add_argument("folder", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        folder = _folder(arguments.folder)
        if arguments.bench == "sweep":
            figures, rows, trials = sweep_figures(read_raw(folder / "sweep.raw"), stimulus.sweep_plan())
            print("\n".join(sweep_table(rows) + trial_table(trials)))
        elif arguments.bench == "writes":
            _, rows, _ = sweep_figures(read_raw(folder / "writes.raw"), stimulus.writes_plan())
            print("\n".join(sweep_table(rows)))
            figures = {"readback_errors": readback_errors(rows)}
        elif arguments.bench == "closed_latch":
            counts, rows, trials = sweep_figures(read_raw(folder / "closed_latch.raw"), stimulus.closed_latch_plan())
            print("\n".join(sweep_table(rows) + trial_table(trials)))
            figures = {"count_errors": counts["count_errors"]}
        elif arguments.bench == "breakdown":
            figures = breakdown_figures(read_raw(folder / "breakdown.raw"), stimulus.sweep_plan())
        elif arguments.bench == "column":
            figures, rows = column_figures(read_raw(folder / "column.raw"), stimulus.column_plan())
            print("\n".join(column_table(rows)))
        elif arguments.bench == "comparator":
            table = read_table(folder / "comparator.dat", ["time", "v(inp)", "v(inn)", "v(clkc)", "v(dec)"])
            taken = decisions(table["time"], table["v(inp)"], table["v(inn)"], table["v(clkc)"], table["v(dec)"])
            figures = {"offset_mv": offset_volts(taken) * 1e3}
        elif arguments.bench == "resolution":
            table = read_table(folder / "resolution.dat", ["time", "v(inp)", "v(inn)", "v(clkc)", "v(dec)"])
            times = resolution_times(table["time"], table["v(inp)"], table["v(inn)"], table["v(clkc)"], table["v(dec)"])
            if len(times) != RESOLUTION_EDGES:
                raise MeasurementError(f"{len(times)} decisions moved DEC, the bench makes {RESOLUTION_EDGES}")
            figures = {"resolution_ns": max(times) * 1e9}
        elif arguments.bench == "tie":
            names = ["time", "v(inp)", "v(inn)", "v(clkc)", "v(dec)", "v(xcomparator.decb)", "v(codea)", "v(codeb)",
                     "v(gatea)", "v(gateb)"]
            table = read_table(folder / "tie.dat", names)
            waves = {"dec": table["v(dec)"], "decb": table["v(xcomparator.decb)"]}
            results = tie_timing(table["time"], [table["v(gatea)"], table["v(gateb)"]], table["v(inp)"], table["v(inn)"],
                                 table["v(clkc)"], waves, [table["v(codea)"], table["v(codeb)"]])
            for timing in results:
                for name in ("dec", "decb", "sar"):
                    print(f"{name}_rail_ns = {timing[name] * 1e9:.6g}")
                setup, slack = tie_margins(timing)
                print(f"dec_setup_ns = {setup * 1e9:.6g}")
                print(f"slack_ns = {slack * 1e9:.6g}")
            figures = {}
        else:
            table = read_table(folder / "bitcell.dat", ["v(a_qb)", "v(b_q)"])
            force = next(iter(table.values()))
            figures = {"snm_mv": noise_margin(force, table["v(a_qb)"], table["v(b_q)"]) * 1e3}
    except (MeasurementError, SimulationDataError) as error:
        print(f"dinqa.measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
