"""Codes of the whole-circuit conversions, tied to their sample windows, and the corrected code error."""

import sys
from dataclasses import dataclass

import numpy as np

from coda_ramp.waves import column, crossings, read_table, run_file, value_at

CLOCK = 2e-9
ZERO_SCALE = 0.100
FULL_SCALE = 0.400
CORRECTED_COUNTS = 203

# The sample switch opens at cycle 300 and the result of that sample is strobed at cycle 256 of the next frame.
SAMPLE_TO_STROBE = (312 - 300 + 256) * CLOCK
TIE_TOLERANCE = 4e-9

# Each test count is the mean of four conversions with the pin a quarter count either side of nominal.
TEST_STEPS = (-0.555e-3, -0.185e-3, 0.185e-3, 0.555e-3)
STEP_TOLERANCE = 20e-6
INPUT_LEVELS = (0.15, 0.25, 0.35)
INPUT_TOLERANCE = 1e-3

# The datasheet tells the user to discard the first two valid results after any change of test, and the
# first one after power-up, whose ramp starts before the bias has settled.
DISCARD_AFTER_TEST_CHANGE = 2
DISCARD_AFTER_POWER_UP = 1

# The ramp is sampled once a cycle just before each rising clock edge, so the latch's kick on every
# edge is the same in every sample. The controller releases the ramp four cycles before cycle 0.
SAMPLE_BEFORE_EDGE = 0.25e-9
COUNT_CYCLES = 256
FRAME = 312 * CLOCK
STRAIGHT_FROM = 10
STRAIGHT_TO = 250
SLOPE_WINDOW = 30

# The preamp's input loading follows the ramp against the held level. The local slope sags from about
# 40 cycles before the frame's own crossing, the crossing kicks the ramp, and after it the slope sits
# higher, so the straightness with the crossing excluded uses only the cycles up to this many before it.
CROSSING_GUARD = 40

# Errors of the bias nodes that move the ramp slope by 0.01%: vbp through the gm/ID of 13 to 17 of the
# mirror device, vbc through the mirror device's output conductance, without the reference's correction.
VBP_ERROR = 6e-6
VBC_ERROR = 0.3e-3


@dataclass
class Strobe:
    time: float
    code: int
    over: bool


@dataclass
class Conversion:
    strobe: Strobe
    source: str
    level: float


def decode_strobes(t, valid, bits, over, threshold):
    """Code and over flag of every one-cycle valid pulse; bits are dout[0] first."""
    if len(bits) != 8:
        raise ValueError(f"dout has 8 bits, not {len(bits)}")
    rises = crossings(t, valid, threshold, "rise")
    falls = crossings(t, valid, threshold, "fall")
    strobes = []
    for rise in rises:
        fall = falls[falls > rise]
        if fall.size == 0 or not 0.5 * CLOCK < fall[0] - rise < 1.5 * CLOCK:
            raise ValueError(f"valid rising at {rise * 1e9:.2f} ns is not a one-cycle strobe")
        middle = (rise + fall[0]) / 2
        levels = [value_at(t, bit, middle) for bit in [*bits, over]]
        if any(abs(level - threshold) < 0.5 * threshold for level in levels):
            raise ValueError(f"dout or over is not at a logic level during the strobe at {rise * 1e9:.2f} ns")
        logic = [level > threshold for level in levels]
        code = sum(1 << index for index, high in enumerate(logic[:8]) if high)
        strobes.append(Strobe(rise, code, logic[8]))
    return strobes


def sample_windows(t, samp, threshold):
    """(start, end) of every closed sample window."""
    rises = crossings(t, samp, threshold, "rise")
    falls = crossings(t, samp, threshold, "fall")
    windows = []
    for rise in rises:
        fall = falls[falls > rise]
        if fall.size:
            windows.append((rise, fall[0]))
    return windows


def tie_strobes(strobes, windows, record_end):
    """Pair each strobe with the window it reports; a strobe without a window or a window without a strobe fails."""
    pairs = []
    for strobe in strobes:
        found = [window for window in windows if abs(strobe.time - window[1] - SAMPLE_TO_STROBE) < TIE_TOLERANCE]
        if len(found) != 1:
            raise ValueError(f"the strobe at {strobe.time * 1e9:.1f} ns has no sample window "
                             f"{SAMPLE_TO_STROBE * 1e9:.0f} ns before it")
        pairs.append((strobe, found[0]))
    reported = {window for _, window in pairs}
    for window in windows:
        if window not in reported and window[1] + SAMPLE_TO_STROBE + TIE_TOLERANCE < record_end:
            raise ValueError(f"the sample window ending at {window[1] * 1e9:.1f} ns has no strobe")
    return pairs


