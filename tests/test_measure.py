import numpy as np
import pytest

from dinqa import measure, stimulus
from dinqa.measure import MeasurementError
from dinqa.spicedata import SimulationDataError, read_raw, read_table

VDD = 1.8


# decoding

@pytest.mark.parametrize("code, count", [(0, 0), (1, 1), (2, 1), (3, 2), (16, 8), (30, 15), (31, 16)])
def test_count_is_half_the_code_rounded_up(code, count):
    assert measure.count_from_code(code) == count


@pytest.mark.parametrize("code", [-1, 32, 40])
def test_code_out_of_range_fails(code):
    with pytest.raises(MeasurementError):
        measure.count_from_code(code)


def test_word_reads_most_significant_bit_first():
    assert measure.word([VDD, 0, 0, 0, VDD * 0.9], VDD) == 0b10001
    assert measure.word([0, 0, 0, VDD, VDD], VDD) == 0b00011
    assert measure.word([VDD, VDD, 0, 0, 0], VDD) == 0b11000


def test_word_refuses_a_middle_level():
    with pytest.raises(MeasurementError):
        measure.word([VDD, VDD / 2, 0], VDD)


def test_column_error_in_lsb():
    assert measure.column_error_lsb(0.9, 8, VDD) == pytest.approx(0.0)
    assert measure.column_error_lsb(0.9 + VDD / 32, 8, VDD) == pytest.approx(1.0)
    assert measure.column_error_lsb(0.9 - VDD / 64, 8, VDD) == pytest.approx(-0.5)
    assert measure.column_error_lsb(VDD * 15 / 16, 16, VDD) == pytest.approx(-2.0)


def test_column_error_needs_a_supply():
    with pytest.raises(MeasurementError):
        measure.column_error_lsb(0.5, 4, 0.0)


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.1, -0.3]) == pytest.approx(0.3)
    assert measure.worst_magnitude([-0.3, 0.1]) == pytest.approx(0.3)
    assert measure.worst_magnitude([0.2, 0.4]) == pytest.approx(0.4)
    assert measure.worst_magnitude([0.4, 0.2]) == pytest.approx(0.4)
    with pytest.raises(MeasurementError):
        measure.worst_magnitude([])


# waveforms

def test_crossings_interpolate_both_directions():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where(time % 2e-9 < 1e-9, VDD, 0.0)
    wave = np.convolve(wave, np.ones(5) / 5, mode="same")
    rising = measure.crossings(time, wave, VDD / 2)
    falling = measure.crossings(time, wave, VDD / 2, rising=False)
    assert rising == pytest.approx([2e-9], abs=2e-11)
    assert falling == pytest.approx([1e-9, 3e-9], abs=2e-11)


def test_energy_of_a_known_power():
    time = np.linspace(0, 20e-9, 201)
    power = np.full_like(time, 1e-3)
    assert measure.energy(time, power, 2e-9, 12e-9) == pytest.approx(10e-12)
    ramp = time / 20e-9 * 2e-3
    assert measure.energy(time, ramp, 0, 20e-9) == pytest.approx(20e-12)
    assert measure.energy(time, ramp, 0, 10e-9) == pytest.approx(5e-12)


def test_energy_window_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 21)
    with pytest.raises(MeasurementError):
        measure.energy(time, np.ones_like(time), 5e-9, 30e-9)


# settling

def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.5 - 0.4 * np.exp(-time / 1e-9)
    # 0.4 exp(-t / tau) falls to 0.01 at tau ln 40
    assert measure.settling_time(time, wave, 0, 10e-9, 0.01) == pytest.approx(np.log(40) * 1e-9, rel=0.01)


def test_settling_counts_from_the_last_excursion():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 1e-9) & (time < 3e-9), 0.2, 0.0)
    wave = wave + np.where((time > 5e-9) & (time < 6e-9), -0.2, 0.0)
    assert measure.settling_time(time, wave, 0, 10e-9, 0.05) == pytest.approx(6e-9, abs=0.02e-9)
    assert measure.settling_time(time, wave[::-1], 0, 10e-9, 0.05) == pytest.approx(9e-9, abs=0.02e-9)


def test_settled_wave_takes_no_time():
    time = np.linspace(0, 10e-9, 101)
    assert measure.settling_time(time, np.full_like(time, 0.3), 1e-9, 9e-9, 0.01) == 0


