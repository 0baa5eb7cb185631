from pathlib import Path

import pytest

from dinqa import logic
from dinqa.logic import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# final counts

def test_failure_count_of_a_failing_run():
    assert logic.bench_counts(case("logic_icarus_failures.log")) == (1234, 3)


def test_verilator_report_after_the_count():
    assert logic.bench_counts(case("logic_verilator_clean.log")) == (35080, 0)


@pytest.mark.parametrize("name", ["logic_truncated.log", "logic_garbled.log"])
def test_output_without_a_final_count_fails(name):
    with pytest.raises(BenchError, match="no final count"):
        logic.bench_counts(case(name))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic.bench_counts("")


def test_two_final_counts_fail():
    with pytest.raises(BenchError, match="2 final counts"):
        logic.bench_counts("10 passed, 0 failed\n10 passed, 0 failed\n")


def test_more_failures_listed_than_counted_fails():
    text = "   1.0 ns  FAIL  one\n   2.0 ns  FAIL  two\n100 passed, 1 failed\n"
    with pytest.raises(BenchError, match="2 failures listed"):
        logic.bench_counts(text)


def test_a_bench_that_checked_nothing_fails():
    with pytest.raises(BenchError, match="no check passed"):
        logic.bench_counts("0 passed, 0 failed\n")


def test_reset_unknowns_counted():
    assert logic.reset_unknowns(case("logic_reset_unknowns.log")) == 2


def test_reset_output_without_a_final_count_fails():
    with pytest.raises(BenchError, match="no final count"):
        logic.reset_unknowns(case("logic_reset_truncated.log"))


def test_reset_unknowns_listed_and_counted_must_agree():
    with pytest.raises(BenchError, match="1 unknown outputs listed"):
        logic.reset_unknowns("   5.0 ns  UNKNOWN  PRE, CLK low at RST_N, RST_N asserted\n6 samples, 0 unknown outputs\n")


# the command, with stand-in simulators

def stand_in(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\nexport PATH=/usr/bin:/bin\n" + body + "\n")
    path.chmod(0o755)


ICARUS = 'case "$2" in *reset*) echo "6 samples, 1 unknown outputs"; echo "  5.0 ns  UNKNOWN  PRE" ;;' \
         ' *) echo "  9.0 ns  FAIL  one"; echo "  9.5 ns  FAIL  two"; echo "100 passed, 2 failed" ;; esac'
VERILATOR = 'case "$1" in --version) echo "Verilator stand-in" ;; *) mkdir -p obj' \
            ' && printf \'#!/bin/sh\\necho "90 passed, 3 failed"\\n\' > obj/dinqa_ctrl_tb' \
            ' && chmod +x obj/dinqa_ctrl_tb ;; esac'


@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in(folder, "iverilog", "exit 0")
    stand_in(folder, "vvp", ICARUS)
    stand_in(folder, "verilator", VERILATOR)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return folder


def figures(text):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_failures_add_over_both_simulators(tools, tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path / "run")]) == 0
    assert figures(capsys.readouterr().out) == {"failures": 5, "reset_unknowns": 1}
    assert (tmp_path / "run" / "verilator" / "run.log").read_text().strip() == "90 passed, 3 failed"


def test_signoff_dir_is_the_run_folder(tools, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert logic.main([]) == 0
    assert (tmp_path / "signoff" / "icarus" / "run.log").exists()


def test_verilator_build_failure_prints_no_failures(tools, tmp_path, capsys):
    stand_in(tools, "verilator", "echo '%Error: no coroutines'; exit 1")
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert "failures" not in figures(output.out)
    assert figures(output.out)["reset_unknowns"] == 1
    assert "verilator exited with status 1" in output.err


def test_icarus_run_without_a_final_count_prints_no_failures(tools, tmp_path, capsys):
    stand_in(tools, "vvp", 'case "$2" in *reset*) echo "6 samples, 0 unknown outputs" ;; *) echo "  9.0 ns  FAIL  one" ;; esac')
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert figures(output.out) == {"reset_unknowns": 0}
    assert "icarus: the output has no final count" in output.err


def test_crashed_simulation_prints_no_failures(tools, tmp_path, capsys):
    stand_in(tools, "vvp", 'echo "100 passed, 0 failed"; exit 134')
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_missing_simulators_fail(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert figures(output.out) == {}
    assert "iverilog did not start" in output.err


@pytest.mark.parametrize("arguments", [["--bogus"], []])
def test_bad_arguments_exit_with_status_2(arguments, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic.main(arguments)
    assert stop.value.code == 2
