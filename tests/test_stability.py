import numpy as np
import pytest

from coda_ramp import stability

EDGES = (100e-9, 1.1e-6)
STOP = 2.1e-6


def second_order(t, damping, natural=2 * np.pi * 20e6):
    """Unit step response of a two-pole system, zero before t = 0."""
    damped = natural * np.sqrt(1 - damping**2)
    angle = np.arccos(damping)
    shape = 1 - np.exp(-damping * natural * t) * np.sin(damped * t + angle) / np.sqrt(1 - damping**2)
    return np.where(t > 0, shape, 0.0)


def record(damping_up=0.6124, damping_down=0.6124, gain=0.25, low=10e-6, high=10.2e-6, offset=2.5e-6):
    t = np.linspace(0, STOP, 42001)
    drive = np.interp(t, [0, EDGES[0], EDGES[0] + 1e-9, EDGES[1], EDGES[1] + 1e-9, STOP],
                      [low, low, high, high, low, low])
    step = gain * (high - low)
    response = offset + step * (second_order(t - EDGES[0], damping_up) - second_order(t - EDGES[1], damping_down))
    return t, drive, response


def expected_overshoot_pct(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))


def test_sixty_degrees_reads_its_overshoot_and_damping():
    t, drive, response = record()
    figures = stability.step_figures(t, drive, response)
    assert figures["overshoot_pct"] == pytest.approx(8.8, abs=0.15)
    assert figures["damping"] == pytest.approx(0.6124, abs=0.01)
    assert stability.phase_margin_deg(figures["damping"]) == pytest.approx(60, abs=1)
    assert figures["ratio"] == pytest.approx(0.25, rel=1e-3)


def test_light_damping_reads_more_overshoot_and_less_margin():
    t, drive, response = record(damping_up=0.3, damping_down=0.3)
    figures = stability.step_figures(t, drive, response)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot_pct(0.3), abs=0.3)
    assert figures["damping"] == pytest.approx(0.3, abs=0.01)
    assert stability.phase_margin_deg(figures["damping"]) < 40


def test_an_inverting_response_reads_the_same_overshoot_with_a_negative_ratio():
    t, drive, response = record(gain=-0.5)
    figures = stability.step_figures(t, drive, response)
    assert figures["overshoot_pct"] == pytest.approx(8.8, abs=0.15)
    assert figures["ratio"] == pytest.approx(-0.5, rel=1e-3)


def test_the_worse_edge_is_taken_in_either_order():
    t, drive, response = record(damping_up=0.4, damping_down=0.7)
    first = stability.step_figures(t, drive, response)
    t, drive, response = record(damping_up=0.7, damping_down=0.4)
    second = stability.step_figures(t, drive, response)
    for figures in (first, second):
        assert figures["overshoot_pct"] == pytest.approx(expected_overshoot_pct(0.4), abs=0.3)
        assert figures["damping"] == pytest.approx(0.4, abs=0.01)


def test_a_heavily_damped_response_has_no_ringing_and_settles():
    t, drive, response = record(damping_up=0.95, damping_down=0.95)
    figures = stability.step_figures(t, drive, response)
    assert figures["overshoot_pct"] < 0.1
    assert figures["damping"] is None
    assert 0 < figures["settle_s"] < 100e-9


def test_settling_time_of_a_known_response():
    t, drive, response = record(damping_up=0.6124, damping_down=0.6124)
    figures = stability.step_figures(t, drive, response)
    # the envelope exp(-damping * natural * t) / sqrt(1 - damping**2) reaches 1% near 46 ns
    assert figures["settle_s"] == pytest.approx(46e-9, abs=6e-9)


def test_a_response_still_moving_at_the_end_raises():
    t, drive, response = record(damping_up=0.01, damping_down=0.01)
    with pytest.raises(ValueError):
        stability.step_figures(t, drive, response)


def test_a_flat_drive_or_response_raises():
    t, drive, response = record()
    with pytest.raises(ValueError):
        stability.step_figures(t, np.full_like(t, 10e-6), response)
    with pytest.raises(ValueError):
        stability.step_figures(t, drive, np.full_like(t, 2.5e-6))


def test_unequal_vectors_raise():
    t, drive, response = record()
    with pytest.raises(ValueError):
        stability.step_figures(t, drive, response[:-1])


def write_run(folder, monkeypatch, text):
    (folder / "stability.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def run_text(columns=("time", "iref_sink", "v(iref)", "ramp_current", "tail_sink", "preamp_cm")):
    t, drive, response = record()
    _, _, pin = record(gain=-6700, offset=0.76)
    _, _, common_mode = record(damping_up=0.4, damping_down=0.4, gain=6000, offset=0.3)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row)
                     for row in zip(t, drive, pin, response, drive, common_mode))
    return " ".join(columns) + "\n" + rows + "\n"


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, monkeypatch, run_text())
    assert stability.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ramp_overshoot_pct"]) == pytest.approx(8.8, abs=0.15)
    assert float(printed["ramp_step_ratio"]) == pytest.approx(0.25, rel=1e-3)
    assert float(printed["iref_pin_overshoot_pct"]) == pytest.approx(8.8, abs=0.15)
    assert float(printed["preamp_cm_damping"]) == pytest.approx(0.4, abs=0.01)
    assert float(printed["preamp_cm_phase_margin_deg"]) < 50


def test_main_fails_on_missing_garbled_or_columnless_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() != 0

    text = run_text()
    write_run(tmp_path, monkeypatch, text.replace("e-06", "x-06", 1))
    assert stability.main() != 0

    write_run(tmp_path, monkeypatch, "\n".join(text.splitlines()[:5]) + "\n")
    assert stability.main() != 0

    write_run(tmp_path, monkeypatch, run_text(("time", "iref_sink", "v(iref)", "other", "tail_sink", "preamp_cm")))
    assert stability.main() != 0

    monkeypatch.delenv("SIGNOFF_DIR")
    assert stability.main() != 0
