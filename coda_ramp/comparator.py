"""Figures of the comparator bench: delay against the held level, preamp gain and latch offset."""

import sys

import numpy as np

from coda_ramp import waves

LEVELS = {"0p1": 0.1, "0p2": 0.2, "0p3": 0.3, "0p4": 0.4}

# The held level counts as reached within this distance.
LEVEL_BAND = 5e-3

# The first clock periods carry the start-up of the latches and the bias, and are left out.
SETTLE = 6e-9

# Slopes for the gain are fitted over this span either side of each crossing.
GAIN_SPAN = 1e-9


def clock_period(time, clock):
    """Median spacing of the rising clock edges."""
    level = 0.5 * float(np.max(clock))
    edges = waves.crossings(time, clock, level, "rise")
    if edges.size < 3:
        raise ValueError("fewer than three rising clock edges")
    return float(np.median(np.diff(edges))), edges


def period_mean(time, values, period, step=1e-12):
    """Running mean over one clock period, centred, on a uniform grid inside the record."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    grid = np.arange(time[0], time[-1], step)
    sampled = np.interp(grid, time, values)
    width = int(round(period / step))
    if width < 2 or width >= grid.size:
        raise ValueError("the record is shorter than one clock period")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (sampled[1:] + sampled[:-1]) * step)))
    mean = (area[width:] - area[:-width]) / (width * step)
    return grid[:-width] + 0.5 * width * step, mean


def rising_zero(time, values, after, what):
    """The first rise of a signal through zero after a time, which must stay above zero at the end."""
    found = waves.crossings(time, values, 0.0, "rise")
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"{what} never rises through zero")
    if values[-1] <= 0:
        raise ValueError(f"{what} ends below zero")
    return float(found[0])


def delay(time, ramp, hold, outp, outn, period, settle=SETTLE):
    """Ramp crossing to the crossing of the preamp's differential output, both averaged over one period."""
    start = time[0] + settle
    grid, sense = period_mean(time, np.asarray(ramp) - np.asarray(hold), period)
    crossing_in = rising_zero(grid, sense, start, "the ramp against the held level")
    grid, output = period_mean(time, np.asarray(outp) - np.asarray(outn), period)
    crossing_out = rising_zero(grid, output, start, "the differential output")
    return crossing_out - crossing_in, crossing_in, crossing_out


def slope_near(time, values, centre, span=GAIN_SPAN):
    """Least-squares slope of a signal over a span either side of a time."""
    inside = (time >= centre - span) & (time <= centre + span)
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"too few points near {centre:g} for a slope")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def gain(time, ramp, hold, outp, outn, period, crossing_in, crossing_out):
    """Differential gain as the ratio of output and input slopes, each at its own crossing."""
    grid, sense = period_mean(time, np.asarray(ramp) - np.asarray(hold), period)
    slope_in = slope_near(grid, sense, crossing_in)
    grid, output = period_mean(time, np.asarray(outp) - np.asarray(outn), period)
    slope_out = slope_near(grid, output, crossing_out)
    if slope_in <= 0:
        raise ValueError("the ramp does not rise at its crossing")
    return slope_out / slope_in


def latch_trips(time, difference, cmp, edges, period, high):
    """Trip points of the latch on the rising and the falling half of a differential ramp.

    Each clock edge takes the input difference at the edge and the decision just before the
    next edge. A trip lies halfway between the last edge of the old decision and the first of
    the new one.
    """
    time, difference, cmp = (np.asarray(array, float) for array in (time, difference, cmp))
    turn = time[int(np.argmax(difference))]
    edges = edges[(edges > time[0] + SETTLE) & (edges + 0.9 * period < time[-1])]
    inputs = np.interp(edges, time, difference)
    decisions = np.interp(edges + 0.9 * period, time, cmp) > high

    trips = []
    for wanted, part in ((True, edges < turn), (False, edges > turn)):
        index = np.nonzero(part)[0]
        if index.size < 2 or decisions[index[0]] == wanted:
            raise ValueError("the latch starts a ramp half already decided")
        changed = index[decisions[index] == wanted]
        if changed.size == 0:
            raise ValueError("the latch never trips on a ramp half")
        first = changed[0]
        trips.append((0.5 * (inputs[first] + inputs[first - 1]), edges[first]))
    return trips[0], trips[1]


def clock_to_output(time, cmp, edge, rising, level):
    """Time from a clock edge to the output passing a level in the given direction."""
    return waves.first_crossing(time, cmp, level, "rise" if rising else "fall", after=edge) - edge


def segment(time, hold, level, settle=SETTLE):
    """Index range during which the held node sits at a level, less its first settle time."""
    inside = np.nonzero(np.abs(np.asarray(hold) - level) < LEVEL_BAND)[0]
    if inside.size == 0:
        raise ValueError(f"the held node never reaches {level:g} V")
    first, last = inside[0], inside[-1]
    if np.any(np.abs(np.asarray(hold)[first:last + 1] - level) >= LEVEL_BAND):
        raise ValueError(f"the held node leaves {level:g} V and comes back")
    start = int(np.searchsorted(time, time[first] + settle))
    if last - start < 10:
        raise ValueError(f"the held node stays at {level:g} V too briefly")
    return start, last + 1


def check_decision(cmp, name, high):
    """The latch output must be low at the start of a segment and high at its end."""
    if cmp[0] > high:
        raise ValueError(f"cmp is high at the start of the {name} segment")
    if cmp[-1] < high:
        raise ValueError(f"cmp never goes high in the {name} segment")


def figures(table):
    """Every figure of the bench, by name."""
    time = table["time"]
    clock = waves.column(table, "clk")
    period, edges = clock_period(time, clock)
    half_supply = 0.5 * float(np.max(clock))
    result, delays, gains = {}, [], []
    records = [waves.column(table, name) for name in ("ramp", "hold", "pout", "pnout", "cmp")]
    for name, level in LEVELS.items():
        start, stop = segment(time, records[1], level)
        part = time[start:stop]
        signals = [record[start:stop] for record in records[:4]]
        value, crossing_in, crossing_out = delay(part, *signals, period, settle=0.0)
        check_decision(records[4][start:stop], name, half_supply)
        delays.append(value)
        gains.append(gain(part, *signals, period, crossing_in, crossing_out))
        result[f"delay_{name}_ns"] = value * 1e9
    result["delay_spread_ns"] = (max(delays) - min(delays)) * 1e9
    result["preamp_gain"] = min(gains)

    difference = waves.column(table, "inp_lo") - waves.column(table, "inn_lo")
    cmp = waves.column(table, "cmp_lo")
    (rise, rise_edge), (fall, fall_edge) = latch_trips(time, difference, cmp, edges, period, half_supply)
    # Signed, positive when inp must exceed inn for a high decision. Digits below 1 uV mean
    # nothing at a 1.8 mV step a clock, so they are dropped, and a negative zero prints as 0.
    result["latch_offset_mv"] = round(0.5 * (rise + fall) / result["preamp_gain"] * 1e3, 3) + 0.0
    result["latch_hysteresis_mv"] = (rise - fall) * 1e3
    result["latch_delay_ns"] = 1e9 * max(clock_to_output(time, cmp, rise_edge, True, half_supply),
                                         clock_to_output(time, cmp, fall_edge, False, half_supply))
    return result


def main():
    return waves.print_figures("comparator", lambda: figures(waves.read_table(waves.run_file("comparator.txt"))))


if __name__ == "__main__":
    sys.exit(main())
