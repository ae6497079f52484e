import numpy as np
import pytest

from coda_ramp import sample_hold as sh

STEP = 0.1e-9
TIME = np.arange(0, 660e-9 + STEP / 2, STEP)
CLOSE, OPEN = 20e-9, 104e-9
VDD = 1.08


def pulse(t=TIME, rise=CLOSE, fall=OPEN, edge=0.1e-9):
    up = np.clip((t - rise) / edge, 0, 1)
    down = np.clip((t - fall) / edge, 0, 1)
    return VDD * (up - down)


def ramp_wave(t=TIME, start=128e-9, slope=0.74e6):
    return 0.08 + slope * np.clip(t - start, 0, None)


def base_table():
    return {"time": TIME.copy(), "v(samp_in)": pulse(), "v(ramp)": ramp_wave()}


OPENED = OPEN + 0.05e-9


def test_sample_window_finds_both_edges_in_order():
    closed, opened = sh.sample_window(base_table())
    assert closed == pytest.approx(CLOSE + 0.05e-9, abs=1e-12)
    assert opened == pytest.approx(OPENED, abs=1e-12)


def test_sample_window_without_a_falling_edge_raises():
    table = base_table()
    table["v(samp_in)"] = pulse(fall=1.0)
    with pytest.raises(ValueError):
        sh.sample_window(table)


def test_settle_error_is_the_distance_in_lsb_either_side():
    for sign in (1, -1):
        table = base_table()
        table["v(src_p40)"] = np.full(TIME.size, 0.4)
        table["v(hold_p40)"] = 0.4 - sign * 0.3 * sh.LSB * np.exp(-(TIME - CLOSE).clip(0) / 10e-9)
        expected = 0.3 * np.exp(-(OPENED - CLOSE) / 10e-9)
        assert sh.settle_error_lsb(table, "p40", OPENED) == pytest.approx(expected, rel=1e-3)


def held(level, step, t=TIME, opened=OPENED, delay=0.5e-9, settle=1e-9):
    """A hold node at level that steps by step once the gate has fallen, delay after opened."""
    return level + step * np.clip((t - opened - delay) / settle, 0, 1)


LEVELS = np.array([0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40])
BOW = np.array([5, 0, -3, -4, -3, 0, 5]) * 1e-5


def pedestal_table(steps):
    table = base_table()
    for copy, level, step in zip(sh.PEDESTAL_COPIES, LEVELS, steps):
        table[f"v(src_{copy})"] = np.full(TIME.size, level)
        table[f"v(hold_{copy})"] = held(level, step)
    return table


def test_pedestals_keep_level_and_sign():
    steps = -1e-3 + 2e-3 * LEVELS
    levels, measured = sh.pedestals(pedestal_table(steps), sh.PEDESTAL_COPIES, OPENED)
    assert levels == pytest.approx(LEVELS)
    assert measured == pytest.approx(steps, abs=1e-9)


def test_nonlinear_part_is_the_bow_off_the_line():
    # the bow is orthogonal to a straight line over evenly spaced levels, so the fit leaves it whole
    steps = -0.8e-3 + 1.5e-3 * LEVELS + BOW
    assert sh.nonlinear_part(LEVELS, steps) == pytest.approx(5e-5, rel=1e-6)
    assert sh.nonlinear_part(LEVELS, -0.8e-3 + 1.5e-3 * LEVELS) == pytest.approx(0, abs=1e-12)


def test_nonlinear_part_needs_three_points():
    with pytest.raises(ValueError):
        sh.nonlinear_part(LEVELS[:2], LEVELS[:2])


def droop_table(first, second):
    table = base_table()
    start = OPENED + sh.DROOP_START
    for copy, rate in zip(sh.DROOP_COPIES, (first, second)):
        table[f"v(hold_{copy})"] = 0.25 + rate * np.clip(TIME - start, 0, None)
    return table


@pytest.mark.parametrize("first, second", [(0.1e-3, -0.2e-3), (-0.2e-3, 0.1e-3)])
def test_droop_takes_the_worst_copy_in_either_order(first, second):
    span = sh.DROOP_SPAN
    table = droop_table(first / span, second / span)
    assert sh.droop(table, sh.DROOP_COPIES, OPENED) == pytest.approx(0.2e-3, rel=1e-3)


def test_droop_ignores_the_pedestal_and_the_time_after_the_span():
    table = droop_table(0.0, 0.0)
    start, stop = OPENED + sh.DROOP_START, OPENED + sh.DROOP_START + sh.DROOP_SPAN
    table["v(hold_dh)"] = table["v(hold_dh)"] - 1e-3 * (TIME < start - 1e-9) + 1e-3 * (TIME > stop + 1e-9)
    assert sh.droop(table, sh.DROOP_COPIES, OPENED) == pytest.approx(0, abs=1e-12)


def test_droop_past_the_record_raises():
    table = droop_table(0.0, 0.0)
    with pytest.raises(ValueError):
        sh.droop(table, sh.DROOP_COPIES, OPENED, span=1e-6)


