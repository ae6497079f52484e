#!/usr/bin/env python3
"""Coda-Ramp drawn core: bias generator, ramp source, ramp capacitor and reset switch."""
# Writes build/gds/ramp_core.gds. The kit's PCells are made by layout/pcells.py in KLayout
# ($PYTHON_EXE), and this script places them and draws every wire with gdstk.
#
# Each row of devices has a gate channel below it and a source/drain channel above it.
# Every terminal rises on Metal2 to one Metal3 track of its net in that channel, and nets
# that reach more than one channel, or a port, join on a vertical Metal4 trunk at the left.
import json
import os
import subprocess
import sys

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PIN = 2
TEXT = 25

TRACK_PITCH = 0.6
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.2
TRUNK_PITCH = 0.7
TRUNK_WIDTH = 0.3
DEVICE_GAP = 1.0
GATE_Y = -0.40

PORTS = ["vdd", "vss", "iref", "ramp_rst", "vstart", "ramp", "ibn"]

# Inner nets that the benches probe carry a text label (no pin), under their flat names, so a
# probe still finds them when a layout fault breaks the match with the schematic.
PROBED = {"vbc": "vbc", "vbp": "vbp", "nref": "xbias_nref", "nsrc": "xsource_nsrc"}

# name, kind, w, l, ng, drain, gate, source, body
DEVICES = [
    # bias generator
    *[(f"ref{i}", "pmos", 20, 4, 2, "nref", "vbp", "vdd", "vdd") for i in range(1, 5)],
    *[(f"refc{i}", "pmos", 10, 2, 1, "iref", "vbc", "nref", "vdd") for i in range(1, 5)],
    ("cvbp", "pmos", 10, 10, 1, "vdd", "vbp", "vdd", "vdd"),
    ("feed1", "pmos", 10, 2, 1, "nfol", "vbp", "vdd", "vdd"),
    ("feed2", "pmos", 10, 2, 1, "nfol", "vbp", "vdd", "vdd"),
    ("fol", "pmos", 160, 4, 16, "vss", "vbp", "nfol", "nfol"),
    ("diode", "pmos", 6, 2, 1, "vbc", "vbc", "nfol", "vdd"),
    ("leg", "pmos", 10, 2, 1, "nsink", "vbp", "vdd", "vdd"),
    ("sinkd1", "nmos", 1.5, 2, 1, "nsink", "nsink", "vss", "vss"),
    ("sinkd2", "nmos", 1.5, 2, 1, "nsink", "nsink", "vss", "vss"),
    ("sink1", "nmos", 1.5, 2, 1, "vbc", "nsink", "vss", "vss"),
    ("sink2", "nmos", 1.5, 2, 1, "vbc", "nsink", "vss", "vss"),
    ("pre", "pmos", 10, 2, 1, "npre", "vbp", "vdd", "vdd"),
    ("pred", "nmos", 1.5, 2, 1, "npre", "npre", "vss", "vss"),
    *[(f"ibn{i}", "nmos", 1.5, 2, 1, "ibn", "npre", "vss", "vss") for i in range(1, 5)],

    # ramp source
    ("src", "pmos", 20, 4, 2, "nsrc", "vbp", "vdd", "vdd"),
    ("cas", "pmos", 10, 2, 1, "ncas", "vbc", "nsrc", "vdd"),
    ("mon", "nmos", 3, 0.35, 1, "ncas", "rst_b", "ramp", "vss"),
    ("dump", "nmos", 0.5, 0.13, 1, "ncas", "rst_d", "dump", "vss"),
    ("hold", "nmos", 0.5, 0.13, 1, "dump", "rst_d", "nhold", "vss"),
    ("cdump", "pmos", 2, 2, 1, "vdd", "dump", "vdd", "vdd"),
    ("dis1", "nmos", 1, 0.13, 1, "ramp", "pulse", "ndis", "vss"),
    ("dis2", "nmos", 1, 0.13, 1, "ndis", "pulse", "vss", "vss"),
    ("rst", "nmos", 2.5, 0.13, 1, "ramp", "late", "vstart", "vss"),

    # reset timing
    ("i1p", "pmos", 1, 0.13, 1, "rst_b", "ramp_rst", "vdd", "vdd"),
    ("i1n", "nmos", 0.5, 0.13, 1, "rst_b", "ramp_rst", "vss", "vss"),
    ("i2p", "pmos", 1, 0.13, 1, "rst_d", "rst_b", "vdd", "vdd"),
    ("i2n", "nmos", 0.5, 0.13, 1, "rst_d", "rst_b", "vss", "vss"),
    ("d1p", "pmos", 1, 0.13, 1, "slow", "rst_d", "vdd", "vdd"),
    ("d1n", "nmos", 0.5, 8, 1, "slow", "rst_d", "vss", "vss"),
    ("d1c", "nmos", 4, 4, 1, "vss", "slow", "vss", "vss"),
    ("d2p", "pmos", 1, 0.13, 1, "del", "slow", "vdd", "vdd"),
    ("d2n", "nmos", 0.5, 0.13, 1, "del", "slow", "vss", "vss"),
    ("d3p", "pmos", 1, 0.13, 1, "del_b", "del", "vdd", "vdd"),
    ("d3n", "nmos", 0.5, 0.13, 1, "del_b", "del", "vss", "vss"),
    ("p1p", "pmos", 2, 0.13, 1, "np", "rst_b", "vdd", "vdd"),
    ("p2p", "pmos", 2, 0.13, 1, "pulse", "del", "np", "vdd"),
    ("p1n", "nmos", 0.5, 0.13, 1, "pulse", "rst_b", "vss", "vss"),
    ("p2n", "nmos", 0.5, 0.13, 1, "pulse", "del", "vss", "vss"),
    ("l1p", "pmos", 2, 0.13, 1, "nl", "rst_b", "vdd", "vdd"),
    ("l2p", "pmos", 2, 0.13, 1, "late", "del_b", "nl", "vdd"),
    ("l1n", "nmos", 0.5, 0.13, 1, "late", "rst_b", "vss", "vss"),
    ("l2n", "nmos", 0.5, 0.13, 1, "late", "del_b", "vss", "vss"),
]

