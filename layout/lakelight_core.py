import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut above each level: name, cut size, pad below, pad above
CUTS = {"li": ("mcon", 0.17, 0.33, 0.29), "met1": ("via1", 0.15, 0.32, 0.32), "met2": ("via2", 0.2, 0.37, 0.5),
        "met3": ("via3", 0.2, 0.5, 0.5), "met4": ("via4", 0.8, 1.2, 2.0)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    nm = [round(grid(v) * 1000) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
    top.shapes(index[layer]).insert(db.Box(*nm))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 5)).insert(db.Text(text, db.Trans(db.Point(round(grid(x) * 1000), round(grid(y) * 1000)))))


def via(x, y, low, high):
    x, y = grid(x), grid(y)
    for level in METALS[METALS.index(low):METALS.index(high)]:
        cut, size, below, above = CUTS[level]
        square(cut, x, y, size)
        square(level, x, y, below)
        square(METALS[METALS.index(level) + 1], x, y, above)


def frame(layer, x1, y1, x2, y2, width):
    box(layer, x1, y1, x2, y1 + width)
    box(layer, x1, y2 - width, x2, y2)
    box(layer, x1, y1, x1 + width, y2)
    box(layer, x2 - width, y1, x2, y2)


# transistor row

def mos(x0, y0, kind, w, l, gates, strips, gate_order, strip_order, buses):
    """One row of fingers with its diffusion at (x0, y0); every finger contacts its gate above and its strip below."""
    assert len(strips) == len(gates) + 1
    pitch = max(l + 0.36, 0.54)
    gap = pitch - l
    x1 = x0 + len(gates) * pitch + gap
    box("diff", x0, y0, x1, y0 + w)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if kind == "plvt":
        box("lvtn", x0 - 0.25, y0 - 0.4, x1 + 0.25, y0 + w + 0.9)

    licons = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    first = grid(y0 + (w - (licons * 0.34 - 0.17)) / 2)
    li_bottom, li_top = first - 0.1, first + licons * 0.34 - 0.17 + 0.1
    mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
    lowest = grid(li_bottom + (li_top - li_bottom - (mcons * 0.36 - 0.19)) / 2)
    strip_top = lowest + mcons * 0.36 - 0.19 + 0.06
    spans = {}

    for at, net in enumerate(strips):
        x = x0 + gap / 2 + at * pitch
        for k in range(licons):
            square("licon", x, first + 0.085 + k * 0.34, 0.17)
        box("li", x - 0.085, li_bottom, x + 0.085, li_top)
        for k in range(mcons):
            square("mcon", x, lowest + 0.085 + k * 0.36, 0.17)
        y = y0 - 0.7 - strip_order.index(net) * 0.6
        box("met1", x - 0.13, y - 0.16, x + 0.13, strip_top)
        square("via1", x, y, 0.15)
        spans.setdefault((net, y), []).append(x)

    pad = y0 + w + 0.435
    half = max(l / 2, 0.165)
    centres = []
    for at, net in enumerate(gates):
        x = x0 + gap + at * pitch + l / 2
        centres.append(x)
        box("poly", x - l / 2, y0 - 0.13, x + l / 2, pad)
        box("poly", x - half, pad - 0.185, x + half, pad + 0.185)
        square("licon", x, pad, 0.17)
        box("li", x - 0.085, pad - 0.185, x + 0.085, pad + 0.185)
        square("mcon", x, pad, 0.17)
        y = y0 + w + 1.0 + gate_order.index(net) * 0.6
        box("met1", x - 0.13, pad - 0.145, x + 0.13, y + 0.16)
        square("via1", x, y, 0.15)
        spans.setdefault((net, y), []).append(x)
    box("npc", centres[0] - half - 0.1, pad - 0.185, centres[-1] + half + 0.1, pad + 0.185)

    for (net, y), xs in spans.items():
        box("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)
        buses.append((net, y, min(xs) - 0.2, max(xs) + 0.2))
    return x1


def stack(x0, y, rows, buses):
    """Rows placed upward from y, the bottom of the lowest bus; returns the top of the highest bus."""
    for kind, w, l, gates, strips, gate_order, strip_order in rows:
        y0 = y + 0.7 + (len(strip_order) - 1) * 0.6 + 0.16
        mos(x0, y0, kind, w, l, gates, strips, gate_order, strip_order, buses)
        y = y0 + w + 1.0 + (len(gate_order) - 1) * 0.6 + 0.16 + 0.5
    return y - 0.5


def ring(x1, y1, x2, y2, kind):
    """Tap ring on li and met1, outer edge given; an n ring sits in n-well."""
    width = 0.41
    for layer in ("tap", "li", "met1"):
        frame(layer, x1, y1, x2, y2, width)
    frame("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, width + 0.25)
    if kind == "n":
        box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    for x in [grid(x1 + 0.3 + k * 0.5) for k in range(int((x2 - x1 - 0.6) / 0.5) + 1)]:
        for y in (y1 + width / 2, y2 - width / 2):
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)
    for y in [grid(y1 + 0.8 + k * 0.5) for k in range(int((y2 - y1 - 1.6) / 0.5) + 1)]:
        for x in (x1 + width / 2, x2 - width / 2):
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)


