"""Supply power of the analog macro over whole frames, and of the routed controller from its activity."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from coda_ramp.waves import column, crossings, read_table, run_file, value_at

FRAMES = 2

ROOT = Path(__file__).resolve().parents[1]
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "coda_ramp_ctrl" / "base"
FLOW_FILES = ("6_final.v", "6_final.spef", "6_final.sdc")
TESTBENCH = ROOT / "benches" / "controller_power_tb.sv"
SDF_TCL = ROOT / "flow" / "typical_sdf.tcl"
POWER_TCL = ROOT / "flow" / "typical_power.tcl"
STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
TYPICAL_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v")
LOGIC_FRAMES = 10

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")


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


def report_total_mw(text):
    """Total of an OpenSTA power report, which must also read every pin's activity from the VCD."""
    annotation = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)\s*$", text, re.M))
    if "vcd" not in annotation or "unannotated" not in annotation:
        raise ValueError("the power report has no activity annotation")
    if int(annotation["vcd"]) == 0 or int(annotation["unannotated"]) != 0:
        raise ValueError(f"the VCD gave activity to {annotation['vcd']} pins and left "
                         f"{annotation['unannotated']} without")
    totals = [TOTAL_LINE.match(line.strip()) for line in text.splitlines() if line.strip().startswith("Total ")]
    if len(totals) != 1 or not totals[0]:
        raise ValueError("the power report has no single line of totals")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError(f"the total {total:g} W is not the sum of its parts")
    return total * 1e3


def simulation_figures(text, frames=LOGIC_FRAMES):
    """The gate-level bench's counts, checked: the frames recorded, and every code right."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif "ERROR" in line or "Error" in line:
            raise ValueError(f"the gate-level simulation reported: {line.strip()[:120]}")
    for name in ("recorded_frames", "strobes", "wrong_codes"):
        if name not in figures:
            raise ValueError(f"the gate-level simulation printed no {name}")
    if figures["recorded_frames"] != frames or figures["strobes"] < frames:
        raise ValueError(f"the gate-level simulation recorded {figures['recorded_frames']} frames and "
                         f"{figures['strobes']} strobes for {frames} frames")
    if figures["wrong_codes"]:
        raise ValueError(f"the routed controller gave {figures['wrong_codes']} wrong codes")
    return figures


def _run(command, folder, environment=None):
    result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = output.splitlines()[-10:]
        raise ValueError(f"{Path(str(command[0])).name} stopped with status {result.returncode}:\n" + "\n".join(tail))
    return output


def logic_power_mw(folder, results=None, frames=LOGIC_FRAMES):
    """report_power of the routed controller at typical, with the activity of a gate-level simulation of the
    routed netlist under SDF delays at typical."""
    results = Path(results or FLOW_RESULTS)
    missing = [name for name in FLOW_FILES if not (results / name).is_file()]
    if missing:
        raise ValueError(f"{results}: no {', '.join(missing)}; make flow builds the routed controller")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf, vcd = folder / "controller.sdf", folder / "controller.vcd"
    environment = dict(os.environ, RESULTS_DIR=str(results), TYPICAL_LIBERTY=str(Path(kit) / TYPICAL_LIBERTY),
                       SDF=str(sdf), VCD=str(vcd), VCD_SCOPE="controller_power_tb/dut")

    # The typical voltage and temperature that OpenSTA leaves empty in the SDF header are filled in, because
    # Icarus reports them as errors.
    _run(["sta", "-no_init", "-exit", SDF_TCL], folder, environment)
    sdf.write_text(re.sub(r"\((VOLTAGE|TEMPERATURE) ([\d.]+)::([\d.]+)\)", r"(\1 \2:\2:\3)", sdf.read_text()))

    _run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", folder / "controller_power.vvp",
          "-s", "controller_power_tb", TESTBENCH, results / "6_final.v",
          *(Path(kit) / model for model in CELL_MODELS)], folder)
    output = _run(["vvp", "-n", folder / "controller_power.vvp", f"+sdf={sdf}", f"+vcd={vcd}",
                   f"+frames={frames}"], folder)
    (folder / "controller_power.log").write_text(output)
    simulation_figures(output, frames)

    report = _run(["sta", "-no_init", "-exit", POWER_TCL], folder, environment)
    (folder / "controller_power.rpt").write_text(report)
    return report_total_mw(report)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        table = read_table(argv[0] if argv else run_file("power.txt"))
        time, vdd, samp = (column(table, name) for name in ("time", "vdd_macro", "samp"))
        analog = frame_power_mw(time, vdd, column(table, "energy"), samp)
        drivers = frame_power_mw(time, vdd, column(table, "driver_energy"), samp)
        logic = logic_power_mw(Path(argv[1]) if len(argv) > 1 else run_file("logic"))
    except ValueError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    # Each switch is counted once: the routed controller drives the input of its sg13g2_buf_2 and 10 fF of wire
    # (the loads in the flow's constraints, in logic_mw), and the buffer, fed from its own source in the deck,
    # drives the switch gates and their wire (driver_mw).
    print(f"analog_mw = {analog:.5f}")
    print(f"driver_mw = {drivers:.5f}")
    print(f"logic_mw = {logic:.5f}")
    print(f"total_mw = {analog + drivers + logic:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
