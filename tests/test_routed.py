from pathlib import Path

import pytest

from dinqa import gates, routed
from dinqa.routed import RoutedError

CASES = Path(__file__).parent / "cases"
ORDER = ["Y", "A"]


@pytest.fixture(scope="module")
def kit():
    return gates.load_kit()


def case(name):
    return (CASES / name).read_text()


def design():
    import json
    return json.loads(case("routed_small.json"))


def small(kit, spef=None):
    return routed.routed_spice(design(), ORDER, kit, spef, top="small")


def lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


# known answers

def test_spef_totals_are_read_in_farads():
    loads = routed.read_spef(case("routed_small.spef.txt"))
    assert loads == pytest.approx({"A": 2e-15, "net1": 0.5e-15, "Y[1]": 1.3e-15, "dac.sar[2]": 0.25e-15}, rel=1e-9)


def test_spef_unit_is_applied():
    loads = routed.read_spef(case("routed_small.spef.txt").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert loads["A"] == pytest.approx(2e-18)


def test_wire_loads_sit_on_their_nets(kit):
    text = small(kit, routed.read_spef(case("routed_small.spef.txt")))
    assert sorted(lines(text, "cwire_")) == ["cwire_A A VSS 2f", "cwire_Y1 Y1 VSS 1.3f",
                                             "cwire_dac_sar_2 dac_sar_2 VSS 0.25f", "cwire_net1 net1 VSS 0.5f"]


def test_ideal_view_has_no_wire(kit):
    assert not lines(small(kit), "c")


def test_ports_follow_the_synthesised_order(kit):
    header = lines(small(kit), ".subckt")[0].split()
    assert header[1:] == ["small", "Y1", "Y0", "A", "VDDD", "VSS"]


def test_cells_sit_on_the_branch_of_their_group(kit):
    text = small(kit)
    assert sorted(lines(text, "vsupply_")) == ["vsupply_hold VDDD vddd_hold 0", "vsupply_inputs VDDD vddd_inputs 0",
                                               "vsupply_synthesised VDDD vddd_synthesised 0"]
    assert "Xinput1 A VSS VSS vddd_inputs vddd_inputs net1 sky130_fd_sc_hd__buf_2" in text
    assert "Xhold1 dac_sar_2 VSS VSS vddd_hold vddd_hold Y0 sky130_fd_sc_hd__dlygate4sd3_1" in text
    assert "Xn01 net1 VSS VSS vddd_synthesised vddd_synthesised Y1 sky130_fd_sc_hd__inv_1" in text


@pytest.mark.parametrize("name, group", [
    ("input12", "inputs"), ("output55", "outputs"), ("clkbuf_0_CLK", "clock"), ("clkbuf_1_1__f_net53", "clock"),
    ("hold3", "hold"), ("rebuffer2", "repair"), ("place93", "repair"), ("_123_", "synthesised"),
    ("bits[3].latch", "synthesised"), ("inputs", "synthesised"),
])
def test_groups_follow_the_flow_names(name, group):
    assert routed.group_of(name) == group


def test_corners_take_the_capacitor_setting():
    assert routed.corners([CASES / "routed_corners.toml"]) == {"tt": "typ", "ss": "high", "ff": "low"}
    assert routed.spef_path("flow", "high").name == "6_final_max.spef"
    assert routed.spef_path("flow", "low").name == "6_final_min.spef"
    assert routed.spef_path("flow", "typ").name == "6_final_nom.spef"


# refusals

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (lambda text: text.replace("*D_NET *2 0.0005", "*D_NET *2"), "garbled \\*D_NET"),
    (lambda text: text.replace("*D_NET *2 0.0005", "*D_NET *2 half"), "garbled \\*D_NET"),
    (lambda text: text.replace("*D_NET *4 ", "*D_NET *9 "), "\\*9 is not in the \\*NAME_MAP"),
    (lambda text: text.rsplit("*END", 1)[0], "cut"),
    (lambda text: text.split("*D_NET")[0], "no \\*D_NET"),
    (lambda text: text.replace("*4 dac", "*4 dac extra"), "garbled \\*NAME_MAP"),
    (lambda text: text.replace("*4 dac.sar\\[2\\]", "*4 A"), "two \\*D_NET"),
])
def test_bad_spef_fails(edit, message):
    with pytest.raises(RoutedError, match=message):
        routed.read_spef(edit(case("routed_small.spef.txt")))


def test_spef_net_missing_from_the_netlist_fails(kit):
    loads = routed.read_spef(case("routed_small.spef.txt")) | {"net7": 1e-15}
    with pytest.raises(RoutedError, match="net7"):
        small(kit, loads)


def test_other_ports_fail(kit):
    with pytest.raises(RoutedError, match="fewer \\['B'\\]"):
        routed.routed_spice(design(), ["Y", "A", "B"], kit, top="small")


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "hot"\ncap = "medium"\n', "capacitors 'medium'"),
    ('[[corner]]\nprocess = "tt"\n', "no name"),
    ('name = "x"\n', "name no corner"),
    ('[[corner]\n', "cannot read"),
])
def test_bad_corners_fail(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(RoutedError, match=message):
        routed.corners([path])


def test_same_corner_with_other_capacitors_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[corner]]\nname = "ss"\ncap = "low"\n')
    with pytest.raises(RoutedError, match="twice"):
        routed.corners([CASES / "routed_corners.toml", path])


def test_missing_flow_fails(tmp_path):
    assert routed.main([str(tmp_path), str(CASES / "routed_corners.toml"), "--synthesised",
                        str(CASES / "gates_dfrtp.json"), "--out", str(tmp_path / "out")]) == 1