def test_settling_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, np.zeros_like(time), 5e-9, 12e-9, 0.01)


def test_value_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        measure.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# comparator offset

def ramp_decisions(offset, start=-0.02, stop=0.02, step=0.0005):
    return [(difference, int(difference > offset)) for difference in np.arange(start, stop + step / 2, step)]


@pytest.mark.parametrize("offset", [0.003, -0.0042, 0.0])
def test_offset_of_a_clean_ramp(offset):
    assert measure.offset_volts(ramp_decisions(offset)) == pytest.approx(offset, abs=0.0003)


def test_offset_does_not_depend_on_ramp_direction():
    taken = ramp_decisions(0.0021)
    assert measure.offset_volts(taken[::-1]) == pytest.approx(measure.offset_volts(taken))


def test_offset_tolerates_one_stray_decision():
    taken = ramp_decisions(0.002)
    index = next(number for number, (difference, _) in enumerate(taken) if difference > 0.006)
    taken[index] = (taken[index][0], 0)
    assert measure.offset_volts(taken) == pytest.approx(0.002, abs=0.0005)


def test_offset_refuses_an_inverted_output():
    taken = [(difference, 1 - decision) for difference, decision in ramp_decisions(0.001)]
    with pytest.raises(MeasurementError):
        measure.offset_volts(taken)


def test_offset_outside_the_ramp_fails():
    with pytest.raises(MeasurementError):
        measure.offset_volts(ramp_decisions(0.05))


def comparator_waves(offset, cycles=80):
    """A clocked comparator at 50 MHz on a ramp from -20 to +20 mV."""
    period, step = 20e-9, 0.05e-9
    time = np.arange(0, cycles * period, step)
    phase = time % period
    clkc = np.where((phase >= 10e-9) & (phase < 19.9e-9), VDD, 0.0)
    difference = -0.02 + 0.04 * time / time[-1]
    vinn = np.full_like(time, 0.9)
    vinp = vinn + difference
    dec = np.zeros_like(time)
    held = 0.0
    for index, moment in enumerate(time):
        if phase[index] >= 10.5e-9 and phase[index] < 10.55e-9:
            fire = moment - (phase[index] - 10e-9)
            held = VDD * (np.interp(fire, time, difference) > offset)
        dec[index] = held
    return time, vinp, vinn, clkc, dec


def test_offset_from_comparator_waveforms():
    taken = measure.decisions(*comparator_waves(0.0037))
    assert len(taken) >= 70
    assert measure.offset_volts(taken) == pytest.approx(0.0037, abs=0.0004)


def test_decisions_need_a_clock():
    time, vinp, vinn, clkc, dec = comparator_waves(0.0)
    with pytest.raises(MeasurementError):
        measure.decisions(time, vinp, vinn, np.zeros_like(clkc), dec)


# comparator resolution

STEP = 0.01e-9


def resolution_waves(delays, sense=1, slot=40e-9):
    """Decisions of alternating sign, one each slot, DEC ramping over 0.2 ns from fire + delay."""
    time = np.arange(0, len(delays) * slot, STEP)
    phase, number = time % slot, np.floor(time / slot).astype(int)
    clkc = np.where((phase >= 25e-9) & (phase < 35e-9), VDD, 0.0)
    sign = np.where(number % 2, 1.0, -1.0)
    vinn = np.full_like(time, 0.9)
    vinp = vinn + 0.006 * sign
    dec = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = index * slot + 25e-9 + delay
        wanted = VDD * ((index % 2 == 1) == (sense == 1))
        after = time >= start
        dec[after] = dec[after][0] + (wanted - dec[after][0]) * np.clip((time[after] - start) / 0.2e-9, 0, 1)
    return time, vinp, vinn, clkc, dec


@pytest.mark.parametrize("delays", [[1e-9, 2e-9, 3e-9, 7e-9, 2e-9], [7e-9, 2e-9, 3e-9, 1e-9, 2e-9], [1e-9, 2e-9, 3e-9, 2e-9, 7e-9]])
def test_resolution_is_the_latest_decision(delays):
    times = measure.resolution_times(*resolution_waves(delays))
    assert len(times) == len(delays) - 1
    assert max(times) == pytest.approx(max(delays[1:]) + 0.1e-9, abs=0.02e-9)


