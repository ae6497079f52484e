"""Noise estimates of the comparator and the hold capacitor from the totals that ngspice's .noise prints."""

import math
import os
import re
import sys
from pathlib import Path

from coda_ramp.waves import column, read_table, run_file

BOLTZMANN = 1.380649e-23
HOLD_CAPACITANCE = 1.8e-12
LSB = 0.300 / 203

_TOTAL = re.compile(r"^(onoise|inoise)_total(?:_(.+?))?\s*=\s*(\S+)\s*$")

# a noise source of the kit's poly and silicide resistors
RESISTOR_SOURCE = "body thermal noise"


def read_totals(path):
    """Integrated output and input noise (V rms), and each device's output share (V rms) with its sources.

    ngspice 45 prints an OSDI device's own total larger than the root sum of squares of its
    sources, and the circuit total equals the latter, so a device's share is built from its sources.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such noise table")
    entries, totals = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = _TOTAL.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()[:80]}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}:{number}: a noise total of {value} (negative thermal noise?) in {line.strip()[:80]}")
        if match[2] is None:
            totals[match[1]] = value
        elif match[1] == "onoise":
            entries.setdefault(match[2], []).append(value)
    if set(totals) != {"onoise", "inoise"}:
        raise ValueError(f"{path}: no onoise_total or inoise_total line")

    devices = {}
    for name in entries:
        sources = {other[len(name) + 1:]: values for other, values in entries.items() if other.startswith(name + "_")}
        if sources:
            devices[name] = (math.sqrt(sum(value**2 for values in sources.values() for value in values)), sources)
    for name in list(devices):
        if any(name.startswith(other + "_") for other in devices):
            del devices[name]
    return totals["onoise"], totals["inoise"], devices


def resistor_share(devices):
    """Output noise (V rms) of the kit's resistors, and how many there are."""
    resistors = [rms for rms, sources in devices.values() if any(RESISTOR_SOURCE in source for source in sources)]
    return math.sqrt(sum(rms**2 for rms in resistors)), len(resistors)


def low_frequency_gain(table):
    """Gain from the input to the output at the lowest frequency of a noise spectrum."""
    output = column(table, "onoise_spectrum")
    referred = column(table, "inoise_spectrum")
    if not referred[0] > 0:
        raise ValueError("the input-referred spectrum is zero at its first frequency")
    return float(output[0] / referred[0])


def kt_over_c_uv(temperature_c, capacitance=HOLD_CAPACITANCE):
    return 1e6 * math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def estimates(preamp, gain, latch, hold, temperature_c):
    """The figures, in microvolts unless named otherwise, from the three noise tables and the preamp gain."""
    preamp_out, _, preamp_devices = preamp
    _, latch_in, _ = latch
    hold_out, _, _ = hold
    if not gain > 1:
        raise ValueError(f"a preamp gain of {gain:.3g} cannot refer the latch to the input")
    resistors, count = resistor_share(preamp_devices)
    if count and resistors <= 0:
        raise ValueError("the preamp's resistors make no noise in .noise")

    figures = {
        "preamp_gain": gain,
        "preamp_out_uv": 1e6 * preamp_out,
        "preamp_in_uv": 1e6 * preamp_out / gain,
        "latch_in_uv": 1e6 * latch_in,
        "latch_at_preamp_in_uv": 1e6 * latch_in / gain,
        "hold_uv": 1e6 * hold_out,
        "hold_ktc_uv": kt_over_c_uv(temperature_c),
    }
    if count:
        figures["preamp_resistor_pct"] = 100 * (resistors / preamp_out) ** 2
    figures["hold_ktc_ratio"] = figures["hold_uv"] / figures["hold_ktc_uv"]
    total = math.sqrt(figures["preamp_in_uv"] ** 2 + figures["latch_at_preamp_in_uv"] ** 2 + figures["hold_uv"] ** 2)
    figures["total_input_uv"] = total
    figures["total_input_lsb"] = total * 1e-6 / LSB
    return figures


def largest(devices, total, count=4):
    ranked = sorted(devices.items(), key=lambda item: -item[1][0])[:count]
    return ", ".join(f"{name} {100 * (rms / total) ** 2:.0f}%" for name, (rms, _) in ranked)


def main():
    try:
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise ValueError("SIGNOFF_TEMP is not set, so kT is unknown")
        preamp = read_totals(run_file("noise_preamp.txt"))
        latch = read_totals(run_file("noise_latch.txt"))
        hold = read_totals(run_file("noise_hold.txt"))
        gain = low_frequency_gain(read_table(run_file("noise_preamp_spectrum.txt")))
        figures = estimates(preamp, gain, latch, hold, float(temperature))
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"largest at the preamp output: {largest(preamp[2], preamp[0])}")
    print(f"largest at the latch: {largest(latch[2], latch[0])}")
    print(f"largest on the hold node: {largest(hold[2], hold[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
