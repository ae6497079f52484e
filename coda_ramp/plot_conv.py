"""Plot of a conv run: ramp, held input, comparator and the accepted codes."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from coda_ramp import conv  # noqa: E402
from coda_ramp.waves import column, read_table  # noqa: E402

NAMES = {"zs": "zero scale", "fs": "full scale", "in": "vin"}


def plot(table, path, title):
    t = column(table, "time") * 1e6
    accepted = conv.conversions_of(table)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 4.6), sharex=True, height_ratios=(3, 1))

    top.plot(t, column(table, "xadc.ramp"), linewidth=0.7, label="ramp")
    top.plot(t, column(table, "xadc.hold"), linewidth=0.9, label="hold")
    for item in accepted:
        strobe = item.strobe.time * 1e6
        top.annotate(f"{item.strobe.code}\n{NAMES[item.source]}", (strobe, 0.47), fontsize=6, ha="center")
        top.axvline(strobe, color="0.8", linewidth=0.5)
    top.set_ylim(0.0, 0.52)
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=7)
    top.set_title(title, fontsize=9)

    bottom.plot(t, column(table, "cmp"), linewidth=0.5, label="cmp")
    bottom.plot(t, column(table, "samp") + 1.4, linewidth=0.5, label="samp")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=7)

    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m coda_ramp.plot_conv CONV_TXT OUT_PNG TITLE", file=sys.stderr)
        return 2
    try:
        plot(read_table(argv[0]), argv[1], argv[2])
    except (ValueError, OSError) as error:
        print(f"plot_conv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
