from pathlib import Path

import numpy as np
import pytest

from coda_ramp import power

FRAME = 624e-9
STEP = 0.5e-9


def record(current, frames=3, samp_shift=0.0):
    """A power record on a 0.5 ns grid, with the energy integrated on a grid a hundred times finer."""
    fine = np.arange(0, frames * FRAME + 100e-9, STEP / 100)
    energy = np.concatenate(([0.0], np.cumsum(1.2 * current(fine[:-1]) * (STEP / 100))))
    t = fine[::100]
    samp = np.zeros(t.size)
    for k in range(frames):
        start = 50e-9 + samp_shift + k * FRAME
        samp[(t >= start) & (t < start + 84e-9)] = 1.2
    return t, np.full(t.size, 1.2), energy[::100], samp


def test_constant_current_gives_its_power():
    t, vdd, energy, samp = record(lambda t: np.full(t.size, 100e-6))
    assert power.frame_power_mw(t, vdd, energy, samp) == pytest.approx(0.12, rel=1e-3)


def test_spikes_between_grid_points_count():
    # a 50 ps spike of 2 mA on every 2 ns clock edge adds 50 uA on average, though no grid point sees it
    def spiky(t):
        phase = np.mod(t, 2e-9)
        return np.where((phase > 0.2e-9) & (phase < 0.25e-9), 2e-3, 0.0)
    t, vdd, energy, samp = record(spiky)
    assert power.frame_power_mw(t, vdd, energy, samp) == pytest.approx(0.06, rel=2e-2)


def test_only_whole_frames_count():
    # a burst after the second whole frame must not enter the mean
    t, vdd, energy, samp = record(lambda t: np.where(t > 50e-9 + 2 * FRAME + 1e-9, 1e-3, 50e-6))
    assert power.frame_power_mw(t, vdd, energy, samp) == pytest.approx(0.06, rel=1e-3)


def test_unequal_frames_average_in_either_order():
    first = record(lambda t: np.where(t < 50e-9 + FRAME, 150e-6, 50e-6))
    second = record(lambda t: np.where(t < 50e-9 + FRAME, 50e-6, 150e-6))
    assert power.frame_power_mw(*first) == pytest.approx(0.12, rel=2e-3)
    assert power.frame_power_mw(*second) == pytest.approx(0.12, rel=2e-3)


def test_wrong_sign_fails():
    t, vdd, energy, samp = record(lambda t: np.full(t.size, -100e-6))
    with pytest.raises(ValueError, match="wrong sign"):
        power.frame_power_mw(t, vdd, energy, samp)


def test_too_few_frames_fail():
    t, vdd, energy, samp = record(lambda t: np.full(t.size, 100e-6), frames=2)
    with pytest.raises(ValueError, match="sample edges"):
        power.frame_power_mw(t, vdd, energy, samp)


def test_main_prints_one_line_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert power.main([str(tmp_path / "power.txt")]) != 0
    path = tmp_path / "garbled.txt"
    path.write_text("time v(vdd_macro) energy v(samp)\n0 1.2 0 0\n1e-9 1.2 nan 0\n")
    assert power.main([str(path)]) != 0
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2 and all(line.startswith("power: ") for line in lines)


# routed controller

CASES = Path(__file__).resolve().parent / "cases"


def test_report_total_known_answer():
    assert power.report_total_mw((CASES / "power_report.rpt").read_text()) == pytest.approx(0.40005)


@pytest.mark.parametrize("old, new, message", [
    ("unannotated     0", "unannotated     3", "left 3 without"),
    ("vcd           720\n", "", "no activity annotation"),
    ("vcd           720", "vcd             0", "gave activity to 0 pins"),
    ("Total                3.000000e-04", "Total                3.100000e-04", "not the sum"),
    ("Total                3.000000e-04 1.000000e-04 5.000000e-08 4.000500e-04 100.0%", "Total  nan", "no single line"),
    ("Total                3.000000e-04 1.000000e-04 5.000000e-08 4.000500e-04 100.0%\n", "", "no single line"),
])
def test_garbled_power_report_fails(old, new, message):
    text = (CASES / "power_report.rpt").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        power.report_total_mw(text.replace(old, new))


def test_simulation_figures_known_answer():
    figures = power.simulation_figures((CASES / "power_simulation.log").read_text(), frames=10)
    assert figures == {"recorded_frames": 10, "strobes": 12, "wrong_codes": 0}


@pytest.mark.parametrize("old, new, message", [
    ("wrong_codes = 0", "wrong_codes = 2", "2 wrong codes"),
    ("recorded_frames = 10", "recorded_frames = 4", "recorded 4 frames"),
    ("strobes = 12\n", "", "no strobes"),
    ("VCD info", "SDF ERROR: controller.sdf:9: Chosen value not defined.\nVCD info", "reported"),
])
def test_wrong_or_garbled_simulation_fails(old, new, message):
    text = (CASES / "power_simulation.log").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        power.simulation_figures(text.replace(old, new), frames=10)


def test_logic_power_needs_the_routed_controller(tmp_path):
    with pytest.raises(ValueError, match="make flow"):
        power.logic_power_mw(tmp_path / "logic", results=tmp_path / "missing")


def write_record(path):
    t, vdd, energy, samp = record(lambda t: np.full(t.size, 100e-6))
    driver_energy = record(lambda t: np.full(t.size, 5e-6))[2]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(t, vdd, energy, driver_energy, samp))
    path.write_text("time v(vdd_macro) energy driver_energy v(samp)\n" + rows + "\n")


def test_main_prints_no_figure_without_the_routed_controller(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "power.txt")
    monkeypatch.setattr(power, "FLOW_RESULTS", tmp_path / "missing")
    assert power.main([str(tmp_path / "power.txt"), str(tmp_path / "logic")]) != 0
    output = capsys.readouterr()
    assert output.out == "" and "make flow" in output.err


def test_main_adds_the_controller(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "power.txt")
    monkeypatch.setattr(power, "logic_power_mw", lambda folder: 0.4)
    assert power.main([str(tmp_path / "power.txt"), str(tmp_path / "logic")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["analog_mw"]) == pytest.approx(0.12, rel=1e-3)
    assert float(figures["driver_mw"]) == pytest.approx(0.006, rel=1e-3)
    assert float(figures["logic_mw"]) == pytest.approx(0.4)
    assert float(figures["total_mw"]) == pytest.approx(0.526, rel=1e-3)
