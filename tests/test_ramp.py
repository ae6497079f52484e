import numpy as np
import pytest

from coda_ramp import ramp


def sweep(resistance=1e9, current=2.5e-6, start=0.08, stop=0.42, points=69):
    voltage = np.linspace(start, stop, points)
    return voltage, current - (voltage - start) / resistance


def test_linear_source_gives_its_resistance_and_change():
    voltage, current = sweep(resistance=0.5e9)
    change, resistance, mean = ramp.current_figures(voltage, current)
    drop = 0.34 / 0.5e9
    assert resistance == pytest.approx(0.5, rel=1e-9)
    assert change == pytest.approx(100 * drop / mean, rel=1e-9)
    assert mean == pytest.approx(2.5e-6 - drop / 2, rel=1e-9)


def test_falling_sweep_order_reads_the_same():
    voltage, current = sweep(resistance=2e9)
    forward = ramp.current_figures(voltage, current)
    backward = ramp.current_figures(voltage[::-1], current[::-1])
    assert backward == pytest.approx(forward)
    assert forward[1] == pytest.approx(2.0, rel=1e-9)


def test_current_rising_with_voltage_is_not_a_resistance_but_still_a_change():
    voltage, current = sweep(resistance=-1e9)
    change, resistance, _ = ramp.current_figures(voltage, current)
    assert resistance == float("inf")
    assert change == pytest.approx(100 * 0.34e-9 / np.mean(current), rel=1e-9)


def test_points_outside_the_window_are_ignored():
    voltage, current = sweep(resistance=1e9, start=0.0, stop=0.6, points=121)
    inside = (voltage >= 0.08 - 1e-3) & (voltage <= 0.42 + 1e-3)
    change, resistance, _ = ramp.current_figures(voltage, current)
    span = voltage[inside][-1] - voltage[inside][0]
    assert resistance == pytest.approx(1.0, rel=1e-9)
    assert change == pytest.approx(100 * span / 1e9 / np.mean(current[inside]), rel=1e-9)


def test_a_short_sweep_raises():
    voltage, current = sweep(stop=0.3)
    with pytest.raises(ValueError):
        ramp.current_figures(voltage, current)


def test_a_sinking_source_raises():
    voltage, current = sweep()
    with pytest.raises(ValueError):
        ramp.current_figures(voltage, -current)


def test_unequal_vectors_raise():
    voltage, current = sweep()
    with pytest.raises(ValueError):
        ramp.current_figures(voltage, current[:-1])