# name, kind, w, l, end a, end b
RESISTORS = [
    ("rhold", "rppd", 0.5, 60, "nhold", "vss"),
    ("strap", "rsil", 1, 0.5, "iref", "vbp"),
]

# Rows from the bottom. "dummy:SIZE" is a shorted dummy of the kind and size given.
ROWS = [
    ("logic_nmos", ["i1n", "i2n", "d1n", "d1c", "d2n", "d3n", "p1n", "p2n", "l1n", "l2n"]),
    ("logic_pmos", ["i1p", "i2p", "d1p", "d2p", "d3p", "p1p", "p2p", "l1p", "l2p", "|", "cdump"]),
    ("resistors", ["rhold"]),
    ("analog_nmos", ["strap", "|", "dummy:n1.5/2", "sinkd1", "sink1", "sink2", "sinkd2",
                     "dummy:n1.5/2", "|", "dummy:n1.5/2", "ibn1", "ibn2", "pred", "ibn3", "ibn4",
                     "dummy:n1.5/2", "|", "hold", "dump", "|", "dis2", "dis1", "rst", "mon"]),
    ("cascodes", ["dummy:p10/2", "refc1", "refc2", "cas", "refc3", "refc4", "dummy:p10/2"]),
    ("mirror", ["dummy:p20/4/2", "ref1", "ref2", "src", "ref3", "ref4", "dummy:p20/4/2"]),
    ("bias_pmos", ["leg", "pre", "|", "feed1", "feed2", "|", "diode", "|", "cvbp"]),
    ("follower", ["fol"]),
]
WELLS = [("vdd", ["logic_pmos"]), ("vdd", ["cascodes", "mirror", "bias_pmos"]),
         ("nfol", ["follower"])]

# Tracks in the order given, from the devices outward. The ramp track lies next to the devices,
# under a ground track, and a ground shield keeps the bias tracks from the well above.
TRACK_ORDER = {
    ("analog_nmos", "up"): ["ramp", "vss", "vstart", "ndis", "ncas", "dump", "nhold", "ibn",
                            "npre", "nsink", "iref", "vbp", "vbc", "shield:vss"],
    ("analog_nmos", "down"): ["nsink", "npre", "vss"],
}

# Trunks at the left, from the devices outward. The switched cascode drain and the dump node take
# short trunks beside the device named, and the reset logic takes short trunks over its own rows.
LEFT_TRUNKS = ["vss", "vbc", "vdd", "vbp", "shield:vss", "nref", "nsrc", "iref", "nfol", "nsink",
               "npre", "ibn", "shield:vss", "vstart", "nhold", "shield:vss", "ramp_rst"]
LOGIC_TRUNKS = ["rst_b", "rst_d", "slow", "del", "del_b", "pulse", "late"]
LOCAL_TRUNKS = {"ncas": "cas", "dump": "cdump"}


