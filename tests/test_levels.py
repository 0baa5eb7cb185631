import re
from pathlib import Path

import numpy as np
import pytest

from dinqa import levels
from dinqa.measure import MeasurementError, trial_levels
from test_measure import write_raw

VDD = 1.62
LSB = VDD / 32
GAIN = 0.97


def converter_run(dac_error=None, column_error=None, decisions=None, evaluations=None):
    """Vectors of an ideal run: VDAC and CL flat through each evaluation, at GAIN of their levels,
    with errors in LSB by code, by count or by (code, count)."""
    dac_error = dac_error or {}
    column_error = column_error or {}
    decisions = decisions or {}
    plan = levels.pairs() if evaluations is None else evaluations
    time, clkc, vdac, cl, dec = [], [], [], [], []
    for index, (code, count) in enumerate(plan):
        start = levels.evaluation_start(index) * 1e-9
        dac = (code * GAIN + dac_error.get(code, 0.0)) * LSB
        line = (2 * count * GAIN + column_error.get(count, 0.0) + column_error.get((code, count), 0.0)) * LSB
        expected = levels.expected_decision(code, count)
        decision = decisions.get((code, count), 0 if expected is None else expected)
        moments = [(0, 0)]
        for bit in reversed(range(levels.BITS)):
            fire = (levels.trial_edge(bit) + 10) * 1e-9
            moments += [(fire - 0.1e-9, 0), (fire + 0.1e-9, VDD), (fire + 9.9e-9, VDD), (fire + 10.1e-9, 0)]
        moments.append((159.9e-9, 0))
        for moment, clock in moments:
            time.append(start + moment)
            clkc.append(clock)
            vdac.append(dac)
            cl.append(line)
            dec.append(decision * VDD)
    time = np.array(time)
    return {"time": time, "v(vdda)": np.full_like(time, VDD), "v(clkc)": np.array(clkc), "v(vdac)": np.array(vdac),
            "v(cl)": np.array(cl), "v(dec)": np.array(dec)}


def test_plan_pairs_even_codes_once_and_odd_codes_with_both_counts():
    plan = levels.pairs()
    assert len(plan) == 47
    assert plan[:3] == [(1, 0), (1, 1), (2, 1)]
    assert plan[-4:] == [(29, 15), (30, 15), (31, 15), (31, 16)]
    assert [levels.lowest_bit(code) for code in (1, 2, 12, 16, 30)] == [0, 1, 2, 4, 1]
    assert levels.expected_decision(29, 14) == 0
    assert levels.expected_decision(29, 15) == 1
    assert levels.expected_decision(30, 15) is None


