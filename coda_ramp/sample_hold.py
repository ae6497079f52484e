"""Figures of the sample_hold bench: settling, pedestal, droop and hold drift."""

import sys

import numpy as np

from coda_ramp import waves

LSB = 0.300 / 203
RAMP_START = 0.08
RAMP_SWING = 0.46 - RAMP_START

PEDESTAL_COPIES = ("p10", "p15", "p20", "p25", "p30", "p35", "p40")
SETTLE_COPY = "p40"
DROOP_COPIES = ("dh", "dl")
DRIFT_COPIES = ("r10", "r15", "r20", "r25", "r30", "r35", "r40")

# The hold node has settled from the gate edges long before this, and the ramp has not yet started.
PEDESTAL_DELAY = 20e-9
DROOP_START = 2e-9
DROOP_SPAN = 540e-9


def sample_window(table):
    """Times at which samp_in rises and then falls through half its high level."""
    time, samp = table["time"], waves.column(table, "samp_in")
    level = 0.5 * float(np.max(samp))
    close = waves.first_crossing(time, samp, level, "rise")
    return close, waves.first_crossing(time, samp, level, "fall", after=close)


def settle_error_lsb(table, copy, opened):
    """Distance of the hold node from its source as the switch opens."""
    time = table["time"]
    hold = waves.value_at(time, waves.column(table, f"hold_{copy}"), opened)
    source = waves.value_at(time, waves.column(table, f"src_{copy}"), opened)
    return abs(hold - source) / LSB


def pedestals(table, copies, opened, delay=PEDESTAL_DELAY):
    """Input level and hold step for each copy, the step taken from just before opening to delay after."""
    time = table["time"]
    levels, steps = [], []
    for copy in copies:
        hold = waves.column(table, f"hold_{copy}")
        levels.append(waves.value_at(time, waves.column(table, f"src_{copy}"), opened))
        steps.append(waves.value_at(time, hold, opened + delay) - waves.value_at(time, hold, opened))
    return np.array(levels), np.array(steps)


def nonlinear_part(levels, steps):
    """Largest distance of a set of steps from their best straight line over the levels."""
    if len(levels) < 3:
        raise ValueError("a straight line through fewer than three points leaves nothing to judge")
    slope, offset = np.polyfit(levels, steps, 1)
    return float(np.max(np.abs(steps - (slope * levels + offset))))


def droop(table, copies, opened, start=DROOP_START, span=DROOP_SPAN):
    """Worst movement of a hold node over the span, from start after opening."""
    time = table["time"]
    first, last = opened + start, opened + start + span
    if last > time[-1]:
        raise ValueError(f"the record ends at {time[-1]:g}, before the droop span does at {last:g}")
    worst = 0.0
    for copy in copies:
        hold = waves.column(table, f"hold_{copy}")
        reference = waves.value_at(time, hold, first)
        inside = (time >= first) & (time <= last)
        worst = max(worst, float(np.max(np.abs(hold[inside] - reference))))
    return worst


def drift_shifts(table, copies, opened, delay=PEDESTAL_DELAY):
    """Held level and hold shift at the ramp crossing for each copy, from delay after opening."""
    time, ramp = table["time"], waves.column(table, "ramp")
    levels, shifts = [], []
    for copy in copies:
        hold = waves.column(table, f"hold_{copy}")
        reference = waves.value_at(time, hold, opened + delay)
        crossing = waves.first_crossing(time, ramp - hold, 0.0, "rise", after=opened + delay)
        levels.append(reference)
        shifts.append(waves.value_at(time, hold, crossing) - reference)
    return np.array(levels), np.array(shifts)


def hold_drift(table, copies, opened, delay=PEDESTAL_DELAY):
    """Worst hold shift between delay after opening and the ramp crossing, as a share of the ramp swing."""
    _, shifts = drift_shifts(table, copies, opened, delay)
    return float(np.max(np.abs(shifts))) / RAMP_SWING


def figures(table):
    """Every figure of the bench, by name."""
    closed, opened = sample_window(table)
    levels, steps = pedestals(table, PEDESTAL_COPIES, opened)
    result = {"window_ns": (opened - closed) * 1e9,
              "settle_error_lsb": settle_error_lsb(table, SETTLE_COPY, opened)}
    for level, step in zip(levels, steps):
        result[f"pedestal_{level * 1e3:.0f}mv_mv"] = step * 1e3
    result["pedestal_mv"] = float(np.max(np.abs(steps))) * 1e3
    result["pedestal_nonlinear_lsb"] = nonlinear_part(levels, steps) / LSB
    result["droop_lsb"] = droop(table, DROOP_COPIES, opened) / LSB
    drift_levels, shifts = drift_shifts(table, DRIFT_COPIES, opened)
    for copy, shift in zip(DRIFT_COPIES, shifts):
        result[f"hold_drift_{copy[1:]}0mv_mv"] = shift * 1e3
    result["hold_drift_pct"] = float(np.max(np.abs(shifts))) / RAMP_SWING * 100
    result["hold_drift_nonlinear_lsb"] = nonlinear_part(drift_levels, shifts) / LSB
    return result


def main():
    return waves.print_figures("sample_hold", lambda: figures(waves.read_table(waves.run_file("sample_hold.txt"))))


if __name__ == "__main__":
    sys.exit(main())
