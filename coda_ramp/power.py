"""Supply power of the analog macro over whole frames."""

import sys

import numpy as np

from coda_ramp.waves import column, crossings, read_table, run_file, value_at

FRAMES = 2


def frame_power_mw(t, vdd, energy, samp, frames=FRAMES):
    """Mean supply power from one sample-switch rising edge to the one frames later, from the supply energy."""
    edges = crossings(t, samp, float(np.mean(vdd)) / 2, "rise")
    if edges.size < frames + 1:
        raise ValueError(f"{frames} whole frames need {frames + 1} sample edges, the record has {edges.size}")
    start, stop = edges[0], edges[frames]
    mean = (value_at(t, energy, stop) - value_at(t, energy, start)) / (stop - start)
    if mean <= 0:
        raise ValueError(f"the macro takes {mean * 1e3:.4g} mW from its supply, so the current has the wrong sign")
    return mean * 1e3


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        table = read_table(argv[0] if argv else run_file("power.txt"))
        analog = frame_power_mw(column(table, "time"), column(table, "vdd_macro"), column(table, "energy"),
                                column(table, "samp"))
    except ValueError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"analog_mw = {analog:.5f}")
    print("total_mw is not printed: it adds the routed controller's power report, and the controller is not "
          "routed yet", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