def selection(t, sel_in, sel_zs, sel_fs, window, threshold):
    """The one source whose mux switch was on through the whole window."""
    names = ("in", "zs", "fs")
    chosen = set()
    for time in np.linspace(window[0], window[1], 5):
        on = [name for name, sel in zip(names, (sel_in, sel_zs, sel_fs)) if value_at(t, sel, time) > threshold]
        if len(on) != 1:
            raise ValueError(f"the mux selection is not one-hot at {time * 1e9:.1f} ns")
        chosen.add(on[0])
    if len(chosen) != 1:
        raise ValueError(f"the mux selection changes inside the window ending at {window[1] * 1e9:.1f} ns")
    return chosen.pop()


def held_level(t, y, window):
    """The pin level through a window, which must not move inside it."""
    inside = (t >= window[0]) & (t <= window[1])
    values = np.concatenate([y[inside], [value_at(t, y, window[0]), value_at(t, y, window[1])]])
    if np.ptp(values) > STEP_TOLERANCE / 4:
        raise ValueError(f"the selected pin moves inside the window ending at {window[1] * 1e9:.1f} ns")
    return float(np.mean(values))


def test_changes(t, test0, test1, threshold):
    """Times at which either test pin changes."""
    return sorted([*crossings(t, test0, threshold, "both"), *crossings(t, test1, threshold, "both")])


def discard_after(pairs, events, count):
    """Drop the first count strobes after each event: a change of test, or a rise of rst_n."""
    dropped = set()
    for event in events:
        later = [index for index, (strobe, _) in enumerate(pairs) if strobe.time > event]
        dropped.update(later[:count])
    return [pair for index, pair in enumerate(pairs) if index not in dropped]


def count_edges(strobe_time, edges):
    """Rising clock edges that start cycles 0 to 255 of the count ending at a strobe."""
    before = edges[edges < strobe_time]
    if before.size < COUNT_CYCLES + 1:
        raise ValueError(f"the record holds no whole count before the strobe at {strobe_time * 1e9:.1f} ns")
    return before[-COUNT_CYCLES - 1:-1]


def ramp_samples(t, ramp, strobe_time, edges):
    """The ramp just before the edge that starts each cycle of one count."""
    return np.interp(count_edges(strobe_time, edges) - SAMPLE_BEFORE_EDGE, t, ramp)


def slope_deviation(samples, start=STRAIGHT_FROM, stop=STRAIGHT_TO, window=SLOPE_WINDOW):
    """Worst local slope over sliding windows against the mean slope from start to stop, in percent."""
    samples = np.asarray(samples, float)
    if stop >= samples.size or stop - start < 2 * window:
        raise ValueError(f"cycles {start} to {stop} hold fewer than two windows of {window}")
    mean = (samples[stop] - samples[start]) / (stop - start)
    if mean <= 0:
        raise ValueError("the ramp does not rise")
    local = (samples[start + window:stop + 1] - samples[start:stop + 1 - window]) / window
    return float(np.max(np.abs(local / mean - 1)) * 100)


def crossing_cycle(samples, held):
    """The first cycle at which the ramp stands above the held level."""
    above = np.nonzero(np.asarray(samples) > held)[0]
    return int(above[0]) if above.size else len(samples)


def straightness(t, ramp, hold, strobe_time, edges):
    """Deviation over cycles 10 to 250, deviation up to the guard before the crossing (None when too
    short), and the first count step against the mean step."""
    samples = ramp_samples(t, ramp, strobe_time, edges)
    held = value_at(t, hold, count_edges(strobe_time, edges)[STRAIGHT_FROM])
    whole = slope_deviation(samples)
    stop = min(crossing_cycle(samples, held) - CROSSING_GUARD, STRAIGHT_TO)
    before = slope_deviation(samples, stop=stop) if stop - STRAIGHT_FROM >= 2 * SLOPE_WINDOW else None
    mean = (samples[STRAIGHT_TO] - samples[STRAIGHT_FROM]) / (STRAIGHT_TO - STRAIGHT_FROM)
    return whole, before, (samples[1] - samples[0]) / mean


