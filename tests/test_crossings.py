import pytest

from coda_ramp import crossings

ROWS = [
    {"name": "delay_spread", "figure": "comparator.delay_spread_ns", "max": 1.0, "unit": "ns"},
    {"name": "full_scale", "figure": "conv.count_fs", "min": 190, "max": 250},
    {"name": "overshoot", "figure": "stability.ramp_overshoot_pct", "max": 8.8, "unit": "%"},
]


def values_file(folder, name, lines):
    path = folder / name
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_rows_of_run_benches_are_judged_at_every_crossing(tmp_path):
    comparator = crossings.read_values(values_file(tmp_path, "c.csv", [
        "delay_spread,hot,0.4,ns,schematic", "delay_spread,cold,1.2,ns,schematic"]))
    lines, misses = crossings.gather(["hot", "cold"], ROWS, {"comparator": comparator})
    assert lines == [["delay_spread", "at most 1 ns", "0.4", "1.2 (missed)"]]
    assert misses == ["delay_spread missed at cold: 1.2 against at most 1 ns"]


def test_a_lower_limit_and_a_missing_value_are_reported(tmp_path):
    conv = crossings.read_values(values_file(tmp_path, "v.csv", ["full_scale,hot,189.5,,schematic"]))
    lines, misses = crossings.gather(["hot", "cold"], ROWS, {"conv": conv})
    assert lines == [["full_scale", "at least 190 and at most 250", "189.5 (missed)", "no value"]]
    assert misses == ["full_scale missed at hot: 189.5 against at least 190 and at most 250",
                      "full_scale has no value at cold"]


def test_a_value_on_the_limit_is_met():
    assert crossings.verdict(8.8, ROWS[2]) == "met"
    assert crossings.verdict(8.81, ROWS[2]) == "missed"
    assert crossings.verdict(190, ROWS[1]) == "met"
    assert crossings.verdict(None, ROWS[1]) == "no value"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        crossings.read_values(values_file(tmp_path, "g.csv", ["delay_spread,hot,fast,ns,schematic"]))
    with pytest.raises(ValueError):
        crossings.read_values(values_file(tmp_path, "n.csv", ["delay_spread,hot,nan,ns,schematic"]))
    (tmp_path / "h.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "h.csv")
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "absent.csv")


def test_configuration_takes_included_rows_and_its_own_corners(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "a"\nfigure = "x.a"\nmax = 1\n')
    (tmp_path / "cross.toml").write_text(
        'include = "base.toml"\n\n[[corner]]\nname = "hot"\n\n[[spec]]\nname = "b"\nfigure = "y.b"\nmin = 0\n')
    corners, rows = crossings.configuration("cross.toml")
    assert corners == ["hot"]
    assert [row["name"] for row in rows] == ["a", "b"]


def test_the_table_goes_between_the_markers_only(tmp_path):
    document = tmp_path / "doc.rst"
    document.write_text(f"Title\n=====\n\n{crossings.START}\n\nold\n\n{crossings.STOP}\n\nAfter.\n")
    crossings.write_table(document, ["new table"])
    text = document.read_text()
    assert "old" not in text and "new table" in text
    assert text.startswith("Title") and text.endswith("After.\n")
    document.write_text("no markers\n")
    with pytest.raises(ValueError):
        crossings.write_table(document, ["new table"])


def test_main_fails_without_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cross.toml").write_text('[[corner]]\nname = "hot"\n\n[[spec]]\nname = "b"\nfigure = "y.b"\nmin = 0\n')
    (tmp_path / "doc.rst").write_text(f"{crossings.START}\n{crossings.STOP}\n")
    assert crossings.main(["cross.toml", "doc.rst", "y"]) != 0
    assert crossings.main(["cross.toml"]) != 0
    (tmp_path / "bad.toml").write_text("[[corner]\n")
    assert crossings.main(["bad.toml", "doc.rst", "y"]) != 0


def test_main_writes_the_table(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cross.toml").write_text('[[corner]]\nname = "hot"\n\n[[spec]]\nname = "b"\nfigure = "y.b"\nmin = 0\n')
    (tmp_path / "doc.rst").write_text(f"{crossings.START}\n{crossings.STOP}\n")
    runs = tmp_path / "build/signoff/cross.sim.y/spec"
    runs.mkdir(parents=True)
    values_file(runs, "values.csv", ["b,hot,-1,,schematic"])
    assert crossings.main(["cross.toml", "doc.rst", "y"]) == 0
    assert "-1 (missed)" in (tmp_path / "doc.rst").read_text()
    assert "b missed at hot" in capsys.readouterr().out
