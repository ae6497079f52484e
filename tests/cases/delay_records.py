"""Synthetic records of the two comparator sweeps, with known delays, for the delay table tests."""

import numpy as np

from coda_ramp import delay_tables

VDD = 1.2
PERIOD = 2e-9
GAIN = 10.0
STEP = 20e-12

LATCH_PERIOD = 10e-9
LATCH_FIRST_EDGE = 5e-9
LATCH_STEP = 10e-12
EDGE_WIDTH = 20e-12


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def kick(time):
    """A spike on both outputs after every rising edge, as latch kickback."""
    return 0.05 * np.exp(-(time % PERIOD) / 100e-12)


def ripple(time):
    """A differential disturbance of zero mean over each clock period."""
    return 0.02 * np.sin(2 * np.pi * time / PERIOD)


def sweep(delays, rate=1.0, sign=1.0, step=STEP):
    """One ramp at a multiple of the nominal rate across every held level, the preamp lagging by the
    given delay at each level. The held level steps 20 mV past each crossing, as in the deck."""
    slope = rate * delay_tables.NOMINAL_SLOPE
    levels = np.array(delay_tables.LEVELS)
    steps = (levels[:-1] + 0.02 - 0.08) / slope
    time = np.arange(0.0, (0.425 - 0.08) / slope, step)

    index = np.searchsorted(steps, time)
    previous = np.concatenate(([levels[0]], levels[:-1]))[index]
    since = time - np.concatenate(([0.0], steps))[index]
    hold = levels[index] + (previous - levels[index]) * np.exp(-since / 1.8e-9)

    ramp = 0.08 + slope * time
    lag = np.array(delays)[index]
    difference = np.clip(sign * GAIN * (0.08 + slope * (time - lag) - hold), -0.3, 0.3)
    return {"time": time, "v(clk)": clock(time), "v(ramp)": ramp, "v(hold)": hold,
            "v(pout)": 0.35 + difference / 2 + kick(time) + ripple(time),
            "v(pnout)": 0.35 - difference / 2 + kick(time),
            "v(cmp)": np.where(difference > 0, VDD, 0.0)}


def step_at(time, middle):
    """A rise from 0 to 1 over EDGE_WIDTH, halfway at the given time."""
    return np.clip((time - middle) / EDGE_WIDTH + 0.5, 0.0, 1.0)


def latch_delay_ns(overdrive_mv):
    """Known clock-to-cmp delay: slower for a small overdrive, and 20 ps slower rising than falling."""
    return 0.30 + 0.05 * np.log10(10.0 / abs(overdrive_mv)) + (0.02 if overdrive_mv > 0 else 0.0)


def latch_sweep(scale=1.0, common_modes=None, skip_edge=None, invert=False, edges=None):
    """The latch sweep's record: one comparator a common mode, each edge deciding on the scheduled overdrive."""
    common_modes = delay_tables.COMMON_MODES if common_modes is None else common_modes
    schedule = np.array(delay_tables.SCHEDULE_MV)
    count = len(schedule) if edges is None else edges
    edge_times = LATCH_FIRST_EDGE + LATCH_PERIOD * np.arange(len(schedule))
    time = np.arange(0.0, edge_times[count - 1] + 5e-9, LATCH_STEP)

    index = np.searchsorted(edge_times[:-1] + 2e-9, time)
    overdrive = scale * 1e-3 * schedule[index]

    cmp = np.zeros_like(time)
    state = False
    for number, (edge, value) in enumerate(zip(edge_times, schedule)):
        wanted = value > 0
        if wanted == state or number == skip_edge:
            continue
        crossing = edge + 1e-9 * latch_delay_ns(value)
        cmp += step_at(time, crossing) if wanted else -step_at(time, crossing)
        state = wanted
    cmp = VDD * (1.0 - cmp if invert else cmp)

    clk = sum(step_at(time, edge) - step_at(time, edge + 1e-9) for edge in edge_times[:count])
    table = {"time": time, "v(clk)": VDD * clk}
    for name, common_mode in common_modes.items():
        difference = np.clip(12.0 * overdrive, -0.2, 0.2)
        table.update({f"v(inp_{name})": common_mode + overdrive, f"v(inn_{name})": np.full_like(time, common_mode),
                      f"v(pout_{name})": 0.4 + difference / 2, f"v(pnout_{name})": 0.4 - difference / 2,
                      f"v(cmp_{name})": cmp})
    return table


def write_wrdata(path, table):
    """A table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")
