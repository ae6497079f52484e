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