def settle_time(t, node, count_starts, error):
    """Time after which the node, sampled at every cycle of every count, stays within error of the last
    count's sample at the same cycle; the first sample's time when it never leaves."""
    grids = [start - SAMPLE_BEFORE_EDGE + np.arange(COUNT_CYCLES) * CLOCK for start in count_starts]
    final = np.interp(grids[-1], t, node)
    late = [grid[np.abs(np.interp(grid, t, node) - final) > error] for grid in grids]
    outside = np.concatenate(late)
    return float(outside.max() + CLOCK) if outside.size else float(grids[0][0])


def frame_figures(t, vbc, vstart, charge, strobe_times, edges):
    """Worst drift of vbc from cycle 0 to 250 of a count, the mean charge that the macro pushes into the
    vstart source a frame, and the largest move of the vstart pin from its level at cycle 250."""
    if len(strobe_times) < 2:
        raise ValueError("the vstart charge needs two strobes, one whole frame apart")
    drift, excursion = [], []
    for strobe in strobe_times:
        cycles = count_edges(strobe, edges)
        drift.append(value_at(t, vbc, cycles[STRAIGHT_TO]) - value_at(t, vbc, cycles[0]))
        level = value_at(t, vstart, cycles[STRAIGHT_TO])
        frame = (t >= cycles[0]) & (t <= cycles[0] + FRAME)
        excursion.append(float(np.max(np.abs(vstart[frame] - level))))
    delivered = (value_at(t, charge, strobe_times[-1]) - value_at(t, charge, strobe_times[0]))
    worst = drift[int(np.argmax(np.abs(drift)))]
    return worst, delivered / (len(strobe_times) - 1), max(excursion)


def code_error(count, vin, zs, fs):
    """Code error in corrected counts, with the test counts of the same corner."""
    span = fs - zs
    if span <= 0:
        raise ValueError(f"the full-scale count {fs:g} does not lie above the zero-scale count {zs:g}")
    ideal = zs + (vin - ZERO_SCALE) / (FULL_SCALE - ZERO_SCALE) * span
    return (count - ideal) * CORRECTED_COUNTS / span


def test_count(conversions, source, nominal):
    """Mean of the four stepped conversions of a test pin, in step order."""
    chosen = sorted((c for c in conversions if c.source == source), key=lambda c: c.level)
    steps = [c.level - nominal for c in chosen]
    if len(chosen) != len(TEST_STEPS) or any(abs(s - e) > STEP_TOLERANCE for s, e in zip(steps, TEST_STEPS)):
        found = ", ".join(f"{s * 1e3:+.3f}" for s in steps) or "none"
        raise ValueError(f"{source} needs one conversion at each quarter-count step, found steps of {found} mV")
    return [c.strobe.code for c in chosen]


def figures(conversions):
    """Test counts, codes and errors of one run, as name and value."""
    zs_counts = test_count(conversions, "zs", ZERO_SCALE)
    fs_counts = test_count(conversions, "fs", FULL_SCALE)
    zs, fs = float(np.mean(zs_counts)), float(np.mean(fs_counts))
    result = {f"zs_count_{n}": c for n, c in enumerate(zs_counts, 1)}
    result.update({f"fs_count_{n}": c for n, c in enumerate(fs_counts, 1)})
    result.update(count_zs=zs, count_fs=fs)
    errors = []
    inputs = [c for c in conversions if c.source == "in"]
    for level in INPUT_LEVELS:
        near = [c for c in inputs if abs(c.level - level) < INPUT_TOLERANCE]
        if len(near) != 1:
            raise ValueError(f"expected one conversion of vin at {level} V, found {len(near)}")
        name = f"{level:.2f}".replace(".", "p")
        error = code_error(near[0].strobe.code, near[0].level, zs, fs)
        result[f"code_{name}"] = near[0].strobe.code
        result[f"error_{name}_lsb"] = error
        errors.append(abs(error))
    if len(inputs) != len(INPUT_LEVELS):
        raise ValueError(f"expected {len(INPUT_LEVELS)} conversions of vin, found {len(inputs)}")
    result["over_count"] = sum(c.strobe.over for c in conversions)
    result["code_error_lsb"] = max(errors)
    return result