def test_resolution_refuses_an_inverted_output():
    with pytest.raises(MeasurementError):
        measure.resolution_times(*resolution_waves([1e-9, 2e-9, 3e-9], sense=-1))


def test_resolution_refuses_a_decision_that_never_comes():
    with pytest.raises(MeasurementError):
        measure.resolution_times(*resolution_waves([1e-9, 2e-9, 12e-9, 2e-9]))


def test_resolution_refuses_dec_moving_during_reset():
    time, vinp, vinn, clkc, dec = resolution_waves([1e-9, 2e-9, 3e-9])
    dec[(time >= 60e-9) & (time < 70e-9)] = VDD
    with pytest.raises(MeasurementError):
        measure.resolution_times(time, vinp, vinn, clkc, dec)


def test_resolution_needs_a_clock():
    time, vinp, vinn, clkc, dec = resolution_waves([1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        measure.resolution_times(time, vinp, vinn, np.zeros_like(clkc), dec)


# ties

def test_rail_time_of_a_ramp():
    time = np.arange(0, 20e-9, STEP)
    wave = VDD * np.clip((time - 5e-9) / 2e-9, 0, 1)
    assert measure.rail_time(time, wave, 2e-9, 18e-9, VDD) == pytest.approx(6.8e-9, abs=0.02e-9)
    assert measure.rail_time(time, VDD - wave, 2e-9, 18e-9, VDD) == pytest.approx(6.8e-9, abs=0.02e-9)


def test_rail_time_takes_the_last_arrival():
    time = np.arange(0, 20e-9, STEP)
    wave = np.where((time > 3e-9) & (time < 9e-9), 0.5 * VDD, VDD)
    assert measure.rail_time(time, wave, 1e-9, 18e-9, VDD) == pytest.approx(9e-9, abs=0.02e-9)


def test_rail_time_of_a_still_wave_is_its_start():
    time = np.arange(0, 20e-9, STEP)
    assert measure.rail_time(time, np.zeros_like(time), 4e-9, 18e-9, VDD) == pytest.approx(4e-9)


def test_rail_time_of_a_middle_level_is_none():
    time = np.arange(0, 20e-9, STEP)
    assert measure.rail_time(time, np.full_like(time, 0.5 * VDD), 4e-9, 18e-9, VDD) is None


def tie_waves(settle_b, sar_b=None):
    """Decisions +, tie, -, tie at 50 MHz, firing at 30, 50, 70 and 90 ns.

    The first tie keeps DEC high. The second takes DEC from low to high settle_b after its firing.
    Each tie's latch closes 0.6 ns after the next rising edge of CLK, as the state's flops move.
    """
    time = np.arange(0, 130e-9, STEP)
    clk = np.where((time % 20e-9) < 10e-9, VDD, 0.0)
    clkc = np.where((time > 20e-9) & (time < 100e-9), VDD - clk, 0.0)
    difference = np.select([(time > 20.5e-9) & (time < 40.5e-9), (time > 60.5e-9) & (time < 80.5e-9)], [0.05, -0.05], 0.0)
    vinn = np.full_like(time, 0.9)
    vinp = vinn + difference

    def steps(moments):
        wave = np.zeros_like(time)
        for moment, level in moments:
            wave[time >= moment] = level
        return wave

    dec = steps([(31e-9, VDD), (71e-9, 0.0), (90e-9 + settle_b, VDD)])
    decb = VDD - dec
    code_a = steps([(51e-9, VDD)])
    code_b = sar_b if sar_b is not None else steps([(91e-9 + settle_b, VDD)])
    gates = [np.where((time > 40.6e-9) & (time < 60.6e-9), VDD, 0.0), np.where((time > 80.6e-9) & (time < 100.6e-9), VDD, 0.0)]
    return time, gates, vinp, vinn, clkc, {"dec": dec, "decb": decb}, [code_a, code_b]


def test_tie_timing_of_settled_ties():
    first, second = measure.tie_timing(*tie_waves(3e-9))
    assert first["done"] == pytest.approx(10.6e-9, abs=0.02e-9)
    assert first["dec"] == pytest.approx(0.0, abs=0.02e-9)
    assert first["sar"] == pytest.approx(1e-9, abs=0.02e-9)
    assert second["dec"] == pytest.approx(3e-9, abs=0.02e-9)
    assert second["decb"] == pytest.approx(3e-9, abs=0.02e-9)
    assert second["sar"] == pytest.approx(4e-9, abs=0.02e-9)


def test_tie_timing_sees_dec_move_after_done():
    _, second = measure.tie_timing(*tie_waves(12e-9))
    assert second["dec"] - second["done"] == pytest.approx(1.4e-9, abs=0.02e-9)


def test_tie_margins_take_the_later_rail_in_either_order():
    timing = {"done": 10e-9, "dec": 9.0e-9, "decb": 9.2e-9, "sar": 9.5e-9}
    assert measure.tie_margins(timing) == pytest.approx((0.8e-9, 0.5e-9))
    swapped = {"done": 10e-9, "dec": 9.2e-9, "decb": 9.0e-9, "sar": 8.0e-9}
    assert measure.tie_margins(swapped) == pytest.approx((0.8e-9, 0.8e-9))


def test_tie_timing_refuses_a_latch_left_in_the_middle():
    time = np.arange(0, 130e-9, STEP)
    with pytest.raises(MeasurementError):
        measure.tie_timing(*tie_waves(3e-9, sar_b=np.full_like(time, 0.5 * VDD)))


def test_tie_timing_needs_one_output_for_each_tie():
    time, gates, vinp, vinn, clkc, waves, outputs = tie_waves(3e-9)
    with pytest.raises(MeasurementError):
        measure.tie_timing(time, gates, vinp, vinn, clkc, waves, outputs[:1])
    with pytest.raises(MeasurementError):
        measure.tie_timing(time, gates[:1], vinp, vinn, clkc, waves, outputs)


def test_tie_timing_needs_a_closing_gate():
    time, gates, vinp, vinn, clkc, waves, outputs = tie_waves(3e-9)
    gates[1] = np.where(time > 80.6e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        measure.tie_timing(time, gates, vinp, vinn, clkc, waves, outputs)


# bitcell noise margin

def inverter(volts, switch=VDD / 2, gain=40.0):
    return VDD / 2 * (1 - np.tanh(gain * (volts - switch) / VDD))


def test_noise_margin_of_ideal_inverters_is_half_the_supply():
    force = np.linspace(0, VDD, 901)
    step = np.where(force < VDD / 2, VDD, 0.0)
    assert measure.noise_margin(force, step, step) == pytest.approx(VDD / 2, abs=0.01)


def largest_square(f, g, lobe):
    """Brute force: the largest square with its top-right corner under y = f(x) and its bottom-left
    corner right of x = g(y), in the upper-left lobe (lobe = 1) or, mirrored, the lower-right one."""
    best = 0.0
    grid = np.linspace(0, VDD, 181)
    for x0 in grid:
        for y0 in grid:
            if lobe == 1 and (y0 < x0 or x0 < g(y0)):
                continue
            if lobe == 2 and (y0 > x0 or y0 < f(x0)):
                continue
            sides = np.linspace(0, VDD, 361)
            if lobe == 1:
                fits = (y0 + sides <= f(x0 + sides))
            else:
                fits = (x0 + sides <= g(y0 + sides))
            fit = sides[fits] if fits[0] else sides[:0]
            if len(fit):
                run = np.argmin(fits) if not fits.all() else len(fits)
                best = max(best, sides[run - 1])
    return best


def test_noise_margin_of_soft_inverters_matches_brute_force():
    force = np.linspace(0, VDD, 901)
    curve = inverter(force, gain=4.0)
    soft = lambda v: inverter(np.asarray(v), gain=4.0)
    reference = min(largest_square(soft, soft, 1), largest_square(soft, soft, 2))
    assert measure.noise_margin(force, curve, curve) == pytest.approx(reference, abs=0.012)
    assert 0.1 * VDD < reference < 0.4 * VDD


def test_noise_margin_takes_the_smaller_lobe_in_both_orders():
    force = np.linspace(0, VDD, 901)
    early, late = inverter(force, switch=0.6), inverter(force, switch=0.9)
    one = measure.noise_margin(force, early, late)
    other = measure.noise_margin(force, late, early)
    assert one == pytest.approx(other, abs=0.005)
    symmetric = measure.noise_margin(force, late, late)
    assert one < symmetric - 0.1
    assert one == pytest.approx(0.6, abs=0.05)


def test_noise_margin_of_a_monostable_pair_is_zero():
    force = np.linspace(0, VDD, 901)
    assert measure.noise_margin(force, np.full_like(force, 0.2), inverter(force)) == 0.0


def test_noise_margin_needs_a_rising_sweep():
    force = np.linspace(VDD, 0, 101)
    with pytest.raises(MeasurementError):
        measure.noise_margin(force, inverter(force), inverter(force))


# sweep

def sweep_vectors(plan, code_of, column_of, vdda_amps=1e-3, vddd_amps=0.5e-3, logic_amps=None):
    """Waveforms of a well-behaved dinqa_top playing plan. logic_amps gives the current of each
    supply branch of the logic; by default the synthesised cells draw all of VDDD."""
    period, step = 20e-9, 0.1e-9
    time = np.arange(0, plan.length * period + step / 2, step)
    phase = (time / period) % 1
    clk = np.where((phase >= 0.5), VDD, 0.0)
    vectors = {"time": time, "v(clk)": clk, "v(vdda)": np.full_like(time, VDD), "v(vdda_in)": np.full_like(time, VDD),
               "v(vddd)": np.full_like(time, VDD),
               "v(vddd_in)": np.full_like(time, VDD), "i(vvdda)": np.full_like(time, -vdda_amps),
               "i(vvddd)": np.full_like(time, -vddd_amps), "v(rst_n)": np.full_like(time, VDD),
               "v(xtop.cl)": np.zeros_like(time), "v(done)": np.zeros_like(time), "v(busy)": np.zeros_like(time)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = np.zeros_like(time)
        vectors[f"v(count{bit})"] = np.zeros_like(time)
    for row in range(16):
        vectors[f"v(xtop.xcolumn.xrow{row}_u)"] = np.zeros_like(time)
    for name in stimulus.DAC_PLATES:
        vectors[name] = np.zeros_like(time)
    for group, amps in (logic_amps or {"synthesised": vddd_amps}).items():
        vectors[f"i(v.xtop.xctrl.vsupply_{group})"] = np.full_like(time, amps)
    vectors["v(xtop.vdac)"] = np.zeros_like(time)
    for evaluation in plan.evaluations:
        start = (evaluation.edge + 0.5) * period
        compute = (time >= start + period) & (time < start + 8 * period)
        vectors["v(xtop.cl)"][compute] = column_of(evaluation.count)
        if not evaluation.aborted:
            for cycle, level in enumerate(measure.trial_levels(code_of(evaluation.count)), start=2):
                trial = (time >= start + cycle * period) & (time < start + (cycle + 1) * period)
                vectors["v(xtop.vdac)"][trial] = level * VDD / 32
        done = (time >= start + 7 * period) & (time < start + 8 * period)
        vectors["v(done)"][done] = VDD
        code = code_of(evaluation.count)
        for bit in range(5):
            vectors[f"v(code{bit})"][done] = VDD * (code >> bit & 1)
            vectors[f"v(count{bit})"][done] = VDD * ((code + 1) >> 1 >> bit & 1)
    return vectors


def test_sweep_figures_of_a_correct_column():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16 + VDD / 128)
    figures, rows, _ = measure.sweep_figures(vectors, plan)
    assert figures["count_errors"] == 0
    assert figures["column_error_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert figures["energy_vdda_pj"] == pytest.approx(VDD * 1e-3 * 160e-9 * 1e12, rel=1e-3)
    assert figures["energy_vddd_pj"] == pytest.approx(VDD * 0.5e-3 * 160e-9 * 1e12, rel=1e-3)
    assert figures["energy_pj"] == pytest.approx(figures["energy_vdda_pj"] + figures["energy_vddd_pj"])
    assert rows[0][:3] == (8, 16, 8)


def test_sweep_counts_a_code_one_below_as_right():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    figures, _, _ = measure.sweep_figures(sweep_vectors(plan, lambda n: 2 * n - 1, lambda n: n * VDD / 16), plan)
    assert figures["count_errors"] == 0


def test_sweep_counts_a_wrong_code():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    figures, rows, _ = measure.sweep_figures(sweep_vectors(plan, lambda n: 2 * n + 2, lambda n: n * VDD / 16), plan)
    assert figures["count_errors"] == 1
    assert rows[0][-1]


def test_sweep_column_error_keeps_its_size_for_a_low_column():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    figures, _, _ = measure.sweep_figures(sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16 - VDD / 32), plan)
    assert figures["column_error_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_sweep_fails_on_a_missing_vector():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    del vectors["v(code3)"]
    with pytest.raises(MeasurementError):
        measure.sweep_figures(vectors, plan)


def test_sweep_fails_on_a_short_run():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    keep = vectors["time"] < vectors["time"][-1] * 0.8
    with pytest.raises(MeasurementError):
        measure.sweep_figures({name: values[keep] for name, values in vectors.items()}, plan)


def test_sweep_refuses_a_floating_output():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    vectors["v(code2)"][:] = VDD / 2
    with pytest.raises(MeasurementError):
        measure.sweep_figures(vectors, plan)


# decode margin

@pytest.mark.parametrize("code, levels", [(0, [16, 8, 4, 2, 1]), (31, [16, 24, 28, 30, 31]),
                                          (13, [16, 8, 12, 14, 13]), (16, [16, 24, 20, 18, 17])])
def test_trial_levels_follow_the_kept_bits(code, levels):
    assert measure.trial_levels(code) == levels


def test_trial_levels_refuse_a_code_out_of_range():
    with pytest.raises(MeasurementError):
        measure.trial_levels(32)


def test_decode_margin_leaves_out_the_own_level_in_both_orders():
    trials = [(16, 3.0), (8, -5.0), (12, -1.2), (10, 0.1)]
    assert measure.decode_margin_lsb(trials, 5) == pytest.approx(1.2)
    assert measure.decode_margin_lsb(trials[::-1], 5) == pytest.approx(1.2)
    assert measure.decode_margin_lsb(trials, 4) == pytest.approx(0.1)


def test_decode_margin_needs_a_trial():
    with pytest.raises(MeasurementError):
        measure.decode_margin_lsb([(10, 0.1)], 5)


def test_sweep_decode_margin_of_a_high_column():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16 + VDD / 128)
    figures, _, trials = measure.sweep_figures(vectors, plan)
    assert figures["decode_margin_lsb"] == pytest.approx(0.75, abs=1e-6)
    assert [level for level, _ in trials[0][1]] == [16, 24, 20, 18, 17]
    assert trials[0][1][1][1] == pytest.approx(-7.75, abs=1e-6)


def test_sweep_decode_margin_of_a_low_column():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n - 1, lambda n: n * VDD / 16 - 0.4 * VDD / 32)
    figures, _, trials = measure.sweep_figures(vectors, plan)
    assert [level for level, _ in trials[0][1]] == [16, 8, 12, 14, 15]
    assert figures["decode_margin_lsb"] == pytest.approx(0.6, abs=1e-6)


def test_sweep_settling_of_a_late_trial():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n - 1, lambda n: n * VDD / 16 - 0.4 * VDD / 32)
    figures, _, _ = measure.sweep_figures(vectors, plan)
    assert figures["vdac_settling_ns"] < 0.2
    # the BIT3 trial of the first evaluation keeps the BIT4 level for 3 ns
    period, time = 20e-9, vectors["time"]
    trial = (plan.evaluations[0].edge + 0.5 + 3) * period
    late = (time >= trial) & (time < trial + 3e-9)
    vectors["v(xtop.vdac)"][late] = 16 * VDD / 32
    figures, _, _ = measure.sweep_figures(vectors, plan)
    assert figures["vdac_settling_ns"] == pytest.approx(3, abs=0.15)


@pytest.mark.parametrize("name", ["v(xtop.vdac)", "v(xtop.xcolumn.xrow15_u)", stimulus.DAC_PLATES[0]])
def test_sweep_fails_without_a_line_or_plate(name):
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    del vectors[name]
    with pytest.raises(MeasurementError):
        measure.sweep_figures(vectors, plan)


def test_sweep_reads_the_schematic_columns_plates():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    for row in range(16):
        vectors[f"v(xtop.xcolumn.xrow{row}.u)"] = vectors.pop(f"v(xtop.xcolumn.xrow{row}_u)")
    time = vectors["time"]
    dip = (time > (plan.evaluations[0].edge + 0.5) * 20e-9) & (time < (plan.evaluations[0].edge + 0.6) * 20e-9)
    vectors["v(xtop.xcolumn.xrow7.u)"][dip] = -0.21
    figures, _, _ = measure.sweep_figures(vectors, plan)
    assert figures["lowest_plate_v"] == pytest.approx(-0.21)


def test_sweep_fails_on_a_mix_of_plate_names():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    vectors["v(xtop.xcolumn.xrow3.u)"] = vectors.pop("v(xtop.xcolumn.xrow3_u)")
    with pytest.raises(MeasurementError):
        measure.sweep_figures(vectors, plan)


def test_sweep_fails_without_a_firing_edge():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    start = (plan.evaluations[0].edge + 3.5) * 20e-9
    vectors["v(clk)"][(vectors["time"] > start + 1e-9) & (vectors["time"] < start + 20.05e-9)] = VDD
    with pytest.raises(MeasurementError):
        measure.sweep_figures(vectors, plan)


# simulator output

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_file_round_trip(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5], [2e-9, 1.8]])
    write_raw(tmp_path / "a.raw", ["time", "V(X)"], table)
    vectors = read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(x)"]
    assert vectors["v(x)"] == pytest.approx([1.0, 1.5, 1.8])


