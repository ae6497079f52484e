"""Operating point of every MOS device of the analog blocks, for checking the size comments at each corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path("benches/operating_point.sp")
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PARAMETERS = ("ids", "vgt", "vds", "vsat", "gm")

_PRINTED = re.compile(r"^@n\.(\S+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)


def subcircuits(text):
    """{name: [(instance, cell)]} of the X instances in each .subckt of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cell = next((word for word in reversed(words[1:]) if "=" not in word), None)
            current.append((keyword, cell.lower()))
    return found


def devices(top, cells, path=(), block=None):
    """(block, device path, type) of every MOS below the instances, with the block that holds each."""
    found = []
    for instance, cell in top:
        if cell in MOS:
            if block is not None:
                found.append((block, ".".join([*path, instance]), MOS[cell]))
        elif cell in cells and not cell.startswith("sg13g2_"):
            found.extend(devices(cells[cell], cells, (*path, instance), cell))
    return found


def body(deck):
    """The bench's circuit lines and its includes made absolute, without title, analyses or .end."""
    lines = []
    for line in deck.read_text().splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {Path(words[1]).resolve()}")
        elif words[0].lower() not in (".end", ".control", ".endc"):
            lines.append(line)
    return lines


def read_values(text, wanted):
    """{device path: {parameter: value}} from the printed lines; every device and parameter must be there."""
    values = {}
    for path, parameter, number in _PRINTED.findall(text):
        values.setdefault(path, {})[parameter.lower()] = float(number)
    for path in wanted:
        missing = [name for name in PARAMETERS if name not in values.get(path, {})]
        if missing:
            raise ValueError(f"ngspice printed no {', '.join(missing)} for {path}")
    return values


def table(found, values):
    """Rows: block, device, type, ID (uA), VGS - VTH (mV), VDS (mV), VDS - VDSAT (mV), gm/ID (1/V)."""
    rows = []
    for block, path, kind in found:
        point = values[path]
        current = abs(point["ids"])
        rows.append((block, path, kind, current * 1e6, point["vgt"] * 1e3, point["vds"] * 1e3, point["vsat"] * 1e3,
                     point["gm"] / current if current > 0 else float("nan")))
    return rows


def format_table(rows):
    header = f"{'block':12} {'device':28} {'type':4} {'ID uA':>9} {'VOV mV':>8} {'VDS mV':>8} {'VDS-VDSAT':>9} {'gm/ID':>6}"
    lines = [header]
    for block, path, kind, current, overdrive, vds, margin, efficiency in rows:
        lines.append(f"{block:12} {path:28} {kind:4} {current:9.3f} {overdrive:8.1f} {vds:8.1f} {margin:9.1f} {efficiency:6.1f}")
    return lines


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        header = os.environ.get("SIGNOFF_HEADER")
        if not (os.environ.get("SIGNOFF_DIR") and netlist and header):
            raise ValueError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set (run through signoff sim)")
        cells = subcircuits(Path(netlist).read_text())

        # As signoff does for a deck, a block file whose cells the netlist already holds is left out.
        circuit = []
        for line in body(DECK):
            if line.startswith(".include "):
                included = subcircuits(Path(line.split(None, 1)[1]).read_text())
                if included and set(included) <= set(cells):
                    continue
                cells |= included
            circuit.append(line)
        top = subcircuits(".subckt top\n" + "\n".join(circuit) + "\n.ends\n")["top"]
        found = devices(top, cells)
        if not found:
            raise ValueError("the bench holds no MOS device of an analog block")

        prints = [f"print @n.{path}.nsg13_lv_{kind}[{name}]" for _, path, kind in found for name in PARAMETERS]
        deck = folder / "operating_point.sp"
        deck.write_text("\n".join([f"* operating point", f".include {header}", f".include {netlist}", *circuit,
                                   ".control", "op", *prints, ".endc", ".end"]) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / "operating_point.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error\b|no such vector|singular", done.stdout):
            raise ValueError(f"ngspice failed, see {folder / 'operating_point.log'}")
        rows = table(found, read_values(done.stdout, [path for _, path, _ in found]))
    except (ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_table(rows)))
    print(f"devices = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