DRIFT_LEVELS = (0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40)


def drift_table(couplings, levels=DRIFT_LEVELS):
    """Hold nodes pulled along by a share of the ramp's rise until it reaches them."""
    table = base_table()
    ramp = table["v(ramp)"]
    for copy, coupling, level in zip(sh.DRIFT_COPIES, couplings, levels):
        table[f"v(hold_{copy})"] = level + coupling * (np.minimum(ramp, level) - 0.08)
    return table


def spread(first, last, count=len(DRIFT_LEVELS)):
    """A coupling for each copy, with the two given at the ends and none between."""
    return (first,) + (0.0,) * (count - 2) + (last,)


@pytest.mark.parametrize("couplings", [spread(2e-3, -1e-3), spread(-1e-3, 2e-3)])
def test_hold_drift_takes_the_worst_copy_in_either_order(couplings):
    table = drift_table(couplings)
    worst = max(abs(couplings[0]) * (0.1 - 0.08), abs(couplings[-1]) * (0.4 - 0.08))
    expected = worst / sh.RAMP_SWING
    assert sh.hold_drift(table, sh.DRIFT_COPIES, OPENED) == pytest.approx(expected, rel=2e-3)


def test_hold_drift_without_a_crossing_raises():
    table = drift_table((1e-3,) * 7, levels=(0.6, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4))
    with pytest.raises(ValueError):
        sh.hold_drift(table, sh.DRIFT_COPIES, OPENED)


def test_drift_shifts_keep_level_and_sign():
    table = drift_table((1e-3,) * 7)
    levels, shifts = sh.drift_shifts(table, sh.DRIFT_COPIES, OPENED)
    assert levels == pytest.approx(DRIFT_LEVELS, abs=1e-9)
    assert shifts == pytest.approx([1e-3 * (level - 0.08) for level in DRIFT_LEVELS], rel=2e-3)
    table = drift_table((-1e-3,) * 7)
    _, shifts = sh.drift_shifts(table, sh.DRIFT_COPIES, OPENED)
    assert np.all(shifts < 0)


def test_drift_of_constant_coupling_is_straight():
    # a coupling shared by every level shifts each by a straight line in the level
    levels, shifts = sh.drift_shifts(drift_table((2e-3,) * 7), sh.DRIFT_COPIES, OPENED)
    assert sh.nonlinear_part(levels, shifts) == pytest.approx(0, abs=1e-8)


def test_drift_bow_is_found_in_lsb():
    # couplings chosen so that the shifts carry the pedestal test's bow on top of a line
    couplings = [(2e-4 * (level - 0.08) + bow) / (level - 0.08) for level, bow in zip(DRIFT_LEVELS, BOW)]
    levels, shifts = sh.drift_shifts(drift_table(couplings), sh.DRIFT_COPIES, OPENED)
    assert sh.nonlinear_part(levels, shifts) == pytest.approx(5e-5, rel=5e-3)


def full_table():
    table = pedestal_table(-1e-3 + 2e-3 * LEVELS)
    table.update({key: value for key, value in droop_table(0.05e-3 / sh.DROOP_SPAN, 0).items()
                  if key.startswith("v(hold_d")})
    for copy in sh.DROOP_COPIES:
        table[f"v(src_{copy})"] = np.full(TIME.size, 0.25)
    table.update({key: value for key, value in drift_table(spread(0, 1e-3)).items() if key.startswith("v(hold_r")})
    return table


def write_table(path, table, drop=None, garble=False):
    names = [name for name in table if name != drop]
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if garble:
        lines[10] = lines[10].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "sample_hold.txt", full_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sh.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_ns"]) == pytest.approx(84, abs=0.01)
    assert float(printed["pedestal_mv"]) == pytest.approx(0.8, rel=1e-3)
    assert float(printed["pedestal_nonlinear_lsb"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["droop_lsb"]) == pytest.approx(0.05e-3 / sh.LSB, rel=1e-3)
    assert float(printed["hold_drift_pct"]) == pytest.approx(100 * 1e-3 * 0.32 / sh.RAMP_SWING, rel=2e-3)
    assert float(printed["hold_drift_400mv_mv"]) == pytest.approx(0.32, rel=2e-3)
    assert float(printed["hold_drift_100mv_mv"]) == pytest.approx(0, abs=1e-6)
    # one copy of seven drifts, so the line through them leaves a clear residue
    assert float(printed["hold_drift_nonlinear_lsb"]) > 0.05


@pytest.mark.parametrize("case", ["missing", "garbled", "no column", "truncated"])
def test_main_fails_in_one_line_on_bad_input(tmp_path, monkeypatch, capsys, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if case == "garbled":
        write_table(tmp_path / "sample_hold.txt", full_table(), garble=True)
    elif case == "no column":
        write_table(tmp_path / "sample_hold.txt", full_table(), drop="v(hold_r25)")
    elif case == "truncated":
        table = {name: values[:900] for name, values in full_table().items()}
        write_table(tmp_path / "sample_hold.txt", table)
    assert sh.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
