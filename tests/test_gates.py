import json
import subprocess
import sys
from pathlib import Path

import pytest

from dinqa import gates
from dinqa.gates import NetlistError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def kit():
    return gates.load_kit()


def spice(kit, case):
    return gates.convert((CASES / case).read_text(), kit)


def cell_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def subckt_ports(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


MODULE = '{"modules": {"m": {"ports": {%s}, "cells": {%s}, "netnames": {}}}}'
NAND = ('"u": {"type": "sky130_fd_sc_hd__nand2_1", '
        '"port_directions": {"A": "input", "B": "input", "Y": "output"}, "connections": {%s}}')
PORTS = '"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}'


# known answers

def test_flop_pins_follow_the_kit_order(kit):
    text = spice(kit, "gates_dfrtp.json")
    assert cell_lines(text) == ["X0 CLK D RST_N VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1"]
    assert subckt_ports(text) == ["CLK", "RST_N", "D", "Q", "VDDD", "VSS"]
    assert text.splitlines()[1].startswith(".subckt one_flop ")
    assert text.rstrip().endswith(".ends")


def test_kit_order_is_read_from_the_kit(kit):
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_buses_expand_most_significant_first(kit):
    text = spice(kit, "gates_bus.json")
    assert subckt_ports(text) == ["A1", "A0", "EN", "Y3", "Y2", "Y1", "Y0", "VDDD", "VSS"]
    lines = cell_lines(text)
    assert "X0 A0 VSS VSS VDDD VDDD low_bar_0 sky130_fd_sc_hd__inv_1" in lines
    assert "X4 A1 low_bar_0 EN VSS VSS VDDD VDDD Y2 sky130_fd_sc_hd__and3_1" in lines


def test_escaped_names_become_plain(kit):
    text = spice(kit, "gates_bus.json")
    assert "\\" not in text and "$" not in text and "[" not in text


def test_offsets_and_ascending_ranges(kit):
    text = spice(kit, "gates_internal.json")
    assert subckt_ports(text) == ["A", "B", "S1", "S2", "VDDD", "VSS"]
    assert cell_lines(text) == [
        "Xfirst A B VSS VSS VDDD VDDD state_5 sky130_fd_sc_hd__nor2_1",
        "X1 state_5 VSS VSS VDDD VDDD n000 sky130_fd_sc_hd__inv_1",
        "X2 n000 state_5 VSS VSS VDDD VDDD S2 sky130_fd_sc_hd__nand2_1",
        "X3 n000 A VSS VSS VDDD VDDD S1 sky130_fd_sc_hd__dlxtn_1",
    ]


def test_shared_bits_merge_internal_nets(kit):
    lines = cell_lines(spice(kit, "gates_assign.json"))
    assert "X0 A B VSS VSS VDDD VDDD PAIR1 sky130_fd_sc_hd__nand2_1" in lines
    assert "X1 PAIR1 VSS VSS VDDD VDDD Y sky130_fd_sc_hd__inv_1" in lines


def test_ports_on_one_net_get_buffers(kit):
    lines = cell_lines(spice(kit, "gates_assign.json"))
    assert "Xbuffer_Z Y VSS VSS VDDD VDDD Z sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuffer_ECHO A VSS VSS VDDD VDDD ECHO sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuffer_PAIR0 A VSS VSS VDDD VDDD PAIR0 sky130_fd_sc_hd__buf_1" in lines


def assign_module():
    return gates.top_module(json.loads((CASES / "gates_assign.json").read_text()), None)


def test_ports_on_one_routed_net_are_joined_by_a_wire(kit):
    name, module = assign_module()
    text = gates.write_subcircuit(name, module, kit, joined="wire")
    assert "rjoin_Z Y Z 1" in text.splitlines()
    assert "rjoin_ECHO A ECHO 1" in text.splitlines()
    assert "buf_1" not in text


def test_supply_groups_get_branches_of_their_own(kit):
    name, module = assign_module()
    text = gates.write_subcircuit(name, module, kit, supplies={"$abc$7$nand": "clock", "$abc$7$inv": "synthesised"})
    lines = text.splitlines()
    assert lines[2:4] == ["vsupply_clock VDDD vddd_clock 0", "vsupply_synthesised VDDD vddd_synthesised 0"]
    assert "X0 A B VSS VSS vddd_clock vddd_clock PAIR1 sky130_fd_sc_hd__nand2_1" in lines
    assert "X1 PAIR1 VSS VSS vddd_synthesised vddd_synthesised Y sky130_fd_sc_hd__inv_1" in lines
    assert "Xbuffer_Z Y VSS VSS vddd_synthesised vddd_synthesised Z sky130_fd_sc_hd__buf_1" in lines
    assert "Xtie VSS VSS vddd_synthesised vddd_synthesised tie_high tie_low sky130_fd_sc_hd__conb_1" in lines


def test_wire_loads_are_written_in_femtofarads(kit):
    name, module = assign_module()
    lines = gates.write_subcircuit(name, module, kit, loads={5: 2.5e-15, 3: 0.0}).splitlines()
    assert [line for line in lines if line.startswith("c")] == ["cwire_PAIR1 PAIR1 VSS 2.5f"]


@pytest.mark.parametrize("options, message", [
    ({"loads": {99: 1e-15}}, "1 nets that the module does not have"),
    ({"loads": {5: -1e-15}}, "negative wire load"),
    ({"supplies": {"$abc$7$inv": "Clock tree"}}, "not a lower-case word"),
    ({"joined": "solder"}, "not 'solder'"),
])
def test_bad_options_fail(kit, options, message):
    name, module = assign_module()
    with pytest.raises(NetlistError, match=message):
        gates.write_subcircuit(name, module, kit, **options)


def test_constant_output_comes_from_a_tie_cell(kit):
    lines = cell_lines(spice(kit, "gates_assign.json"))
    assert "Xtie VSS VSS VDDD VDDD tie_high tie_low sky130_fd_sc_hd__conb_1" in lines
    assert "Xbuffer_ZERO tie_low VSS VSS VDDD VDDD ZERO sky130_fd_sc_hd__buf_1" in lines


def test_constant_input_pin_comes_from_a_tie_cell(kit):
    lines = cell_lines(gates.convert(MODULE % (PORTS, NAND % '"A": [2], "B": ["1"], "Y": [3]'), kit))
    assert lines == ["Xtie VSS VSS VDDD VDDD tie_high tie_low sky130_fd_sc_hd__conb_1",
                     "Xu A tie_high VSS VSS VDDD VDDD Y sky130_fd_sc_hd__nand2_1"]


def test_no_node_is_left_hanging(kit):
    text = spice(kit, "gates_assign.json")
    ports = set(subckt_ports(text))
    uses = {}
    for line in cell_lines(text):
        for node in line.split()[1:-1]:
            uses[node] = uses.get(node, 0) + 1
    lonely = {node for node, count in uses.items() if count == 1 and node not in ports}
    assert lonely == {"tie_high"}


# refusals

@pytest.mark.parametrize("case, message", [
    ("gates_missing_cell.json", "not in the kit"),
    ("gates_unknown_pin.json", "no pin Z"),
    ("gates_open_input.json", "input B"),
    ("gates_two_drivers.json", "more than one driver"),
    ("gates_no_directions.json", "no port_directions"),
    ("gates_garbled.json", "garbled JSON"),
    ("gates_truncated.json", "garbled JSON"),
])
def test_bad_netlists_fail(kit, case, message):
    with pytest.raises(NetlistError, match=message):
        spice(kit, case)


@pytest.mark.parametrize("text, message", [
    (MODULE % ('"Y": {"direction": "output", "bits": [3]}', ""), "not driven"),
    (MODULE % (PORTS, NAND % '"A": [2], "B": [4], "Y": [3]'), "not driven"),
    (MODULE % (PORTS, NAND % '"A": [2], "B": ["x"], "Y": [3]'), "not a defined level"),
    (MODULE % (PORTS, NAND % '"A": [2], "B": [2, 2], "Y": [3]'), "not one bit"),
    (MODULE % (PORTS, NAND % '"A": [2], "B": [2], "Y": [3], "VPWR": [2]'), "supply pin"),
    (MODULE % ('"A": {"direction": "input", "bits": [2]}', NAND % '"A": [2], "B": [2], "Y": ["0"]'),
     "more than one driver"),
    (MODULE % ('"A": {"direction": "inout", "bits": [2]}', ""), "inout"),
    (MODULE % ('"A": {"direction": "input", "bits": "2"}', ""), "port A has no bits"),
    (MODULE % ('"A": {"direction": "input", "bits": [2], "offset": "1"}', ""), "garbled offset"),
    ('{"modules": {"m": {"cells": {}}}}', "the module has no ports"),
    ('{"modules": {}}', "holds 0 modules"),
    ('{"modules": {"a": {}, "b": {}}}', "holds 2 modules"),
    ('[]', "the netlist has no modules"),
    ("", "garbled JSON"),
])
def test_inconsistent_netlists_fail(kit, text, message):
    with pytest.raises(NetlistError, match=message):
        gates.convert(text, kit)


def test_top_is_chosen_by_name(kit):
    text = (CASES / "gates_bus.json").read_text()
    with pytest.raises(NetlistError, match="no module other"):
        gates.convert(text, kit, top="other")
    assert ".subckt decode " in gates.convert(text, kit, top="decode")


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "dinqa.gates", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_subcircuit(tmp_path):
    output = tmp_path / "flop.spice"
    result = run_command(CASES / "gates_dfrtp.json", "-o", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "vsupply_synthesised VDDD vddd_synthesised 0" in text
    assert "X0 CLK D RST_N VSS VSS vddd_synthesised vddd_synthesised Q sky130_fd_sc_hd__dfrtp_1" in text


@pytest.mark.parametrize("case", ["gates_missing_cell.json", "gates_garbled.json", "gates_open_input.json"])
def test_command_fails_with_a_message(tmp_path, case):
    output = tmp_path / "bad.spice"
    result = run_command(CASES / case, "-o", output)
    assert result.returncode != 0
    assert result.stderr.startswith("dinqa.gates:")
    assert not output.exists()


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_command(tmp_path / "absent.json", "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "dinqa.gates:" in result.stderr
