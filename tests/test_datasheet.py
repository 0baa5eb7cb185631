import hashlib
import json
import shutil
from pathlib import Path

import pytest

from dinqa import datasheet, stimulus
from dinqa.datasheet import DatasheetError, Value

CASES = Path(__file__).parent / "cases"
SAMPLE_FOLDERS = {
    "sweep": ["tt", "ss", "tt_sample_1", "tt_sample_2"],
    "comparator": ["tt_level_0.5_sample_1", "tt_level_0.5_sample_2", "tt_level_0.5_sample_3"],
}


def configuration():
    return datasheet.read_configuration("datasheet_config.toml", root=CASES)


def make_run(folder, table="datasheet_table.md", values="datasheet_values.csv", report=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / table, spec / "table.md")
    shutil.copy(CASES / values, spec / "values.csv")
    for bench, wheres in SAMPLE_FOLDERS.items():
        cells = "datasheet_cells_extracted.spice" if bench == "sweep" else "datasheet_cells_schematic.spice"
        for where in wheres:
            (spec / bench / where).mkdir(parents=True)
            shutil.copy(CASES / cells, spec / bench / where / "cells.spice")
    if report is not None:
        (folder / "report.json").write_text(json.dumps(report))
    return folder


def value(number, where="tt"):
    return Value("row", where, number, "LSB", "schematic")


# sign-off tables

def test_table_reader_gives_every_row():
    rows = datasheet.read_spec_table(CASES / "datasheet_table.md")
    assert [row["status"] for row in rows] == ["met on the schematic", "missed on the schematic", "met on the schematic",
                                               "not measured", "met on the schematic"]
    assert rows[0]["about"] == "worst |column voltage - count x VDD/16| before conversion"
    assert rows[0]["limit"] == "at most 0.5"
    assert rows[2]["where"] == "tt level=0.5, sigma of 3 samples"
    assert rows[3]["worst"] == ""


def test_values_reader_gives_every_value():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [(entry.row, entry.corner) for entry in values[:2]] == [("column_error", "tt"), ("column_error", "ss")]
    assert values[1].value == pytest.approx(0.238789)
    assert values[4].where == "tt level=0.5, sigma of 3 samples"
    assert values[4].detail == "level=0.5, sigma of 3 samples"
    assert values[4].value == pytest.approx(2.7365)
    assert values[3].detail == "sample 2"


