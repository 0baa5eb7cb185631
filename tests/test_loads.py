import json

import pytest

from dinqa import loads
from dinqa.loads import ExtractionError

HEADER = ".subckt dinqa_column BL BLB WL0 XB0 PRE PREB CL VDDA VSS"


def netlist(*capacitors, header=HEADER):
    return "\n".join(["* extracted", header, "X0 CL xrow0_u sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5",
                      *capacitors, ".ends"]) + "\n"


def test_line_capacitance_splits_plates_from_static_nets():
    text = netlist("Cw1 CL xrow0_u 1.2e-15", "Cw2 xrow1_u CL 1.4e-15", "Cw3 CL VSS 7e-15", "Cw4 BL CL 2e-17",
                   "Cw5 xrow0_u VSS 3e-15", "Cw6 CL xrow1_u 0.1f")
    plates, static = loads.line_capacitance(text)
    assert plates[0] == pytest.approx(1.2e-15)
    assert plates[1] == pytest.approx(1.5e-15)
    assert static == pytest.approx({"VSS": 7e-15, "BL": 2e-17})


def test_loads_file_gives_the_coupling_per_unit():
    text = loads.loads_file({row: 1.28e-15 for row in range(16)}, {"VSS": 7e-15, "VDDA": 0.9e-15}, "x.spice")
    assert ".param dac_unit_coupling=0.64f dac_static_wiring=7.9f" in text


@pytest.mark.parametrize("value, farads", [("1.437e-17", 1.437e-17), ("2.5f", 2.5e-15), ("30a", 3e-17), ("1e-15F", 1e-15)])
def test_capacitance_values(value, farads):
    assert loads.farads(value) == pytest.approx(farads)


@pytest.mark.parametrize("text", [
    netlist("Cw1 CL VSS"),
    netlist("Cw1 CL VSS 7x"),
    netlist("Cw1 CL xrow16_u 1e-15", "Cw2 CL VSS 1e-15"),
    netlist("Cw1 CL xrow0_u 1e-15"),
    netlist("Cw1 CL VSS 1e-15", header=".subckt dinqa_column BL BLB VDDA VSS"),
    netlist("Cw1 CL VSS 1e-15", header=".subckt other BL CL VSS"),
    "",
])
def test_garbled_or_missing_extraction_fails(text):
    with pytest.raises(ExtractionError):
        loads.line_capacitance(text)


def test_command_writes_the_parameters(tmp_path, capsys):
    source = tmp_path / "dinqa_column.spice"
    source.write_text(netlist("Cw1 CL xrow0_u 3.2e-15", "Cw2 CL VSS 5e-15"))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"dinqa_column.area_um2": 1668.5}}))
    assert loads.main([str(source), "-o", str(tmp_path / "loads.spice"), "--report", str(report)]) == 0
    assert "dac_unit_coupling=0.1f dac_static_wiring=5f" in (tmp_path / "loads.spice").read_text()
    assert "1668.5 um2" in capsys.readouterr().out


def test_command_fails_without_its_input(tmp_path):
    assert loads.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "loads.spice")]) == 1
    assert not (tmp_path / "loads.spice").exists()
    source = tmp_path / "dinqa_column.spice"
    source.write_text(netlist("Cw1 CL VSS 5e-15"))
    assert loads.main([str(source), "--report", str(tmp_path / "none.json")]) == 1