def test_raw_file_cut_short_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5], [2e-9, 1.8]])
    write_raw(tmp_path / "a.raw", ["time", "v(x)"], table, points=4)
    with pytest.raises(SimulationDataError):
        read_raw(tmp_path / "a.raw")


def test_raw_file_with_nan_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(x)"], np.array([[0.0, 1.0], [1e-9, np.nan]]))
    with pytest.raises(SimulationDataError):
        read_raw(tmp_path / "a.raw")


def test_raw_file_missing_or_text_fails(tmp_path):
    with pytest.raises(SimulationDataError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0 1\n")
    with pytest.raises(SimulationDataError):
        read_raw(tmp_path / "text.raw")


def test_table_reads_named_columns(tmp_path):
    (tmp_path / "a.dat").write_text(" v-sweep v(a_qb) v(b_q)\n0 1.8 1.8\n0.9 0.9 0.9\n1.8 0 0\n")
    table = read_table(tmp_path / "a.dat", ["v(a_qb)", "v(b_q)"])
    assert table["v(a_qb)"] == pytest.approx([1.8, 0.9, 0.0])


@pytest.mark.parametrize("text", ["v-sweep v(a_qb)\n0 1\n1 0\n2 0\n",
                                  "v-sweep v(a_qb) v(b_q)\n0 1 1\n1 0\n2 0 0\n",
                                  "v-sweep v(a_qb) v(b_q)\n0 1 1\n1 x 0\n2 0 0\n",
                                  ""])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "a.dat").write_text(text)
    with pytest.raises(SimulationDataError):
        read_table(tmp_path / "a.dat", ["v(a_qb)", "v(b_q)"])


