import math

import numpy as np
import pytest

from coda_ramp import preamp

STEP = 0.1e-9
TIME = np.arange(0, 190e-9 + STEP / 2, STEP)
PERIOD = 2e-9
FREQUENCY = np.logspace(6, 11, 201)


def sweep(time=TIME, start=0.08, stop=0.50):
    return np.interp(time, [0, 10e-9, 178e-9, 190e-9], [start, start, stop, stop])


def margin_table(dips=None, ramp=None):
    """Every device 0.3 V beyond VDSAT, with a dip of a given depth where asked."""
    ramp = sweep() if ramp is None else ramp
    table = {"time": TIME.copy(), "v(ramp)": ramp}
    for prefix, sign in (("", -1.0), ("p", 1.0)):
        for copy in preamp.COPIES:
            for side in preamp.SIDES:
                vdss = np.full(TIME.size, 0.15 * sign)
                vds = vdss + 0.3 * sign
                depth = (dips or {}).get(f"{prefix}{copy}_{side}")
                if depth is not None:
                    vds = vds - sign * depth * np.exp(-((TIME - 100e-9) / 5e-9) ** 2)
                table[f"{prefix}vds_{copy}_{side}"] = vds
                table[f"{prefix}vdss_{copy}_{side}"] = vdss
    return table


def single_pole(gain, tau, frequency=FREQUENCY):
    return gain / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)


def ac_table(first, second):
    return {"frequency": FREQUENCY.copy(), "reset": first, "evaluate": second}


def kick_table(amplitudes):
    """Kicks of the given peak-to-peak size at every clock, and a large start-up step before the window."""
    table = margin_table()
    phase = TIME % PERIOD
    pulse = np.exp(-phase / 100e-12)
    start = np.where(TIME < 10e-9, 0.5, 0.0)
    for names, size in zip(preamp.KICK_NODES.values(), amplitudes):
        for node in names:
            table[f"v({node})"] = 0.3 + size * pulse / np.max(pulse) + start
    return table


def test_margin_is_the_smallest_distance_from_vdsat():
    table = margin_table({"lo_inp": 0.45})
    found = preamp.margins(table, "")
    assert found["inp"] == pytest.approx(-0.15, abs=1e-3)
    assert found["inn"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1, 0.25), (0.25, 0.1)])
def test_margin_takes_the_worse_held_level_in_either_order(first, second):
    table = margin_table({"lo_inn": first, "hi_inn": second})
    assert preamp.margins(table, "")["inn"] == pytest.approx(0.3 - max(first, second), abs=1e-3)


def test_margin_reads_nmos_and_pmos_signs_alike():
    table = margin_table({"plo_inp": 0.2, "hi_inp": 0.1})
    assert preamp.margins(table, "p")["inp"] == pytest.approx(0.1, abs=1e-3)
    assert preamp.margins(table, "")["inp"] == pytest.approx(0.2, abs=1e-3)


def test_margin_ignores_the_start_up():
    table = margin_table()
    table["vds_lo_inp"] = np.where(TIME < 3e-9, 0.0, table["vds_lo_inp"])
    assert preamp.margins(table, "")["inp"] == pytest.approx(0.3, abs=1e-9)


def test_short_sweep_fails():
    with pytest.raises(ValueError):
        preamp.margins(margin_table(ramp=sweep(stop=0.42)), "")


def test_single_pole_gives_its_gain_and_time_constant():
    gain, tau = preamp.ac_figures(ac_table(single_pole(10, 1e-9), single_pole(10, 1e-9)))
    assert gain == pytest.approx(10, rel=1e-3)
    assert tau == pytest.approx(1e-9, rel=1e-2)


def test_two_equal_poles_give_the_longer_time_constant():
    # two poles of 1 ns each fall 3 dB at sqrt(sqrt(2) - 1) of the single pole's frequency
    both = single_pole(10, 1e-9) * single_pole(1, 1e-9)
    _, tau = preamp.ac_figures(ac_table(both, both))
    assert tau == pytest.approx(1e-9 / math.sqrt(math.sqrt(2) - 1), rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_clock_state_in_either_order(order):
    states = [single_pole(12, 0.8e-9), single_pole(9, 1.3e-9)][::order]
    gain, tau = preamp.ac_figures(ac_table(*states))
    assert gain == pytest.approx(9, rel=1e-3)
    assert tau == pytest.approx(1.3e-9, rel=1e-2)


def test_gain_that_never_falls_fails():
    flat = np.full(FREQUENCY.size, 10.0)
    with pytest.raises(ValueError):
        preamp.ac_figures(ac_table(flat, flat))


def test_ac_sweep_starting_too_high_fails():
    table = ac_table(single_pole(10, 1e-9), single_pole(10, 1e-9))
    table = {name: values[40:] for name, values in table.items()}
    with pytest.raises(ValueError):
        preamp.ac_figures(table)


def test_kick_is_peak_to_peak_after_the_start_up():
    found = preamp.figures(kick_table((0.2, 0.02, 1e-4, 2e-4)), ac_table(single_pole(10, 1e-9),
                                                                          single_pole(10, 1e-9)))
    assert found["kick_out_mv"] == pytest.approx(200, rel=1e-2)
    assert found["kick_pair_mv"] == pytest.approx(20, rel=1e-2)
    assert found["kick_ramp_mv"] == pytest.approx(0.1, rel=1e-2)
    assert found["kick_hold_mv"] == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("smaller", ["v(outp_k)", "v(outn_k)"])
def test_kick_takes_the_larger_output_and_the_difference(smaller):
    table = kick_table((0.2, 0.02, 1e-4, 2e-4))
    table[smaller] = 0.3 + 0.5 * (table[smaller] - 0.3)
    found = preamp.figures(table, ac_table(single_pole(10, 1e-9), single_pole(10, 1e-9)))
    assert found["kick_out_mv"] == pytest.approx(200, rel=1e-2)
    assert found["kick_out_differential_mv"] == pytest.approx(100, rel=1e-2)


def test_common_mode_kick_leaves_no_difference():
    found = preamp.figures(kick_table((0.2, 0.02, 1e-4, 2e-4)), ac_table(single_pole(10, 1e-9),
                                                                          single_pole(10, 1e-9)))
    assert found["kick_out_differential_mv"] == pytest.approx(0, abs=1e-6)


def write(path, table, drop=None, garble=False):
    names = [name for name in table if name != drop]
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def files(folder, drop=None, garble=False, ac=True):
    write(folder / "preamp.txt", kick_table((0.2, 0.02, 1e-4, 2e-4)), drop=drop, garble=garble)
    if ac:
        write(folder / "preamp_ac.txt", ac_table(single_pole(11, 0.9e-9), single_pole(10.5, 0.95e-9)))


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert preamp.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_sat_margin_mv"]) == pytest.approx(300, rel=1e-3)
    assert float(printed["gain"]) == pytest.approx(10.5, rel=1e-3)
    assert float(printed["time_constant_ns"]) == pytest.approx(0.95, rel=1e-2)


@pytest.mark.parametrize("case", ["missing", "no ac", "garbled", "no column"])
def test_main_fails_in_one_line_on_bad_input(tmp_path, monkeypatch, capsys, case):
    if case == "no ac":
        files(tmp_path, ac=False)
    elif case == "garbled":
        files(tmp_path, garble=True)
    elif case == "no column":
        files(tmp_path, drop="vdss_hi_inn")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert preamp.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
