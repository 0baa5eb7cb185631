import pytest

from dinqa import run


@pytest.mark.parametrize("arguments", [
    ["mac", "--weights", "0x"],
    ["mac", "--weights", "A5C3"],
    ["mac", "--weights", "0x1A5C3"],
    ["mac", "--activations", "0xGG00"],
    ["mac", "--corner", "nokit"],
    ["mac", "--vdd", "1.5"],
    ["mac", "--vdd", "2.0"],
    ["mac", "--vdd", "high"],
    ["mac", "--temp", "-41"],
    ["mac", "--temp", "126"],
    ["sweep", "--corner", "xx"],
])
def test_bad_arguments_stop_before_simulation(arguments, monkeypatch, capsys):
    monkeypatch.setattr(run, "build_files", lambda corner: [])
    monkeypatch.setattr(run, "simulate", lambda *args: pytest.fail("simulated despite a bad argument"))
    assert run.main(arguments) == 2
    assert "make " in capsys.readouterr().err


def test_good_arguments_reach_the_simulator(monkeypatch, capsys):
    calls = []

    def simulate(plan, name, corner, vdd, temp, passives, folder):
        calls.append((name, corner, vdd, temp, passives))
        raise run.SimulationDataError("stand-in")

    monkeypatch.setattr(run, "build_files", lambda corner: [])
    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["mac", "--weights", "0xa5c3", "--activations", "0x0FF0", "--corner", "ff", "--temp", "-40"]) == 1
    assert calls == [("mac", "ff", 1.98, -40.0, "low")]


def test_hex_words():
    assert run.hex_word("0xA5C3") == 0xA5C3
    assert run.hex_word("0x1") == 1
    assert run.hex_word("0XFFFF") == 0xFFFF


def test_corner_defaults_and_limits():
    class Arguments:
        corner, vdd, temp = "ss", "", ""
    assert run.settings(Arguments) == ("ss", 1.62, -40, "high")
    Arguments.vdd, Arguments.temp = "1.98", "125"
    assert run.settings(Arguments) == ("ss", 1.98, 125.0, "high")


def test_model_lines_swap_the_capacitor_corner():
    lines = run.model_lines("ff", "low")
    assert any("parameters_cap_low" in line for line in lines)
    assert any("res_low__cap_low" in line for line in lines)
    assert not any("cap_nom" in line for line in lines)
    assert any("parameters_cap_nom" in line for line in run.model_lines("tt", "nom"))


def test_each_run_gets_a_folder_of_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    first = run.run_folder("mac", "ss", 1.62, 125)
    second = run.run_folder("mac", "ss", 1.62, 125)
    assert first != second
    assert first.parent == second.parent == tmp_path / "build" / "mac"
    assert first.name.startswith("ss_1.62V_125C_")


def test_build_files_name_both_drawn_blocks(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    with pytest.raises(run.UsageError) as error:
        run.build_files("ss")
    assert "extracted/dinqa_column.spice" in str(error.value)
    assert "extracted/dinqa_cdac.spice" in str(error.value)
    assert "routed/extracted/ss/dinqa_ctrl.spice" in str(error.value)
