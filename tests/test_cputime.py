import os

import pytest

from dinqa import cputime
from dinqa.cputime import TimingError


STARTS = {}


def tool(folder, name, start, seconds, text="done\n"):
    """A tool queued long before it starts, as signoff queues them."""
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text(text)
    os.utime(command, (start - 500, start - 500))
    os.utime(log, (start + seconds, start + seconds))
    STARTS[str(log)] = start


@pytest.fixture(autouse=True)
def creation_times(monkeypatch):
    STARTS.clear()
    monkeypatch.setattr(cputime, "created", lambda path: STARTS[str(path)])


@pytest.fixture
def signoff_run(tmp_path):
    root = tmp_path / "dinqa"
    root.mkdir()
    (root / "report.json").write_text("{}")
    tool(root / "spec" / "sweep" / "tt", "run", 1000, 600)
    tool(root / "spec" / "sweep" / "tt", "post", 1600, 6)
    tool(root / "spec" / "sweep" / "ss", "run", 1000, 900)
    tool(root / "spec" / "bitcell" / "ss", "run", 1000, 3)
    tool(root / "spec" / "model" / "tt", "run", 1000, 500, "ngspice CPU s: sweep 540, column 30, dac 60\n")
    tool(root / "cells" / "dinqa_column", "extract", 1000, 12)
    tool(root / "cells" / "dinqa_column", "netgen", 1012, 8)
    return root


def test_runs_add_each_folders_tools(signoff_run):
    table = cputime.runs(signoff_run)
    assert sorted(table["sweep"]) == [606, 900]
    assert table["bitcell"] == [3]
    assert table["cells"] == [20]


def test_printed_cpu_replaces_the_folder_time(signoff_run):
    assert cputime.runs(signoff_run)["model"] == [630]


def test_table_totals_and_orders_by_core_time(signoff_run):
    lines = cputime.table([signoff_run])
    assert lines[2] == "| dinqa | sweep | 2 | 25.1 | 15.0 |"
    assert lines[3] == "| dinqa | model | 1 | 10.5 | 10.5 |"
    assert lines[-1] == f"| all | | 5 | {(1506 + 630 + 3 + 20) / 60:.1f} | |"


def test_longest_run_is_found_in_either_order(tmp_path):
    for order in ((100, 700), (700, 100)):
        root = tmp_path / f"run{order[0]}"
        root.mkdir()
        (root / "report.json").write_text("{}")
        for index, seconds in enumerate(order):
            tool(root / "spec" / "sweep" / f"corner{index}", "run", 0, seconds)
        assert cputime.table([root])[2] == f"| {root.name} | sweep | 2 | 13.3 | 11.7 |"


def test_unfinished_run_fails(signoff_run):
    (signoff_run / "report.json").unlink()
    with pytest.raises(TimingError, match="no finished"):
        cputime.runs(signoff_run)


def test_missing_log_fails(signoff_run):
    (signoff_run / "spec" / "sweep" / "tt" / "run.log").unlink()
    with pytest.raises(TimingError, match="no run.log"):
        cputime.runs(signoff_run)


def test_log_changed_before_its_creation_fails(signoff_run):
    log = signoff_run / "spec" / "bitcell" / "ss" / "run.log"
    os.utime(log, (10, 10))
    with pytest.raises(TimingError, match="before it was created"):
        cputime.runs(signoff_run)


def test_creation_time_of_a_real_file(tmp_path, monkeypatch):
    monkeypatch.undo()
    path = tmp_path / "run.log"
    path.write_text("x")
    assert abs(cputime.created(path) - path.stat().st_mtime) < 5
    with pytest.raises(TimingError):
        cputime.created(tmp_path / "none.log")


def test_garbled_printed_cpu_fails(signoff_run):
    (signoff_run / "spec" / "model" / "tt" / "run.log").write_text("ngspice CPU s: sweep many\n")
    with pytest.raises(TimingError, match="unreadable"):
        cputime.runs(signoff_run)


def test_empty_folder_fails(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(TimingError, match="no tool runs"):
        cputime.runs(tmp_path)


def test_main_reports_a_bad_folder(tmp_path, capsys):
    assert cputime.main([str(tmp_path / "none")]) == 1
    assert "dinqa.cputime" in capsys.readouterr().err
