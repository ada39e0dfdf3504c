import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402


def read_case(name):
    return (CASES / name).read_text()


def figures(stdout):
    lines = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: int(value) for name, value in lines}


def run_script(folder, path=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known counts

def test_testbench_count():
    assert logic_bench.parse_testbench(read_case("logic_testbench_counts.log")) == 3


def test_reset_count_adds_unknown_and_uncleared():
    assert logic_bench.parse_reset(read_case("logic_reset_counts.log")) == 7


def test_figures_keep_their_names(tmp_path, monkeypatch, capsys):
    logs = {"sequencer_tb": "logic_testbench_counts.log", "sequencer_reset_tb": "logic_reset_counts.log"}
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic_bench, "simulate", lambda name, sources, folder: read_case(logs[name]))
    logic_bench.main([str(tmp_path)])
    assert figures(capsys.readouterr().out) == {"failures": 3, "unknown_outputs": 7}


# missing, garbled and short logs

@pytest.mark.parametrize("case", [
    "logic_testbench_no_summary.log",
    "logic_testbench_garbled.log",
    "logic_testbench_ended_early.log",
    "logic_testbench_unlisted.log",
    "logic_testbench_two_summaries.log",
    "logic_reset_counts.log",
])
def test_bad_testbench_log_fails(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_testbench(read_case(case))


@pytest.mark.parametrize("case", [
    "logic_reset_no_summary.log",
    "logic_reset_garbled.log",
    "logic_reset_ended_early.log",
    "logic_testbench_counts.log",
])
def test_bad_reset_log_fails(case):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(read_case(case))


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_testbench("")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset("")


# tools

def test_failing_command_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path)


def test_missing_icarus_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(tmp_path / "run", path=empty)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert " = " not in result.stdout


def test_missing_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


# the sequencer as it stands

def test_current_sequencer_passes(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "sequencer_tb.log").is_file()
    assert (tmp_path / "sequencer_reset_tb.log").is_file()