def pcell_name(kind, params):
    text = "_".join(str(params[k]) for k in sorted(params))
    return f"{kind}_{text}".replace(".", "p").replace("/", "_")


class Core:
    def __init__(self, devices_gds):
        self.library = gdstk.read_gds(devices_gds)
        self.kit = {cell.name: cell for cell in self.library.cells}
        self.cell = gdstk.Cell("ramp_core")
        self.links = []         # (net, x, y) points that a trunk must reach

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, rotation=0):
        self.cell.add(gdstk.Reference(self.kit[name], (x, y), rotation=rotation))

    def via(self, bottom, top, x, y):
        self.place(pcell_name("via", {"b": bottom, "t": top}), x, y)

    def stack(self, bottom, top, x, y):
        """A via stack with pads on the layers between, which would be under the least area."""
        self.via(bottom, top, x, y)
        names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        layers = [METAL1, METAL2, METAL3, METAL4, METAL5]
        for name, layer in zip(names, layers):
            if names.index(bottom) < names.index(name) < (names.index(top) if top in names else 5):
                self.rect(layer, x - 0.15, y - 0.26, x + 0.15, y + 0.26)

    def label(self, layer, net, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=PIN))
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0],
                                  texttype=TEXT))


def mos_params(w, l, ng):
    return {"w": f"{w}u", "l": f"{l}u", "ng": ng}


def mos_strips(w, l, ng):
    pitch = l + 0.38
    return [i * pitch + 0.15 for i in range(ng + 1)], [(j * pitch + 0.34, j * pitch + 0.34 + l)
                                                       for j in range(ng)]


def parse_dummy(token):
    size = token.split(":")[1]
    kind = "pmos" if size[0] == "p" else "nmos"
    parts = [float(v) for v in size[1:].split("/")]
    w, l = parts[0], parts[1]
    ng = int(parts[2]) if len(parts) > 2 else 1
    net = "vdd" if kind == "pmos" else "vss"
    return (token, kind, w, l, ng, net, net, net, net)


def needed_pcells():
    cells = {}
    for _, kind, w, l, ng, *_ in DEVICES + [parse_dummy(t) for _, row in ROWS for t in row
                                             if t.startswith("dummy:")]:
        params = mos_params(w, l, ng)
        cells[pcell_name(kind, params)] = (kind, params)
    for _, kind, w, l, *_ in RESISTORS:
        params = {"w": f"{w}u", "l": f"{l}u"}
        cells[pcell_name(kind, params)] = (kind, params)
    cells[pcell_name("cmim", CAP)] = ("cmim", CAP)
    for bottom, top in VIAS:
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        cells[pcell_name("via", {"b": bottom, "t": top})] = ("via_stack", params)
    return [[name, kind, params] for name, (kind, params) in sorted(cells.items())]


def device_geometry(core, spec):
    name, kind, w, l, ng, drain, gate, source, body = spec
    cell = pcell_name(kind, mos_params(w, l, ng))
    strips, gates = mos_strips(w, l, ng)
    nets = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    return cell, strips, gates, nets, w / ng


def draw_mos(core, spec, x, y, up, down):
    """Places one transistor with its left Activ edge at x and its channel from y."""
    cell, strips, gates, nets, finger = device_geometry(core, spec)
    core.place(cell, x, y)

    # gate bar and contact below the fingers
    left, right = x + gates[0][0], x + gates[-1][1]
    middle = (left + right) / 2
    core.rect(GATPOLY, min(left, middle - 0.15), y - 0.58, max(right, middle + 0.15), y - 0.18)
    core.via("GatPoly", "Metal1", middle, y + GATE_Y)
    core.via("Metal1", "Metal2", middle, y + GATE_Y)
    core.rect(METAL1, middle - 0.145, y + GATE_Y - 0.2, middle + 0.145, y + GATE_Y + 0.12)
    down.append((middle, y + GATE_Y, spec[6]))

    # source and drain contacts above the fingers
    top = y + finger + 0.35
    for strip, net in zip(strips, nets):
        core.rect(METAL1, x + strip - 0.08, y + finger - 0.1, x + strip + 0.08, top)
        core.via("Metal1", "Metal2", x + strip, top)
        up.append((x + strip, top, net))
    (_, _), (x1, _) = core.kit[cell].bounding_box()
    return x + x1 + 0.31 if spec[1] == "pmos" else x + x1