def guarded(x0, y, rows, kind):
    """A stack of rows in its own ring, 0.8 um clear of the buses; returns buses and the ring."""
    buses = []
    top_y = stack(x0 + 1.21, y + 1.21, rows, buses)
    right = max(x2 for _, _, _, x2 in buses) + 0.8 + 0.41
    outline = (x0, y, right, top_y + 1.21)
    ring(*outline, kind)
    return buses, outline


# routing: met2 buses run out to met3 columns, which drop to met2 rails

columns = {}


def column(net, x, *ys):
    entry = columns.setdefault((net, grid(x)), [])
    entry.extend(ys)


def hook(buses, places, outline=None, supply=None):
    """Run each bus to its net's column in places; a supply bus ties the ring it crosses."""
    for net, y, x1, x2 in buses:
        x = places[net]
        if x < x1:
            box("met2", x - 0.2, y - 0.16, x1, y + 0.16)
        else:
            box("met2", x2, y - 0.16, x + 0.2, y + 0.16)
        via(x, y, "met2", "met3")
        column(net, x, y)
        if outline and net == supply:
            side = outline[0] + 0.205 if x < x1 else outline[2] - 0.205
            via(side, y, "met1", "met2")


def tie(outline, net, x):
    """Join a ring to its column by the ring's lower edge, below every bus."""
    y = outline[1] + 0.205
    box("met2", x - 0.2, y - 0.16, outline[0] + 0.6, y + 0.16)
    via(outline[0] + 0.4, y, "met1", "met2")
    via(x, y, "met2", "met3")
    column(net, x, y)


def block(start, nets, step=0.9):
    return {net: grid(start + at * step) for at, net in enumerate(nets)}


# mim units

UNIT, PITCH = 24.85, 26.85


def mim(x, y, size, plate=True, clear=()):
    box("capm", x, y, x + size, y + size)
    count = int((size - 0.8) / 1.5) + 1
    offset = (size - (count - 1) * 1.5) / 2
    for i in range(count):
        for j in range(count):
            cut = (x + offset + i * 1.5, y + offset + j * 1.5)
            if not any(abs(cut[0] - a) < 1.5 and abs(cut[1] - b) < 1.5 for a, b in clear):
                square("via3", *cut, 0.2)
    box("met4", x, y, x + size, y + size)
    if plate:
        box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)


