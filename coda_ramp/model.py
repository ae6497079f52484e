"""Model bench: the block benches and the three test codes on transistors at one corner, then the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from coda_ramp import comparator, conv, ramp, sample_hold
from coda_ramp.waves import column, read_table

ROOT = Path(__file__).resolve().parents[1]

# Each block bench runs as in the sign-off, and the whole circuit converts only the three test codes.
DECKS = {
    "ramp": "benches/ramp.sp",
    "comparator": "benches/comparator.sp",
    "sample_hold": "benches/sample_hold.sp",
    "codes": "benches/model_codes.sp",
}
MODEL_SOURCES = ["model/coda_ramp_model.sv", "benches/model_tb.sv"]
COSIM_WRAPPER = "coda_ramp_ctrl_cosim.sv"

PHASES = 16
PEDESTAL_NAMES = [f"pedestal_{level}mv_mv" for level in range(100, 401, 50)]
DRIFT_NAMES = [f"hold_drift_{level}mv_mv" for level in range(100, 401, 50)]
DELAY_NAMES = ["delay_0p1_ns", "delay_0p2_ns", "delay_0p3_ns", "delay_0p4_ns"]


# decks
FLAT_CELL = "ramp_core"


def is_flat(netlist_text, cell=FLAT_CELL):
    """Whether the cell comes as an extracted netlist, with no subcircuit instance of its own blocks."""
    match = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"the netlist holds no {cell}")
    return not re.search(r"^x\S*\s.*\b(bias_gen|ramp_source)\s*$", match.group(1), re.IGNORECASE | re.MULTILINE)


def flatten_probes(line, instances):
    """Inner nets of an extracted cell joined with underscores below its instance, as Magic names them."""
    for instance in instances:
        line = re.sub(rf"\b({re.escape(instance)})\.([\w.]+)",
                      lambda m: f"{m.group(1)}.{m.group(2).replace('.', '_')}", line, flags=re.IGNORECASE)
    return line


def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def deck_text(deck, header, netlist, root=ROOT, flat=None, supplied=None):
    """A bench deck made to run on its own: the corner's header and the sign-off's netlist in place of the
    block files it supplies, the other block files (the analog top) and the bench files taken in, $ROOT set,
    and probes into an extracted ramp core renamed."""
    if flat is None or supplied is None:
        cells = Path(netlist).read_text()
        flat = is_flat(cells)
        supplied = subcircuits(cells)
    lines = Path(root, deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{deck} has no title line")
    instances = [line.split()[0] for line in lines
                 if flat and line[:1].lower() == "x" and line.split()[-1].lower() == FLAT_CELL]
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            text = Path(root, words[1]).read_text()
            if words[1].startswith("blocks/") and subcircuits(text) <= supplied:
                continue
            body.extend(text.splitlines() if words[1].startswith("blocks/")
                        else deck_text(words[1], header, netlist, root, flat, supplied).splitlines()[3:])
            continue
        body.append(flatten_probes(line.replace("$ROOT", str(root)), instances))
    return "\n".join(body) + "\n"


ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


def run_deck(name, folder, header, netlist):
    """Run one deck with ngspice in its own folder; a failed or erroring run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(DECKS[name], header, netlist))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if status.returncode != 0 or errors:
        raise ValueError(f"ngspice failed on the {name} deck (exit {status.returncode}): "
                         f"{errors[0] if errors else 'see run.log'}")


