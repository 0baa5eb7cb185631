import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from dinqa import model
from dinqa.model import ModelError, Parameters
from dinqa.spicedata import SimulationDataError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
LSB = VDD / 32
UNIT = 64e-15


def parameters(cp=0.0, cp_dac=None, sigma=0.0, offset=0.0):
    """An ideal converter: no injection, leakage, input charge or kickback, and one matched pair
    whose threshold reaches the input one to one."""
    cp_dac = cp if cp_dac is None else cp_dac
    return Parameters(
        corner="tt", vdd=VDD, temp=27.0, unit=UNIT, unit_sigma=0.0, row_coupling=0.0,
        column_total=32 * UNIT + cp, column_total_ac=32 * UNIT + cp, column_injection=0.0,
        dac_coupling=0.0, dac_total=32 * UNIT + cp_dac, dac_total_ac=32 * UNIT + cp_dac, dac_injection=0.0,
        input_volts=[0.0, VDD], input_charge=[0.0, 0.0],
        kick_volts=[0.0, VDD], kick_low=[0.0, 0.0], kick_high=[0.0, 0.0],
        leak_volts=[0.0, VDD], leak_current=[0.0, 0.0],
        offset={"first": [offset] * 3, "later": [offset] * 3},
        sensitivity={"first": {"pair": [1.0] * 3}, "later": {"pair": [1.0] * 3}},
        pair_sigma={"pair": sigma}, comparator_noise=[0.0] * 3, integration=[1e-9] * 3)


# equations

def test_ideal_column_gives_its_even_code_or_the_one_below():
    p = parameters()
    for count in range(17):
        code = int(model.convert(p, count)[0])
        assert code in (2 * count, 2 * count - 1) or (count == 0 and code == 0)
        allowed = sorted(model.model_codes(p, count))
        assert allowed == ([0] if count == 0 else [31] if count == 16 else [2 * count - 1, 2 * count])


def test_known_cp_gives_known_attenuation():
    p = parameters(cp=20e-15)
    assert model.column_voltage(p, 16) == pytest.approx(16 * 128 / 2068 * VDD)
    assert 32 - model.column_voltage(p, 16) / LSB == pytest.approx(32 * 20 / 2068)
    assert model.dac_voltage(p, 31) == pytest.approx(31 * 64 / 2068 * VDD)
    assert p.cp == pytest.approx(20e-15)


def test_line_fit_recovers_cp_from_charge_sharing():
    counts = np.arange(17)
    volts = counts * 2 * UNIT * VDD / (32 * UNIT + 35e-15) + 0.4e-3
    slope, intercept = model.line_fit(counts, volts)
    assert 2 * UNIT * VDD / slope - 32 * UNIT == pytest.approx(35e-15, rel=1e-6)
    assert intercept == pytest.approx(0.4e-3)


def test_unmatched_lines_move_the_codes():
    # CL attenuated to 30.5/32 while VDAC is not: count 15 sits at 28.6 LSB and count 3 at 5.7
    p = parameters()
    p.column_total = 32 * UNIT * 32 / 30.5
    assert sorted(model.model_codes(p, 15)) == [28]
    assert sorted(model.model_codes(p, 3)) == [5]


def test_offset_decides_ties_by_its_sign():
    assert int(model.convert(parameters(offset=-0.01), 8)[0]) == 16
    assert int(model.convert(parameters(offset=+0.01), 8)[0]) == 15


def test_code_difference_takes_the_nearest_allowed_code_in_both_orders():
    assert model.code_difference({15, 16}, 16) == 0
    assert model.code_difference({16, 15}, 14) == 1
    assert model.code_difference({29}, 31) == 2
    with pytest.raises(ModelError):
        model.code_difference({}, 3)


def test_compare_reports_the_worst_count():
    p = parameters()
    codes = [0] + [2 * count - 1 for count in range(1, 16)] + [31]
    trials = {count: [(level, 0.0) for level in model.measure.trial_levels(code)] for count, code in enumerate(codes)}
    assert max(row["diff"] for row in model.compare(p, codes, trials)) == 0
    for wrong in (3, 12):
        moved = list(codes)
        moved[wrong] += 2
        trials_moved = dict(trials)
        trials_moved[wrong] = [(level, 0.0) for level in model.measure.trial_levels(moved[wrong])]
        rows = model.compare(p, moved, trials_moved)
        assert [row["count"] for row in rows if row["diff"]] == [wrong]
        assert max(row["diff"] for row in rows) == 1


