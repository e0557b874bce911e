"""Ring core and tail DAC layout"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_PORTS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUT = Path("build/layout")

# Placement: each cell's rows from the bottom, as (mirrored, elements); sizes come from circuits/*.sp
DCELL_ROWS = [
    (True, ["xm3"]),
    (True, [("interleaved", "xm1", "xm2")]),
    (False, ["xm5", "xm4", "xm6", "xm7"]),
]
DAC_ROWS = [
    (False, ["xfb", "xfr", "xdd", "xd1", "xe2", "xtd", "xte", "xtl", "xpc", "xpr", "xrc", "xrr", "xcd", "xmr", "xmb", "xfp", "xmp"]),
    (False, ["gates", "xref", "xs0", "xt0", "xs1", "xt1", "xs2", "xt2", "xs3", "xt3", "xs4", "xt4",
             "xsf", "xtf", "xst", "xtt", "xsp", "xtp"]),
    (False, [("units", "xu0", "xu1", "xu2", "xu3", "xu4", "xuf", "xut", "xup")]),
    (True, ["xfc", "xmc", "xmk"]),
]
RING_ORDER = ["xc1", "xc4", "xc2", "xc3"]
DUMMIES = 2

# Grid, cuts, gaps and margins (um)
GRID = 0.005
CUT = 0.19
CUT_PITCH = 0.48
STUB = 0.2
GAP = 2.0
KIND_GAP = 3.0
TIE_GAP = 0.7
TIE_MARGIN = 1.0
MARGIN = 0.6
SPACE = 0.3
RING_SPACE = 0.6
# between the ring's tap pairs and the bias and supply tracks of its channel: at 0.3 um the vdd track
# beside r4p and the vbp track beside r1n loaded one side of those taps alone
TAP_GUARD = 2.0
TAPS = {f"r{k}{side}" for k in range(1, 5) for side in "pn"}
# the same inside the delay cell: at 0.3 um from a vss track outp carried 4.4 fF more to vss than outn.
# With both guards each tap's two sides differ by at most 1.2 fF (up to 11 fF before), and the I/Q error
# with no mismatch fell from -0.55 to -0.06 degrees at typ (design notes, "I/Q error, third attempt")
CELL_PAIRS = {"inp", "inn", "outp", "outn"}
SUPPLIES = {"vdd", "vss"}

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.label": (30, 25), "Metal4.label": (50, 25),
}

ly = db.Layout()
ly.dbu = 0.001
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{round(value * 1000) / 1000:g}u"


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def cut(cell, layer, x, y, size=CUT):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(cell, layer):
    return sorted((polygon.bbox().to_dtype(ly.dbu) for polygon in db.Region(cell.begin_shapes_rec(L[layer])).merged().each()),
                  key=lambda box: (box.left, box.bottom))


def pcell(name, params, owner):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"error: the {name} PCell drew nothing for {owner} ({params})")
    return cell


# Schematics

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def read_subckts(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text().lower())
    found, body = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            body = found[words[1]] = {"ports": words[2:], "devices": {}}
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            body["devices"][words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    return found


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# Elements: a cell with its pins, each the end of a wire to bring to a channel

@dataclass
class Pin:
    x: float
    y: float
    net: str
    up: bool
    layer: str = "Metal2"
    width: float = STUB


@dataclass
class Element:
    cell: db.Cell
    pins: list
    kind: str


def via_column(cell, x, y0, y1, toward_top, full):
    """Via1 cuts along a strip, on Metal1 widened to hold them: all along it, or two at the end it leaves by."""
    span = max(y1 - y0 - 2 * 0.145, 0)
    count = int(span // CUT_PITCH) + 1
    centers = [snap(y0 + 0.145 + span * i / (count - 1)) if count > 1 else snap((y0 + y1) / 2) for i in range(count)]
    if not full:
        centers = centers[-2:] if toward_top else centers[:2]
    half = 0.105 if y1 - y0 >= 0.5 else 0.145
    rect(cell, "Metal1", x - half, min(y0, centers[0] - 0.17), x + half, max(y1, centers[-1] + 0.17))
    for y in centers:
        cut(cell, "Via1", x, y)
    return centers


def mos_element(name, kind, length, finger, strips, gates, up_nets):
    """One PCell whose fingers and strips may belong to several devices."""
    ng = len(gates)
    if round(finger * 1000) % 10:
        raise SystemExit(f"error: {name} has {finger:g} um fingers, no multiple of 10 nm")
    device = pcell("nmos" if kind == "n" else "pmos", {"w": um(finger * ng), "l": um(length), "ng": ng}, name)
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    metal, poly = boxes(device, "Metal1"), boxes(device, "GatPoly")
    if len(metal) != ng + 1 or len(poly) != ng:
        raise SystemExit(f"error: {name} drew {len(metal)} strips and {len(poly)} fingers for ng={ng}")
    poly_top = max(box.top for box in poly)
    pad_y = snap(poly_top + 0.3)

    # find the gate contacts of each run of fingers with one gate net
    contacts, runs, start = {}, [], 0
    for i in range(1, ng + 1):
        if i == ng or gates[i] != gates[start]:
            runs.append((start, i - 1, gates[start]))
            start = i
    for first, last, gate in runs:
        inner = list(range(first + 1, last + 1)) + [first] * (first == 0) + [last + 1] * (last == ng - 1)
        chosen = [j for j in inner if strips[j] == gate or strips[j] not in up_nets]
        if not chosen:
            raise SystemExit(f"error: {name} has no room for a contact to the gate {gate}")
        centers = [metal[j].center().x for j in chosen]
        left, right = min(poly[first].left, min(centers) - 0.15), max(poly[last].right, max(centers) + 0.15)
        rect(cell, "GatPoly", left, poly_top - 0.03, right, poly_top + 0.52)
        contacts.update({j: gate for j in chosen})

    # strap strips and gate contacts
    pins = []
    for j, box in enumerate(metal):
        x, net = snap(box.center().x), strips[j]
        joined = contacts.get(j) == net
        up = net in up_nets
        centers = via_column(cell, x, box.bottom, box.top, up, net in SUPPLIES)
        pins.append(Pin(x, centers[0] - 0.145 if up else centers[-1] + 0.145, net, up))
        if j in contacts:
            cut(cell, "Cont", x, pad_y, 0.16)
            rect(cell, "Metal1", x - 0.145, pad_y - 0.18, x + 0.145, pad_y + 0.18)
            if joined:
                rect(cell, "Metal1", x - 0.105, box.top - 0.1, x + 0.105, pad_y)
            else:
                cut(cell, "Via1", x, pad_y)
                pins.append(Pin(x, pad_y - 0.145, contacts[j], True))
    return Element(cell, pins, kind)


def kind_of(device):
    return {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[device.model]


def simple(name, device):
    drain, gate, source, _ = device.nodes
    ng = int(device.params.get("ng", 1))
    strips = [source if j % 2 == 0 else drain for j in range(ng + 1)]
    finger = value(device.params["w"]) / ng
    return mos_element(name, kind_of(device), value(device.params["l"]), finger, strips, [gate] * ng, {source})


def paired(name, devices, order, dummies):
    """Drain-sharing finger pairs of several devices with one source, in the given order."""
    sources = {device.nodes[2] for device in devices.values()}
    sizes = {(round(value(d.params["w"]) / int(d.params["ng"]), 6), value(d.params["l"]), d.model) for d in devices.values()}
    if len(sources) != 1 or len(sizes) != 1:
        raise SystemExit(f"error: {name} joins devices of different sources or sizes: {sorted(devices)}")
    source, (finger, length, _) = sources.pop(), sizes.pop()
    strips, gates = [source] * (2 * dummies), [source] * (2 * dummies)
    for owner in order:
        strips += [source, devices[owner].nodes[0]]
        gates += [devices[owner].nodes[1]] * 2
    strips += [source] * (2 * dummies + 1)
    gates += [source] * (2 * dummies)
    return mos_element(name, kind_of(next(iter(devices.values()))), length, finger, strips, gates, {source})


def centroid_order(pairs):
    """Pairs of each device mirrored about the array's centre, each half spread evenly."""
    odd = [name for name, count in pairs.items() if count % 2]
    if len(odd) > 1:
        raise SystemExit(f"error: more than one unit group has an odd pair count: {odd}")
    half = {name: count // 2 for name, count in pairs.items()}
    total = sum(half.values())
    placed = dict.fromkeys(half, 0)
    side = []
    for i in range(total):
        pick = max((name for name in half if placed[name] < half[name]),
                   key=lambda name: (half[name] * (i + 1) / total - placed[name], half[name]))
        placed[pick] += 1
        side.append(pick)
    return side[::-1] + odd + side


def interleaved_order(names, pairs):
    first, second = names
    if pairs[first] != pairs[second] or pairs[first] % 2:
        raise SystemExit(f"error: {first} and {second} need equal, even pair counts to interleave")
    return [first if k % 4 in (0, 3) else second for k in range(2 * pairs[first])]


def resistor(name, device):
    body = pcell("rsil", {"w": um(value(device.params["w"])), "l": um(value(device.params["l"]))}, name)
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans(db.Trans.R90)))
    pads = [box.transformed(db.DTrans(db.DTrans.R90)) for box in boxes(body, "Metal1")]
    pins = []
    for pad, net in zip(sorted(pads, key=lambda box: -box.left), device.nodes[:2]):
        x, y = snap(pad.center().x), snap(pad.center().y)
        cut(cell, "Via1", x, y)
        pins.append(Pin(x, y - 0.145, net, True))
    return Element(cell, pins, "passive")


