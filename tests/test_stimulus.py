from pathlib import Path

import pytest

from dinqa import stimulus

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("weights, count", [(0xA5C3, 0), (0xA5C3, 5), (0xA5C3, 8), (0xFFFF, 9), (0xFFFF, 16), (0x0001, 1)])
def test_activations_give_the_count(weights, count):
    assert stimulus.popcount(weights & stimulus.activations(weights, count)) == count


def test_activations_also_drive_rows_of_weight_zero():
    assert stimulus.activations(0xA5C3, 0) == 0x5A3C


def test_unreachable_count_fails():
    with pytest.raises(ValueError):
        stimulus.activations(0xA5C3, 9)


def test_sweep_plan_runs_every_count_once_then_a_reset():
    plan = stimulus.sweep_plan()
    counts = [evaluation.count for evaluation in plan.evaluations if not evaluation.aborted]
    assert counts == list(range(17))
    assert [evaluation.aborted for evaluation in plan.evaluations][-1]
    assert plan.evaluations[-1].count == 15
    starts = [evaluation.edge for evaluation in plan.evaluations]
    assert all(later - earlier >= stimulus.CYCLES_PER_EVALUATION for earlier, later in zip(starts, starts[1:]))


def test_sweep_plan_writes_the_first_word_in_full():
    plan = stimulus.sweep_plan()
    writes = [cycle for cycle in plan.cycles if cycle["we"]]
    assert len(writes) == 16 + 8
    rows = [sum(cycle[f"waddr{bit}"] << bit for bit in range(4)) for cycle in writes[:16]]
    assert rows == list(range(16))
    assert sum(cycle["wd"] << row for row, cycle in zip(rows, writes)) == 0xA5C3


def test_inputs_hold_between_evaluations():
    plan = stimulus.sweep_plan()
    first = plan.evaluations[3]
    assert plan.cycles[first.edge]["start"] == 1
    assert all(plan.cycles[edge]["start"] == 0 for edge in range(first.edge + 1, first.edge + 8))


def test_reset_falls_mid_cycle():
    plan = stimulus.sweep_plan()
    fall = plan.rst_n_fall
    assert fall % 1 not in (0.0, 0.5)
    assert plan.evaluations[-1].edge + 2 < fall < plan.length


def test_closed_latch_plan_is_the_start_of_the_sweep():
    plan = stimulus.closed_latch_plan()
    assert [evaluation.count for evaluation in plan.evaluations] == [0, 1, 2, 3]
    assert plan.cycles == stimulus.sweep_plan().cycles[:len(plan.cycles)]


def test_closed_latch_deck_keeps_the_sweep_settings_unless_told():
    text = stimulus.bench_deck("closed_latch")
    length = stimulus.closed_latch_plan().length
    assert f"\n.options klu method=gear\n.tran 0.25n {{{length}*tclk}}\n" in text
    assert "\n.param max_step=0 charge_tolerance=0 relative_tolerance=0 truncation_tolerance=0\n" in text
    assert "\nif relative_tolerance > 0\n  option reltol=$&relative_tolerance\nend\n" in text
    assert "\nif max_step > 0\n  tran $&max_step $&stop\nelse\n  run\nend\nwrite closed_latch.raw\n" in text
    assert ".csparam" not in stimulus.bench_deck("sweep")


def test_mac_plan_has_one_evaluation():
    plan = stimulus.mac_plan(0xA5C3, 0x0FF0)
    assert [evaluation.count for evaluation in plan.evaluations] == [stimulus.popcount(0xA5C3 & 0x0FF0)]


def test_deck_drives_every_input_through_a_resistor():
    text = stimulus.bench_deck("sweep")
    for pin in stimulus.INPUT_PINS:
        assert f"\nv{pin} {pin}_in 0 pwl(" in text
        assert f"\nr{pin} {pin}_in {pin} {{rsource}}" in text
    assert "\nxtop vdda vddd 0 clk rst_n start x15 " in text


@pytest.mark.parametrize("name", [*sorted(stimulus.PLANS), "breakdown", "column"])
def test_committed_decks_are_the_generated_ones(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == stimulus.bench_deck(name)


def test_writes_plan_reads_the_ones_and_the_zeros_apart():
    plan = stimulus.writes_plan()
    assert [evaluation.x for evaluation in plan.evaluations] == [0xAAAA, 0x5555]
    assert [evaluation.count for evaluation in plan.evaluations] == [8, 0]
    assert plan.weights == 0xAAAA
    data = [cycle["wd"] for cycle in plan.cycles if cycle["we"]]
    assert all(earlier != later for earlier, later in zip(data[:16], data[1:16]))


def test_model_sweeps_split_the_counts_and_read_only_written_rows():
    low, high = stimulus.model_plans()
    assert [evaluation.count for evaluation in low.evaluations] == list(range(9))
    assert [evaluation.count for evaluation in high.evaluations] == list(range(9, 17))
    for plan in (low, high):
        written = {sum(cycle[f"waddr{bit}"] << bit for bit in range(4)) for cycle in plan.cycles if cycle["we"]}
        assert all(evaluation.x >> row & 1 == 0 for evaluation in plan.evaluations for row in range(16) if row not in written)
    assert abs(low.length - high.length) <= 1
