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


# known answers

def test_flop_pins_follow_the_kit_order(kit):
    text = spice(kit, "gates_dfrtp.v")
    assert cell_lines(text) == ["X0 CLK D RST_N VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1"]
    assert subckt_ports(text) == ["CLK", "RST_N", "D", "Q", "VDDD", "VSS"]
    assert text.rstrip().endswith(".ends")


def test_kit_order_is_read_from_the_kit(kit):
    assert kit.pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit.directions["sky130_fd_sc_hd__dfrtp_1"]["Q"] == "output"
    assert kit.directions["sky130_fd_sc_hd__dfrtp_1"]["RESET_B"] == "input"


def test_buses_expand_most_significant_first(kit):
    text = spice(kit, "gates_bus.v")
    assert subckt_ports(text) == ["A1", "A0", "EN", "Y3", "Y2", "Y1", "Y0", "VDDD", "VSS"]
    lines = cell_lines(text)
    assert "X0 A0 VSS VSS VDDD VDDD low_bar_0 sky130_fd_sc_hd__inv_1" in lines
    assert "X4 A1 low_bar_0 EN VSS VSS VDDD VDDD Y2 sky130_fd_sc_hd__and3_1" in lines


def test_escaped_names_become_plain(kit):
    text = spice(kit, "gates_bus.v")
    assert "\\" not in text and "$" not in text and "[" not in text


def test_assign_merges_internal_nets(kit):
    lines = cell_lines(spice(kit, "gates_assign.v"))
    assert "X2 A B VSS VSS VDDD VDDD PAIR1 sky130_fd_sc_hd__nand2_1" in lines
    assert "X3 PAIR1 VSS VSS VDDD VDDD Y sky130_fd_sc_hd__inv_1" in lines


def test_ports_joined_by_assign_get_buffers(kit):
    lines = cell_lines(spice(kit, "gates_assign.v"))
    assert "Xbuffer_Z Y VSS VSS VDDD VDDD Z sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuffer_ECHO A VSS VSS VDDD VDDD ECHO sky130_fd_sc_hd__buf_1" in lines
    assert "Xbuffer_PAIR0 A VSS VSS VDDD VDDD PAIR0 sky130_fd_sc_hd__buf_1" in lines


def test_constant_output_comes_from_a_tie_cell(kit):
    lines = cell_lines(spice(kit, "gates_assign.v"))
    assert "Xtie VSS VSS VDDD VDDD tie_high tie_low sky130_fd_sc_hd__conb_1" in lines
    assert "Xbuffer_ZERO tie_low VSS VSS VDDD VDDD ZERO sky130_fd_sc_hd__buf_1" in lines


def test_no_node_is_left_hanging(kit):
    text = spice(kit, "gates_assign.v")
    ports = set(subckt_ports(text))
    uses = {}
    for line in cell_lines(text):
        for node in line.split()[1:-1]:
            uses[node] = uses.get(node, 0) + 1
    lonely = {node for node, count in uses.items() if count == 1 and node not in ports}
    assert lonely == {"tie_high"}


# refusals

@pytest.mark.parametrize("case, message", [
    ("gates_missing_cell.v", "not in the kit"),
    ("gates_unknown_pin.v", "no pin Z"),
    ("gates_open_input.v", "input B"),
    ("gates_two_drivers.v", "more than one driver"),
    ("gates_garbled.v", "unexpected"),
    ("gates_truncated.v", "end of file"),
])
def test_bad_netlists_fail(kit, case, message):
    with pytest.raises(NetlistError, match=message):
        spice(kit, case)


@pytest.mark.parametrize("text, message", [
    ("module m(Y); output Y; wire Y; endmodule", "not driven"),
    ("module m(A, Y); input A; output Y; assign Y = 1'bx; endmodule", "not a defined level"),
    ("module m(A, Y); input [1:0] A; output Y; assign Y = A; endmodule", "assign of 2 bits to 1"),
    ("module m(A, Y); input A; output Y; assign Y = B; endmodule", "not declared"),
    ("module m(A, Y); input A; output Y; sky130_fd_sc_hd__inv_1 u (.A(A), .Y(Y), .VPWR(A)); endmodule",
     "supply pin"),
    ("", "no module"),
])
def test_inconsistent_netlists_fail(kit, text, message):
    with pytest.raises(NetlistError, match=message):
        gates.convert(text, kit)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "dinqa.gates", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_subcircuit(tmp_path):
    output = tmp_path / "flop.spice"
    result = run_command(CASES / "gates_dfrtp.v", "-o", output)
    assert result.returncode == 0, result.stderr
    assert "X0 CLK D RST_N VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfrtp_1" in output.read_text()


@pytest.mark.parametrize("case", ["gates_missing_cell.v", "gates_garbled.v", "gates_open_input.v"])
def test_command_fails_with_a_message(tmp_path, case):
    output = tmp_path / "bad.spice"
    result = run_command(CASES / case, "-o", output)
    assert result.returncode != 0
    assert result.stderr.startswith("dinqa.gates:")
    assert not output.exists()


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_command(tmp_path / "absent.v", "-o", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "dinqa.gates:" in result.stderr