@pytest.mark.parametrize("name", ["datasheet_table_header.md", "datasheet_table_cells.md", "datasheet_table_status.md",
                                  "datasheet_values.csv", "no_such_table.md"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.read_spec_table(CASES / name)


@pytest.mark.parametrize("name", ["datasheet_values_number.csv", "datasheet_values_fields.csv",
                                  "datasheet_values_header.csv", "datasheet_table.md", "no_such_values.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name)


def test_configuration_puts_included_rows_first():
    rows = configuration().rows
    assert list(rows) == ["column_error", "count_mismatch", "comparator_offset", "model_agreement", "decode_margin"]
    assert rows["count_mismatch"].corners == ("tt",)
    assert rows["column_error"].corners == ("tt", "ss")
    assert rows["decode_margin"].low == 0.375
    assert rows["column_error"].limit() == "at most 0.5 LSB"
    assert rows["column_error"].locked and not rows["decode_margin"].locked


# worst and cells

def test_worst_under_an_upper_limit_is_the_greatest_in_both_orders():
    assert datasheet.worst([value(0.2), value(0.3)], high=0.5).value == 0.3
    assert datasheet.worst([value(0.3), value(0.2)], high=0.5).value == 0.3


def test_worst_over_a_lower_limit_is_the_least_in_both_orders():
    assert datasheet.worst([value(-0.1), value(-0.2)], low=-0.3).value == -0.2
    assert datasheet.worst([value(-0.2), value(-0.1)], low=-0.3).value == -0.2


def test_worst_between_two_limits_is_the_nearest_to_either():
    assert datasheet.worst([value(1.0), value(8.5)], low=0, high=10).value == 1.0
    assert datasheet.worst([value(8.5), value(1.0)], low=0, high=10).value == 1.0
    with pytest.raises(DatasheetError):
        datasheet.worst([], high=1)


def test_corner_cells():
    row = configuration().rows["decode_margin"]
    levels = [value(0.93, "ss level=0.5"), value(0.91, "ss level=0.375"), value(0.95, "ss level=0.0625")]
    assert datasheet.corner_cell(row, levels) == "0.91 (level=0.375, worst of 3)"
    samples = [value(0.933, "tt sample 1"), value(0.936, "tt sample 2")]
    assert datasheet.corner_cell(row, samples) == "0.933 to 0.936 over 2 samples"
    counts = configuration().rows["count_mismatch"]
    assert datasheet.corner_cell(counts, [value(0.0, "tt sample 1"), value(0.0, "tt sample 2")]) == "0 in each of 2 samples"
    assert datasheet.corner_cell(row, [value(0.9255, "tt fclk_mhz=100")]) == "0.9255 (fclk_mhz=100)"
    assert datasheet.corner_cell(row, []) == ""


# runs

def test_rows_are_collected_with_their_netlists(tmp_path):
    run = datasheet.read_run(make_run(tmp_path / "run"), "signoff")
    pending = {"datasheet_config:spec:model_agreement": "the model is not built yet"}
    results = {result.row.name: result for result in datasheet.collect(configuration(), [run], pending)}
    assert results["column_error"].netlists == ["dinqa_column extracted, logic routed"]
    assert results["comparator_offset"].netlists == ["schematic"]
    assert results["count_mismatch"].status == "missed on the schematic"
    assert results["model_agreement"].status == "not measured"
    assert results["model_agreement"].pending == "the model is not built yet"
    assert [entry.value for entry in results["decode_margin"].values] == [0.93546, 0.92247]


def test_a_corner_that_no_run_gives_is_a_hole(tmp_path):
    values = (CASES / "datasheet_values.csv").read_text().replace("decode_margin,ss,0.92247,LSB,schematic\n", "")
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "values.csv").write_text(values)
    run = datasheet.read_run(folder, "signoff")
    with pytest.raises(DatasheetError, match="decode_margin: no value at ss"):
        datasheet.collect(configuration(), [run], {"datasheet_config:spec:model_agreement": "not built"})


def test_a_missing_sample_is_a_hole(tmp_path):
    folder = make_run(tmp_path / "run")
    values = (CASES / "datasheet_values.csv").read_text().replace("count_mismatch,tt sample 2,1.0,counts,schematic\n", "")
    (folder / "spec" / "values.csv").write_text(values)
    run = datasheet.read_run(folder, "signoff")
    with pytest.raises(DatasheetError, match="1 of 2 samples"):
        datasheet.collect(configuration(), [run], {"datasheet_config:spec:model_agreement": "not built"})


def test_an_unmeasured_row_off_the_pending_list_is_a_hole(tmp_path):
    run = datasheet.read_run(make_run(tmp_path / "run"), "signoff")
    with pytest.raises(DatasheetError, match="model_agreement"):
        datasheet.collect(configuration(), [run], {})


def test_two_runs_may_not_give_the_same_value(tmp_path):
    runs = [datasheet.read_run(make_run(tmp_path / name), "signoff") for name in ("one", "two")]
    with pytest.raises(DatasheetError, match="given by both"):
        datasheet.collect(configuration(), runs, {"datasheet_config:spec:model_agreement": "not built"})


def test_missing_run_folder_names_what_makes_it(tmp_path):
    with pytest.raises(DatasheetError, match="signoff run signoff/dinqa.toml"):
        datasheet.read_run(tmp_path / "none", "signoff")
    (tmp_path / "half" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_table.md", tmp_path / "half" / "spec" / "table.md")
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_run(tmp_path / "half", "signoff")


def test_garbled_report_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "report.json").write_text('{"name": "dinqa", "verdict": ')
    with pytest.raises(DatasheetError, match="not a sign-off report"):
        datasheet.read_run(folder, "signoff")


def test_cells_files_say_what_was_extracted(tmp_path):
    assert datasheet.extracted_cells(CASES / "datasheet_cells_extracted.spice") == ["dinqa_column"]
    assert datasheet.extracted_cells(CASES / "datasheet_cells_schematic.spice") == []
    with pytest.raises(DatasheetError):
        datasheet.extracted_cells(CASES / "datasheet_breakdown.log")
    with pytest.raises(DatasheetError):
        datasheet.extracted_cells(tmp_path / "cells.spice")


@pytest.mark.parametrize("include, view", [
    ('.include "/home/ci/build/routed/extracted/ss/dinqa_ctrl.spice"', "routed"),
    ('.include "build/routed/ideal/tt/dinqa_ctrl.spice"', "routed without wires"),
    ('.include build/dinqa_ctrl.spice', "synthesised"),
    ("* no logic here", None),
])
def test_cells_files_say_how_the_logic_ran(tmp_path, include, view):
    path = tmp_path / "cells.spice"
    path.write_text(f"* The cells of bench sweep\n{include}\n* dinqa_column, extracted by Magic\n")
    assert datasheet.logic_view(path) == view
    expected = "dinqa_column extracted" + (f", logic {view}" if view else "")
    assert datasheet.netlist_of(path) == expected


@pytest.mark.parametrize("text, message", [
    ('.include "build/other/dinqa_ctrl.spice"\n', "no view of dinqa_ctrl"),
    ('.include "build/dinqa_ctrl.spice"\n.include "build/routed/ideal/tt/dinqa_ctrl.spice"\n', "included 2 times"),
])
def test_unknown_logic_views_fail(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench sweep\n" + text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.logic_view(path)


def test_logic_views_in_words():
    assert datasheet.netlist_words("dinqa_column, dinqa_cdac extracted, logic routed") == (
        "the extracted layout of dinqa_column, dinqa_cdac and the schematics of the other analog blocks, "
        "and the logic as the flow routes it, with its extracted wiring")
    assert datasheet.netlist_words("schematic, logic synthesised") == "the schematics, and the logic as synthesised, with ideal wires"
    assert datasheet.netlist_words("schematic") == "the schematics"
    with pytest.raises(DatasheetError, match="no words"):
        datasheet.netlist_words("schematic, logic drawn by hand")


def test_a_deck_on_configured_netlists_reads_its_cells_file(tmp_path):
    run = datasheet.read_run(make_run(tmp_path / "run"), "signoff")
    row = datasheet.Row("dac_linearity", "DAC levels", "sweep")
    assert datasheet.simulated(Value("dac_linearity", "tt", 0.01, "LSB", "configured", run), row) == \
        "dinqa_column extracted, logic routed"
    assert datasheet.simulated(Value("logic_bench", "tt", 0, "", "configured", run), datasheet.Row("logic_bench", "", "logic")) == "RTL"
    with pytest.raises(DatasheetError, match="unknown netlist 'drawn'"):
        datasheet.simulated(Value("dac_linearity", "tt", 0.01, "LSB", "drawn", run), row)


def test_the_energy_row_names_the_sweeps_load_and_patterns():
    assert datasheet.sweep_conditions() == (
        "The sweep loads each of CODE, COUNT, DONE and BUSY with 5 fF, runs counts 0 to 8 on the weight word "
        "0xA5C3 and 9 to 16 on 0xFFFF, and for each count activates its lowest rows of weight one and every row "
        "of weight zero.")
    row = datasheet.Row("energy", "energy per evaluation", "sweep")
    assert datasheet.figure_words(row).startswith("energy per evaluation. The sweep loads each of CODE")
    assert datasheet.figure_words(datasheet.Row("decode_margin", "smallest gap", "sweep")) == "smallest gap"


def plan_of(words_and_counts):
    plan = stimulus.Plan()
    for word, count in words_and_counts:
        plan.weights = word
        plan.evaluate(stimulus.activations(word, count))
    return plan


def test_the_sweeps_patterns_follow_its_plan():
    plan = plan_of([(0x00FF, 0), (0x00FF, 1), (0x00FF, 2)])
    assert "runs counts 0 to 2 on the weight word 0x00FF, and" in datasheet.sweep_conditions(plan, "2.5f")
    assert "with 2.5 fF" in datasheet.sweep_conditions(plan, "2.5f")


@pytest.mark.parametrize("plan, load, message", [
    (plan_of([(0x00FF, 0), (0x00FF, 2)]), "5f", "not one run: \\[0, 2\\]"),
    (plan_of([(0x00FF, 1)]), "5p", "not in femtofarads"),
    (stimulus.Plan(), "5f", "no complete evaluation"),
])
def test_sweep_conditions_that_cannot_be_worded_fail(plan, load, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.sweep_conditions(plan, load)


def test_activations_other_than_the_rule_fail():
    plan = plan_of([(0x00FF, 1)])
    plan.evaluations[0].x = 0x0001
    with pytest.raises(DatasheetError, match="activations 0x0001"):
        datasheet.sweep_conditions(plan, "5f")


def test_inputs_changed_since_the_run_are_found(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n")
    (tmp_path / "cell.spice").write_text("* cell\n")
    same = hashlib.sha256(b"* deck\n").hexdigest()
    report = {"name": "dinqa", "verdict": "OPEN", "checks": {},
              "inputs": {"deck.sp": same, "cell.spice": same, "gone.spice": same}}
    run = datasheet.read_run(make_run(tmp_path / "run", report=report), "signoff")
    assert datasheet.changed_inputs(run, root=tmp_path) == ["cell.spice", "gone.spice"]


# breakdown and model

def breakdown_run(folder, log):
    make_run(folder)
    bench = folder / "spec" / "breakdown" / "tt"
    bench.mkdir(parents=True)
    shutil.copy(CASES / log, bench / "post.log")
    shutil.copy(CASES / "datasheet_cells_schematic.spice", bench / "cells.spice")
    return folder


def test_breakdown_figures_are_read(tmp_path):
    breakdown = datasheet.read_breakdown(breakdown_run(tmp_path / "run", "datasheet_breakdown.log"))
    assert breakdown.figures["dac_pj"] == 3.25
    assert breakdown.figures["total_pj"] == 9.125
    assert breakdown.netlist == "schematic"


def test_breakdown_gives_the_logic_by_group(tmp_path):
    breakdown = datasheet.read_breakdown(breakdown_run(tmp_path / "run", "datasheet_breakdown_groups.log"))
    assert breakdown.figures["logic_clock_pj"] == 0.75
    assert breakdown.figures["logic_outputs_pj"] == 0.5
    assert "logic_hold_pj" not in breakdown.figures


@pytest.mark.parametrize("clock, message", [
    ("0.25", "branches add up to 2.2500 pJ against 2.7500 pJ"),
    ("1.25", "branches add up to 3.2500 pJ"),
    ("none", "not a number"),
])
def test_breakdown_whose_groups_miss_the_logic_fails(tmp_path, clock, message):
    folder = breakdown_run(tmp_path / "run", "datasheet_breakdown_groups.log")
    log = folder / "spec" / "breakdown" / "tt" / "post.log"
    log.write_text(log.read_text().replace("logic_clock_pj = 0.75", f"logic_clock_pj = {clock}"))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_breakdown(folder)


def test_breakdown_whose_parts_miss_the_total_fails(tmp_path):
    with pytest.raises(DatasheetError, match="add up"):
        datasheet.read_breakdown(breakdown_run(tmp_path / "run", "datasheet_breakdown_sum.log"))


def test_breakdown_with_a_figure_missing_fails(tmp_path):
    folder = breakdown_run(tmp_path / "run", "datasheet_breakdown.log")
    log = folder / "spec" / "breakdown" / "tt" / "post.log"
    log.write_text(log.read_text().replace("logic_pj = 2.75\n", ""))
    with pytest.raises(DatasheetError, match="logic_pj"):
        datasheet.read_breakdown(folder)
    with pytest.raises(DatasheetError, match="no breakdown run"):
        datasheet.read_breakdown(make_run(tmp_path / "other"))


def model_runs(folder, corners=("tt", "ss")):
    for corner in corners:
        bench = folder / corner / "spec" / "model" / corner
        bench.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_model.log", bench / "command.log")
    return folder


def test_model_figures_in_lsb_of_each_corner(tmp_path):
    figures = datasheet.model_figures(model_runs(tmp_path / "model"), configuration())
    assert set(figures) == {"tt", "ss"}
    assert figures["tt"]["offset"] == pytest.approx(4 * 3.5 / 56.25)
    assert figures["ss"]["offset"] == pytest.approx(4 * 3.5 / 50.625)
    assert figures["tt"]["noise"] == pytest.approx(6 * 0.28125 / 56.25)
    assert figures["tt"]["injection"] == pytest.approx(0.05)
    assert figures["tt"]["attenuation"] == pytest.approx(0.36)
    assert figures["ss"]["code_diff"] == 1


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make budget"):
        datasheet.model_figures(tmp_path / "none", configuration())
    with pytest.raises(DatasheetError, match="ss"):
        datasheet.model_figures(model_runs(tmp_path / "half", corners=("tt",)), configuration())
    folder = model_runs(tmp_path / "cut")
    log = folder / "ss" / "spec" / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("code_diff_lsb = 1", "code_diff_lsb = nan"))
    with pytest.raises(DatasheetError, match="code_diff_lsb"):
        datasheet.model_figures(folder, configuration())


# document and command line

def test_timing_diagram_has_five_firings_and_aligned_waves():
    lines = datasheet.timing_diagram()
    waves = {line.split("  ")[0]: line for line in lines[2:]}
    assert len({len(line) for line in waves.values()}) == 1
    assert waves["CLKC"].count("/") == 5
    assert waves["CLK"].count("/") == 9
    edges = [index for index, character in enumerate(waves["CLK"]) if character == "/"]
    assert waves["CONN"].index("/") == edges[3] and waves["CONN"].index("\\") == edges[8]
    assert waves["DONE"].index("/") == edges[8] and waves["BUSY"].index("/") == edges[1]


@pytest.mark.parametrize("arguments", [
    ["--nonsense"],
    ["--model", "build/model", "--no-model"],
    ["--out", "doc/datasheet.html"],
    ["--signoff"],
])
def test_bad_arguments_exit_with_status_2(arguments):
    with pytest.raises(SystemExit) as stop:
        datasheet.main(arguments)
    assert stop.value.code == 2


def test_missing_runs_write_nothing(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    status = datasheet.main(["--signoff", str(tmp_path / "none"), "--column", str(tmp_path / "none"),
                             "--breakdown", str(tmp_path / "none"), "--no-model", "--out", str(out)])
    assert status == 1
    assert not out.exists() and not (tmp_path / "datasheet").exists()
    assert "nothing written" in capsys.readouterr().err


def test_plots_are_small_and_name_their_source(tmp_path):
    from dinqa import plots

    def draw(figure):
        figure.subplots().plot(range(17), [2 * count for count in range(17)], marker=".")

    entry = plots.Figure("line", "a line", "signoff run dinqa (OPEN) in build/signoff/dinqa, schematic", draw)
    plots.render([entry], tmp_path)
    picture = tmp_path / entry.path
    assert entry.path == "datasheet/line.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


def test_failures_outside_the_pending_list_are_printed(tmp_path):
    report = {"name": "dinqa", "verdict": "FAIL", "inputs": {}, "checks": {"spec": {"items": [
        {"name": "energy", "status": "fail", "text": "10.3 pJ (at most 10) at tt", "pending": "over its budget"},
        {"name": "pending/tie_setup", "status": "fail", "text": "nothing fails under the pending row"},
        {"name": "column_error", "status": "pass", "text": "0.24 LSB"}]}}}
    run = datasheet.read_run(make_run(tmp_path / "run", report=report), "signoff")
    inputs = datasheet.Inputs(configuration(), configuration(), [run], run, [], [], None, None, None, {})
    text = " ".join(datasheet.verdicts(inputs))
    assert "ended SIGNOFF FAIL" in text
    assert "pending/tie_setup (nothing fails under the pending row)" in text
    assert "energy" not in text and "column_error" not in text