def build(path):
    rails = {net: 1.5 + at * 1.8 for at, net in enumerate(["VSS", "VDD", "OUT", "first", "mirror", "tail"])}
    base = 13.0

    # miller resistor: first at the lower head, zero at the upper
    rx, ry = 12.0, base + 2.0
    box("poly", rx, ry, rx + 0.69, ry + 6.8)
    box("polyres", rx, ry + 2.4, rx + 0.69, ry + 4.4)
    for layer in ("rpm", "psdm", "npc"):
        box(layer, rx - 0.3, ry - 0.2, rx + 0.99, ry + 7.0)
    for head in (ry + 0.2, ry + 4.6):
        box("licon", rx + 0.25, head, rx + 0.44, head + 2.0)
        box("li", rx + 0.17, head - 0.08, rx + 0.52, head + 2.08)
        for k in range(5):
            square("mcon", rx + 0.345, head + 0.2 + k * 0.4, 0.17)
        box("met1", rx + 0.14, head - 0.08, rx + 0.55, head + 2.08)
    via(rx + 0.345, ry + 0.6, "met1", "met3")
    column("first", rx + 0.345, ry + 0.6)
    via(rx + 0.345, ry + 6.2, "met1", "met4")

    # miller capacitor: zero on the top plate, OUT on the bottom plate
    cx, cy = 1.5, ry + 10.0
    mim(cx, cy, 24.0)
    box("met4", rx + 0.045, ry + 6.2, rx + 0.645, cy + 1.0)

    # pmos: output source and tail, in n-well on VDD
    pmos_x = cx + 24.0 + 6.0
    left = block(pmos_x - 2.0, ["VBP", "OUT"], -0.9)
    box("met3", cx + 24.0, cy + 2.0, left["OUT"] + 0.2, cy + 3.0)
    column("OUT", left["OUT"], cy + 2.5)
    out_vdd = ["VDD", "OUT"] * 10 + ["VDD"]
    tail_vdd = ["VDD", "tail"] * 8 + ["VDD"]
    pmos, pmos_ring = guarded(pmos_x, base, [
        ("p", 4.0, 1.0, ["VBP"] * 20, out_vdd, ["VBP"], ["OUT", "VDD"]),
        ("p", 4.0, 1.0, ["VBP"] * 20, out_vdd, ["VBP"], ["OUT", "VDD"]),
        ("p", 4.0, 1.0, ["VBP"] * 16, tail_vdd, ["VBP"], ["tail", "VDD"]),
    ], "n")
    right = block(pmos_ring[2] + 1.0, ["VDD", "tail", "OUT"])
    hook(pmos, left | right, pmos_ring, "VDD")

    # nmos: second stage below, interdigitated mirror above
    nmos_x = right["OUT"] + 1.0
    mirror = ["mirror", "VSS", "first", "VSS", "mirror"]
    nmos, nmos_ring = guarded(nmos_x, base, [
        ("n", 8.0, 1.0, ["first"] * 10, ["VSS", "OUT"] * 5 + ["VSS"], ["first"], ["OUT", "VSS"]),
        ("n", 8.0, 1.0, ["mirror"] * 4, mirror, ["mirror"], ["mirror", "first", "VSS"]),
    ], "p")
    middle = block(nmos_ring[2] + 1.0, ["VSS", "first", "mirror", "tail", "VDD"])
    hook(nmos, right | middle, nmos_ring, "VSS")

    # input pair: cross-quad of two-finger units in its own n-well
    # the end dummies have gate, source and drain on tail, so they are off and drop out of the match
    pair_x = middle["VDD"] + 1.0
    upper = ["tail", "tail", "mirror", "tail", "first", "tail", "tail"]
    lower = ["tail", "tail", "first", "tail", "mirror", "tail", "tail"]
    gates = ["IN", "VSS", "tail"]
    pair, pair_ring = guarded(pair_x, base, [
        ("p", 20.0, 0.5, ["tail", "VSS", "VSS", "IN", "IN", "tail"], lower, gates, ["tail", "mirror", "first"]),
        ("p", 20.0, 0.5, ["tail", "IN", "IN", "VSS", "VSS", "tail"], upper, gates, ["tail", "mirror", "first"]),
    ], "n")

    # sum: one met3 column from the pair's gates and the fire switch up to the array, between two VSS shields
    sum_x = grid(pair_ring[2] + 2.5)
    hook(pair, middle | {"IN": sum_x})
    tie(pair_ring, "VDD", middle["VDD"])
    array_y = grid(pair_ring[3] + 6.0)
    for side in (-1.2, 1.2):
        column("VSS", sum_x + side, base, array_y - 2.0)

    # switches: fire t-switch and dump on one diffusion, the clamp below, all in a VSS ring
    switch_x = sum_x + 2.5
    switches, switch_ring = guarded(switch_x, base, [
        ("n", 0.42, 0.15, ["FIREB"], ["middle", "VSS"], ["FIREB"], ["middle", "VSS"]),
        ("n", 1.0, 0.15, ["FIRE", "FIRE", "DUMP"], ["IN", "middle", "plate_a", "VSS"], ["FIRE", "DUMP"],
         ["IN", "middle", "plate_a", "VSS"]),
    ], "p")
    dac = block(switch_ring[2] + 1.0, ["middle", "VSS", "plate_a", "FIRE", "FIREB", "DUMP"])
    hook(switches, dac | {"IN": sum_x}, switch_ring, "VSS")
    column("IN", sum_x, array_y)

    # s_ref: lvt pfet in its own n-well on VREF
    ref_x = dac["DUMP"] + 2.0
    reference, reference_ring = guarded(ref_x, base, [
        ("plvt", 5.0, 0.35, ["P1B"], ["plate_a", "VREF"], ["P1B"], ["plate_a", "VREF"]),
    ], "n")
    ports = block(reference_ring[2] + 1.0, ["P1B", "VREF", "P1"])
    hook(reference, dac | ports, reference_ring, "VREF")
    via(ports["P1"], 0.3, "met2", "met3")
    column("P1", ports["P1"], 0.3, 4.0)

    # capacitor array: cref in the centre, dummies on the other diagonal, cint around them on one sum plate
    role = {(2, 2): "cref", (3, 3): "cref", (2, 3): "dummy", (3, 2): "dummy"}
    array_x = 1.0
    corner = lambda r, c: (array_x + c * PITCH, array_y + r * PITCH)
    centre = lambda r, c: (corner(r, c)[0] + UNIT / 2, corner(r, c)[1] + UNIT / 2)
    vss_x = corner(3, 2)[0] + 4.0
    lifts = [centre(2, 2), centre(3, 3), (vss_x, centre(3, 2)[1])]
    for r in range(6):
        for c in range(6):
            mim(*corner(r, c), UNIT, plate=False, clear=lifts)
    span = 6 * PITCH - 2.0
    plate = db.Region(db.Box(*[round(v * 1000) for v in (array_x - 0.14, array_y - 0.14, array_x + span + 0.14, array_y + span + 0.14)]))
    inner = db.Box(*[round(v * 1000) for v in (array_x + 2 * PITCH, array_y + 2 * PITCH, array_x + 4 * PITCH - 2.0, array_y + 4 * PITCH - 2.0)])
    plate -= db.Region(inner.enlarged(1860, 1860))
    top.shapes(index["met3"]).insert(plate)
    top.shapes(index["met3"]).insert(inner.enlarged(140, 140))
    for r in range(6):
        for c in range(6):
            x, y = corner(r, c)
            if (r, c) in role:
                continue
            if c < 5 and (r, c + 1) not in role:
                box("met4", x + UNIT, y + UNIT / 2 - 2.0, x + PITCH, y + UNIT / 2 + 2.0)
            if r < 5 and (r + 1, c) not in role:
                box("met4", x + UNIT / 2 - 2.0, y + UNIT, x + UNIT / 2 + 2.0, y + PITCH)

    # dummy top plates tie down to the VSS plate in the centre gap
    for (r, c), (near, far, cuts) in (((2, 3), (-0.8, 0.0, -0.45)), ((3, 2), (UNIT, UNIT + 0.8, UNIT + 0.45))):
        x, y = corner(r, c)
        box("met4", x + near, y + 2.0, x + far, y + UNIT - 2.0)
        for k in range(int(UNIT - 5.0) + 1):
            square("via3", x + cuts, y + 2.5 + k, 0.2)

    # met5 out of the centre: plate_a over a dummy and out across two cint units, VSS from the other dummy
    # plate_a crosses as little of OUT as it can, because its coupling to OUT adds charge that follows OUT's step in a fire
    land = array_y - 4.0
    plate_x = dac["plate_a"]
    edge = array_x + span + 1.6
    (x1, y1), (x2, y2) = centre(2, 2), centre(3, 3)
    for x, y in ((x1, y1), (x2, y2)):
        via(x, y, "met4", "met5")
    box("met5", x1 - 1.0, y1 - 0.8, x2 + 0.8, y1 + 0.8)
    box("met5", x2 - 0.8, y1 - 0.8, x2 + 0.8, y2 + 0.8)
    box("met5", x2 - 0.8, y2 - 0.8, edge + 0.8, y2 + 0.8)
    box("met5", edge - 0.8, land - 0.8, edge + 0.8, y2 + 0.8)
    box("met5", plate_x - 1.0, land - 0.8, edge + 0.8, land + 0.8)
    via(plate_x, land, "met4", "met5")
    top_of = max(y for (net, x), ys in columns.items() if net == "plate_a" for y in ys)
    via(plate_x, top_of, "met3", "met4")
    box("met4", plate_x - 0.3, top_of, plate_x + 0.3, land)

    via(vss_x, centre(3, 2)[1], "met4", "met5")
    box("met5", vss_x - 1.0, land - 1.0, vss_x + 1.0, centre(3, 2)[1] + 1.0)
    via(vss_x, land, "met4", "met5")
    box("met4", vss_x - 0.3, rails["VSS"], vss_x + 0.3, land)
    via(vss_x, rails["VSS"], "met2", "met4")
    column("VSS", vss_x, rails["VSS"])

    # OUT: cint top plates down to the output column beside the miller capacitor
    out_x = left["OUT"]
    out_top = max(y for (net, x), ys in columns.items() if net == "OUT" and x == out_x for y in ys)
    via(out_x, out_top, "met3", "met4")
    box("met4", out_x - 0.3, out_top, out_x + 0.3, array_y + 1.0)

    # columns, rails and ports
    reach = {net: [] for net in rails}
    for (net, x), ys in columns.items():
        if net in rails:
            via(x, rails[net], "met2", "met3")
            ys = ys + [rails[net]]
            reach[net].append(x)
        elif net in ("VBP", "VREF", "P1B", "FIRE", "FIREB", "DUMP", "P1"):
            ys = ys + [0.0]
            label("met3", net, x, 0.3)
        box("met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
    for net, y in rails.items():
        box("met2", 0.0, y - 0.5, max(reach[net]) + 0.5, y + 0.5)
    for net in ("VDD", "VSS", "OUT"):
        label("met2", net, 0.5, rails[net])
    label("met3", "IN", sum_x, array_y - 1.0)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
