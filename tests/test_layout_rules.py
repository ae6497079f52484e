import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
FIGURE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$")
NAMES = {"lu_b_violations", "wide_spacing_violations"}

# cell, LU.b violations, wide-spacing violations, rule of each line
CASES = [
    ("lu_near", 0, 0, []),
    ("lu_far", 1, 0, ["LU.b"]),
    ("lu_diagonal", 1, 0, ["LU.b"]),
    ("lu_long", 1, 0, ["LU.b"]),
    ("lu_ntap", 0, 0, []),
    ("lu_tie_in_nwell", 1, 0, ["LU.b"]),
    ("m1_apart", 0, 0, []),
    ("m1_close", 0, 1, ["M1.e"]),
    ("m1_short_run", 0, 0, []),
    ("m1_narrow", 0, 0, []),
    ("m1_both_wide", 0, 1, ["M1.e"]),
    ("m3_apart", 0, 0, []),
    ("m3_close", 0, 1, ["M3.e"]),
    ("m2_at_m1_spacing", 0, 1, ["M2.e"]),
    ("m1_wide_apart", 0, 0, []),
    ("m1_wide_close", 0, 1, ["M1.f"]),
    ("m1_wide_beside_narrow", 0, 1, ["M1.f"]),
    ("m5_wide_close", 0, 1, ["M5.f"]),
    ("tm2_apart", 0, 0, []),
    ("tm2_close", 0, 1, ["TM2.bR"]),
    ("tm2_beside_narrow", 0, 1, ["TM2.bR"]),
]


def run_rules(*arguments):
    return subprocess.run([PYTHON_EXE, "-m", "coda_ramp.layout_rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figure_lines(stdout):
    return [match for match in map(FIGURE.match, stdout.splitlines()) if match]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    path = tmp_path_factory.mktemp("rule_layouts") / "rule_layouts.gds"
    subprocess.run([PYTHON_EXE, str(ROOT / "tests" / "cases" / "rule_layouts.py"), str(path)], check=True,
                   timeout=60)
    return path


@pytest.mark.parametrize("cell, lu_b, wide, rules", CASES, ids=[case[0] for case in CASES])
def test_case_gives_its_violations(cases, cell, lu_b, wide, rules):
    result = run_rules(cases, cell)
    assert result.returncode == 0, result.stderr
    figures = {match.group(1): int(match.group(2)) for match in figure_lines(result.stdout)}
    assert set(figures) == NAMES
    assert figures["lu_b_violations"] == lu_b
    assert figures["wide_spacing_violations"] == wide

    # one readable line a violation, naming its rule
    lines = [line for line in result.stdout.splitlines() if not FIGURE.match(line)]
    assert [line.split(":")[0] for line in lines] == rules
    assert all(" um" in line for line in lines)


def test_missing_file_fails_without_figures(tmp_path):
    result = run_rules(tmp_path / "missing.gds", "ramp_core")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


def test_missing_cell_fails_without_figures(cases):
    result = run_rules(cases, "ramp_core")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


def test_unreadable_file_fails_without_figures(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout\n" * 8)
    result = run_rules(path, "ramp_core")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


def test_cell_without_checked_layers_fails_without_figures(cases):
    result = run_rules(cases, "poly_only")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []


def test_layout_unlike_its_extraction_fails_without_figures(cases, tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(".subckt lu_near a b\nX0 a b b b sg13_lv_nmos w=1u l=0.13u\n"
                       "X1 a b b b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    result = run_rules(cases, "lu_near", "--netlist", netlist)
    assert result.returncode != 0
    assert not figure_lines(result.stdout)
    assert "not the one extracted" in result.stderr


def test_layout_like_its_extraction_gives_figures(cases, tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(".subckt lu_near a b\nX0 a b b b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    result = run_rules(cases, "lu_near", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert {match.group(1) for match in figure_lines(result.stdout)} == NAMES