def draw_resistor(core, spec, x, y, up):
    name, kind, w, l, end_a, end_b = spec
    cell = pcell_name(kind, {"w": f"{w}u", "l": f"{l}u"})
    # Turned a quarter clockwise, so the body runs along x and both contacts face the channel.
    if kind == "rppd":
        contacts = (-0.28, l + 0.28)
        centre = -0.25
    else:
        contacts = (-0.20, l + 0.20)
        centre = -w / 2
    shift = 0.5 if kind == "rppd" else 0.40
    origin_x = x + shift
    core.place(cell, origin_x, y - centre, rotation=-1.5707963267948966)
    for contact, net in zip(contacts, (end_a, end_b)):
        core.via("Metal1", "Metal2", origin_x + contact, y)
        up.append((origin_x + contact, y, net))
    return origin_x + contacts[1] + 0.6


def tie_row(core, x0, y0, x1, y1):
    """Contacts along one straight piece of tie, 0.36 um across."""
    core.rect(ACTIV, x0, y0, x1, y1)
    horizontal = (x1 - x0) > (y1 - y0)
    if horizontal:
        core.rect(METAL1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
    else:
        core.rect(METAL1, x0 + 0.03, y0 - 0.3, x1 - 0.03, y1 + 0.3)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.56) / 0.4) + 1
    start = ((length - 0.16) - (count - 1) * 0.4) / 2
    for i in range(count):
        offset = start + i * 0.4
        if horizontal:
            core.rect(CONT, x0 + offset, y0 + 0.1, x0 + offset + 0.16, y0 + 0.26)
        else:
            core.rect(CONT, x0 + 0.1, y0 + offset, x0 + 0.26, y0 + offset + 0.16)


def tie_ring(core, x0, y0, x1, y1, ntap):
    """A tie ring whose outer edge is the box given."""
    w = 0.36
    tie_row(core, x0, y0, x1, y0 + w)
    tie_row(core, x0, y1 - w, x1, y1)
    tie_row(core, x0, y0 + w, x0 + w, y1 - w)
    tie_row(core, x1 - w, y0 + w, x1, y1 - w)
    if not ntap:
        core.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + w + 0.1)
        core.rect(PSD, x0 - 0.1, y1 - w - 0.1, x1 + 0.1, y1 + 0.1)
        core.rect(PSD, x0 - 0.1, y0 - 0.1, x0 + w + 0.1, y1 + 0.1)
        core.rect(PSD, x1 - w - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def tie_strip(core, x0, y0, x1):
    tie_row(core, x0, y0, x1, y0 + 0.36)
    core.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 0.46)


def channel_tracks(pins, first, step, order):
    nets = sorted({net for _, _, net in pins}, key=lambda n: (n in ("vdd", "vss"), n))
    nets = [n for n in order if n in nets or n.startswith("shield:")] + \
        [n for n in nets if n not in order]
    return {net: first + i * step for i, net in enumerate(nets)}


