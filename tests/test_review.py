import pytest

from dinqa import review


def write_run(folder, name, command, lines, status=0):
    (folder / f"{name}.cmd").write_text(command + "\n")
    body = list(lines) + ([f"exit status {status}"] if status is not None else [])
    (folder / f"{name}.log").write_text("\n".join(body) + "\n")
    return str(folder / f"{name}.log")


def kickback_pair(folder, floating, driven, corner="ss", drifts=(0.0, 0.0, 0.0)):
    levels = "--at level=0.03125,0.5,0.96875"
    return [
        write_run(folder, f"kickback_{corner}", f"signoff sim benches/crossings.toml kickback --corner {corner} {levels}",
                  [f"kickback {corner} level={level}: decision=1e-07..1.6, offset_mv={value}, kick_fifth_mv={drift}, "
                   "trials=14" for level, value, drift in zip(review.LEVELS, floating, drifts)]),
        write_run(folder, f"comparator_{corner}",
                  f"signoff sim benches/crossings.toml comparator --corner {corner} --samples 0 {levels}",
                  [f"comparator {corner} level={level}: offset_mv={value}" for level, value in zip(review.LEVELS, driven)]),
    ]


def test_figures_and_ranges_are_read():
    figures = review.parse_figures("decision=1.9127e-07..1.8, offset_mv=-0.0825, trials=14")
    assert figures == {"decision": (1.9127e-07, 1.8), "offset_mv": -0.0825, "trials": 14.0}
    assert review.parse_figures("ngspice: exit code 1; see run.log") is None


def test_kickback_is_floating_less_driven(tmp_path, capsys):
    logs = kickback_pair(tmp_path, [1.5, 0.25, -3.0], [-0.5, 0.25, 1.0], drifts=[0.5, 0.0, -0.25])
    assert review.main(["review", *logs]) == 1          # no DAC run, so the table is incomplete
    text = capsys.readouterr().out
    assert "| ss, 1.62 V, -40 C, R and C high | 0.03125 | +1.500 | -0.500 | +2.000 | +0.500 | 6.33 | met |" in text
    assert "| 0.5 | +0.250 | +0.250 | +0.000 | +0.000 |" in text
    assert "| 0.96875 | -3.000 | +1.000 | -4.000 | -0.250 |" in text


def test_kickback_over_an_eighth_of_an_lsb_fails(tmp_path, capsys):
    logs = kickback_pair(tmp_path, [7.0, 0.0, -7.5], [0.0, 0.0, 0.0], corner="ff", drifts=[-0.5, 1.0, 0.2])
    review.main(["review", *logs])
    text = capsys.readouterr().out
    assert "| 0.03125 | +7.000 | +0.000 | +7.000 | -0.500 | 7.73 | met |" in text
    assert "| 0.96875 | -7.500 | +0.000 | -7.500 | +0.200 | 7.73 | met |" in text
    logs = kickback_pair(tmp_path, [8.0, 7.0, -7.0], [0.0, 0.0, 0.0], corner="ff", drifts=[0.0, 1.0, -1.0])
    review.main(["review", *logs])
    text = capsys.readouterr().out
    assert "| +8.000 | +0.000 | 7.73 | fails |" in text
    assert "| +7.000 | +1.000 | 7.73 | fails |" in text
    assert "| -7.000 | -1.000 | 7.73 | fails |" in text


def test_crossings_judge_the_rows_of_the_specification(tmp_path, capsys):
    logs = [
        write_run(tmp_path, "sweep_ss_hot", "signoff sim benches/crossings.toml sweep --corner ss --at temp=125",
                  ["sweep ss temp=125: count_errors=1, column_error_lsb=0.3, lowest_plate_v=-0.1, "
                   "lowest_plate_rst_n_v=-0.35, energy_pj=9"]),
        write_run(tmp_path, "bitcell_ss_hot", "signoff sim benches/crossings.toml bitcell --corner ss --at temp=125",
                  ["bitcell ss temp=125 vdd=1.62: snm_mv=150"]),
    ]
    assert review.main(["crossings", *logs]) == 0
    text = capsys.readouterr().out
    assert "| sweep.count_errors | 1 fails (max 0) |" in text
    assert "| sweep.column_error_lsb | 0.300 |" in text
    assert "| sweep.lowest_plate_rst_n_v | -0.350 fails (min -0.3) |" in text
    assert "| bitcell.snm_mv | 150 fails (min 200) |" in text
    assert "`signoff sim benches/crossings.toml sweep --corner ss --at temp=125`" in text


def test_a_missing_log_fails(tmp_path, capsys):
    assert review.main(["crossings", str(tmp_path / "sweep_ss_hot.log")]) == 1
    assert "no such log" in capsys.readouterr().out


def test_a_log_without_its_command_fails(tmp_path):
    log = write_run(tmp_path, "bitcell_ss_hot", "signoff sim benches/crossings.toml bitcell --corner ss",
                    ["bitcell ss: snm_mv=700"])
    (tmp_path / "bitcell_ss_hot.cmd").unlink()
    assert review.main(["crossings", log]) == 1


@pytest.mark.parametrize("lines, status", [
    (["bitcell ss: ngspice: exit code 1; see run.log"], 1),
    (["bitcell ss: snm_mv=700"], None),
    (["bitcell ss: snm_mv=7x0"], 0),
    ([], 0),
])
def test_a_failed_cut_or_garbled_run_fails(tmp_path, capsys, lines, status):
    log = write_run(tmp_path, "bitcell_ss_hot", "signoff sim benches/crossings.toml bitcell --corner ss", lines, status)
    assert review.main(["crossings", log]) == 1
    assert "Problems:" in capsys.readouterr().out


def test_dac_distances_over_an_eighth_of_an_lsb_fail_and_the_margin_is_shown(tmp_path, capsys):
    log = write_run(tmp_path, "dac_levels_ff_passives_high",
                    "signoff sim benches/crossings.toml dac_levels --corner ff_passives_high",
                    ["dac_levels ff_passives_high: even_worst_lsb=0.02, odd_worst_lsb=0.13, distance_31_lsb=-0.13, "
                     "margin_lsb=0.8, decision_errors=0"])
    review.main(["crossings", log])
    text = capsys.readouterr().out
    assert "| dac_levels.even_worst_lsb | 0.020 |" in text
    assert "| dac_levels.odd_worst_lsb | 0.130 fails (1/8 LSB) |" in text
    assert "| dac_levels.distance_31_lsb | -0.130 fails (1/8 LSB) |" in text
    assert "| dac_levels.margin_lsb | 0.800 |" in text


def test_what_was_simulated_is_taken_from_signoff(tmp_path):
    log = write_run(tmp_path, "comparator_ss", "signoff sim benches/crossings.toml comparator --corner ss --samples 0",
                    ["comparator ss level=0.5: offset_mv=0.1",
                     "Not a sign-off. Schematic of dinqa_comparator; runs in build/x/spec"])
    run = review.read_run(log)
    assert run.netlists == "Schematic of dinqa_comparator"
    assert run.results == {"ss level=0.5": {"offset_mv": 0.1}}
