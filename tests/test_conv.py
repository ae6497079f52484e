import numpy as np
import pytest

from coda_ramp import conv
from coda_ramp.waves import read_table

VDD = 1.2
STEP = 0.5e-9
FRAME = 312 * conv.CLOCK
START = 100e-9

ZS_STEPS = [0.1 + step for step in conv.TEST_STEPS]
FS_STEPS = [0.4 + step for step in conv.TEST_STEPS]

# (test code, pin level) sampled in each frame's overhead; the strobe of frame k reports the sample of frame k - 1,
# and the strobe of frame 1 is dropped after power-up
PLAN = ([("zs", ZS_STEPS[0])] + [("zs", level) for level in ZS_STEPS] + [("zs", ZS_STEPS[-1]), ("fs", FS_STEPS[0])]
        + [("fs", level) for level in FS_STEPS] + [("fs", FS_STEPS[-1]), ("in", 0.15)]
        + [("in", 0.15), ("in", 0.25), ("in", 0.35)])
TEST_CODES = {"in": (0, 0), "zs": (1, 0), "fs": (0, 1)}


def cycle_time(frame, cycle):
    return START + frame * FRAME + cycle * conv.CLOCK


def ideal_count(level, offset=17.0, slope=1.48e-3):
    return int(np.floor(offset + (level - 0.1) / slope))


RELEASE = 20e-9
MEAN_STEP = 1.48e-3
LEAD = 4


def synthetic(plan=PLAN, codes=None, changes=((5, 264), (11, 305)), drop_strobe=None, invert_valid=False,
              strobe_shift=0.0, step=None, vbp=None, vbc_drift=0.0, reset_charge=-140e-15):
    """A conv record with one sample per frame from frame 0 and its strobe one frame later, a clock, a ramp
    rising step(cycle) a cycle from four cycles before each count, and the bias nodes."""
    frames = len(plan) + 1
    t = np.arange(0, cycle_time(frames, 262), STEP)
    table = {"time": t, "v(vdd)": np.full(t.size, VDD)}
    codes = codes or [ideal_count(level) for _, level in plan]

    def level(start, stop):
        return ((t >= start) & (t < stop)).astype(float) * VDD

    # the clock crosses mid-supply 0.75 ns before each cycle starts, ahead of valid
    phase = np.mod(np.round((t - START) / STEP).astype(int), 4)
    table["v(clk)"] = np.isin(phase, (3, 0)).astype(float) * VDD
    table["v(rst_n)"] = level(RELEASE, t[-1] + 1)
    step = step or (lambda cycle: MEAN_STEP)
    cycles = np.arange(-LEAD, 312 - LEAD)
    rise = np.concatenate(([0.0], np.cumsum([step(c) for c in cycles[:-1]])))
    ramp = np.full(t.size, 0.08)
    hold = np.full(t.size, 0.25)
    for k in range(1, frames):
        start = cycle_time(k - 1, 312 - LEAD)
        inside = (t >= start) & (t < cycle_time(k, 256))
        ramp[inside] = 0.08 + np.interp((t[inside] - start) / conv.CLOCK, np.arange(cycles.size), rise)
        hold[(t >= cycle_time(k - 1, 300)) & (t < cycle_time(k, 300))] = plan[k - 1][1]
    table["v(xadc.ramp)"], table["v(xadc.hold)"] = ramp, hold
    table["v(xadc.xcore.vbp)"] = vbp(t) if vbp else np.full(t.size, 0.76)

    # vbc drifts linearly through each count, vstart dips 5 mV for 10 ns at each reset, and every reset
    # pushes reset_charge into the vstart source
    vbc = np.full(t.size, 0.54)
    vstart = np.full(t.size, 0.08)
    charge = np.zeros(t.size)
    for k in range(frames + 1):
        count = (t >= cycle_time(k, 0)) & (t < cycle_time(k, 256))
        vbc[count] += vbc_drift * (t[count] - cycle_time(k, 0)) / (250 * conv.CLOCK)
        vstart[(t >= cycle_time(k, 256)) & (t < cycle_time(k, 261))] -= 5e-3
        charge[t >= cycle_time(k, 256)] += reset_charge
    table["v(xadc.xcore.vbc)"], table["v(vstart)"], table["vstart_charge"] = vbc, vstart, charge

    samp = sum(level(cycle_time(k, 258), cycle_time(k, 300)) for k in range(len(plan)))
    valid = np.zeros(t.size)
    bits = np.zeros((8, t.size))
    for k, code in enumerate(codes, start=1):
        if k == drop_strobe:
            continue
        high = level(cycle_time(k, 256) + strobe_shift, cycle_time(k, 257) + strobe_shift)
        valid += high
        for bit in range(8):
            bits[bit] += high * ((code >> bit) & 1)
    if invert_valid:
        valid = VDD - valid
    table["v(samp)"] = samp
    table["v(valid)"] = valid
    table["v(over)"] = np.zeros(t.size)
    for bit in range(8):
        table[f"v(dout{bit})"] = bits[bit]

    # the mux follows the plan through each frame's overhead and count
    sel = {name: np.zeros(t.size) for name in ("in", "zs", "fs")}
    pins = {"in": np.full(t.size, 0.15), "zs": np.full(t.size, ZS_STEPS[0]), "fs": np.full(t.size, FS_STEPS[0])}
    for k, (source, pin_level) in enumerate(plan):
        stop = cycle_time(k + 1, 256) if k + 1 < len(plan) else t[-1] + 1
        sel[source] += level(cycle_time(k, 256), stop)
        pins[source][t >= cycle_time(k, 100)] = pin_level
    for name in sel:
        table[f"v(sel_{name})"] = sel[name]
    table["v(vin_in)"], table["v(vzs_in)"], table["v(vfs_in)"] = pins["in"], pins["zs"], pins["fs"]

    test0 = np.full(t.size, VDD)
    test1 = np.zeros(t.size)
    codes_after = [TEST_CODES["fs"], TEST_CODES["in"]]
    for (frame, cycle), (bit0, bit1) in zip(changes, codes_after):
        after = t >= cycle_time(frame, cycle)
        test0[after], test1[after] = bit0 * VDD, bit1 * VDD
    table["v(test0)"], table["v(test1)"] = test0, test1
    return table


