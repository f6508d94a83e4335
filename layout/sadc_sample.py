#!/usr/bin/env python3
# ==== sadc_sample.py ==============================================================================
# drawn sampler: kit devices in one row, mirrored about the axis
# ==================================================================================================
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ---- layers and shapes ---------------------------------------------------------------------------
from sky130_shapes import box, square, label
from sky130_shapes import (DIFF, TAP, PSDM, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3,
                           MET4)

# ---- row and channel (nm) ------------------------------------------------------------------------
GAP         = 1400  # between device outlines: n-wells on different nets (nwell.2a, 1.27 um)
GATE_JOIN   = 350   # met1 joining a device's gate contacts, outside its outline
TRACK_BASE  = 1000  # device tops at y = 0, the first met3 track above
TRACK_PITCH = 1400  # 0.34 um tracks, 1.06 um apart: a third of the coupling at the rule's 0.3 um
TRACK_HALF  = 170
STUB_HALF   = 70    # met2 at minimum width (met2.1)
MIM_STUB    = 150   # met4 at minimum width (met4.1)
MIM_DROP    = 700   # bottom plates 1.2 um from the tracks (capm.2b)
BAR_CLEAR   = 400   # source bar's riser outside the device outline

# ---- cross-coupled inputs (nm) -------------------------------------------------------------------
# In hold each open switch still couples its input to its top plate, about 6.4 fF across its li
# stripes, so an input that moves after sampling moved the held differential by 2 LSB (hold row at
# ff_1v98_85C). Each top plate takes as much again from the other side's input, a met4 plate on
# that input over a met3 plate on the top plate beyond the switch, and a differential move cancels.
CROSS_W   = 24130  # plate length along the row, set by the extracted TOPP-VINN against TOPP-VINP
CROSS_GAP = 1400   # from the switch's outline
CROSSED   = {"VINN": "TOPP", "VINP": "TOPN"}   # an input and the top plate that it meets

# ---- substrate rings (nm) ------------------------------------------------------------------------
RING_CLEAR  = 1300  # ring centre to the outline of the group's edge device
RING_SPLIT  = 1200  # between the sides of two neighbouring rings
RING_TOP    = 720   # centre of the top side: implant 0.38 um above the devices' (psdm.1)
RING_BOTTOM = 1200  # centre of the bottom side below the lowest device
RING_TAP    = 205   # half widths: tap, implant, li, met1
RING_IMPL   = 330
RING_LI     = 85
RING_MET1   = 145
RING_PITCH  = 510   # contacts along a side
RINGED      = ("boot", "logic")

ROOT    = Path(__file__).parent.parent
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
DEVICES = ROOT / "build" / "sadc_sample_devices"

# ---- placement -----------------------------------------------------------------------------------
# Half P from the outer edge inward; half N is its mirror image. The switch sits at the edge, the
# bootstrap's devices on G beside it (so that G stays short), then the 25 x 25 um capacitor, then
# the rest of the bootstrap.
SIDE = ["XTP/XN", "XTP/XP", "XBP/XOFF", "XBP/XCAS", "XBP/XXG", "XBP/XXCT", "XBP/XKICK", "XBP/XXCAS",
        "XBP/XXTRK", "XBP/XTOG", "XBP/XC", "XBP/XCHG", "XBP/XGHU", "XBP/XX2CT", "XBP/XX2G",
        "XBP/XX2CAS", "XBP/XX2HB", "XBP/XGHC", "XBP/XHOLD", "XBP/XLIFTN", "XBP/XLIFTP"]
# shared logic on the axis, in signal order
LOGIC = ["XGP", "XI2", "XI1", "XD1", "XD2", "XOF", "XL1", "XL2", "XL3", "XL4", "XL5",
         "XHB1", "XHB2", "XHB3", "XHB4", "XHB5"]
MIRROR = {"XTP": "XTN", "XBP": "XBN"}
PORTS  = ["VINP", "VINN", "TOPP", "TOPN", "SMP", "AVDD", "VREF", "VSS"]

# Source/drain stripes of the switches, as generator options: the via coverage in percent, the sign
# anchoring the met1 strap to the top or the bottom. TOP (drain, inner stripes) is strapped over the
# upper 40 % and VIN (source) over the lower 40 %, so that the two nets' met1 never run side by side
# (full straps put 13.8 fF between TOP and VIN). The rest of each stripe carries its current on li:
# about 20 ohm in series at the switch's 16 fingers of 4.7 um (90 at four of 18.75 um), ff_1v98_85C.
STRIPES = {"XTP/XN": {"viadrn": "+40", "viasrc": "-40"},
           "XTP/XP": {"viadrn": "+40", "viasrc": "-40"}}