def test_known_levels_of_an_ideal_converter():
    result, dac, distance = levels.figures(levels.levels(converter_run()))
    assert dac[31] == pytest.approx(31 * GAIN)
    assert result["dac_29_lsb"] == pytest.approx(29 * GAIN)
    assert result["column_14_lsb"] == pytest.approx(28 * GAIN)
    assert result["column_16_lsb"] == pytest.approx(32 * GAIN)
    assert result["even_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["odd_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["margin_lsb"] == pytest.approx(GAIN)
    assert result["decision_errors"] == 0


def test_a_high_dac_level_gives_a_positive_distance():
    result, _, distance = levels.figures(levels.levels(converter_run(dac_error={30: 0.2, 31: -0.1})))
    assert result["distance_30_lsb"] == pytest.approx(0.2)
    assert result["distance_31_lsb"] == pytest.approx(-0.1)
    assert result["even_worst_lsb"] == pytest.approx(0.2)
    assert result["even_worst_code"] == 30
    assert result["odd_worst_lsb"] == pytest.approx(0.1)
    assert result["odd_worst_code"] == 31
    assert result["margin_lsb"] == pytest.approx(GAIN - 0.1)


def test_a_column_error_moves_even_codes_by_all_of_it_and_odd_codes_by_half():
    result, _, distance = levels.figures(levels.levels(converter_run(column_error={15: 0.3})))
    assert distance[30] == pytest.approx(-0.3)
    assert distance[29] == pytest.approx(-0.15)
    assert distance[31] == pytest.approx(-0.15)
    assert result["even_worst_lsb"] == pytest.approx(0.3)


def test_the_column_is_taken_at_the_same_trial_as_the_code():
    result, _, distance = levels.figures(levels.levels(converter_run(column_error={(31, 16): -0.4})))
    assert distance[31] == pytest.approx(0.2)
    assert distance[30] == pytest.approx(0, abs=1e-9)
    assert result["margin_lsb"] == pytest.approx(GAIN - 0.4)


@pytest.mark.parametrize("first, second, code", [(0.1, -0.4, 20), (-0.4, 0.1, 10)])
def test_worst_even_distance_in_both_orders(first, second, code):
    result, *_ = levels.figures(levels.levels(converter_run(dac_error={10: first, 20: second})))
    assert result["even_worst_lsb"] == pytest.approx(0.4)
    assert result["even_worst_code"] == code


@pytest.mark.parametrize("first, second, code", [(0.05, -0.25, 21), (-0.25, 0.05, 5)])
def test_worst_odd_distance_in_both_orders(first, second, code):
    result, *_ = levels.figures(levels.levels(converter_run(dac_error={5: first, 21: second})))
    assert result["odd_worst_lsb"] == pytest.approx(0.25)
    assert result["odd_worst_code"] == code


def test_a_wrong_decision_is_counted_and_a_tie_is_not():
    result, *_ = levels.figures(levels.levels(converter_run(decisions={(7, 3): 1, (7, 4): 0, (8, 4): 1})))
    assert result["decision_errors"] == 2


def test_a_missing_evaluation_fails():
    with pytest.raises(MeasurementError):
        levels.levels(converter_run(evaluations=levels.pairs()[:-1]))


def test_a_missing_vector_fails():
    vectors = converter_run()
    del vectors["v(vdac)"]
    with pytest.raises(MeasurementError):
        levels.levels(vectors)


POSTS = [("post", "dac_levels.raw"), ("conversion-post", "dac_conversion.raw")]


@pytest.mark.parametrize("action, _", POSTS)
def test_post_without_a_raw_file_fails(tmp_path, monkeypatch, action, _):
    assert levels.main([action, str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert levels.main([action]) == 1


@pytest.mark.parametrize("action, raw", POSTS)
def test_post_with_a_garbled_raw_file_fails(tmp_path, action, raw):
    (tmp_path / raw).write_bytes(b"Title: x\nNo. Variables: 6\nBinary:\n\x00\x01")
    assert levels.main([action, str(tmp_path)]) == 1


def test_deck_activates_count_rows_and_plays_the_path_to_each_code():
    deck = levels.deck()
    assert deck.startswith("dinqa DAC levels")

    def pulses(name):
        text = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)$", deck, re.S | re.M)[1].replace("\n+", " ")
        words = text.split()
        points = [(float(words[i].rstrip("n")), words[i + 1]) for i in range(0, len(words), 2)]
        idle = points[0][1]
        return [time for (time, level), (_, before) in zip(points[1:], points) if level != idle and before == idle]

    plan = levels.pairs()
    starts = [levels.evaluation_start(index) + levels.EDGE_NS for index in range(len(plan))]
    assert pulses("vxb0") == pytest.approx([start + 30 for start, (_, count) in zip(starts, plan) if count])
    assert pulses("vxb15") == pytest.approx([starts[-1] + 30])
    # the split half rises in COMPUTE in every evaluation, main group 0 only where bits 0 and 1 are both kept
    assert pulses("vdsx") == pytest.approx([start + 30 for start in starts])
    assert pulses("vdm0") == pytest.approx([start + 120 for start, (code, _) in zip(starts, plan) if code & 3 == 3])
    assert len(pulses("vclkc")) == levels.BITS * len(plan)


UNITS = {"ds3": 8, "ds2": 4, "ds1": 2, "ds0": 1, "dsx": 1, "dm3": 8, "dm2": 4, "dm1": 2, "dm0": 1}


def units_up(intervals, moment):
    return sum(UNITS[name] for name, spans in intervals.items() if any(rise <= moment < fall for rise, fall in spans))


def test_split_drive_reaches_every_trial_level_of_the_path():
    intervals = levels.drive_intervals()
    for index, (code, _) in enumerate(levels.pairs()):
        start = levels.evaluation_start(index)
        for bit in range(levels.lowest_bit(code), levels.BITS):
            trial = code >> (bit + 1) << (bit + 1) | 1 << bit
            assert units_up(intervals, start + levels.trial_edge(bit) + 10) == trial, (code, bit)
        assert units_up(intervals, start + 25) == 0
        assert units_up(intervals, start + 155) == 0


def test_split_drive_moves_one_group_at_each_later_trial():
    intervals = levels.drive_intervals()
    for index, (code, _) in enumerate(levels.pairs()):
        start = levels.evaluation_start(index)
        for bit in range(levels.lowest_bit(code), levels.BITS - 1):
            edge = start + levels.trial_edge(bit)
            moved = [name for name, spans in intervals.items() for span in spans if edge in span]
            assert len(moved) == 1, (code, bit, moved)


def test_split_drive_puts_each_level_in_units():
    for level in range(levels.CODES):
        assert sum(UNITS[name] for name, high in levels.split_drive(level).items() if high) == level
    with pytest.raises(ValueError):
        levels.split_drive(32)


def test_integral_nonlinearity_of_a_straight_and_a_bent_dac():
    straight = [0.1 + 0.05 * level for level in range(1, 32)]
    assert levels.integral_nonlinearity(straight) == pytest.approx(0, abs=1e-9)
    # main group 3 half a unit short from level 24 up, as one unit of half the size would leave it
    bent = [0.05 * level - (0.025 if level >= 24 else 0) for level in range(1, 32)]
    # the line through levels 1 and 31 has steps of 1.475 / 30, so level 23 lies 1.1 * 30 / 1.475 - 22 above it
    assert levels.integral_nonlinearity(bent) == pytest.approx(1.1 * 30 / 1.475 - 22, rel=1e-6)
    # a bend at the low end shows as well
    raised = [0.05 * level + (0.025 if level <= 8 else 0) for level in range(1, 32)]
    assert levels.integral_nonlinearity(raised) > 0.2


def test_integral_nonlinearity_refuses_a_short_or_falling_run():
    with pytest.raises(levels.MeasurementError):
        levels.integral_nonlinearity([0.05 * level for level in range(1, 31)])
    with pytest.raises(levels.MeasurementError):
        levels.integral_nonlinearity([-0.05 * level for level in range(1, 32)])


def test_committed_linearity_deck_is_the_generated_one():
    assert (Path(__file__).resolve().parent.parent / "benches" / "dac_linearity.sp").read_text() == levels.linearity_deck()


# the DAC alone through conversions

def conversion_run(gain=1.0, error=None, codes=levels.CONVERSION_CODES):
    """Vectors of a DAC run: VDAC flat through each trial at gain times its level, with errors in
    LSB by level or by (code, level), and CLKC high for 10 ns from each firing edge."""
    error = error or {}
    time, fire, vdac = [], [], []
    for index, code in enumerate(codes):
        start = levels.evaluation_start(index) * 1e-9
        for bit, level in zip(reversed(range(levels.BITS)), trial_levels(code)):
            volts = (level * gain + error.get(level, 0.0) + error.get((code, level), 0.0)) * LSB
            edge = start + (levels.trial_edge(bit) + 10) * 1e-9
            for moment, clock in [(-5e-9, 0), (-0.1e-9, 0), (0.1e-9, VDD), (9.9e-9, VDD), (10.1e-9, 0)]:
                time.append(edge + moment)
                fire.append(clock)
                vdac.append(volts)
    time = np.array(time)
    return {"time": time, "v(vdda)": np.full_like(time, VDD), "v(vdac)": np.array(vdac), "v(fire)": np.array(fire)}


def level_error(vectors, level):
    _, farthest = levels.level_errors(levels.conversion_readings(vectors))[level]
    return farthest - level


def test_every_level_is_met_and_the_top_ones_once():
    errors = levels.level_errors(levels.conversion_readings(conversion_run()))
    assert list(errors) == list(range(1, 32))
    assert [len(errors[level][0]) for level in (16, 8, 24, 2, 31)] == [16, 8, 8, 2, 1]
    assert all(farthest == pytest.approx(level) for level, (_, farthest) in errors.items())


def test_a_dac_one_percent_short_is_worst_at_the_top_level():
    vectors = conversion_run(gain=0.99)
    assert level_error(vectors, 31) == pytest.approx(-0.31)
    assert level_error(vectors, 16) == pytest.approx(-0.16)
    result, lines = levels.conversion_figures(vectors)
    assert result["level_error_lsb"] == pytest.approx(0.31)
    assert result["level_error_code"] == 31
    assert len(lines) == 33
    assert lines[31].split() == ["31", "BIT0", "1", "30.690", "-0.310"]


@pytest.mark.parametrize("first, second, code", [(0.1, -0.4, 20), (-0.4, 0.1, 10)])
def test_worst_level_in_both_orders(first, second, code):
    result, _ = levels.conversion_figures(conversion_run(error={10: first, 20: second}))
    assert result["level_error_lsb"] == pytest.approx(0.4)
    assert result["level_error_code"] == code


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_worst_reading_of_a_level_in_both_orders(first, second):
    # codes 1 and 3 both try level 2 at BIT1
    assert level_error(conversion_run(error={(1, 2): first, (3, 2): second}), 2) == pytest.approx(-0.3)


def test_conversion_drives_reach_each_trial_level():
    intervals = levels.drive_intervals(levels.CONVERSION_CODES)
    for index, code in enumerate(levels.CONVERSION_CODES):
        start = levels.evaluation_start(index)
        for bit, level in zip(reversed(range(levels.BITS)), trial_levels(code)):
            assert units_up(intervals, start + levels.trial_edge(bit) + 10) == level, (code, bit)


def test_a_missing_conversion_fails():
    with pytest.raises(MeasurementError):
        levels.conversion_readings(conversion_run(codes=levels.CONVERSION_CODES[:-1]))


def test_a_level_that_no_trial_meets_fails():
    readings = [(level, volts) for level, volts in levels.conversion_readings(conversion_run()) if level != 7]
    with pytest.raises(MeasurementError):
        levels.level_errors(readings)


def test_a_run_without_vdac_fails():
    vectors = conversion_run()
    del vectors["v(vdac)"]
    with pytest.raises(MeasurementError):
        levels.conversion_readings(vectors)


def test_conversion_post_reads_the_raw_file(tmp_path, capsys):
    vectors = conversion_run(gain=0.99)
    names = list(vectors)
    write_raw(tmp_path / "dac_conversion.raw", names, np.column_stack([vectors[name] for name in names]))
    assert levels.main(["conversion-post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "level_error_lsb = 0.31\n" in printed
    assert "level_error_code = 31\n" in printed


def test_conversion_deck_plays_the_odd_codes_with_fast_drives_during_the_trials():
    deck = levels.conversion_deck()
    assert deck.startswith("dinqa DAC alone")
    assert "tran 0.25n 2580n" in deck
    assert "xload inp vdac conn connb clkc dec vdda 0 dinqa_comparator" in deck
    assert ".save v(vdda) v(vdac) v(fire)" in deck
    fastb = re.search(r"^vfastb \S+ 0 pwl\((.*?)\)$", deck, re.S | re.M)[1].replace("\n+", " ").split()
    assert fastb[:6] == ["0", "{vdd}", "60n", "{vdd}", "60.2n", "0"]
    assert deck.count("vfire fire 0") == 1


def test_committed_dac_deck_is_the_generated_one():
    assert (Path(__file__).resolve().parent.parent / "benches" / "dac.sp").read_text() == levels.conversion_deck()