def logic_threshold(table):
    return float(np.max(column(table, "vdd"))) / 2


def all_pairs(table):
    """Every strobe of a run tied to its sample window."""
    t = column(table, "time")
    threshold = logic_threshold(table)
    bits = [column(table, f"dout{index}") for index in range(8)]
    strobes = decode_strobes(t, column(table, "valid"), bits, column(table, "over"), threshold)
    if not strobes:
        raise ValueError("the run has no strobe")
    windows = sample_windows(t, column(table, "samp"), threshold)
    return tie_strobes(strobes, windows, t[-1])


def conversions_of(table):
    """Every accepted conversion of a conv run, with the pin level live in its sample window."""
    t = column(table, "time")
    threshold = logic_threshold(table)
    pairs = all_pairs(table)
    changes = test_changes(t, column(table, "test0"), column(table, "test1"), threshold)
    releases = crossings(t, column(table, "rst_n"), threshold, "rise")
    pins = {"in": column(table, "vin_in"), "zs": column(table, "vzs_in"), "fs": column(table, "vfs_in")}
    sels = [column(table, name) for name in ("sel_in", "sel_zs", "sel_fs")]
    result = []
    for strobe, window in discard_after(discard_after(pairs, releases, DISCARD_AFTER_POWER_UP), changes,
                                       DISCARD_AFTER_TEST_CHANGE):
        source = selection(t, *sels, window, threshold)
        result.append(Conversion(strobe, source, held_level(t, pins[source], window)))
    return result


def ramp_figures(table, conversions):
    """Ramp straightness of the accepted conversions, and the bias settling after rst_n rises."""
    t = column(table, "time")
    threshold = logic_threshold(table)
    edges = crossings(t, column(table, "clk"), threshold, "rise")
    ramp, hold = column(table, "xadc.ramp"), column(table, "xadc.hold")
    whole, before, first = [], [], []
    for conversion in conversions:
        result = straightness(t, ramp, hold, conversion.strobe.time, edges)
        whole.append(result[0])
        first.append(result[2])
        if result[1] is not None:
            before.append(result[1])
    if not before:
        raise ValueError("no accepted conversion has two slope windows before its crossing")
    figures = {"ramp_slope_deviation_pct": max(before), "ramp_slope_deviation_all_pct": max(whole),
               "ramp_first_step_ratio": first[int(np.argmax(np.abs(np.array(first) - 1)))]}

    strobes = [strobe for strobe, _ in all_pairs(table)]
    releases = crossings(t, column(table, "rst_n"), threshold, "rise")
    if releases.size != 1:
        raise ValueError(f"rst_n rises {releases.size} times, not once")
    starts = [count_edges(strobe.time, edges)[0] for strobe in strobes]
    vbc = settle_time(t, column(table, "xadc.xcore.vbc"), starts, VBC_ERROR)
    vbp = settle_time(t, column(table, "xadc.xcore.vbp"), starts, VBP_ERROR)
    settled = max(vbc, vbp)
    figures.update(vbc_settle_ns=(vbc - releases[0]) * 1e9, vbp_settle_ns=(vbp - releases[0]) * 1e9,
                   unsettled_results=sum(start < settled for start in starts),
                   unsettled_kept=sum(count_edges(c.strobe.time, edges)[0] < settled for c in conversions))

    # settled frames only, so that power-up takes no part
    steady = [strobe.time for strobe, start in zip(strobes, starts) if start >= settled]
    drift, charge, excursion = frame_figures(t, column(table, "xadc.xcore.vbc"), column(table, "vstart"),
                                             column(table, "vstart_charge"), steady, edges)
    figures.update(vbc_drift_mv=drift * 1e3, vstart_charge_fc=charge * 1e15, vstart_excursion_mv=excursion * 1e3)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        table = read_table(argv[0] if argv else run_file("conv.txt"))
        conversions = conversions_of(table)
        result = figures(conversions)
        result.update(ramp_figures(table, conversions))
    except ValueError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1
    for conversion in conversions:
        print(f"{conversion.strobe.time * 1e9:9.1f} ns  {conversion.source:2s}  {conversion.level:.5f} V"
              f"  code {conversion.strobe.code}{'  over' if conversion.strobe.over else ''}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
