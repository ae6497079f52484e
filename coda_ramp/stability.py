"""Overshoot and settling of loop responses to small current steps, from the stability bench."""

import sys

import numpy as np

from coda_ramp.waves import column, crossings, read_table, run_file

# share of each step's window over which a level counts as settled
LEVEL_SHARE = 0.05
SETTLE_SHARE = 0.01
FLAT_SHARE = 1e-3
RINGING_FLOOR = 1e-4



def step_edges(t, drive):
    """Times at which the drive passes half-way between its lowest and highest value, both ways."""
    drive = np.asarray(drive, float)
    low, high = drive.min(), drive.max()
    if not high > low:
        raise ValueError("the drive never steps")
    edges = crossings(t, drive, (low + high) / 2, "both")
    if edges.size == 0:
        raise ValueError("the drive has no edge")
    return edges


def _level(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points between {start:g} and {stop:g} s")
    return float(np.mean(y[inside])), float(np.ptp(y[inside]))


def step_response(t, y, edge, window_end, level_before):
    """Overshoot in percent of the step, and the settling time to 1% of it, after one edge."""
    length = window_end - edge
    final, spread = _level(t, y, window_end - LEVEL_SHARE * length, window_end)
    step = final - level_before
    if abs(step) <= 1e-12 * max(abs(final), abs(level_before), 1e-30):
        raise ValueError(f"the response does not move at the edge at {edge:g} s")
    if spread > SETTLE_SHARE * abs(step):
        raise ValueError(f"the response is still moving at the end of the step at {edge:g} s")

    after = (t > edge) & (t <= window_end)
    excess = (y[after] - final) * np.sign(step)
    overshoot_pct = 100 * max(excess.max(), 0.0) / abs(step)

    outside = np.abs(y[after] - final) > SETTLE_SHARE * abs(step)
    times = t[after]
    settle = times[np.nonzero(outside)[0][-1]] - edge if outside.any() else 0.0
    return overshoot_pct, settle, step


def lobes(t, y, final):
    """Peak excursion from the final value of each stretch between crossings of it, in order."""
    excess = np.asarray(y, float) - final
    signs = np.sign(excess)
    cuts = np.nonzero(signs[1:] * signs[:-1] < 0)[0] + 1
    return [part[np.argmax(np.abs(part))] for part in np.split(excess, cuts) if part.size]


def ringing_damping(t, y, edge, stop, step):
    """Damping ratio from the decay over half a period of the ringing after the first overshoot.

    The first overshoot is skipped, because a zero in the loop can lift it above what the poles
    alone give. None where the ringing has died out under the floor by then.
    """
    after = (t > edge) & (t <= stop)
    final, _ = _level(t, y, stop - LEVEL_SHARE * (stop - edge), stop)
    peaks = [peak / abs(step) for peak in lobes(t[after], y[after], final)]
    peaks = [peak for peak in peaks if abs(peak) > RINGING_FLOOR]
    first = next((index for index, peak in enumerate(peaks) if peak * np.sign(step) > 0), None)
    if first is None or len(peaks) < first + 3:
        return None
    decrement = np.log(abs(peaks[first + 1]) / abs(peaks[first + 2]))
    if decrement <= 0:
        raise ValueError(f"the ringing after the edge at {edge:g} s grows")
    return float(decrement / np.hypot(np.pi, decrement))


def phase_margin_deg(damping):
    """Phase margin of the two-pole loop whose closed-loop damping ratio this is."""
    root = np.sqrt(np.sqrt(1 + 4 * damping**4) - 2 * damping**2)
    return float(np.degrees(np.arctan(2 * damping / root)))


def flat_segments(t, drive, edges):
    """(start, stop) of each stretch over which the drive holds still, one more than the edges."""
    tolerance = FLAT_SHARE * np.ptp(drive)
    bounds = np.concatenate([[t[0]], edges, [t[-1]]])
    segments = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = (start + stop) / 2
        level = np.interp(middle, t, drive)
        moving = np.abs(drive - level) > tolerance
        before = np.nonzero(moving & (t < middle))[0]
        after = np.nonzero(moving & (t > middle))[0]
        segments.append((t[before[-1] + 1] if before.size else t[0], t[after[0] - 1] if after.size else t[-1]))
    return segments


def step_figures(t, drive, response):
    """Worst overshoot (%), settling time (s) and damping over every edge, and the mean ratio of response to drive step.

    The damping is the least over the edges that ring, and None where none does.
    """
    t = np.asarray(t, float)
    drive = np.asarray(drive, float)
    response = np.asarray(response, float)
    if not t.shape == drive.shape == response.shape or t.size < 10:
        raise ValueError("the step needs equal time, drive and response vectors of ten points or more")

    edges = step_edges(t, drive)
    segments = flat_segments(t, drive, edges)
    overshoots, settles, dampings, ratios = [], [], [], []
    for index, edge in enumerate(edges):
        (start, stop), (_, next_stop) = segments[index], segments[index + 1]
        before, _ = _level(t, response, stop - LEVEL_SHARE * (stop - start), stop)
        drive_before, _ = _level(t, drive, stop - LEVEL_SHARE * (stop - start), stop)
        overshoot, settle, step = step_response(t, response, edge, next_stop, before)
        drive_after, _ = _level(t, drive, next_stop - LEVEL_SHARE * (next_stop - edge), next_stop)
        overshoots.append(overshoot)
        settles.append(settle)
        dampings.append(ringing_damping(t, response, edge, next_stop, step))
        ratios.append(step / (drive_after - drive_before))
    rung = [damping for damping in dampings if damping is not None]
    return {"overshoot_pct": max(overshoots), "settle_s": max(settles),
            "damping": min(rung) if rung else None, "ratio": float(np.mean(ratios))}


def print_figures(prefix, figures, ratio=False):
    print(f"{prefix}_overshoot_pct = {figures['overshoot_pct']:.3f}")
    print(f"{prefix}_settle_ns = {figures['settle_s'] * 1e9:.2f}")
    if ratio:
        print(f"{prefix}_step_ratio = {figures['ratio']:.4f}")
    if figures["damping"] is None:
        print(f"{prefix}: no ringing above {RINGING_FLOOR:g} of the step")
    else:
        print(f"{prefix}_damping = {figures['damping']:.3f}")
        print(f"{prefix}_phase_margin_deg = {phase_margin_deg(figures['damping']):.1f}")


def main():
    try:
        table = read_table(run_file("stability.txt"))
        t = column(table, "time")
        reference = column(table, "iref_sink")
        ramp = step_figures(t, reference, column(table, "ramp_current"))
        pin = step_figures(t, reference, column(table, "iref"))
        common_mode = step_figures(t, column(table, "tail_sink"), column(table, "preamp_cm"))
    except ValueError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    print_figures("ramp", ramp, ratio=True)
    print_figures("iref_pin", pin)
    print_figures("preamp_cm", common_mode)
    return 0


if __name__ == "__main__":
    sys.exit(main())