def draw(core):
    devices = {spec[0]: spec for spec in DEVICES}
    resistors = {spec[0]: spec for spec in RESISTORS}
    well_of_row = {row: index for index, (_, rows) in enumerate(WELLS) for row in rows}
    wells = [{"net": net, "strips": []} for net, _ in WELLS]
    substrate_strips = []
    reserved = {}   # what is drawn once the width is known
    channels = []   # (name, pins, tracks)
    device_right = {}
    cursor = 2.0
    right_edge = 0.0
    current_well = None

    for row, tokens in ROWS:
        well = well_of_row.get(row)
        if well != current_well:
            if current_well is not None:
                wells[current_well]["top"] = cursor + 1.0
                cursor += 1.0 + 0.36 + 0.5
                if well is None:
                    substrate_strips.append(cursor + 1.0)
                    cursor += 1.0 + 0.36 + 1.0
                else:
                    cursor += 2.5
            elif well is not None:
                substrate_strips.append(cursor + 0.6)
                cursor += 0.6 + 0.36 + 1.5
            if well is not None:
                wells[well]["bottom"] = cursor + 0.5
                cursor += 0.5 + 0.36 + 1.0
            current_well = well
        elif well is not None:
            wells[well]["strips"].append(cursor + 0.3)
            cursor += 0.3 + 0.36 + 0.3

        specs = []
        for token in tokens:
            if token == "|":
                specs.append(None)
            elif token.startswith("dummy:"):
                specs.append(parse_dummy(token))
            else:
                specs.append(devices.get(token) or resistors[token])
        is_mos = [s is not None and s[0] not in resistors for s in specs]
        height = max(device_geometry(core, s)[4] for s, m in zip(specs, is_mos) if m) \
            if any(is_mos) else 0.0

        down, up = [], []
        gate_nets = {s[6] for s, m in zip(specs, is_mos) if m}
        shields = [n for n in TRACK_ORDER.get((row, "down"), []) if n.startswith("shield:")]
        gate_height = 0.9 + TRACK_PITCH * (len(gate_nets) + len(shields)) if gate_nets else 0.0
        y = cursor + gate_height + 0.3
        x = 0.0
        for spec in specs:
            if spec is None:
                x += 2 * DEVICE_GAP
            elif spec[0] in resistors:
                x = draw_resistor(core, spec, x, y, up) + DEVICE_GAP
            else:
                x = draw_mos(core, spec, x, y, up, down)
                device_right[spec[0]] = x
                x += DEVICE_GAP
        right_edge = max(right_edge, x)

        if down:
            tracks = channel_tracks(down, y + GATE_Y - 0.9, -TRACK_PITCH,
                                    TRACK_ORDER.get((row, "down"), []))
            channels.append((row + ".gates", down, tracks))
        first_up = y + height + 1.0
        tracks = channel_tracks(up, first_up, TRACK_PITCH, TRACK_ORDER.get((row, "up"), []))
        channels.append((row + ".contacts", up, tracks))
        if row == "analog_nmos":
            reserved["ramp_y"] = tracks["ramp"]
        cursor = first_up + TRACK_PITCH * (len(tracks) - 1) + 0.6

    wells[current_well]["top"] = cursor + 1.0
    cursor += 1.0 + 0.36 + 0.5

    # stubs, vias and tracks
    spans = {}
    for name, pins, tracks in channels:
        for x, y, net in pins:
            ty = tracks[net]
            core.rect(METAL2, x - STUB_WIDTH / 2, min(y, ty), x + STUB_WIDTH / 2, max(y, ty))
            core.via("Metal2", "Metal3", x, ty)
            spans.setdefault((name, net), []).append(x)

    needs_trunk = {}
    for (name, net), xs in spans.items():
        needs_trunk.setdefault(net, []).append(name)
    trunk_nets = {net for net, names in needs_trunk.items()
                  if (len(names) > 1 or net in PORTS) and net != "ramp"}
    missing = trunk_nets - set(LEFT_TRUNKS) - set(LOGIC_TRUNKS) - set(LOCAL_TRUNKS)
    assert not missing, f"no trunk place for {sorted(missing)}"
    trunks = [(net, -2.0 - i * TRUNK_PITCH) for i, net in enumerate(LEFT_TRUNKS)]
    trunk_x = {net: x for net, x in trunks if not net.startswith("shield:")}
    trunk_x.update({net: device_right[device] + 0.5 for net, device in LOCAL_TRUNKS.items()})

    # Each logic trunk goes over the middle of its pins, moved aside from any trunk it would touch.
    reach = {}
    for name, pins, tracks in channels:
        for net, ty in tracks.items():
            reach.setdefault(net, []).append(ty)
    for net in LOGIC_TRUNKS:
        if net not in trunk_nets:
            continue
        xs = sorted(x for (name, key), pins in spans.items() if key == net for x in pins)
        x = round(xs[len(xs) // 2] / 0.05) * 0.05
        low, high = min(reach[net]), max(reach[net])
        taken = [(trunk_x[other], min(reach[other]), max(reach[other]))
                 for other in trunk_x if other in reach]
        while any(abs(x - tx) < TRUNK_PITCH and low <= top + 1.0 and high >= bottom - 1.0
                  for tx, bottom, top in taken):
            x += TRUNK_PITCH
        trunk_x[net] = x

    cap_x = right_edge + 4.0
    for name, pins, tracks in channels:
        widest = max(x for x, _, _ in pins)
        for key, ty in tracks.items():
            net = key.split(":")[-1]
            xs = spans.get((name, key), [widest])
            if net in trunk_x:
                xs = xs + [trunk_x[net]]
                core.via("Metal3", "Metal4", trunk_x[net], ty)
                core.links.append((net, trunk_x[net], ty))
            x0, x1 = min(xs), max(xs)
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            if net == "ramp":
                x1 = cap_x - 3.0
            core.rect(METAL3, x0 - 0.15, ty - TRACK_WIDTH / 2, x1 + 0.15, ty + TRACK_WIDTH / 2)

    left = min(trunk_x.values()) - 3.0
    right = cap_x + 48.0 + 2.5

    # wells with their tie rings
    for well in wells:
        net, bottom, top = well["net"], well["bottom"], well["top"]
        x0, x1 = left + 2.0, right_edge + 1.0
        core.rect(NWELL, x0 - 0.5, bottom - 0.5, x1 + 0.5, top + 0.36 + 0.5)
        tie_ring(core, x0, bottom, x1, top + 0.36, ntap=True)
        for y in (bottom + 0.18, top + 0.18):
            core.stack("Metal1", "Metal4", trunk_x[net], y)
            core.links.append((net, trunk_x[net], y))
        for y in well["strips"]:
            tie_row(core, x0 + 0.36, y, x1 - 0.36, y + 0.36)
            core.rect(METAL1, x0, y + 0.03, x1, y + 0.33)
            core.stack("Metal1", "Metal4", trunk_x[net], y + 0.18)
            core.links.append((net, trunk_x[net], y + 0.18))

    # substrate ties: a ring round the core and strips beside the wells
    ring_top = cursor + 1.0
    tie_ring(core, left, 0.0, right, ring_top, ntap=False)
    for y in [0.18, ring_top - 0.18]:
        core.stack("Metal1", "Metal4", trunk_x["vss"], y)
        core.links.append(("vss", trunk_x["vss"], y))
    for strip in substrate_strips:
        tie_strip(core, left + 0.36, strip, right_edge + 1.0)
        core.rect(METAL1, left, strip + 0.03, right_edge + 1.0, strip + 0.33)
        core.stack("Metal1", "Metal4", trunk_x["vss"], strip + 0.18)
        core.links.append(("vss", trunk_x["vss"], strip + 0.18))

    # trunks
    for net, x in trunk_x.items():
        ys = [y for n, _, y in core.links if n == net]
        y0, y1 = min(ys), max(ys)
        if net in PORTS:
            y1 = ring_top + 1.5
            core.label(METAL4, net, x - TRUNK_WIDTH / 2, y1 - 0.6, x + TRUNK_WIDTH / 2, y1)
        elif net in PROBED:
            core.cell.add(gdstk.Label(PROBED[net], (x, y1), layer=METAL4[0], texttype=TEXT))
        core.rect(METAL4, x - TRUNK_WIDTH / 2, y0 - 0.15, x + TRUNK_WIDTH / 2, y1)

    # Ground shields between the bias trunks, the switched analog trunks and the reset input
    for net, x in trunks:
        if net.startswith("shield:"):
            core.rect(METAL4, x - TRUNK_WIDTH / 2, 0.03, x + TRUNK_WIDTH / 2, ring_top - 0.03)
            for y in (0.18, ring_top - 0.18):
                core.stack("Metal1", "Metal4", x, y)

    # ramp capacitor, its bottom plate on the ground ring and its top plate on the ramp track
    ramp_y = reserved["ramp_y"]
    cap_y = ramp_y - 24.0
    core.place(pcell_name("cmim", CAP), cap_x, cap_y)
    island = cap_x - 3.0
    core.stack("Metal3", "Metal5", island, ramp_y)
    core.via("Metal5", "TopMetal1", island, ramp_y)
    core.rect(TOPMETAL1, island - 0.82, ramp_y - 1.0, cap_x + 1.0, ramp_y + 1.0)
    core.label(METAL3, "ramp", island - 1.2, ramp_y - 0.13, island - 0.6, ramp_y + 0.13)
    for x in (cap_x + 12.0, cap_x + 36.0):
        core.rect(METAL5, x - 1.0, 0.0, x + 1.0, cap_y)
        core.stack("Metal1", "Metal5", x, 0.18)


CAP = {"w": "48u", "l": "48u"}
VIAS = [("GatPoly", "Metal1"), ("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4"),
        ("Metal1", "Metal4"), ("Metal4", "Metal5"), ("Metal3", "Metal5"), ("Metal1", "Metal5"),
        ("Metal5", "TopMetal1")]


def main(out):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    devices_gds = out.replace(".gds", "_devices.gds")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, os.path.join(os.path.dirname(__file__), "pcells.py"), devices_gds],
                   input=json.dumps(needed_pcells()), text=True, check=True)
    core = Core(devices_gds)
    draw(core)
    library = gdstk.Library("coda_ramp", unit=1e-6, precision=1e-9)
    library.add(core.cell, *core.cell.dependencies(True))
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ramp_core.gds")
