import numpy as np
import pytest

from coda_ramp import comparator

PERIOD = 2e-9
STEP = 10e-12
SLOPE = 2.5e-6 / 3.4e-12
GAIN = 10.0
VDD = 1.2


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def kick(time):
    """A spike on both outputs after every rising edge, as latch kickback."""
    phase = time % PERIOD
    return 0.05 * np.exp(-phase / 100e-12)


def ripple(time):
    """A differential disturbance of zero mean over each clock period."""
    return 0.02 * np.sin(2 * np.pi * time / PERIOD)


def crossing_time(level):
    return (level - 0.08) / SLOPE


def record(time, delays, sign=1.0, ramp_sign=1.0):
    """One comparator on a ramp from 0.08 V, the held level stepped 15 ns after each crossing."""
    levels = np.array(list(comparator.LEVELS.values()))
    steps = np.array([crossing_time(level) + 15e-9 for level in levels[:-1]])
    index = np.searchsorted(steps, time)
    hold = levels[index]
    settled = np.array([0.0, *steps])[index]
    # the held node settles as through 1 kOhm and 1.5 pF
    previous = np.concatenate(([levels[0]], levels[:-1]))[index]
    hold = hold + (previous - hold) * np.exp(-(time - settled) / 1.5e-9)
    ramp = 0.08 + ramp_sign * SLOPE * time
    lag = np.array(delays)[index]
    difference = np.clip(sign * GAIN * (0.08 + SLOPE * (time - lag) - hold), -0.3, 0.3)
    outp = 0.35 + difference / 2 + kick(time) + ripple(time)
    outn = 0.35 - difference / 2 + kick(time)
    decided = np.where(difference > 0, VDD, 0.0)
    return ramp, hold, outp, outn, decided


def latch_record(time, offset, rise_delay=0.3e-9, fall_delay=0.3e-9):
    """Differential ramp of +-100 mV up and down; cmp follows the sign of input minus offset at each edge,
    a rise_delay or fall_delay after it."""
    turn = 224e-9
    slope = 200e-3 / 220e-9
    difference = np.where(time < turn, -100e-3 + slope * (time - 4e-9), 100e-3 - slope * (time - turn))
    difference = np.clip(difference, -100e-3, 100e-3)
    edges = np.arange(0.0, time[-1], PERIOD)
    cmp = np.zeros_like(time)
    for edge in edges:
        decided = np.interp(edge, time, difference) > offset
        cmp[time >= edge + (rise_delay if decided else fall_delay)] = VDD if decided else 0.0
    return difference, cmp


def table(delays, sign=1.0, offset=3e-3, ramp_sign=1.0, latch_delays=(0.3e-9, 0.3e-9)):
    time = np.arange(0.0, 450e-9, STEP)
    ramp, hold, outp, outn, decided = record(time, delays, sign, ramp_sign)
    result = {"time": time, "v(clk)": clock(time), "v(ramp)": ramp, "v(hold)": hold,
              "v(pout)": outp, "v(pnout)": outn, "v(cmp)": decided}
    difference, cmp = latch_record(time, offset, *latch_delays)
    result.update({"v(inp_lo)": 0.35 + difference / 2, "v(inn_lo)": 0.35 - difference / 2, "v(cmp_lo)": cmp})
    return result


def test_constant_delay_gives_no_spread():
    found = comparator.figures(table([0.4e-9] * 4))
    assert found["delay_spread_ns"] < 0.05
    for level in comparator.LEVELS:
        assert found[f"delay_{level}_ns"] == pytest.approx(0.4, abs=0.05)


def test_gain_and_latch_offset():
    found = comparator.figures(table([0.4e-9] * 4))
    assert found["preamp_gain"] == pytest.approx(GAIN, rel=0.05)
    assert found["latch_offset_mv"] == pytest.approx(3.0 / GAIN, abs=0.1)


@pytest.mark.parametrize("rise, fall", [(0.3e-9, 0.3e-9), (0.95e-9, 0.4e-9), (0.4e-9, 1.5e-9)])
def test_latch_delay_is_the_slower_of_its_two_trips(rise, fall):
    found = comparator.figures(table([0.4e-9] * 4, latch_delays=(rise, fall)))
    assert found["latch_delay_ns"] == pytest.approx(max(rise, fall) * 1e9, abs=0.015)


@pytest.mark.parametrize("delays", [(0.3e-9, 0.9e-9, 0.5e-9, 0.4e-9), (0.9e-9, 0.3e-9, 0.4e-9, 0.5e-9)])
def test_spread_in_both_orders(delays):
    found = comparator.figures(table(delays))
    assert found["delay_spread_ns"] == pytest.approx(0.6, abs=0.05)
    assert found["delay_0p1_ns"] == pytest.approx(delays[0] * 1e9, abs=0.05)


@pytest.mark.parametrize("offset", [-62e-3, -3e-3, 5e-3, 71e-3])
def test_latch_offset_is_signed(offset):
    found = comparator.figures(table([0.4e-9] * 4, offset=offset))
    assert found["latch_offset_mv"] == pytest.approx(offset * 1e3 / GAIN, abs=0.15)


def test_swapped_output_sign_fails():
    with pytest.raises(ValueError):
        comparator.figures(table([0.4e-9] * 4, sign=-1.0))


def test_falling_ramp_fails():
    with pytest.raises(ValueError):
        comparator.figures(table([0.4e-9] * 4, ramp_sign=-1.0))


@pytest.mark.parametrize("offset", [-120e-3, 120e-3])
def test_latch_beyond_the_ramp_fails(offset):
    with pytest.raises(ValueError):
        comparator.figures(table([0.4e-9] * 4, offset=offset))


def test_latch_that_never_decides_fails():
    found = table([0.4e-9] * 4)
    found["v(cmp)"] = np.zeros_like(found["time"])
    with pytest.raises(ValueError):
        comparator.figures(found)


def one_line_failure(capsys):
    captured = capsys.readouterr()
    return captured.out == "" and len(captured.err.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main() == 1
    assert one_line_failure(capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "comparator.txt").write_text("time v(clk)\n0 0\n1e-9 oops\n2e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main() == 1
    assert one_line_failure(capsys)


def test_missing_column_fails():
    found = table([0.4e-9] * 4)
    del found["v(pnout)"]
    with pytest.raises(ValueError):
        comparator.figures(found)
