"""Figures of the preamp bench: input saturation over the ramp, gain, time constant and latch kick."""

import math
import sys

import numpy as np

from coda_ramp.waves import column, print_figures, read_table, run_file

SWEEP_START = 0.08
SWEEP_STOP = 0.50
SPAN_TOLERANCE = 1e-3
COPIES = ("lo", "hi")
SIDES = ("inp", "inn")

# The latches and the bias start up over the first clock periods, which are left out.
SETTLE = 6e-9

# The kick is read over whole clock periods once the kick copy has settled.
KICK_START = 20e-9

# The gain is read this far below the first pole, where it is flat to well under 0.1%.
LOW_FREQUENCY = 1e6

KICK_NODES = {"kick_out_mv": ("outp_k", "outn_k"), "kick_pair_mv": ("xpa_k.dp", "xpa_k.dn"),
              "kick_ramp_mv": ("kin_p",), "kick_hold_mv": ("kin_n",)}


def sweep_window(time, ramp, settle=SETTLE):
    """Points of the sweep with the ramp inside 0.08 to 0.50 V, after the start-up; the sweep must cover it."""
    time, ramp = np.asarray(time, float), np.asarray(ramp, float)
    late = time >= time[0] + settle
    if not np.any(late):
        raise ValueError("the record ends before the start-up is over")
    low, high = ramp[late].min(), ramp[late].max()
    if low > SWEEP_START + SPAN_TOLERANCE or high < SWEEP_STOP - SPAN_TOLERANCE:
        raise ValueError(f"the ramp runs from {low:.4f} to {high:.4f} V, not over {SWEEP_START} to {SWEEP_STOP} V")
    return late & (ramp >= SWEEP_START - SPAN_TOLERANCE) & (ramp <= SWEEP_STOP + SPAN_TOLERANCE)


def saturation_margin(vds, vdss, inside):
    """Smallest |VDS| - |VDSAT| over the window, in V; negative where the device is in triode."""
    vds, vdss = np.asarray(vds, float), np.asarray(vdss, float)
    if vds.shape != vdss.shape or vds.shape != inside.shape:
        raise ValueError("VDS, VDSAT and the window differ in length")
    return float(np.min(np.abs(vds[inside]) - np.abs(vdss[inside])))


def margins(table, prefix):
    """Worst margin of each side over both held levels, by side, for the devices recorded under prefix."""
    inside = sweep_window(table["time"], column(table, "ramp"))
    found = {}
    for side in SIDES:
        found[side] = min(saturation_margin(column(table, f"{prefix}vds_{copy}_{side}"),
                                            column(table, f"{prefix}vdss_{copy}_{side}"), inside)
                          for copy in COPIES)
    return found


def peak_to_peak(time, values, start=KICK_START):
    """Peak-to-peak of a signal from start to the end of the record."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    late = time >= start
    if np.count_nonzero(late) < 10:
        raise ValueError(f"the record holds too little after {start:g} s for a kick")
    return float(np.ptp(values[late]))


def low_frequency_gain(frequency, gain, at=LOW_FREQUENCY):
    """Gain at the low-frequency end of the sweep, which must start there."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the AC sweep needs three or more rising frequencies")
    if frequency[0] > at * 1.001:
        raise ValueError(f"the AC sweep starts at {frequency[0]:g} Hz, above {at:g} Hz")
    return float(np.interp(at, frequency, gain))


def time_constant(frequency, gain, at=LOW_FREQUENCY):
    """1 / (2 pi f) at the first frequency where the gain falls to 1/sqrt(2) of its low-frequency value."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    flat = low_frequency_gain(frequency, gain, at)
    if flat <= 0:
        raise ValueError("the low-frequency gain is not positive")
    level = flat / math.sqrt(2)
    below = np.nonzero((gain[:-1] >= level) & (gain[1:] < level))[0]
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB within the sweep")
    index = below[0]
    # interpolate on log frequency, as the sweep is logarithmic
    share = (gain[index] - level) / (gain[index] - gain[index + 1])
    corner = 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
    return 1 / (2 * math.pi * corner)


def ac_figures(table):
    """Worst gain and time constant over the clock states recorded in the AC table."""
    frequency = table["frequency"] if "frequency" in table else None
    if frequency is None:
        raise ValueError("the AC table has no frequency column")
    states = [name for name in table if name != "frequency"]
    if len(states) < 2:
        raise ValueError("the AC table needs the gain with the latch in reset and in evaluation")
    gains = [low_frequency_gain(frequency, table[name]) for name in states]
    taus = [time_constant(frequency, table[name]) for name in states]
    return min(gains), max(taus)


def figures(table, ac_table):
    """Every figure of the bench, by name."""
    result = {}
    inputs = margins(table, "")
    pair = margins(table, "p")
    result["input_sat_margin_inp_mv"] = inputs["inp"] * 1e3
    result["input_sat_margin_inn_mv"] = inputs["inn"] * 1e3
    result["input_sat_margin_mv"] = min(inputs.values()) * 1e3
    result["pair_sat_margin_mv"] = min(pair.values()) * 1e3
    gain, tau = ac_figures(ac_table)
    result["gain"] = gain
    result["time_constant_ns"] = tau * 1e9
    time = table["time"]
    for name, nodes in KICK_NODES.items():
        result[name] = max(peak_to_peak(time, column(table, node)) for node in nodes) * 1e3
    outputs = column(table, "outp_k") - column(table, "outn_k")
    result["kick_out_differential_mv"] = peak_to_peak(time, outputs) * 1e3
    return result


def main():
    return print_figures("preamp", lambda: figures(read_table(run_file("preamp.txt")),
                                                   read_table(run_file("preamp_ac.txt"))))


if __name__ == "__main__":
    sys.exit(main())