# ---- schematic reading ---------------------------------------------------------------------------
def read_subcircuits(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subcircuits, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            pins = [w for w in words[2:] if "=" not in w and w != "params:"]
            defaults = dict(w.split("=") for w in words[2:] if "=" in w)
            current = subcircuits[words[1]] = {"pins": pins, "defaults": defaults, "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subcircuits


def evaluate(value, scope):
    return float(eval(value.strip("{}"), {"floor": math.floor}, dict(scope)))


def flatten(subcircuits, name, prefix="", nets=None, scope=None):
    """Kit devices of a subcircuit as (path, model, nets, sizes)."""
    block = subcircuits[name]
    nets = nets or {pin: pin for pin in block["pins"]}
    scope = {k: evaluate(v, {}) for k, v in block["defaults"].items()} | (scope or {})
    devices = []
    for words in block["lines"]:
        plain = [w for w in words if "=" not in w]
        values = dict(w.split("=") for w in words if "=" in w)
        path = prefix + plain[0]
        local = [nets.get(n, prefix + n) for n in plain[1:-1]]
        if plain[-1] in subcircuits:
            inner = dict(zip(subcircuits[plain[-1]]["pins"], local))
            devices += flatten(subcircuits, plain[-1], path + "/", inner,
                               {k: evaluate(v, scope) for k, v in values.items()})
        else:
            sizes = {k: evaluate(values[k], scope) for k in ("w", "l", "nf") if k in values}
            devices.append((path, plain[-1], local, sizes))
    return devices


# ---- kit devices ---------------------------------------------------------------------------------
def stripes_of(path):
    head, _, tail = path.partition("/")
    head = {v: k for k, v in MIRROR.items()}.get(head, head)
    return STRIPES.get(f"{head}/{tail}", {})


def key_of(model, sizes, options=None):
    w, l = round(sizes["w"] * 1000), round(sizes["l"] * 1000)
    key = f"{model.removeprefix('sky130_fd_pr__')}_w{w}_l{l}_nf{int(sizes.get('nf', 1))}"
    for name, value in sorted((options or {}).items()):
        key += f"_{name}{value.replace('+', 'p').replace('-', 'm')}"
    return key


def generate(wanted):
    """Draws the devices not yet in build/ with Magic's own generators."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    lines = []
    for key, (model, sizes, options) in sorted(wanted.items()):
        if (DEVICES / f"{key}.gds").exists():
            continue
        nf = int(sizes.get("nf", 1))
        lines += [f"load {key} -force", "box 0 0 0 0",
                  f"set p [sky130::{model}_defaults]",
                  f"dict set p w {sizes['w'] / nf:.3f}", f"dict set p l {sizes['l']:.3f}"]
        if not model.startswith("sky130_fd_pr__cap"):
            lines.append(f"dict set p nf {nf}")
        lines += [f"dict set p {name} {value}" for name, value in sorted(options.items())]
        lines += [f"sky130::{model}_draw $p", f"gds write {key}.gds"]
    if not lines:
        return
    (DEVICES / "generate.tcl").write_text("\n".join(lines + ["quit -noprompt", ""]))
    rcfile = str(PDK / "libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                    "generate.tcl"], cwd=DEVICES, check=True, capture_output=True)


def shapes(cell, layer):
    return [tuple(round(v * 1000) for corner in p.bounding_box() for v in corner)
            for p in cell.polygons if (p.layer, p.datatype) == layer]


class Device:
    """A kit device and the places of its terminals, in its own nm."""

    def __init__(self, cell, model):
        self.cell = cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.left, self.bottom, self.right, self.top = (round(v * 1000) for v in (x0, y0, x1, y1))
        self.mim = "cap_mim" in model
        if self.mim:
            plates = sorted(shapes(cell, MET4), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
            self.plate, self.strap = plates[-1], plates[0]
            return
        diff = shapes(cell, DIFF)[0]
        self.diff_top = diff[3]
        metal = shapes(cell, MET1)
        self.stripes = sorted((s for s in metal if s[1] >= diff[1] - 10 and s[3] <= diff[3] + 10))
        self.gates_top = [s for s in metal if s[1] > diff[3]]
        self.gates_bottom = [s for s in metal if s[3] < diff[1]]
        # the guard ring is one li polygon of 0.17 um around the device
        ring = max(shapes(cell, LI), key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
        self.ring = (ring[0] + 85, ring[3] - 85)


# ---- terminals -----------------------------------------------------------------------------------
def via1_stack(cell, x, y):
    # 0.055 um around the cut across the stripe, 0.085 along it (via.4a, via.5a, met2.4, met2.5)
    box(cell, MET1, x - 130, y - 160, x + 130, y + 160)
    square(cell, VIA1, x, y, 75)
    box(cell, MET2, x - 130, y - 160, x + 130, y + 160)


def wire_device(cell, device, nets, x_origin, y_origin, side):
    """Local met1 and the foot of each stub; gives (net, x, y, layer) for the stubs."""

    def at(x, y):
        return x_origin + side * x, y_origin + y

    def local_box(layer, x0, y0, x1, y1):
        (a, b), (c, d) = at(x0, y0), at(x1, y1)
        box(cell, layer, a, b, c, d)

    if device.mim:
        top, bottom = nets
        plate, strap = device.plate, device.strap
        return [(top, *at((plate[0] + plate[2]) // 2, plate[3] - MIM_STUB), MET4),
                (bottom, *at((strap[0] + strap[2]) // 2, strap[3] - MIM_STUB), MET4)]

    drain, gate, source, body = nets
    feet = []
    lower = []
    for i, (x0, y0, x1, y1) in enumerate(device.stripes):
        x, y = at((x0 + x1) // 2, y1 - 160)
        via1_stack(cell, x, y)
        if y1 < device.diff_top - 1000:
            lower.append(((x0 + x1) // 2, y1 - 160))
        else:
            feet.append((drain if i % 2 else source, x, y, MET2))

    # Straps on the lower part leave on a met2 bar past the outer edge. Stubs rising from them over
    # the upper part added 2 fF between the switch's two nets.
    if lower:
        y_bar = lower[0][1]
        x_out = device.left - BAR_CLEAR
        x_end = max(x for x, _ in lower)
        local_box(MET2, x_out - STUB_HALF, y_bar - STUB_HALF, x_end, y_bar + STUB_HALF)
        feet.append((source, *at(x_out, y_bar), MET2))

    # gate contacts joined on met1 beside the device
    x_join = device.right + GATE_JOIN
    y_join = []
    for pads in (device.gates_top, device.gates_bottom):
        if pads:
            y0, y1 = pads[0][1], pads[0][3]
            local_box(MET1, min(p[0] for p in pads), y0, x_join + 150, y1)
            y_join.append((y0 + y1) // 2)
    local_box(MET1, x_join - 150, min(y_join) - 115, x_join + 150, max(y_join) + 115)
    x, y = at(x_join, max(y_join))
    via1_stack(cell, x, y)
    feet.append((gate, x, y, MET2))

    # body at the corner of the guard ring
    x, y = at(*device.ring)
    square(cell, LI, x, y, 165)
    square(cell, MCON, x, y, 85)
    via1_stack(cell, x, y)
    feet.append((body, x, y, MET2))
    return feet


# ---- channel -------------------------------------------------------------------------------------
# The met3 track of every net of half P and of the axis, from the devices' row upward. A net of half
# N takes its mirror's track, so that the two halves' wiring is one image. A wire runs between its
# outermost terminals; nets on one track follow each other along the row.
TRACKS = [
    ["TOPP", "XBP/Y", "XBP/X", "XBP/GH", "lift"],
    ["XBP/CT", "XBP/NX2", "liftb"],
    ["gnp", "XBP/X2", "hb"],
    ["s1", "XD1/n", "XD1/p", "dl2", "XL1/n", "lbb", "hbl"],
    ["XBP/CB", "SMP", "lb", "XL3/m", "XL4/m", "XHB1/n", "XHB1/p", "hbd"],
    ["XBP/NX", "s2"],
    ["VSS"],
    ["gp"],
    ["off"],
    ["hbdb"],
    ["AVDD"],
    ["VREF"],
    ["dl1", "XOF/m", "hbx", "XHB4/n", "XHB4/p"],
    ["hbe"],
    ["VINP"],                             # the inputs run the whole row to the other side's plate
    ["VINN"],
]
LISTED = {net: k for k, nets in enumerate(TRACKS) for net in nets}


def channel(feet, partner, plates):
    """The track and the span of every net; stops on a net with no track or two wires that meet."""
    span = defaultdict(lambda: [math.inf, -math.inf])
    for net, x, _, _ in feet:
        span[net][0] = min(span[net][0], x - 400)
        span[net][1] = max(span[net][1], x + 400)
    # each crossed input reaches over the other side's plate, and each top plate to its own
    for net, (x0, x1) in plates.items():
        span[net][0] = min(span[net][0], x0)
        span[net][1] = max(span[net][1], x1)
    track = dict(LISTED)
    for net, k in LISTED.items():
        if net in partner and partner[net] not in LISTED:
            track[partner[net]] = k
    missing = sorted(set(span) - set(track))
    if missing:
        raise SystemExit(f"sadc_sample.py: nets with no track: {missing}")
    for k in range(len(TRACKS)):
        wires = sorted(span[n] for n in span if track[n] == k)
        for (_, end), (begin, _) in zip(wires, wires[1:]):
            if begin < end + 300:
                raise SystemExit(f"sadc_sample.py: two wires meet on track {k}")
    return track, span


def draw_cross(cell, x_left):
    """The two cross-coupling plates beyond the switches; gives each net's reach along the row."""
    reach = {}
    y0 = TRACK_BASE - TRACK_HALF
    y1 = TRACK_BASE + 2 * TRACK_PITCH + TRACK_HALF
    for net, top in CROSSED.items():
        side = 1 if top == "TOPP" else -1
        outer = side * (x_left - CROSS_GAP - CROSS_W)
        inner = side * (x_left - CROSS_GAP)
        a, b = min(outer, inner), max(outer, inner)
        # the top plate's met3, on its track's line, and the input's met4 over it
        box(cell, MET3, a, y0, b, y1)
        box(cell, MET4, a, y0, b, y1)
        # the input's met4 rises at the outer end to its own track
        x = outer + side * 300
        y = TRACK_BASE + LISTED[net] * TRACK_PITCH
        box(cell, MET4, x - 150, y1 - 10, x + 150, y + 165)
        square(cell, MET4, x, y, 165)
        square(cell, VIA3, x, y, 100)
        square(cell, MET3, x, y, 190)
        reach[net] = (min(x, outer) - 200, max(x, outer) + 200)
        reach[top] = (a - 200, b + 200)
    return reach


def draw_channel(cell, feet, track, span):
    for net, k in track.items():
        y = TRACK_BASE + k * TRACK_PITCH
        box(cell, MET3, span[net][0] + 200, y - TRACK_HALF, span[net][1] - 200, y + TRACK_HALF)
        if net in PORTS:
            label(cell, MET3, net, span[net][0] + 250, y)
    for net, x, y_foot, layer in feet:
        y = TRACK_BASE + track[net] * TRACK_PITCH
        if layer == MET2:
            box(cell, MET2, x - STUB_HALF, y_foot, x + STUB_HALF, y)
            box(cell, MET2, x - 140, y - 185, x + 140, y + 185)
            square(cell, VIA2, x, y, 100)
            square(cell, MET3, x, y, 165)
        else:
            box(cell, MET4, x - MIM_STUB, y_foot, x + MIM_STUB, y + 165)
            square(cell, VIA3, x, y, 100)
            square(cell, MET3, x, y, 190)
            square(cell, MET4, x, y, 165)


# ---- substrate rings -----------------------------------------------------------------------------
def ring_side(cell, x0, y0, x1, y1):
    """One side of a p-tap ring, li and met1, on the centre line from (x0, y0) to (x1, y1)."""
    horizontal = y0 == y1
    for layer, half in ((TAP, RING_TAP), (PSDM, RING_IMPL), (LI, RING_LI), (MET1, RING_MET1)):
        if horizontal:
            box(cell, layer, x0 - half, y0 - half, x1 + half, y0 + half)
        else:
            box(cell, layer, x0 - half, y0 - half, x0 + half, y1 + half)

    # contacts clear of the corners, where the sides overlap
    length = abs(x1 - x0) if horizontal else abs(y1 - y0)
    count = (length - 2 * RING_PITCH) // RING_PITCH + 1
    start = (length - (count - 1) * RING_PITCH) // 2
    for i in range(max(count, 0)):
        t = start + i * RING_PITCH
        x, y = (min(x0, x1) + t, y0) if horizontal else (x0, min(y0, y1) + t)
        square(cell, LICON, x, y, 85)
        square(cell, MCON, x, y, 85)


def draw_ring(cell, left, right, bottom):
    """A ring around one group of devices, tied to VSS from its top left corner."""
    x0, x1 = left - RING_CLEAR, right + RING_CLEAR
    y0, y1 = bottom - RING_BOTTOM, RING_TOP
    ring_side(cell, x0, y1, x1, y1)
    ring_side(cell, x0, y0, x1, y0)
    ring_side(cell, x0, y0, x0, y1)
    ring_side(cell, x1, y0, x1, y1)
    via1_stack(cell, x0, y1)
    return ("VSS", x0, y1, MET2)


# ---- the sampler ---------------------------------------------------------------------------------
def build():
    subcircuits = read_subcircuits(ROOT / "cells" / "sadc_sample.spice")
    devices = {path: (model, nets, sizes, key_of(model, sizes, stripes_of(path)))
               for path, model, nets, sizes in flatten(subcircuits, "sadc_sample")}
    wanted = {devices[path][3]: (model, sizes, stripes_of(path))
              for path, (model, _, sizes, _) in devices.items()}
    generate(wanted)

    lib = gdstk.Library("sadc_sample", unit=1e-6, precision=1e-9)
    top = lib.new_cell("sadc_sample")
    kit = {}
    for key, (model, _, _) in wanted.items():
        source = gdstk.read_gds(DEVICES / f"{key}.gds")
        cell = source.top_level()[0]
        cell.name = key
        lib.add(cell)
        kit[key] = Device(cell, model)

    def mirrored(path):
        head, _, tail = path.partition("/")
        return f"{MIRROR[head]}/{tail}"

    # nets of half P paired with those of half N
    partner = {}
    for path in SIDE:
        for a, b in zip(devices[path][1], devices[mirrored(path)][1]):
            if a != b:
                partner[a], partner[b] = b, a

    def widths(paths):
        return sum(kit[devices[p][3]].right - kit[devices[p][3]].left + GAP for p in paths)

    def group(path):
        head = path.split("/")[0]
        return {"XTP": "switch", "XTN": "switch", "XBP": "boot", "XBN": "boot"}.get(head, "logic")

    # a group boundary holds a ring side for each ringed group beside it
    def gap(before, after):
        if group(before) == group(after):
            return GAP
        sides = sum(group(p) in RINGED for p in (before, after))
        return {0: GAP, 1: 2 * RING_CLEAR, 2: 2 * RING_CLEAR + RING_SPLIT}[sides]

    logic = [p for head in LOGIC for p in devices if p.split("/")[0] == head]
    row = ([(p, 1) for p in SIDE] + [(p, 1) for p in logic]
           + [(mirrored(p), -1) for p in reversed(SIDE)])
    extra = sum(gap(a, b) - GAP for (a, _), (b, _) in zip(row, row[1:]))
    x_left = -(widths(logic) // 2) - widths(SIDE) - extra // 2 + GAP // 2
    feet = []
    groups = []
    x = x_left
    for i, (path, side) in enumerate(row):
        _, nets, _, key = devices[path]
        device = kit[key]
        width = device.right - device.left
        x_origin = x - device.left if side > 0 else x + device.right
        y_origin = -device.top - (MIM_DROP if device.mim else 0)
        top.add(gdstk.Reference(device.cell, (x_origin / 1000, y_origin / 1000),
                                rotation=0 if side > 0 else math.pi, x_reflection=side < 0))
        feet += wire_device(top, device, nets, x_origin, y_origin, side)

        # extent of each group of the row
        bottom = y_origin + device.bottom
        if i == 0 or group(path) != group(row[i - 1][0]):
            groups.append([group(path), x, x + width, bottom])
        groups[-1][2] = x + width
        groups[-1][3] = min(groups[-1][3], bottom)
        x += width + (gap(path, row[i + 1][0]) if i + 1 < len(row) else GAP)

    for name, left, right, bottom in groups:
        if name in RINGED:
            feet.append(draw_ring(top, left, right, bottom))

    plates = draw_cross(top, x_left)
    track, span = channel(feet, partner, plates)
    draw_channel(top, feet, track, span)
    return lib


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "sadc_sample.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(out)