def test_clean_run_gives_counts_codes_and_error():
    figures = conv.figures(conv.conversions_of(synthetic()))
    assert [figures[f"zs_count_{n}"] for n in range(1, 5)] == [ideal_count(x) for x in ZS_STEPS]
    assert [figures[f"fs_count_{n}"] for n in range(1, 5)] == [ideal_count(x) for x in FS_STEPS]
    assert figures["count_zs"] == pytest.approx(np.mean([ideal_count(x) for x in ZS_STEPS]))
    assert figures["code_0p25"] == ideal_count(0.25)
    assert figures["code_error_lsb"] < 1.0


def test_discarded_strobes_are_the_two_after_each_change():
    conversions = conv.conversions_of(synthetic())
    assert [c.source for c in conversions] == ["zs"] * 4 + ["fs"] * 4 + ["in"] * 3
    assert [int((c.strobe.time - START) // FRAME) for c in conversions] == [2, 3, 4, 5, 8, 9, 10, 11, 14, 15, 16]


def test_the_first_result_after_power_up_is_dropped():
    # with no release of rst_n in the record, the power-up result stays and the zero scale gets five
    table = synthetic()
    table["v(rst_n)"] = np.full(table["time"].size, VDD)
    conversions = conv.conversions_of(table)
    assert [c.source for c in conversions][:5] == ["zs"] * 5
    with pytest.raises(ValueError, match="quarter-count step"):
        conv.figures(conversions)


def test_missing_strobe_fails():
    with pytest.raises(ValueError, match="has no strobe"):
        conv.conversions_of(synthetic(drop_strobe=8))


def test_strobe_a_cycle_late_is_not_tied():
    with pytest.raises(ValueError, match="no sample window"):
        conv.conversions_of(synthetic(strobe_shift=3 * conv.CLOCK))


def test_inverted_valid_fails():
    with pytest.raises(ValueError, match="one-cycle strobe"):
        conv.conversions_of(synthetic(invert_valid=True))


def test_change_inside_the_count_loses_one_more_test_count():
    # test moves before cycle 250 of frame 4, so the strobe of frame 4 is discarded too
    with pytest.raises(ValueError, match="quarter-count step"):
        conv.figures(conv.conversions_of(synthetic(changes=((5, 100), (11, 305)))))


def test_pin_moving_inside_a_window_fails():
    table = synthetic()
    t = table["time"]
    window = (t > cycle_time(2, 280)) & (t < cycle_time(2, 290))
    table["v(vzs_in)"][window] += 0.2e-3
    with pytest.raises(ValueError, match="moves inside the window"):
        conv.conversions_of(table)


def test_two_selections_at_once_fail():
    table = synthetic()
    table["v(sel_in)"] = np.full(table["time"].size, VDD)
    with pytest.raises(ValueError, match="one-hot"):
        conv.conversions_of(table)


def test_code_error_is_scaled_to_corrected_counts_at_the_fast_gain():
    # at fast one raw count is 1.644 mV, so 1.8 raw counts of error are 2.0 corrected counts
    zs = 15.0
    fs = zs + 0.300 / 1.644e-3
    count = zs + 0.5 * (fs - zs) + 1.8
    assert conv.code_error(count, 0.25, zs, fs) == pytest.approx(1.8 * 203 / (fs - zs))
    assert conv.code_error(count, 0.25, zs, fs) == pytest.approx(2.0, abs=0.01)
    assert conv.code_error(zs + 0.5 * (fs - zs) - 1.8, 0.25, zs, fs) == pytest.approx(-2.0, abs=0.01)


def test_worst_error_is_found_in_either_order():
    base = [ideal_count(level) for _, level in PLAN]
    for first, last in ((1, -2), (-2, 1)):
        codes = list(base)
        codes[13] += first
        codes[15] += last
        figures = conv.figures(conv.conversions_of(synthetic(codes=codes)))
        assert figures["code_error_lsb"] == pytest.approx(max(abs(figures["error_0p15_lsb"]),
                                                              abs(figures["error_0p35_lsb"])))
        assert abs(figures["error_0p35_lsb"] if last == -2 else figures["error_0p15_lsb"]) > 1.5


def test_code_error_rejects_an_inverted_span():
    with pytest.raises(ValueError):
        conv.code_error(100, 0.25, 200, 20)


def test_missing_column_fails():
    table = synthetic()
    del table["v(valid)"]
    with pytest.raises(ValueError, match="no column"):
        conv.conversions_of(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "conv.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        conv.conversions_of(read_table(path))


def test_main_prints_one_line_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert conv.main([str(tmp_path / "conv.txt")]) != 0
    path = tmp_path / "garbled.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 x\n")
    assert conv.main([str(path)]) != 0
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2 and all(line.startswith("conv: ") for line in lines)


# ramp straightness

def test_straight_ramp_reads_zero_and_a_bump_reads_its_size():
    samples = 0.08 + MEAN_STEP * np.arange(256)
    assert conv.slope_deviation(samples) == pytest.approx(0.0, abs=1e-9)
    steps = np.full(255, MEAN_STEP)
    steps[100:130] *= 1.005
    samples = 0.08 + np.concatenate(([0.0], np.cumsum(steps)))
    mean = (samples[250] - samples[10]) / 240
    assert conv.slope_deviation(samples) == pytest.approx(100 * (1.005 * MEAN_STEP / mean - 1), rel=1e-6)
    assert 0.4 < conv.slope_deviation(samples) < 0.5


def test_sag_and_bump_are_found_in_either_order():
    for early, late in ((1.003, 0.994), (0.994, 1.003)):
        steps = np.full(255, MEAN_STEP)
        steps[40:70] *= early
        steps[180:210] *= late
        samples = np.concatenate(([0.0], np.cumsum(steps)))
        mean = (samples[250] - samples[10]) / 240
        assert conv.slope_deviation(samples) == pytest.approx(100 * abs(0.994 * MEAN_STEP / mean - 1), rel=1e-6)


def test_slope_deviation_rejects_a_falling_or_short_ramp():
    with pytest.raises(ValueError, match="does not rise"):
        conv.slope_deviation(0.5 - MEAN_STEP * np.arange(256))
    with pytest.raises(ValueError, match="two windows"):
        conv.slope_deviation(0.08 + MEAN_STEP * np.arange(256), stop=60)


def test_record_ramp_figures_leave_out_the_slope_after_the_crossing():
    # every ramp runs 0.6% faster from 0.38 V on, which no frame reaches before its own crossing less the guard
    fast = lambda cycle: MEAN_STEP * (1.006 if 0.08 + (cycle + LEAD) * MEAN_STEP >= 0.38 else 1.0)
    table = synthetic(step=fast)
    figures = conv.ramp_figures(table, conv.conversions_of(table))
    assert 0.3 < figures["ramp_slope_deviation_all_pct"] < 0.6
    assert figures["ramp_slope_deviation_pct"] == pytest.approx(0.0, abs=1e-6)


def test_record_ramp_figures_on_a_straight_ramp():
    table = synthetic()
    figures = conv.ramp_figures(table, conv.conversions_of(table))
    assert figures["ramp_slope_deviation_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ramp_slope_deviation_all_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["unsettled_results"] == 0 and figures["unsettled_kept"] == 0


def test_first_step_at_half_size_reads_a_half():
    slow_start = lambda cycle: MEAN_STEP * (0.5 if cycle in (-1, 0) else 1.0)
    table = synthetic(step=slow_start)
    figures = conv.ramp_figures(table, conv.conversions_of(table))
    assert figures["ramp_first_step_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_crossing_exclusion_keeps_only_the_cycles_before_the_guard():
    steps = np.full(255, MEAN_STEP)
    steps[150:] *= 1.01
    samples = 0.08 + np.concatenate(([0.0], np.cumsum(steps)))
    assert conv.crossing_cycle(samples, samples[190] - 1e-6) == 190
    assert conv.slope_deviation(samples, stop=190 - conv.CROSSING_GUARD) == pytest.approx(0.0, abs=1e-9)
    assert conv.slope_deviation(samples) > 0.4


def test_bias_settling_time_and_unsettled_results():
    # vbp 1 mV high at rst_n, decaying with 300 ns: within 6 uV after 300 ns x ln(1000 / 6) = 1535 ns
    tau = 300e-9
    vbp = lambda t: 0.76 + 1e-3 * np.exp(-np.clip(t - RELEASE, 0, None) / tau)
    table = synthetic(vbp=vbp)
    figures = conv.ramp_figures(table, conv.conversions_of(table))
    assert figures["vbp_settle_ns"] == pytest.approx(tau * np.log(1e-3 / conv.VBP_ERROR) * 1e9, abs=2.5)
    # the counts reported at the strobes of frames 1 and 2 start at 724 and 1348 ns, before 1555 ns, and the
    # first of them is the result dropped after power-up
    assert figures["unsettled_results"] == 2
    assert figures["unsettled_kept"] == 1


def test_vbc_drift_vstart_charge_and_excursion():
    table = synthetic(vbc_drift=-1.7e-3, reset_charge=1.6e-12)
    figures = conv.ramp_figures(table, conv.conversions_of(table))
    assert figures["vbc_drift_mv"] == pytest.approx(-1.7, rel=1e-2)
    assert figures["vstart_charge_fc"] == pytest.approx(1600, rel=1e-6)
    assert figures["vstart_excursion_mv"] == pytest.approx(5.0, rel=1e-6)
    table = synthetic(vbc_drift=0.4e-3)
    figures = conv.ramp_figures(table, conv.conversions_of(table))
    assert figures["vbc_drift_mv"] == pytest.approx(0.4, rel=1e-2)
    assert figures["vstart_charge_fc"] == pytest.approx(-140, rel=1e-6)


def test_frame_figures_need_a_whole_frame():
    table = synthetic()
    t = table["time"]
    edges = conv.crossings(t, table["v(clk)"], VDD / 2, "rise")
    with pytest.raises(ValueError, match="two strobes"):
        conv.frame_figures(t, table["v(xadc.xcore.vbc)"], table["v(vstart)"], table["vstart_charge"],
                           [cycle_time(3, 256)], edges)


def test_ramp_figures_fail_without_the_bias_nodes():
    table = synthetic()
    del table["v(xadc.xcore.vbp)"]
    with pytest.raises(ValueError, match="no column"):
        conv.ramp_figures(table, conv.conversions_of(table))


def test_main_prints_one_line_on_a_truncated_record(tmp_path, capsys):
    table = synthetic()
    cut = table["time"].size // 2
    path = tmp_path / "conv.txt"
    names = list(table)
    rows = [" ".join(f"{table[name][i]:.9e}" for name in names) for i in range(cut)]
    # the last row is cut off in the middle, as when ngspice stops while writing
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n" + rows[-1][: len(rows[-1]) // 2] + "\n")
    assert conv.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("conv: ")
