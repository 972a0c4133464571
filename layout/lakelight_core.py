import sys
from pathlib import Path

import klayout.db as db

from devices import Canvas, grid

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight_core")
canvas = Canvas(layout, top)
box, square, label, via = canvas.box, canvas.square, canvas.label, canvas.via
guarded, mim = canvas.guarded, canvas.mim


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


def build(path):
    rails = {net: 1.5 + at * 1.8 for at, net in enumerate(["VSS", "VDD", "OUT", "first", "mirror", "tail"])}
    base = 13.0

    # miller resistor: first at the lower head, zero at the upper
    rx, ry = 12.0, base + 2.0
    canvas.resistor(rx, ry, 0.69, 2.0)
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
    top.shapes(canvas.index["met3"]).insert(plate)
    top.shapes(canvas.index["met3"]).insert(inner.enlarged(140, 140))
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