def stack(cell, x, y, top):
    """Vias from Metal2 up to the given metal, with landing pads."""
    levels = ["Metal2", "Metal3", "Metal4", "Metal5"]
    for level, metal in enumerate(levels[: levels.index(top) + 1]):
        rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if level:
            cut(cell, f"Via{level + 1}", x, y)


def capacitor(name, device):
    width, length = value(device.params["w"]), value(device.params["l"])
    body = pcell("cmim", {"w": um(width), "l": um(length)}, name)
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    middle = snap(length / 2)

    # reach the top plate through a TopMetal1 tab and TopVia1 beside the bottom plate
    rect(cell, "TopMetal1", width - 2.0, middle - 1.0, width + 3.0, middle + 1.0)
    rect(cell, "Metal5", width + 1.6, middle - 0.9, width + 2.8, middle + 0.9)
    cut(cell, "TopVia1", width + 2.2, middle, 0.42)
    stack(cell, width + 2.2, middle - 0.45, "Metal5")

    # reach the bottom plate through a Metal5 tab
    rect(cell, "Metal5", -2.6, middle - 0.9, -0.6, middle + 0.9)
    stack(cell, -1.8, middle, "Metal5")
    pins = [Pin(snap(width + 2.2), middle - 0.45 - 0.145, device.nodes[0], True), Pin(-1.8, middle - 0.145, device.nodes[1], True)]
    return Element(cell, pins, "passive")


