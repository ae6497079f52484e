"""Datasheet plots: comparator delay against the held level, and ramp current against ramp voltage."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coda_ramp import delay_tables, ramp  # noqa: E402
from coda_ramp.waves import column, read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SIZE = (8, 5)
DPI = 100
METADATA = {"Software": "python3 -m coda_ramp.plot_datasheet (make datasheet_plots)"}


def nominal_delays(folder, corner):
    """Held levels, and the mean, least and greatest delay over the clock shifts at the nominal rate."""
    table = delay_tables.read_csv(Path(folder) / f"comparator_delay_{corner}.csv", delay_tables.COMPARATOR_COLUMNS)
    rows = [dict(zip(table, values)) for values in zip(*table.values())]
    found = {level: values for (rate, level), values in delay_tables.over_phase(rows).items()
             if rate == delay_tables.NOMINAL_RATE}
    if len(found) < 2:
        raise ValueError(f"{folder}: fewer than two held levels at the nominal rate for {corner}")
    levels = sorted(found)
    return np.array(levels), *(np.array([found[level][index] for level in levels]) for index in range(3))


def delay_plot(folder, path, title):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        levels, mean, low, high = nominal_delays(folder, corner)
        line, = axes.plot(levels, mean, marker="o", markersize=4, label=corner)
        axes.fill_between(levels, low, high, color=line.get_color(), alpha=0.15, linewidth=0)
    axes.set_xlabel("held level (V)")
    axes.set_ylabel("delay, ramp crossing to preamp output crossing (ns)")
    axes.grid(color="0.9")
    axes.legend(title="mean over clock phase; band from least to greatest", fontsize=8, title_fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)


def ramp_sweep(folder, corner):
    """Ramp voltage, current and current change of one corner's swept record, checked as the ramp bench checks it."""
    table = read_table(Path(folder) / corner / "ramp.txt")
    voltage, current = column(table, "ramp"), column(table, "iramp")
    change_pct, _, mean = ramp.current_figures(voltage, current)
    inside = (voltage >= ramp.SWEEP_START - ramp.SPAN_TOLERANCE) & (voltage <= ramp.SWEEP_STOP + ramp.SPAN_TOLERANCE)
    order = np.argsort(voltage[inside])
    return voltage[inside][order], current[inside][order], mean, change_pct


def ramp_plot(folder, path, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        voltage, current, mean, change_pct = ramp_sweep(folder, corner)
        top.plot(voltage, current * 1e6, label=corner)
        bottom.plot(voltage, 100 * (current / mean - 1), label=f"{corner}, change {change_pct:.3f}%")
    top.set_ylabel("ramp current (uA)")
    top.legend(fontsize=8)
    bottom.set_ylabel("from its mean (%)")
    bottom.set_xlabel("ramp voltage (V)")
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(color="0.9")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coda_ramp.plot_datasheet")
    parser.add_argument("plot", choices=("delay", "ramp"))
    parser.add_argument("source", help="build/tables for delay, the ramp bench's run folder for ramp")
    parser.add_argument("output")
    parser.add_argument("title")
    parser.add_argument("run", help="the command that made the source, printed under the title")
    arguments = parser.parse_args(argv)
    draw = delay_plot if arguments.plot == "delay" else ramp_plot
    try:
        draw(arguments.source, arguments.output, f"{arguments.title}\n{arguments.run}")
    except (ValueError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
