"""Ramp current flatness and output resistance from the swept ramp bench."""

import sys

import numpy as np

from coda_ramp.conv import slope_deviation
from coda_ramp.waves import column, crossings, read_table, run_file, value_at

SWEEP_START = 0.08
SWEEP_STOP = 0.42
SPAN_TOLERANCE = 1e-3

# The frames run as in the controller: the ramp opens four cycles before a 256-cycle count, and the
# first frame follows a long reset.
CLOCK = 2e-9
LEAD = 4
COUNT_CYCLES = 256
VBC_BAND = 0.1e-3
RESET_BAND = 0.15e-3


def current_figures(voltage, current):
    """Current change in percent of the mean and end-point output resistance in GOhm."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.shape != current.shape or voltage.size < 3:
        raise ValueError("the sweep needs equal voltage and current vectors of three points or more")
    if voltage.min() > SWEEP_START + SPAN_TOLERANCE or voltage.max() < SWEEP_STOP - SPAN_TOLERANCE:
        raise ValueError(
            f"the sweep runs from {voltage.min():.4f} to {voltage.max():.4f} V, "
            f"not over {SWEEP_START} to {SWEEP_STOP} V")

    # The holding source takes the ramp current, so a ramp that sources current reads positive.
    window = (voltage >= SWEEP_START - SPAN_TOLERANCE) & (voltage <= SWEEP_STOP + SPAN_TOLERANCE)
    voltage, current = voltage[window], current[window]
    if not np.all(current > 0):
        raise ValueError("the ramp current is zero or negative somewhere, so the source never charged the ramp")

    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    change_pct = 100 * (current.max() - current.min()) / current.mean()
    drop = current[0] - current[-1]
    span = voltage[-1] - voltage[0]
    resistance_gohm = span / drop / 1e9 if drop > 0 else float("inf")
    return change_pct, resistance_gohm, current.mean()


def count_samples(t, ramp, release):
    """The ramp at each cycle of the count that starts LEAD cycles after a release."""
    times = release + (LEAD + np.arange(COUNT_CYCLES)) * CLOCK
    if times[-1] > t[-1]:
        raise ValueError(f"the count after the release at {release * 1e9:.1f} ns runs past the record")
    return np.interp(times, t, ramp)


def last_outside(t, y, start, stop, target, band):
    """Time after start at which y last lies further than band from target before stop; zero if never."""
    inside = (t >= start) & (t < stop)
    outside = t[inside][np.abs(y[inside] - target) > band]
    return float(outside[-1] - start) if outside.size else 0.0


def frame_figures(t, ramp, reset, vbc, charge):
    """Figures of three frames after a long reset, as name and value. vbc is judged against its value at
    cycle 250 of the third count, and the ramp against its level at the end of the second reset. The slope
    (cycles 10 to 250) and the level at cycle 0 of the third count feed the model."""
    t = np.asarray(t, float)
    threshold = float(np.max(reset)) / 2
    releases = crossings(t, reset, threshold, "fall")
    closes = crossings(t, reset, threshold, "rise")
    if releases.size < 3 or closes.size < 3:
        raise ValueError(f"three frames need three releases and three resets, the record has "
                         f"{releases.size} and {closes.size}")
    first, steady = (count_samples(t, ramp, release) for release in (releases[0], releases[2]))
    second = count_samples(t, ramp, releases[1])
    span = 250 - 10
    slope = [(samples[250] - samples[10]) / span for samples in (first, steady)]

    # the reset that ends the second frame, against vbc late in the count after it
    start = closes[closes > releases[1]][0]
    stop = releases[2]
    if not start < stop:
        raise ValueError("the second frame's reset does not end in a release")
    late = stop + (LEAD + 250) * CLOCK
    before = stop - 0.5e-9
    vbc_late, ramp_end = value_at(t, vbc, late), value_at(t, ramp, before)
    window = (t >= start) & (t < stop)
    return {
        "slope_deviation_pct": max(slope_deviation(second), slope_deviation(steady)),
        "slope_mv": 1e3 * slope[1],
        "count_start_mv": 1e3 * steady[0],
        "first_frame_slope_pct": 100 * (slope[0] / slope[1] - 1),
        "first_step_ratio": (steady[1] - steady[0]) / slope[1],
        "vbc_kick_mv": 1e3 * (value_at(t, vbc, start - 1e-9) - float(np.min(vbc[window]))),
        "vbc_release_error_mv": 1e3 * (value_at(t, vbc, stop) - vbc_late),
        "vbc_recovery_ns": 1e9 * last_outside(t, vbc, start, late, vbc_late, VBC_BAND),
        "reset_settle_ns": 1e9 * last_outside(t, ramp, start, before, ramp_end, RESET_BAND),
        "vstart_charge_fc": 1e15 * (value_at(t, charge, releases[2]) - value_at(t, charge, releases[1])),
    }


def main():
    try:
        table = read_table(run_file("ramp.txt"))
        change_pct, resistance_gohm, mean = current_figures(column(table, "ramp"), column(table, "iramp"))
        frames = read_table(run_file("ramp_frames.txt"))
        figures = frame_figures(column(frames, "time"), column(frames, "ramp_run"), column(frames, "ramp_rst_run"),
                                column(frames, "xrun.vbc"), column(frames, "vstart_charge"))
    except ValueError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print(f"current_change_pct = {change_pct:.5f}")
    print(f"output_resistance_gohm = {resistance_gohm:.4g}")
    print(f"current_ua = {mean * 1e6:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