def gates(name, devices):
    """Kit gates abutted in one row, rails strapped at the ends."""
    library = db.Layout()
    library.read(str(STDCELLS))
    kit = read_subckts(STDCELL_PORTS)
    cell, pins, x = ly.create_cell(name), [], 0.0
    for device in sorted(devices.values(), key=lambda d: (d.name[-1], d.name)):
        master = ly.cell(device.model) or ly.create_cell(device.model)
        if master.bbox().empty():
            master.copy_tree(library.cell(device.model))
        cell.insert(db.CellInstArray(master.cell_index(), db.Trans(db.Vector(round(x / ly.dbu), 0))))
        nets = dict(zip(kit[device.model]["ports"], device.nodes))
        for text in library.cell(device.model).shapes(library.layer(8, 25)).each():
            port = text.text_string.lower()
            if port not in SUPPLIES:
                point = text.text_dpos
                cut(cell, "Via1", x + snap(point.x), snap(point.y))
                pins.append(Pin(snap(x + point.x), snap(point.y) - 0.145, nets[port], True))
        x += db.Region(master.shapes(ly.layer(189, 4))).bbox().width() * ly.dbu
    rect(cell, "Metal1", -1.0, -0.22, x + 1.0, 0.22)
    rect(cell, "Metal1", -1.0, 3.56, x + 1.0, 4.0)
    cut(cell, "Via1", -0.6, 0.0)
    cut(cell, "Via1", x + 0.6, 3.78)
    pins += [Pin(-0.6, -0.145, "vss", True), Pin(snap(x + 0.6), 3.78 - 0.145, "vdd", True)]
    return Element(cell, pins, "cells")


