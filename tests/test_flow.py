import shutil
from pathlib import Path

import pytest

from coda_ramp import flow

CASES = Path(__file__).resolve().parent / "cases"


def reports(work, checks=None, drc=None, violations=None):
    """A flow folder holding the three final reports, each the case file unless text is given."""
    folder = flow.reports_dir(work)
    folder.mkdir(parents=True)
    for name, text in (("6_final_checks.rpt", checks), ("6_final_drc.rpt", drc),
                       ("6_final_violations.rpt", violations)):
        if text is None:
            shutil.copy(CASES / name.replace("6_final", "flow"), folder / name)
        elif text is not False:
            (folder / name).write_text(text)
    return work


def test_slack_by_corner_known_answer():
    slack = flow.slack_by_corner((CASES / "flow_checks.rpt").read_text())
    assert slack == {"setup": {"slow": 0.25, "fast": 0.75}, "hold": {"slow": 0.3, "fast": 0.1}}


@pytest.mark.parametrize("slow, fast", [(0.2, 0.5), (0.5, 0.2)])
def test_worst_slack_in_either_order(slow, fast):
    text = (f"setup_slack_ns slow {slow}\nhold_slack_ns slow {fast}\n"
            f"setup_slack_ns fast {fast}\nhold_slack_ns fast {slow}\n")
    slack = flow.slack_by_corner(text)
    assert flow.worst(slack["setup"]) == 0.2
    assert flow.worst(slack["hold"]) == 0.2


def test_negative_slack_is_kept():
    text = "setup_slack_ns slow -0.12\nhold_slack_ns slow 0.1\nsetup_slack_ns fast 0.3\nhold_slack_ns fast -0.01\n"
    slack = flow.slack_by_corner(text)
    assert (flow.worst(slack["setup"]), flow.worst(slack["hold"])) == (-0.12, -0.01)


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns slow 0.2\nhold_slack_ns slow 0.1\nsetup_slack_ns fast 0.3\n", "no hold slack at fast"),
    ("setup_slack_ns slow 0.2\nhold_slack_ns slow 0.1\nsetup_slack_ns fast 0.3\nhold_slack_ns fast x\n",
     "not a number"),
    ("setup_slack_ns slow 0.2\nsetup_slack_ns slow 0.3\n", "second setup slack"),
    ("setup_slack_ns tt 0.2\n", "corner tt"),
    ("setup_slack_ns slow 0.2\nhold_slack_ns slow 1e30\nsetup_slack_ns fast 0.3\nhold_slack_ns fast 0.1\n",
     "no slack of a constrained path"),
    ("setup_slack_ns slow nan\nhold_slack_ns slow 0.1\nsetup_slack_ns fast 0.3\nhold_slack_ns fast 0.1\n",
     "no slack of a constrained path"),
    ("Error: the design has no clocks\n", "not a slack line"),
    ("", "no setup slack"),
])
def test_garbled_slack_report_fails(text, message):
    with pytest.raises(ValueError, match=message):
        flow.slack_by_corner(text)


def test_drc_count_known_answer():
    assert flow.drc_count((CASES / "flow_drc.rpt").read_text()) == 2
    assert flow.drc_count("") == 0


@pytest.mark.parametrize("text", [
    "  violation type: Short\n    srcs: net:a net:b\n",
    "  violation type: Short\n    bbox = ( 0, 0 ) - ( 1, 1 ) on Layer Metal2\n",
    "[ERROR DRT-0613] -output_file is required\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(ValueError):
        flow.drc_count(text)


def test_antenna_count():
    assert flow.antenna_count("antenna_violations 3\n") == 3
    for text in ("", "antenna_violations\n", "antenna_violations 1\nantenna_violations 1\n"):
        with pytest.raises(ValueError):
            flow.antenna_count(text)


def test_figures_add_routing_and_antenna_violations(tmp_path):
    work = reports(tmp_path, violations="antenna_violations 1\n")
    slack, values = flow.figures(work)
    assert values == {"setup_slack_ns": 0.25, "hold_slack_ns": 0.1, "violations": 3}


@pytest.mark.parametrize("missing", ["checks", "drc", "violations"])
def test_missing_report_fails(tmp_path, missing):
    work = reports(tmp_path, **{missing: False})
    with pytest.raises(ValueError, match="no such report"):
        flow.figures(work)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: reports(work))
    assert flow.main(["bench"]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 0.2500", "hold_slack_ns = 0.1000",
                                                    "violations = 2"]


def test_bench_prints_nothing_when_a_report_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: reports(work, drc=False))
    assert flow.main(["bench"]) != 0
    output = capsys.readouterr()
    assert output.out == "" and "no such report" in output.err


def test_bench_prints_nothing_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    def failing(work):
        raise ValueError("make stopped with status 2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", failing)
    assert flow.main(["bench"]) != 0
    assert capsys.readouterr().out == ""


def test_bench_needs_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["bench"]) != 0
    assert capsys.readouterr().out == ""


def test_run_flow_needs_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ValueError, match="FLOW_HOME"):
        flow.run_flow(tmp_path)
