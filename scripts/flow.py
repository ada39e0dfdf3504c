#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SOURCES = (ROOT / "rtl" / "sequencer.sv", CONFIG, SDC)
OUTPUTS = ("logs", "objects", "reports", "results")
DESIGN = Path("sky130hd") / "sequencer" / "base"
CORNERS = ("slow", "fast")

STA = """\
foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -format full_clock_expanded -digits 3
"""

WORST = re.compile(r"worst slack (max|min) (-?\d+\.\d+)")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(ValueError):
    pass


def parse_violations(drc, log):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    count = 0
    for number, line in enumerate(drc.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReportError(f"route report line {number} is not understood: {line!r}")
    logged = VIOLATIONS.findall(log)
    if not logged:
        raise ReportError("the route log holds no count of violations")
    if int(logged[-1]) != count:
        raise ReportError(f"the route report lists {count} violations and the route log {logged[-1]}")
    return count


def parse_slack(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "unconstrained endpoint" in line or "unclocked" in line:
            raise ReportError(f"timing report line {number}: {line.strip()}")
        if line.startswith("Error") or "[ERROR" in line:
            raise ReportError(f"timing report line {number}: {line.strip()}")
        if line.startswith("worst slack"):
            match = WORST.fullmatch(line.strip())
            if not match:
                raise ReportError(f"timing report line {number} is not understood: {line!r}")
            kind = "setup" if match[1] == "max" else "hold"
            if kind in slack:
                raise ReportError(f"timing report line {number} repeats the worst {kind} slack")
            slack[kind] = float(match[2])
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise ReportError(f"the timing report holds no worst {kind} slack")
    return slack


def worst(slacks):
    """Least setup and hold slack over the corners, with the corner that sets each."""
    if not slacks:
        raise ReportError("no corner was timed")
    return {kind: min((values[kind], corner) for corner, values in slacks.items()) for kind in ("setup", "hold")}


def stamp():
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def make(*targets, capture=False):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", *targets]
    env = dict(os.environ, TMPDIR="/tmp")
    if capture:
        return subprocess.run(command, cwd=WORK, env=env, capture_output=True, text=True)
    with open(WORK / "flow.log", "a") as log:
        return subprocess.run(command, cwd=WORK, env=env, stdout=log, stderr=subprocess.STDOUT)


def run_flow(*targets):
    """Run the stock flow, first clearing its outputs if they came from other sources."""
    WORK.mkdir(parents=True, exist_ok=True)
    record = WORK / "sources.sha256"
    current = stamp()
    if not record.exists() or record.read_text().strip() != current:
        for name in OUTPUTS:
            shutil.rmtree(WORK / name, ignore_errors=True)
        record.unlink(missing_ok=True)
    (WORK / "flow.log").write_text("")
    if make(*targets).returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-30:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))
    record.write_text(current + "\n")


def corner_libraries():
    done = make(*(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS), capture=True)
    libraries = {name.lower(): files.split() for name, files in re.findall(r"^([A-Z]+)_LIB_FILES:(.*)$", done.stdout, re.M)}
    missing = [corner for corner in CORNERS if not libraries.get(corner)]
    if done.returncode != 0 or missing:
        raise ReportError(f"the flow's configuration gives no Liberty for {', '.join(missing) or 'its corners'}")
    return {corner: libraries[corner] for corner in CORNERS}


def time_corner(corner, liberty, results):
    folder = WORK / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / "sta.tcl"
    script.write_text(STA)
    report = folder / f"{corner}.rpt"
    env = dict(os.environ, STA_LIBERTY=" ".join(liberty), STA_ODB=str(results / "6_final.odb"), STA_SDC=str(SDC),
               STA_SPEF=str(results / "6_final.spef"))
    with open(report, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=folder,
                              env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ReportError(f"OpenSTA failed at the {corner} corner, see {report}")
    return report


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def main(argv=None):
    argparse.ArgumentParser(description="Take the sequencer through the kit's stock OpenROAD flow.").parse_args(argv)
    try:
        if not os.environ.get("FLOW_HOME"):
            raise ReportError("FLOW_HOME is not set")
        run_flow()
        results = WORK / "results" / DESIGN
        reports = WORK / "reports" / DESIGN
        violations = parse_violations(read(reports / "5_route_drc.rpt"), read(WORK / "logs" / DESIGN / "5_2_route.log"))
        slacks = {}
        for corner, liberty in corner_libraries().items():
            slacks[corner] = parse_slack(read(time_corner(corner, liberty, results)))
            print(f"{corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns",
                  file=sys.stderr)
        least = worst(slacks)
    except (ReportError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {least['setup'][0]:.3f}")
    print(f"hold_slack_ns = {least['hold'][0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