def elements_of(cell_name, rows, subckt):
    devices, used, built = subckt["devices"], set(), []
    for mirrored, names in rows:
        row = []
        for entry in names:
            if entry == "gates":
                group = {name: d for name, d in devices.items() if d.model.startswith("sg13g2_")}
                row.append(gates(f"{cell_name}_gates", group))
            elif isinstance(entry, tuple):
                style, *members = entry
                group = {name: devices[name] for name in members}
                counts = {name: int(d.params["ng"]) // 2 for name, d in group.items()}
                if any(int(d.params["ng"]) % 2 for d in group.values()):
                    raise SystemExit(f"error: {style} devices need even finger counts: {members}")
                order = centroid_order(counts) if style == "units" else interleaved_order(members, counts)
                row.append(paired(f"{cell_name}_{style}", group, order, DUMMIES if style == "units" else 0))
            else:
                group = {entry: devices[entry]}
                device = devices[entry]
                maker = {"rsil": resistor, "cap_cmim": capacitor}.get(device.model, simple)
                row.append(maker(f"{cell_name}_{entry}", device))
            used |= set(group)
        built.append((mirrored, row))
    if missing := sorted(set(devices) - used):
        raise SystemExit(f"error: {cell_name} places no {', '.join(missing)}")
    return built


# Rows, channels and trunks

@dataclass
class Track:
    net: str
    y: float
    width: float
    left: float
    right: float


def tie_strip(cell, kind, left, right, stops):
    """A substrate or well tie under a run of devices, strapped up at the given places."""
    length = 1.0 if kind == "p" else 0.3
    strip = pcell("ntap1" if kind == "p" else "ptap1", {"w": um(right - left), "l": um(length)}, cell.name)
    bottom = -TIE_GAP - length
    cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(db.Vector(round(left / ly.dbu), round(bottom / ly.dbu)))))
    middle = snap(bottom + length / 2)
    net = "vdd" if kind == "p" else "vss"
    for x in stops:
        cut(cell, "Via1", x, middle)
    return [Pin(snap(x), middle + 0.145, net, False) for x in stops], bottom


def build_row(name, mirrored, elements):
    """Elements side by side in a cell of their own, ties under each run of one kind."""
    cell = ly.create_cell(name)
    placed, x, previous = [], 0.0, None
    for element in elements:
        x += 0 if previous is None else (GAP if element.kind == previous else KIND_GAP)
        box = element.cell.dbbox()
        shift = db.DTrans(db.DVector(snap(x - box.left), 0))
        cell.insert(db.DCellInstArray(element.cell.cell_index(), shift))
        placed.append((element, shift, box.transformed(shift)))
        x, previous = placed[-1][2].right, element.kind

    pins = [Pin(p.x + shift.disp.x, p.y, p.net, p.up, p.layer, p.width) for element, shift, _ in placed for p in element.pins]

    # tie each run of MOS devices
    runs = []
    for element, _, box in placed:
        if runs and runs[-1][0] == element.kind:
            runs[-1][1].append(box)
        else:
            runs.append((element.kind, [box]))
    for kind, run in runs:
        if kind not in ("n", "p"):
            continue
        left, right = run[0].left - TIE_MARGIN, run[-1].right + TIE_MARGIN
        stops = [left + 0.4, right - 0.4] + [(a.right + b.left) / 2 for a, b in zip(run, run[1:])]
        tie_pins, bottom = tie_strip(cell, kind, left, right, stops)
        pins += tie_pins
        if kind == "p":
            rect(cell, "NWell", left - 0.24, bottom - 0.24, right + 0.24, max(box.top for box in run))

    if mirrored:
        flipped = ly.create_cell(name + "_mirrored")
        flipped.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0)))
        pins = [Pin(p.x, -p.y, p.net, not p.up, p.layer, p.width) for p in pins]
        cell = flipped
    return cell, pins


def channel_nets(pins):
    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    return sorted(counts, key=lambda net: (net in SUPPLIES, -counts[net], net))


def track_width(net):
    return 0.6 if net in SUPPLIES else 0.3


