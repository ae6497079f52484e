"""Transfer and INL/DNL plots of the model, with the parameters that a model bench run printed."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coda_ramp import model  # noqa: E402

PARAMETER_PREFIXES = ("ramp_", "delay_", "latch_", "pedestal_", "hold_drift_")


def parameters_from(log):
    """The model's parameters from the lines that the model bench printed."""
    found = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value and name.startswith(PARAMETER_PREFIXES):
            found[name] = float(value)
    needed = len(model.DELAY_NAMES) + len(model.PEDESTAL_NAMES) + len(model.DRIFT_NAMES) + 6
    if len(found) != needed:
        raise ValueError(f"{log} holds {len(found)} model parameters, not {needed}")
    return found


def histograms(lines):
    """Each phase's sweep as (start, stop, points, hits)."""
    result = {}
    for line in lines:
        words = line.split()
        if words and words[0] == "histogram":
            result[int(words[1])] = (float(words[2]), float(words[3]), int(words[4]), [int(w) for w in words[5:]])
    if len(result) != model.PHASES:
        raise ValueError(f"the model printed {len(result)} histograms, not {model.PHASES}")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: plot_model LOG WORK TRANSFER_PNG LINEARITY_PNG", file=sys.stderr)
        return 2
    log, work, transfer_png, linearity_png = argv
    try:
        sweeps = histograms(model.run_model(Path(work), parameters_from(log), "+histogram"))
    except (ValueError, OSError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    source = "model with the parameters of the model bench at tt (extracted ramp core)"

    # transfer at phase 0
    start, stop, points, hits = sweeps[0]
    levels = start + (stop - start) * np.arange(points + 1) / points
    codes = np.repeat(np.arange(256), hits)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(levels * 1e3, codes, linewidth=1)
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("raw code")
    axes.set_title(f"Transfer, {source}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(transfer_png)
    plt.close(figure)

    # INL and DNL at two phases, worst over all
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    worst_inl = worst_dnl = 0.0
    for phase, sweep in sorted(sweeps.items()):
        codes, inl, dnl = model.linearity_curves(*sweep)
        if phase % 8 == 0:
            label = f"{2.0 * phase / model.PHASES:.1f} ns"
            inl_axes.plot(codes, inl, linewidth=0.8, label=label)
            dnl_axes.plot(codes, dnl, linewidth=0.8, label=label)
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
        worst_dnl = max(worst_dnl, float(np.max(np.abs(dnl))))
    inl_axes.legend(title="added delay", fontsize=7, title_fontsize=7, ncol=4)
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("raw code")
    for axes in (inl_axes, dnl_axes):
        axes.grid(True, linewidth=0.3)
    inl_axes.set_title(f"INL and DNL over 16 delay phases (worst {worst_inl:.3f} and {worst_dnl:.3f} LSB),\n{source}",
                       fontsize=9)
    figure.tight_layout()
    figure.savefig(linearity_png)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