def read_run(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    return read_table(path)


# parameters from the block benches
def ramp_parameters(folder):
    change, resistance, current = ramp.current_figures(*(column(read_run(folder, "ramp.txt"), name)
                                                         for name in ("ramp", "iramp")))
    frames = read_run(folder, "ramp_frames.txt")
    figures = ramp.frame_figures(*(column(frames, name) for name in
                                   ("time", "ramp_run", "ramp_rst_run", "xrun.vbc", "vstart_charge")))
    return {"ramp_current_ua": current * 1e6, "ramp_resistance_gohm": resistance,
            "ramp_slope_mv": figures["slope_mv"], "ramp_start_mv": figures["count_start_mv"]}


def comparator_parameters(folder):
    figures = comparator.figures(read_run(folder, "comparator.txt"))
    names = [*DELAY_NAMES, "latch_offset_mv", "latch_delay_ns"]
    return {name: figures[name] for name in names}


def sample_hold_parameters(folder):
    figures = sample_hold.figures(read_run(folder, "sample_hold.txt"))
    return {name: figures[name] for name in [*PEDESTAL_NAMES, *DRIFT_NAMES]}


def transistor_codes(folder):
    """Raw codes of the three test inputs, in input order."""
    conversions = conv.conversions_of(read_run(folder, "model_codes.txt"))
    codes = []
    for level in conv.INPUT_LEVELS:
        near = [c for c in conversions if c.source == "in" and abs(c.level - level) < conv.INPUT_TOLERANCE]
        if len(near) != 1:
            raise ValueError(f"expected one conversion of vin at {level} V on transistors, found {len(near)}")
        codes.append(near[0].strobe.code)
    return codes


# the model
def rtl_files(root=ROOT):
    """The controller's sources: every file in rtl/ but the co-simulation wrapper."""
    found = sorted(str(path.relative_to(root)) for path in Path(root, "rtl").glob("*.sv")
                   if path.name != COSIM_WRAPPER)
    if not found:
        raise ValueError("rtl/ holds no controller source")
    return found


def run_model(folder, parameters, *plusargs):
    """Compile the model with the controller's RTL and run it; its printed lines."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    sources = [str(ROOT / path) for path in [*MODEL_SOURCES, *rtl_files()]]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_tb", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ValueError(f"the model does not compile: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments, *plusargs], cwd=folder, capture_output=True,
                         text=True)
    if ran.returncode != 0:
        raise ValueError(f"the model run failed: {ran.stdout.strip()[-400:]} {ran.stderr.strip()[-400:]}")
    return ran.stdout.splitlines()


def model_codes(lines):
    """Raw codes of the three test inputs from the model's frames, in input order."""
    codes = {}
    for line in lines:
        words = line.split()
        if words and words[0] == "code":
            if len(words) != 4:
                raise ValueError(f"unreadable model line: {line}")
            codes[round(float(words[1]), 3)] = int(words[2])
    missing = [level for level in conv.INPUT_LEVELS if round(level, 3) not in codes]
    if missing:
        raise ValueError(f"the model reported no code for {missing} V")
    return [codes[round(level, 3)] for level in conv.INPUT_LEVELS]


def agreement(model, transistors):
    """Largest difference of raw codes, in counts."""
    if len(model) != len(transistors) or not model:
        raise ValueError("the model and the transistors need the same test codes")
    return max(abs(a - b) for a, b in zip(model, transistors))


# linearity
LSB = (conv.FULL_SCALE - conv.ZERO_SCALE) / conv.CORRECTED_COUNTS


def linearity_curves(start, stop, points, hits):
    """Codes, end-point INL at each code's lower edge and DNL of each code, in corrected counts, from a
    histogram of a uniform input sweep of points + 1 levels. The first and last codes hit are open at one
    side, so they take no part."""
    hits = np.asarray(hits, int)
    if hits.sum() != points + 1:
        raise ValueError(f"the histogram holds {hits.sum()} conversions, not {points + 1}")
    used = np.nonzero(hits)[0]
    if used.size < 4 or np.any(hits[used[0]:used[-1] + 1] == 0):
        missing = [int(c) for c in range(used[0], used[-1] + 1) if hits[c] == 0] if used.size else []
        raise ValueError(f"the sweep leaves codes {missing[:5]} empty or spans fewer than four codes")
    step = (stop - start) / points
    codes = np.arange(used[0] + 1, used[-1])
    widths = hits[codes] * step
    edges = start + step * (np.cumsum(hits[:used[-1]])[used[0]:] - 0.5)
    mean = (edges[-1] - edges[0]) / (edges.size - 1)
    dnl = (widths - mean) / LSB
    inl = (edges - (edges[0] + mean * np.arange(edges.size))) / LSB
    return codes, inl[:-1], dnl


def histogram_linearity(start, stop, points, hits):
    """Worst end-point INL and DNL in corrected counts, from a histogram as linearity_curves takes it."""
    _, inl, dnl = linearity_curves(start, stop, points, hits)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def phase_figures(lines):
    """Worst INL, DNL and corrected code error over the phases of the delay sweep."""
    inl, dnl, error = [], [], []
    seen = set()
    for line in lines:
        words = line.split()
        if not words or words[0] not in ("histogram", "tests"):
            continue
        phase = int(words[1])
        if words[0] == "histogram":
            if len(words) != 5 + 256:
                raise ValueError(f"a histogram line holds {len(words) - 5} codes, not 256")
            figures = histogram_linearity(float(words[2]), float(words[3]), int(words[4]), [int(w) for w in words[5:]])
            inl.append(figures[0])
            dnl.append(figures[1])
        else:
            counts = [int(w) for w in words[2:]]
            if len(counts) != 11:
                raise ValueError(f"a tests line holds {len(counts)} counts, not 11")
            zs, fs = np.mean(counts[0:4]), np.mean(counts[4:8])
            error.append(max(abs(conv.code_error(count, level, zs, fs))
                             for count, level in zip(counts[8:], conv.INPUT_LEVELS)))
        seen.add((words[0], phase))
    if len(seen) != 2 * PHASES or len(inl) != PHASES or len(error) != PHASES:
        raise ValueError(f"the sweep reported {len(inl)} histograms and {len(error)} test sets, not {PHASES} of each")
    return max(inl), max(dnl), max(error)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    try:
        for name in DECKS:
            run_deck(name, folder / name, header, netlist)
        parameters = {**ramp_parameters(folder / "ramp"), **comparator_parameters(folder / "comparator"),
                      **sample_hold_parameters(folder / "sample_hold")}
        measured = transistor_codes(folder / "codes")
        modelled = model_codes(run_model(folder / "model", parameters))
        inl, dnl, worst_error = phase_figures(run_model(folder / "model", parameters, "+histogram"))
    except (ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for level, code in zip(conv.INPUT_LEVELS, measured):
        print(f"transistor_code_{level:.2f}".replace(".", "p") + f" = {code}")
    for level, code in zip(conv.INPUT_LEVELS, modelled):
        print(f"model_code_{level:.2f}".replace(".", "p") + f" = {code}")
    print(f"agreement_lsb = {agreement(modelled, measured)}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"phase_error_lsb = {worst_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