def gaps(nets, spacing, guard=None):
    """Space before each track: a supply keeps the least and a signal the spacing. With a guard
    (space, nets), a change between the guarded nets and any other takes that space, so that quiet
    tracks do not load one side of a differential pair."""
    out = []
    for i, net in enumerate(nets):
        if i == 0:
            out.append(MARGIN)
        elif guard and (net in guard[1]) != (nets[i - 1] in guard[1]):
            out.append(guard[0])
        else:
            out.append(SPACE if net in SUPPLIES else spacing)
    return out


def channel_height(nets, spacing, guard=None):
    extra = sum(gap - (SPACE if net in SUPPLIES else spacing) for net, gap in list(zip(nets, gaps(nets, spacing, guard)))[1:])
    return MARGIN + sum(track_width(net) + (SPACE if net in SUPPLIES else spacing) for net in nets) + MARGIN + extra


def lay_channel(cell, pins, edge, upward, tracks, spacing, guard=None):
    """Tracks on Metal3 beside a row, one a net, and stubs from the pins up or down to them."""
    y, placed = edge, {}
    nets = channel_nets(pins)
    for net, gap in zip(nets, gaps(nets, spacing, guard)):
        width = track_width(net)
        step = gap + width / 2
        y += step if upward else -step
        xs = [pin.x for pin in pins if pin.net == net]
        placed[net] = Track(net, snap(y), width, min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.6))
        tracks.setdefault(net, []).append(placed[net])
        y += width / 2 if upward else -width / 2
    for pin in pins:
        track = placed[pin.net]
        end = track.y + (0.145 if upward else -0.145)
        rect(cell, pin.layer, pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2, end)
        cut(cell, "Via2" if pin.layer == "Metal2" else "Via3", pin.x, track.y)


