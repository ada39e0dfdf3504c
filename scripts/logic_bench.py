#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sequencer.sv"
TESTBENCH = (ROOT / "rtl" / "tb" / "core_model.sv", ROOT / "rtl" / "tb" / "sequencer_tb.sv")
RESET_TEST = (ROOT / "rtl" / "tb" / "sequencer_reset_tb.sv",)

TESTBENCH_SUMMARY = re.compile(r"testbench summary: (\d+) mismatches in (\d+) of (\d+) scenarios")
RESET_SUMMARY = re.compile(
    r"reset test summary: (\d+) unknown and (\d+) uncleared outputs in (\d+) of (\d+) trials")
TESTBENCH_DETAIL = "mismatch at "
RESET_DETAIL = "reset failure at "
SHOWN_DETAILS = 20


class BenchError(RuntimeError):
    pass


def summary_line(text, prefix):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{prefix}' line, found {len(lines)}")
    return lines[0]


def count_details(text, prefix):
    return sum(1 for line in text.splitlines() if line.startswith(prefix))


def check_complete(name, completed, planned):
    if planned == 0 or completed != planned:
        raise BenchError(f"{name} ended after {completed} of {planned}")


def parse_testbench(text):
    line = summary_line(text, "testbench summary:")
    match = TESTBENCH_SUMMARY.fullmatch(line)
    if match is None:
        raise BenchError(f"garbled testbench summary: {line!r}")
    mismatches, completed, planned = (int(group) for group in match.groups())
    check_complete("testbench", completed, planned)

    # the listed mismatches must agree with the count, so a truncated log cannot pass
    listed = count_details(text, TESTBENCH_DETAIL)
    if listed != mismatches:
        raise BenchError(f"testbench counts {mismatches} mismatches but lists {listed}")
    return mismatches


def parse_reset(text):
    line = summary_line(text, "reset test summary:")
    match = RESET_SUMMARY.fullmatch(line)
    if match is None:
        raise BenchError(f"garbled reset test summary: {line!r}")
    unknown, uncleared, completed, planned = (int(group) for group in match.groups())
    check_complete("reset test", completed, planned)

    listed = count_details(text, RESET_DETAIL)
    if listed != unknown + uncleared:
        raise BenchError(f"reset test counts {unknown + uncleared} failures but lists {listed}")
    return unknown + uncleared


def run(command, folder):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def simulate(name, sources, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-I", str(ROOT / "rtl" / "tb"), "-o", str(image), str(DESIGN),
         *(str(source) for source in sources)], folder)
    text = run(["vvp", "-n", str(image)], folder)
    (folder / f"{name}.log").write_text(text)
    return text


def show(name, text, detail, folder):
    details = [line for line in text.splitlines() if line.startswith(detail)]
    for line in details[:SHOWN_DETAILS]:
        print(line)
    if len(details) > SHOWN_DETAILS:
        print(f"{len(details) - SHOWN_DETAILS} more in {folder / (name + '.log')}")
    for line in text.splitlines():
        if line.startswith("coverage:") or " summary:" in line:
            print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer testbench and reset test under Icarus")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else args.folder
    if folder is None:
        raise BenchError("no run folder: set SIGNOFF_DIR or name one")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    testbench = simulate("sequencer_tb", TESTBENCH, folder)
    reset = simulate("sequencer_reset_tb", RESET_TEST, folder)
    show("sequencer_tb", testbench, TESTBENCH_DETAIL, folder)
    show("sequencer_reset_tb", reset, RESET_DETAIL, folder)
    failures = parse_testbench(testbench)
    unknown_outputs = parse_reset(reset)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
