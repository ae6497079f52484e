"""The controller through the stock OpenROAD flow, and the slack and violations of its final reports."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
VIOLATIONS_TCL = ROOT / "flow" / "violations.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "coda_ramp_ctrl"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_FOLDERS = ("objects", "logs", "reports", "results")

SLACK_LINE = re.compile(r"^(setup|hold)_slack_ns\s+(\w+)\s+(\S+)$")
ANTENNA_LINE = re.compile(r"^antenna_violations\s+(\d+)$")


def results_dir(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def reports_dir(work):
    return Path(work) / "reports" / PLATFORM / DESIGN / "base"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    # OpenSTA gives a huge slack to a corner without a constrained path
    if not math.isfinite(value) or abs(value) > 100:
        raise ValueError(f"{where}: {text} ns is no slack of a constrained path")
    return value


def slack_by_corner(text, corners=CORNERS):
    """Setup and hold slack (ns) at each corner from 6_final_checks.rpt, as {"setup": {corner: ns}, "hold": ...}."""
    slack = {"setup": {}, "hold": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ValueError(f"line {number}: not a slack line: {line.strip()[:80]}")
        check, corner, value = match.groups()
        if corner not in corners:
            raise ValueError(f"line {number}: corner {corner} is not one of {', '.join(corners)}")
        if corner in slack[check]:
            raise ValueError(f"line {number}: a second {check} slack at {corner}")
        slack[check][corner] = _number(value, f"line {number}")
    for check, values in slack.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise ValueError(f"no {check} slack at {', '.join(missing)}")
    return slack


def worst(values):
    """The least slack over the corners."""
    return min(values.values())


def drc_count(text):
    """Violations in a DRC report of the detailed router: three lines each, and an empty report for none."""
    count = 0
    expect = "violation"
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.strip()
        if not words:
            continue
        if expect == "violation" and words.startswith("violation type:"):
            count += 1
            expect = "srcs"
        elif expect == "srcs" and words.startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and words.startswith("bbox = "):
            expect = "violation"
        else:
            raise ValueError(f"line {number}: expected the {expect} line of a violation: {words[:80]}")
    if expect != "violation":
        raise ValueError("the report ends inside a violation")
    return count


def antenna_count(text):
    counts = [ANTENNA_LINE.match(line.strip()) for line in text.splitlines() if line.strip()]
    if len(counts) != 1 or not counts[0]:
        raise ValueError("expected the one line 'antenna_violations N'")
    return int(counts[0].group(1))


def _read(path):
    if not path.is_file():
        raise ValueError(f"{path}: no such report")
    return path.read_text(errors="replace")


def figures(work):
    """Worst setup and hold slack over the corners, and routing DRC plus antenna violations."""
    reports = reports_dir(work)
    slack = slack_by_corner(_read(reports / "6_final_checks.rpt"))
    violations = drc_count(_read(reports / "6_final_drc.rpt")) + antenna_count(
        _read(reports / "6_final_violations.rpt"))
    return slack, {"setup_slack_ns": worst(slack["setup"]), "hold_slack_ns": worst(slack["hold"]),
                   "violations": violations}


def _run(command, log, environment=None):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise ValueError(f"{command[0]} stopped with status {status}; the end of {log}:\n" + "\n".join(tail))


def run_flow(work):
    """The flow from the RTL to the final database in work, then the checks of that database."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ValueError("FLOW_HOME is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    _run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
          f"NUM_CORES={CORES}", "finish"], work / "flow.log")
    environment = dict(os.environ, RESULTS_DIR=str(results_dir(work)), REPORTS_DIR=str(reports_dir(work)))
    _run(["openroad", "-no_init", "-exit", str(VIOLATIONS_TCL)], work / "violations.log", environment)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["bench"] and len(argv) == 1:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ValueError("SIGNOFF_DIR is not set, so the bench has no run folder")
            work = Path(folder) / "flow"
        elif argv[:1] == ["build"] and len(argv) == 2:
            work = Path(argv[1])
        else:
            raise ValueError("usage: python3 -m coda_ramp.flow bench | build FOLDER")
        run_flow(work)
        slack, values = figures(work)
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner}: setup {slack['setup'][corner]:.4f} ns, hold {slack['hold'][corner]:.4f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