def free_x(wanted, width, low, high, busy, left, right):
    step = 0.45
    for k in range(4000):
        x = snap(wanted + step * ((k + 1) // 2) * (1 if k % 2 else -1))
        if not left + 0.5 <= x <= right - 0.5:
            continue
        if all(not (low < top + SPACE and high > bottom - SPACE) or abs(x - other) >= (width + other_width) / 2 + SPACE
               for other, other_width, bottom, top in busy):
            return x
    raise SystemExit(f"error: no room for a trunk near x={wanted:.2f}")


def route_cell(name, rows, ports, exits=(), exit_up=True, spacing=SPACE, guard=None):
    """Rows of elements with a channel on each side, and Metal4 trunks joining a net's tracks."""
    cell = ly.create_cell(name)
    built = [build_row(f"{name}_row{i}", mirrored, elements) for i, (mirrored, elements) in enumerate(rows)]
    width = max(row.dbbox().width() for row, _ in built)
    tracks, y = {}, 0.0
    for row, pins in built:
        box = row.dbbox()
        below = [pin for pin in pins if not pin.up]
        above = [pin for pin in pins if pin.up]
        shift = db.DVector(snap((width - box.width()) / 2 - box.left), snap(y + channel_height(channel_nets(below), spacing, guard) - box.bottom))
        cell.insert(db.DCellInstArray(row.cell_index(), db.DTrans(shift)))
        moved = [Pin(p.x + shift.x, p.y + shift.y, p.net, p.up, p.layer, p.width) for p in pins]
        lay_channel(cell, [p for p in moved if not p.up], box.bottom + shift.y, False, tracks, spacing, guard)
        lay_channel(cell, [p for p in moved if p.up], box.top + shift.y, True, tracks, spacing, guard)
        y = box.top + shift.y + channel_height(channel_nets(above), spacing, guard)
    top, bottom = y, 0.0

    # join each net's tracks with a Metal4 trunk clear of the Metal4 already drawn
    busy = [(box.center().x, box.width(), box.bottom, box.top) for box in boxes(cell, "Metal4")]
    trunks = {}
    needing = [net for net in tracks if len(tracks[net]) > 1 or net in exits]
    for net in sorted(needing, key=lambda n: -(max(t.y for t in tracks[n]) - min(t.y for t in tracks[n]))):
        group = tracks[net]
        wide = 0.6 if net in SUPPLIES else 0.3
        low, high = min(t.y for t in group) - 0.3, max(t.y for t in group) + 0.3
        if net in exits:
            high, low = (top, low) if exit_up else (high, bottom)
        left, right = max(t.left for t in group), min(t.right for t in group)
        wanted = (left + right) / 2 if left <= right else sorted((t.left + t.right) / 2 for t in group)[len(group) // 2]
        x = free_x(wanted, wide, low, high, busy, 0.0, width)
        busy.append((x, wide, low, high))
        rect(cell, "Metal4", x - wide / 2, low, x + wide / 2, high)
        for track in group:
            track.left, track.right = min(track.left, x - wide / 2 - 0.1), max(track.right, x + wide / 2 + 0.1)
            cut(cell, "Via3", x, track.y)
        trunks[net] = (x, wide, low, high)
    for track in [t for group in tracks.values() for t in group]:
        rect(cell, "Metal3", track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)

    # label every port
    labels = {}
    for port in ports:
        if port in trunks:
            x, _, low, high = trunks[port]
            labels[port] = ("Metal4.label", x, snap((low + high) / 2))
        elif port in tracks:
            track = tracks[port][0]
            labels[port] = ("Metal3.label", snap(track.left + 0.15), track.y)
        else:
            raise SystemExit(f"error: {name} has no wire for its port {port}")
        layer, x, yl = labels[port]
        cell.shapes(L[layer]).insert(db.DText(port, db.DTrans(db.DVector(x, yl))))
    exit_pins = [Pin(trunks[net][0], top if exit_up else bottom, net, exit_up, "Metal4", trunks[net][1]) for net in exits]
    print(f"  {name}: {len(rows)} rows, {sum(len(g) for g in tracks.values())} tracks, {len(trunks)} trunks, "
          f"{cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    return cell, exit_pins, labels


def block(cell, pins, mapping, name):
    """A routed cell as an element of the level above, its exits renamed to the nets there."""
    holder = ly.create_cell(name)
    holder.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return Element(holder, [Pin(p.x, p.y, mapping[p.net], p.up, p.layer, p.width) for p in pins], "block")


def placement(top, name, trans=db.DCplxTrans()):
    for inst in top.each_inst():
        here = trans * inst.dcplx_trans
        if inst.cell.name == name:
            return here
        if found := placement(inst.cell, name, here):
            return found
    return None


def main():
    circuits = {}
    for name in ("dcell", "tail_dac", "ring_core"):
        circuits.update(read_subckts(f"circuits/{name}.sp"))
    OUT.mkdir(parents=True, exist_ok=True)

    # draw the delay cell
    print("dcell: drawing")
    dcell = circuits["dcell"]
    dcell_cell, dcell_exits, _ = route_cell("dcell", elements_of("dcell", DCELL_ROWS, dcell), dcell["ports"], dcell["ports"], True,
                                         RING_SPACE, (TAP_GUARD, CELL_PAIRS))

    # draw the tail DAC
    print("tail_dac: drawing")
    dac = circuits["tail_dac"]
    dac_cell, dac_exits, dac_labels = route_cell("tail_dac", elements_of("tail_dac", DAC_ROWS, dac), dac["ports"],
                                                 ["vbn", "vdd", "vss"], False)

    # assemble the ring core
    print("ring_core: assembling")
    ring = circuits["ring_core"]["devices"]
    cells = [block(dcell_cell, dcell_exits, dict(zip(dcell["ports"], ring[name].nodes)), f"ring_core_{name}") for name in RING_ORDER]
    dac_map = dict(zip(dac["ports"], ring["xdac"].nodes))
    dac_block = block(dac_cell, dac_exits, dac_map, "ring_core_xdac")
    routed = [port for port in circuits["ring_core"]["ports"] if port not in set(dac_map.values()) - {"vbn", "vdd", "vss"}]
    core, _, _ = route_cell("ring_core", [(False, cells), (False, [dac_block])], routed, spacing=RING_SPACE,
                          guard=(TAP_GUARD, TAPS))
    dac_place = placement(core, "tail_dac")
    for port, (layer, x, y) in dac_labels.items():
        if dac_map[port] not in routed:
            point = dac_place * db.DPoint(x, y)
            core.shapes(L[layer]).insert(db.DText(dac_map[port], db.DTrans(db.DVector(point.x, point.y))))

    # write both top cells
    for top in (dac_cell, core):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(top.cell_index())
        ly.write(str(OUT / f"{top.name}.gds"), options)
        box = top.dbbox()
        print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2, written to {OUT / top.name}.gds")


if __name__ == "__main__":
    main()