def test_decode_margin_is_the_closest_trial_away_from_a_tie():
    assert model.model_decode_margin(parameters()) == pytest.approx(1.0)
    p = parameters()
    p.column_total = 32 * UNIT * 32 / 31.5
    # count 16 lands at 31.5 LSB, half an LSB above its last trial
    assert model.model_decode_margin(p) == pytest.approx(0.5, abs=1e-6)


def test_mim_mismatch_of_the_lines_at_mid_scale():
    # 16 of 32 units on each line: sigma of CL - VDAC is 4 x the unit's sigma, in LSB
    p = parameters()
    p.unit_sigma = 0.005
    assert model.mim_line_sigma_lsb(p) == pytest.approx(0.02, rel=0.05)


def test_doubled_offset_lowers_the_yield():
    p = parameters(sigma=0.4 * LSB)
    plain = model.yields(p, draws=2000)
    doubled = model.yields(p, draws=2000, offset_scale=2.0)
    assert min(plain) > 0.95
    assert sum(doubled) < sum(plain) - 1.0
    assert model.yields(parameters(), draws=200) == [1.0] * 17


def test_dac_drive_puts_the_level_in_units():
    # 19 is tried at bit 0 after bits 4 and 1 were kept: split and main groups 3 and 0 up
    assert model.dac_drive(19) == {"ds3": 1.0, "ds2": 0.0, "ds1": 0.0, "ds0": 1.0, "dsx": 1.0,
                                   "dm3": 1.0, "dm2": 0.0, "dm1": 0.0, "dm0": 1.0}
    # 12 is tried at bit 2, so split groups 1 and 0 are still up from BIT4
    assert model.dac_drive(12) == {"ds3": 0.0, "ds2": 1.0, "ds1": 1.0, "ds0": 1.0, "dsx": 1.0,
                                   "dm3": 0.0, "dm2": 1.0, "dm1": 0.0, "dm0": 0.0}
    assert all(sum(model.dac_units_high(level).values()) == level for level in range(32))
    assert model.dac_instance() == "xcdac vdac ds3 ds2 ds1 ds0 dsx dm3 dm2 dm1 dm0 vdda rstd rstdb vdda 0 dinqa_cdac"
    with pytest.raises(ValueError):
        model.dac_drive(32)


# block output

def test_bisection_reads_each_search():
    found = model.bisection_block((CASES / "model_bisection.log").read_text(), ["nominal", "n_input_pair"])
    assert found["n_input_pair"] == pytest.approx(3.5626e-3, abs=1e-6)
    assert found["nominal"] == pytest.approx(-1.83e-6, abs=1e-7)


def test_bisection_at_the_end_of_its_range_or_missing_fails():
    with pytest.raises(ModelError):
        model.bisection_block((CASES / "model_bisection_range.log").read_text(), ["nominal", "n_input_pair"])
    with pytest.raises(ModelError):
        model.bisection_block((CASES / "model_bisection.log").read_text(), ["nominal", "latch_n"])


def test_garbled_or_missing_noise_fails(tmp_path):
    shutil.copy(CASES / "model_noise_garbled.dat", tmp_path / "noise.dat")
    with pytest.raises(SimulationDataError):
        model.noise_block(tmp_path, 1e-9)
    with pytest.raises(SimulationDataError):
        model.noise_block(tmp_path / "absent", 1e-9)


def test_white_noise_integrates_over_the_window(tmp_path):
    frequency = np.logspace(3, 12, 2000)
    lines = ["frequency inoise_spectrum"] + [f"{f:.8e} {1e-8:.8e}" for f in frequency]
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    # 10 nV/rtHz through an integration of 1 ns: sigma = 1e-8 / sqrt(2 x 1e-9)
    assert model.noise_block(tmp_path, 1e-9) == pytest.approx(1e-8 / np.sqrt(2e-9), rel=0.02)


def test_printed_values_must_all_be_there():
    log = "cl_total_ff = 2.390603e+03\nunit_ff = 7.360121e+01\n"
    assert model.printed(log, ["unit_ff"]) == {"unit_ff": pytest.approx(73.60121)}
    with pytest.raises(ModelError):
        model.printed(log, ["unit_ff", "dac_total_ff"])
    with pytest.raises(ModelError):
        model.printed("unit_ff = garbled\n", ["unit_ff"])


def test_dac_run_without_its_vectors_fails():
    with pytest.raises(ModelError):
        model.dac_block({"time": np.arange(3.0), "v(vdac)": np.zeros(3)}, "")