def test_command_fails_without_its_data(tmp_path, capsys):
    assert measure.main(["sweep", str(tmp_path)]) == 1
    assert measure.main(["bitcell", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_prints_the_noise_margin(tmp_path, capsys):
    force = np.linspace(0, VDD, 901)
    step = np.where(force < VDD / 2, VDD, 0.0)
    lines = [" v-sweep v(a_qb) v(b_q)"] + [f"{x:.6e} {y:.6e} {y:.6e}" for x, y in zip(force, step)]
    (tmp_path / "bitcell.dat").write_text("\n".join(lines) + "\n")
    assert measure.main(["bitcell", str(tmp_path)]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "snm_mv" and float(value) == pytest.approx(900, abs=10)


def test_sweep_finds_the_lowest_plate_and_the_reset_dip():
    plan = stimulus.sweep_plan()
    vectors = sweep_vectors(plan, lambda n: min(2 * n, 31), lambda n: n * VDD / 16)
    time = vectors["time"]
    dip = (time > (plan.evaluations[5].edge + 0.5) * 20e-9) & (time < (plan.evaluations[5].edge + 0.6) * 20e-9)
    vectors["v(xtop.xcolumn.xrow7_u)"][dip] = -0.21
    fall = plan.rst_n_fall * 20e-9
    vectors["v(rst_n)"][time > fall] = 0.0
    later = (time > fall + 1e-9) & (time < fall + 2e-9)
    vectors["v(xtop.xcolumn.xrow3_u)"][later] = -0.12
    figures, _, _ = measure.sweep_figures(vectors, plan)
    assert figures["lowest_plate_v"] == pytest.approx(-0.21)
    assert figures["lowest_plate_rst_n_v"] == pytest.approx(-0.12)
    assert figures["count_errors"] == 0


# the logic's supply branches

def test_logic_groups_share_out_vddd():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    amps = {"synthesised": 0.3e-3, "clock": 0.15e-3, "outputs": 0.05e-3}
    figures, _, _ = measure.sweep_figures(sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16, logic_amps=amps), plan)
    # eight cycles of 20 ns at 1.8 V
    assert figures["energy_vddd_synthesised_pj"] == pytest.approx(86.4, rel=1e-3)
    assert figures["energy_vddd_clock_pj"] == pytest.approx(43.2, rel=1e-3)
    assert figures["energy_vddd_outputs_pj"] == pytest.approx(14.4, rel=1e-3)
    assert "energy_vddd_hold_pj" not in figures


@pytest.mark.parametrize("amps, message", [
    ({"synthesised": 0.3e-3, "clock": 0.15e-3}, "branches draw 129.600 pJ against 144.000 pJ"),
    ({"synthesised": 0.3e-3, "clock": 0.3e-3}, "branches draw 172.800 pJ against 144.000 pJ"),
    ({}, "no supply branch of the logic"),
])
def test_logic_groups_that_miss_part_of_vddd_fail(amps, message):
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16, logic_amps=amps or {"none": 0})
    with pytest.raises(MeasurementError, match=message):
        measure.sweep_figures(vectors, plan)


# energy breakdown

def breakdown_vectors(plan):
    vectors = sweep_vectors(plan, lambda n: 2 * n, lambda n: n * VDD / 16)
    for name, amps in (("column", 0.1e-3), ("drivers", 0.05e-3), ("dac", 0.2e-3), ("comparator", 0.1e-3)):
        vectors[f"i(v.xtop.v{name})"] = np.full_like(vectors["time"], amps)
    return vectors


def test_breakdown_of_known_branch_currents():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    figures = measure.breakdown_figures(breakdown_vectors(plan), plan)
    # eight cycles of 20 ns at 1.8 V
    assert figures["column_pj"] == pytest.approx(28.8, rel=1e-3)
    assert figures["dac_pj"] == pytest.approx(57.6, rel=1e-3)
    assert figures["logic_pj"] == pytest.approx(144, rel=1e-3)
    assert figures["rest_of_vdda_pj"] == pytest.approx(288 - 129.6, rel=1e-3)
    assert figures["total_pj"] == pytest.approx(432, rel=1e-3)
    assert figures["logic_synthesised_pj"] == pytest.approx(144, rel=1e-3)


def test_breakdown_without_a_branch_fails():
    plan = stimulus.mac_plan(0xFFFF, 0x00FF)
    vectors = breakdown_vectors(plan)
    del vectors["i(v.xtop.vdac)"]
    with pytest.raises(MeasurementError):
        measure.breakdown_figures(vectors, plan)


# read-back after the writes

def readback_row(count, decoded, done=True):
    wrong = decoded != count or not done
    return (count, 2 * decoded, decoded, done, 0.9, 0.1, 1e-11, wrong)


def test_readback_counts_each_wrong_row():
    assert measure.readback_errors([readback_row(8, 8), readback_row(0, 0)]) == 0
    assert measure.readback_errors([readback_row(8, 6), readback_row(0, 0)]) == 2
    assert measure.readback_errors([readback_row(8, 8), readback_row(0, 3)]) == 3
    assert measure.readback_errors([readback_row(8, 7), readback_row(0, 1)]) == 2


def test_readback_counts_an_evaluation_without_done():
    assert measure.readback_errors([readback_row(8, 8, done=False), readback_row(0, 0)]) == 1


def test_readback_without_evaluations_fails():
    with pytest.raises(MeasurementError):
        measure.readback_errors([])