def write_run(folder, text, monkeypatch):
    (folder / "ramp.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_main_fails_on_missing_garbled_or_columnless_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() != 0

    voltage, current = sweep()
    rows = "\n".join(f"{v:.6e} {v:.6e} {i:.9e}" for v, i in zip(voltage, current))
    write_run(tmp_path, "v-sweep v(ramp) iramp\n" + rows.replace("e-06", "x-06", 1) + "\n", monkeypatch)
    assert ramp.main() != 0

    write_run(tmp_path, "v-sweep v(ramp) i(other)\n" + rows + "\n", monkeypatch)
    assert ramp.main() != 0

    monkeypatch.delenv("SIGNOFF_DIR")
    assert ramp.main() != 0


# frames after a long reset

CLOCK = 2e-9
TLONG = 1.5e-6
STEP = 1.48e-3


def frames(first_gain=1.0, bump=(None, None), settle_tau=5e-9, kick=4e-3, kick_tau=20e-9, charge=-140e-15):
    """Three frames as in the bench: releases at TLONG + 0, 312 and 624 cycles, resets 260 cycles after each."""
    t = np.arange(0, 3.3e-6, 0.2e-9)
    releases = TLONG + np.array([0, 312, 624]) * CLOCK
    closes = releases + 260 * CLOCK
    reset = np.full(t.size, 1.2)
    ramp = np.full(t.size, 0.08)
    vbc = np.full(t.size, 0.54)
    stored = np.zeros(t.size)
    for k, (release, close) in enumerate(zip(releases, closes)):
        running = (t >= release) & (t < close)
        reset[running] = 0.0
        cycles = (t[running] - release) / CLOCK
        gain = np.full(cycles.size, first_gain if k == 0 else 1.0)
        if bump[0] == k:
            gain[(cycles >= 100) & (cycles < 130)] *= 1 + bump[1]
        ramp[running] = 0.08 + STEP * np.concatenate(([0.0], np.cumsum(gain[:-1] * np.diff(cycles))))
        top = ramp[running][-1]
        after = t >= close
        ramp[after] = 0.08 + (top - 0.08) * np.exp(-(t[after] - close) / settle_tau)
        vbc[after] = 0.54 - kick * np.exp(-(t[after] - close) / kick_tau)
        stored[after] += charge
    return t, ramp, reset, vbc, stored


def test_frame_figures_read_known_settling_and_charge():
    figures = ramp.frame_figures(*frames())
    assert figures["vbc_kick_mv"] == pytest.approx(4.0, rel=2e-2)
    assert figures["vbc_recovery_ns"] == pytest.approx(20 * np.log(4.0 / 0.1), abs=0.3)
    assert figures["vbc_release_error_mv"] == pytest.approx(-4.0 * np.exp(-52 * 2 / 20), rel=1e-2)
    top = 0.08 + STEP * 259
    assert figures["reset_settle_ns"] == pytest.approx(5 * np.log((top - 0.08) / 0.15e-3), abs=0.3)
    assert figures["vstart_charge_fc"] == pytest.approx(-140, rel=1e-6)
    assert figures["slope_deviation_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["first_step_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["slope_mv"] == pytest.approx(STEP * 1e3, rel=1e-6)
    # The record's reset is a step between two points, so the release reads half a point early.
    assert figures["count_start_mv"] == pytest.approx((0.08 + (4 - 0.05) * STEP) * 1e3, rel=1e-5)


def test_slope_and_count_start_follow_the_steady_frame():
    figures = ramp.frame_figures(*frames(first_gain=0.5))
    assert figures["slope_mv"] == pytest.approx(STEP * 1e3, rel=1e-6)
    figures = ramp.frame_figures(*frames(bump=(2, 0.01)))
    assert figures["slope_mv"] == pytest.approx(STEP * 1e3 * (1 + 0.01 * 30 / 240), rel=1e-4)


def test_first_frame_slope_has_its_sign():
    assert ramp.frame_figures(*frames(first_gain=0.996))["first_frame_slope_pct"] == pytest.approx(-0.4, rel=1e-3)
    assert ramp.frame_figures(*frames(first_gain=1.002))["first_frame_slope_pct"] == pytest.approx(0.2, rel=1e-3)


def test_slope_deviation_takes_the_worse_of_the_two_steady_frames():
    for frame in (1, 2):
        figures = ramp.frame_figures(*frames(bump=(frame, 0.004)))
        assert 0.3 < figures["slope_deviation_pct"] < 0.4
    assert ramp.frame_figures(*frames(bump=(0, 0.004)))["slope_deviation_pct"] == pytest.approx(0.0, abs=1e-6)


def test_frame_figures_need_three_frames():
    t, ramp_run, reset, vbc, stored = frames()
    short = t < TLONG + 500 * CLOCK
    with pytest.raises(ValueError, match="three frames"):
        ramp.frame_figures(t[short], ramp_run[short], reset[short], vbc[short], stored[short])


def test_main_fails_on_missing_frames(tmp_path, monkeypatch, capsys):
    voltage, current = sweep()
    rows = "\n".join(f"{v:.6e} {v:.6e} {i:.9e}" for v, i in zip(voltage, current))
    write_run(tmp_path, "v-sweep v(ramp) iramp\n" + rows + "\n", monkeypatch)
    assert ramp.main() != 0
    assert capsys.readouterr().err.startswith("ramp: ")


def write_frames(folder):
    t, ramp_run, reset, vbc, stored = frames()
    lines = "\n".join(f"{a:.6e} {b:.9e} {c:.6e} {d:.9e} {e:.6e}" for a, b, c, d, e in
                      zip(t, ramp_run, reset, vbc, stored))
    (folder / "ramp_frames.txt").write_text("time v(ramp_run) v(ramp_rst_run) v(xrun.vbc) vstart_charge\n" + lines)


def test_main_prints_sweep_and_frame_figures(tmp_path, monkeypatch, capsys):
    voltage, current = sweep(resistance=0.8e9)
    rows = "\n".join(f"{v:.6e} {v:.6e} {i:.9e}" for v, i in zip(voltage, current))
    write_run(tmp_path, "v-sweep v(ramp) iramp\n" + rows + "\n", monkeypatch)
    write_frames(tmp_path)
    assert ramp.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["output_resistance_gohm"]) == pytest.approx(0.8, rel=1e-3)
    assert float(printed["current_ua"]) == pytest.approx(np.mean(current) * 1e6, rel=1e-4)
    assert float(printed["vstart_charge_fc"]) == pytest.approx(-140, rel=1e-3)
    assert float(printed["vbc_kick_mv"]) == pytest.approx(4.0, rel=2e-2)