def test_failed_simulation_fails(tmp_path):
    run = model.Run("broken", "broken deck\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\nprint v(nonode)\n.endc\n.end\n")
    with pytest.raises(ModelError):
        model.simulate(tmp_path / "broken", run)


def test_model_run_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path)
    (tmp_path / "model.json").write_text(json.dumps({"parameters": {"corner": "tt"}}))
    with pytest.raises(ModelError):
        model.load(tmp_path)
    (tmp_path / "model.json").write_text("{ not json")
    with pytest.raises(ModelError):
        model.load(tmp_path)


# energy breakdown

def test_breakdown_from_values_or_log():
    values, _ = model.energy_breakdown(CASES / "model_breakdown.csv")
    assert values["dac_pj"] == pytest.approx(4.1)
    assert values["total_pj"] == pytest.approx(9.5)
    values, _ = model.energy_breakdown(CASES / "model_breakdown.log")
    assert values["logic_pj"] == pytest.approx(2.62)


def test_missing_breakdown_fails(tmp_path):
    with pytest.raises(ModelError):
        model.energy_breakdown(CASES / "model_breakdown_missing.log")
    with pytest.raises(ModelError):
        model.energy_breakdown(tmp_path / "absent")
    with pytest.raises(ModelError):
        model.energy_breakdown(tmp_path)


# command line

@pytest.mark.parametrize("argv", [["check", "--corner", "nokit"], ["report"], ["frobnicate"],
                                  ["report", "folder", "--draws", "0"]])
def test_bad_arguments_exit_2(argv):
    with pytest.raises(SystemExit) as stop:
        model.main(argv)
    assert stop.value.code == 2


def test_known_corner_passes_the_check():
    assert model.main(["check", "--corner", "ss"]) == 0


# netlist facts from the extractions

def extracted_dac(coupling, size="w=5 l=5"):
    lines = [".subckt dinqa_cdac VDAC DS3 DS2 DS1 DS0 DSX DM3 DM2 DM1 DM0 FASTB RSTD RSTDB VDDA VSS"]
    for plate, units in {"ps3": 8, "ps2": 4, "ps1": 2, "ps0": 1, "psx": 1, "pm3": 8, "pm2": 4, "pm1": 2, "pm0": 1, "pmx": 1}.items():
        lines += [f"X{plate}{index} VDAC {plate} sky130_fd_pr__cap_mim_m3_1 {size}" for index in range(units)]
        lines.append(f"C{plate} VDAC {plate} {units * coupling}")
    lines += ["Cw VDAC VSS 8e-15", ".ends"]
    return "\n".join(lines) + "\n"


def test_dac_coupling_and_unit_come_from_the_extracted_dac():
    text = extracted_dac(0.7e-15)
    assert model.dac_coupling(text) == pytest.approx(0.7e-15)
    assert model.dac_unit_size(text) == (5.0, 5.0)


def test_schematic_dac_is_refused():
    schematic = "\n".join(line for line in extracted_dac(0.7e-15).splitlines() if not line.startswith("C"))
    with pytest.raises(ModelError, match="no extraction"):
        model.dac_coupling(schematic)


def test_dac_of_two_unit_sizes_is_refused():
    text = extracted_dac(0.7e-15).replace("Xpm37 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
                                          "Xpm37 VDAC pm3 sky130_fd_pr__cap_mim_m3_1 w=5 l=2.5")
    with pytest.raises(ModelError, match="2 sizes"):
        model.dac_unit_size(text)


def test_sweep_block_joins_the_two_sweeps(monkeypatch):
    def figures(vectors, plan):
        rows = [(count, 2 * count, count, 1, 0.0, 0.0, 0.0, False) for count in vectors]
        return ({"decode_margin_lsb": 0.9 if vectors[0] else 0.8, "column_error_lsb": 0.2 if vectors[0] else 0.3,
                 "count_errors": 0}, rows, [(count, [count]) for count in vectors])

    monkeypatch.setattr(model.measure, "sweep_figures", figures)
    result = model.sweep_block([(list(range(9)), None), (list(range(9, 17)), None)])
    assert result["codes"] == [2 * count for count in range(17)]
    assert result["decode_margin_lsb"] == 0.8 and result["column_error_lsb"] == 0.3
    with pytest.raises(ModelError, match="not 0 to 16"):
        model.sweep_block([(list(range(9)), None)])
