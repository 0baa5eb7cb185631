import json

import pytest

from dinqa import replica
from dinqa.replica import ExtractionError

COLUMN_HEADER = ".subckt dinqa_column BL BLB WL0 XB0 PRE PREB CL VDDA VSS"
DAC_HEADER = ".subckt dinqa_cdac VDAC DS3 DS2 DS1 DS0 DSX DM3 DM2 DM1 DM0 FASTB RSTD RSTDB VDDA VSS"
DAC_GROUPS = replica.DAC_PLATES


def column(*capacitors, header=COLUMN_HEADER, rows=range(16)):
    body = [f"X{row}a CL xrow{row}_u sky130_fd_pr__cap_mim_m3_1 l=5 w=5" for row in range(16)]
    body += [f"X{row}b CL xrow{row}_u sky130_fd_pr__cap_mim_m3_1 l=5 w=5" for row in range(16)]
    body += ["Xd VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5"]
    body += [f"Cp{row} CL xrow{row}_u 1.25e-15" for row in rows]
    return "\n".join(["* extracted", header, *body, *capacitors, ".ends"]) + "\n"


def dac(*capacitors, coupling=0.625e-15, extra=None):
    body = []
    for plate, count in DAC_GROUPS.items():
        body += [f"X{plate}{index} VDAC {plate} sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for index in range(count)]
        body.append(f"C{plate} {plate} VDAC {count * coupling}")
    body += capacitors
    if extra:
        body.append(extra)
    return "\n".join(["* extracted", DAC_HEADER, *body, ".ends"]) + "\n"


def test_line_capacitance_splits_plates_from_static_nets():
    text = column("Cw1 CL xrow0_u 0.2e-15", "Cw3 CL VSS 7e-15", "Cw4 BL CL 2e-17", "Cw5 xrow0_u VSS 3e-15")
    plates, static = replica.line_capacitance(text)
    assert plates["xrow0_u"] == pytest.approx(1.45e-15)
    assert plates["xrow1_u"] == pytest.approx(1.25e-15)
    assert static == pytest.approx({"VSS": 7e-15, "BL": 2e-17})


def test_dac_plates_are_its_group_buses():
    plates, static = replica.line_capacitance(dac("Cs VDAC VSS 8e-15"), "dinqa_cdac")
    assert plates["ps3"] == pytest.approx(5e-15)
    assert plates["pmx"] == pytest.approx(0.625e-15)
    assert static == pytest.approx({"VSS": 8e-15})


@pytest.mark.parametrize("value, farads", [("1.437e-17", 1.437e-17), ("2.5f", 2.5e-15), ("30a", 3e-17), ("1e-15F", 1e-15)])
def test_capacitance_values(value, farads):
    assert replica.farads(value) == pytest.approx(farads)


def test_units_take_the_line_as_top_plate_only():
    assert replica.units(column("Cw CL VSS 1e-15"), "dinqa_column") == [(5.0, 5.0)] * 32


def test_unit_from_the_kit_figures():
    assert replica.unit_farads(5, 5) == pytest.approx(50e-15 + 3.8e-15)


def test_static_difference_grows_with_the_count_and_keeps_its_sign():
    line = replica.Line(column("Cw CL VSS 8e-15"), "dinqa_column")
    more = replica.Line(dac("Cs VDAC VSS 9e-15"), "dinqa_cdac")
    less = replica.Line(dac("Cs VDAC VSS 7e-15"), "dinqa_cdac")
    at_one = replica.static_error_lsb(line, more, 1)
    assert at_one == pytest.approx(-2 * 1e-15 / line.total)
    assert replica.static_error_lsb(line, more, 15) == pytest.approx(15 * at_one)
    assert replica.static_error_lsb(line, less, 8) == pytest.approx(-8 * at_one)


def test_group_error_follows_its_coupling():
    text = dac("Cs VDAC VSS 8e-15", "Cextra ps0 VDAC 0.5e-15")
    line = replica.Line(text, "dinqa_cdac")
    mean = line.coupled / 32
    unit = line.units / 32 + mean
    assert replica.group_error_lsb(line, "ps0") == pytest.approx((1.125e-15 - mean) / unit)
    assert replica.group_error_lsb(line, "ps0") > 0 > replica.group_error_lsb(line, "ps3")


def test_table_prints_the_three_counts_and_the_shared_rows():
    lines = replica.table(replica.Line(column("Cw CL VSS 8e-15"), "dinqa_column"),
                          replica.Line(dac("Cs VDAC VSS 8e-15"), "dinqa_cdac"))
    text = "\n".join(lines)
    for count in (1, 8, 15):
        assert f"static difference at count {count}, LSB | | | +0.0000 |" in text
    assert "| ps0 (shared row) | 1 |" in text and "| pmx (shared row) | 1 |" in text


@pytest.mark.parametrize("text", [
    column("Cw1 CL VSS"),
    column("Cw1 CL VSS 7x"),
    column("Cw1 CL xrow16_u 1e-15", "Cw2 CL VSS 1e-15", rows=range(15)),
    column("Cw1 CL xrow0_u 1e-15"),
    column("Cw1 CL VSS 1e-15", header=".subckt dinqa_column BL BLB VDDA VSS"),
    column("Cw1 CL VSS 1e-15", header=".subckt other BL CL VSS"),
    column("Cw1 CL VSS 1e-15").replace(".ends", ""),
    "",
])
def test_garbled_or_missing_extraction_fails(text):
    with pytest.raises(ExtractionError):
        replica.line_capacitance(text)


def test_dac_without_a_group_or_a_unit_fails():
    with pytest.raises(ExtractionError, match="not to every one"):
        replica.line_capacitance(dac("Cs VDAC VSS 8e-15").replace("Cpm0 pm0 VDAC", "Cpm0 pm0 VSS"), "dinqa_cdac")
    with pytest.raises(ExtractionError, match="31 MIM units"):
        replica.units(dac("Cs VDAC VSS 8e-15").replace("Xps30 VDAC", "Xps30 VSS"), "dinqa_cdac")
    with pytest.raises(ExtractionError, match="without its size"):
        replica.units(dac(extra="Xbad VDAC ps3 sky130_fd_pr__cap_mim_m3_1 w=5"), "dinqa_cdac")


def test_command_prints_both_lines(tmp_path, capsys):
    column_file, dac_file = tmp_path / "dinqa_column.spice", tmp_path / "dinqa_cdac.spice"
    column_file.write_text(column("Cw CL VSS 5e-15"))
    dac_file.write_text(dac("Cs VDAC VSS 6e-15"))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"dinqa_column.area_um2": 1668.5}}))
    assert replica.main([str(column_file), str(dac_file), "--report", str(report)]) == 0
    out = capsys.readouterr().out
    assert "column area          1668.5 um2" in out
    assert "| wiring to static nets, fF | 5.000 | 6.000 | +1.000 |" in out


def test_command_fails_on_missing_files(tmp_path, capsys):
    assert replica.main([str(tmp_path / "none.spice")]) == 1
    source = tmp_path / "dinqa_column.spice"
    source.write_text(column("Cw CL VSS 5e-15"))
    assert replica.main([str(source), str(tmp_path / "none.spice")]) == 1
    assert replica.main([str(source), "--report", str(tmp_path / "none.json")]) == 1
    assert "dinqa.replica" in capsys.readouterr().err
