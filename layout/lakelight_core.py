import sys
from pathlib import Path

import klayout.db as db

from devices import Canvas, grid

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight_core")
canvas = Canvas(layout, top)
box, square, label, via = canvas.box, canvas.square, canvas.label, canvas.via
guarded, mim, mim2 = canvas.guarded, canvas.mim, canvas.mim2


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

UNIT, PITCH, REF = 24.85, 26.85, 24.15


def build(path):
    rails = {net: 1.5 + at * 1.8 for at, net in enumerate(["VSS", "VDD", "OUT", "first", "mirror", "tail"])}
    base = 13.0

    # miller resistor: first at the lower head, zero at the upper
    rx, ry, rz = 12.0, base + 2.0, 6.0
    canvas.resistor(rx, ry, 0.69, rz)
    via(rx + 0.345, ry + 0.6, "met1", "met3")
    column("first", rx + 0.345, ry + 0.6)
    via(rx + 0.345, ry + rz + 4.2, "met1", "met4")

    # miller capacitor: zero on the top plate, OUT on the bottom plate
    cx, cy, cc = 1.5, ry + rz + 8.0, 23.0
    mim(cx, cy, cc)
    box("met4", rx + 0.045, ry + rz + 4.2, rx + 0.645, cy + 1.0)

    # pmos: output source and its diode at the end of one row, tail and the diode's feed, in n-well on VDD
    pmos_x = cx + cc + 6.0
    left = block(pmos_x - 2.0, ["VBP", "OUT"], -0.9)
    box("met3", cx + cc, cy + 2.0, left["OUT"] + 0.2, cy + 3.0)
    column("OUT", left["OUT"], cy + 2.5)
    out_vdd = ["VDD", "OUT"] * 10 + ["VDD"]
    tail_vdd = ["VDD", "tail"] * 5 + ["VDD", "down"]
    pmos, pmos_ring = guarded(pmos_x, base, [
        ("p", 4.0, 1.0, ["VBP"] * 11, tail_vdd, ["VBP"], ["tail", "VDD", "down"]),
        ("p", 8.0, 1.0, ["gate7"] * 15, ["VDD", "OUT"] * 6 + ["VDD", "gate7", "VDD", "gate7"], ["gate7"],
         ["OUT", "gate7", "VDD"]),
        ("p", 8.0, 1.0, ["gate7"] * 20, out_vdd, ["gate7"], ["OUT", "VDD"]),
        ("p", 8.0, 1.0, ["gate7"] * 20, out_vdd, ["gate7"], ["OUT", "VDD"]),
        ("p", 8.0, 1.0, ["gate7"] * 20, out_vdd, ["gate7"], ["OUT", "VDD"]),
    ], "n")
    right = block(pmos_ring[2] + 1.0, ["VDD", "tail", "OUT", "gate7", "down"])
    hook(pmos, left | right, pmos_ring, "VDD")

    # nmos: second stage below, interdigitated mirror, then the diode's mirror
    nmos_x = right["down"] + 1.0
    mirror = ["mirror", "VSS", "first", "VSS", "mirror"]
    nmos, nmos_ring = guarded(nmos_x, base, [
        ("n", 4.8, 1.0, ["first"] * 8, ["VSS", "OUT"] * 4 + ["VSS"], ["first"], ["OUT", "VSS"]),
        ("n", 4.0, 1.0, ["mirror"] * 4, mirror, ["mirror"], ["mirror", "first", "VSS"]),
        ("n", 2.0, 1.0, ["down"] * 2, ["down", "VSS", "gate7"], ["down"], ["down", "gate7", "VSS"]),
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
        ("p", 20.0, 1.0, ["tail", "VSS", "VSS", "IN", "IN", "tail"], lower, gates, ["tail", "mirror", "first"]),
        ("p", 20.0, 1.0, ["tail", "IN", "IN", "VSS", "VSS", "tail"], upper, gates, ["tail", "mirror", "first"]),
    ], "n")

    # sum: one met3 column from the pair's gates and the fire switch up to the array, between two VSS shields
    sum_x = grid(pair_ring[2] + 2.5)
    hook(pair, middle | {"IN": sum_x})
    tie(pair_ring, "VDD", middle["VDD"])
    array_y = grid(max(pair_ring[3], pmos_ring[3], nmos_ring[3]) + 6.0)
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

    # s_ref: lvt pfet in its own n-well on VREF
    ref_x = dac["DUMP"] + 2.0
    reference, reference_ring = guarded(ref_x, base, [
        ("plvt", 5.0, 0.35, ["P1B"], ["plate_a", "VREF"], ["P1B"], ["plate_a", "VREF"]),
    ], "n")
    ports = block(reference_ring[2] + 1.0, ["P1B", "VREF", "P1"])
    hook(reference, dac | ports, reference_ring, "VREF")
    via(ports["P1"], 0.3, "met2", "met3")
    column("P1", ports["P1"], 0.3, 4.0)

    # capacitor array: cint as stacked pairs on a met4 sum plate, with out on the met3 plate below and met5 above
    # cref sits in the right column over the switches, two dummies above it, on a met3 plate of its own on VSS
    # cref's met4 plates stay off met5, whose out plate would otherwise couple into every packet
    role = {(0, 5): "cref", (1, 5): "cref", (2, 5): "dummy", (3, 5): "dummy"}
    array_x = 1.0
    corner = lambda r, c: (array_x + c * PITCH, array_y + r * PITCH)
    cint = [(r, c) for r in range(6) for c in range(6) if (r, c) not in role]
    grow = lambda x1, y1, x2, y2, d: db.Box(*[round(v * 1000) for v in (x1 - d, y1 - d, x2 + d, y2 + d)])
    unit_box = lambda r, c, d: grow(*corner(r, c), corner(r, c)[0] + UNIT, corner(r, c)[1] + UNIT, d)
    inset = (UNIT - REF) / 2
    for r, c in cint:
        x, y = corner(r, c)
        mim(x, y, UNIT, plate=False)
        mim2(x, y, UNIT)
    for (r, c), kind in role.items():
        x, y = corner(r, c)
        if kind == "cref":
            mim(x + inset, y + inset, REF, plate=False)
        else:
            mim(x, y, UNIT, plate=False)

    # one plate per net: out on met3 and met5, sum on met4, each over the cint units and their gaps
    span = 6 * PITCH - 2.0
    top_y = array_y + span
    cint_region = db.Region()
    for r, c in cint:
        cint_region.insert(unit_box(r, c, 1.0))
    cint_region.merge()
    side = grow(corner(0, 5)[0], array_y, corner(3, 5)[0] + UNIT, corner(3, 5)[1] + UNIT, 0)
    keep_out = db.Region(side.enlarged(1860, 1860))
    out_plate = db.Region(grow(array_x, array_y, array_x + span, top_y + 4.0, 0.14)) - keep_out
    top.shapes(canvas.index["met3"]).insert(out_plate)
    sum_plate = (cint_region & db.Region(grow(array_x, array_y, array_x + span, top_y, 0.14))) - keep_out
    top.shapes(canvas.index["met4"]).insert(sum_plate)
    top.shapes(canvas.index["met5"]).insert(
        db.Region(grow(array_x, array_y, array_x + span, top_y + 4.0, 0)) - db.Region(side.enlarged(3000, 3000)))
    vss_plate = db.Region(side.enlarged(140, 140))
    vss_plate.insert(grow(corner(0, 5)[0] + UNIT, array_y, corner(0, 5)[0] + UNIT + 1.0, corner(3, 5)[1] + UNIT, 0.14))
    vss_plate.insert(grow(corner(0, 5)[0] + UNIT - 4.0, array_y - 6.0, corner(0, 5)[0] + UNIT - 1.0, array_y, 0))
    top.shapes(canvas.index["met3"]).insert(vss_plate.merged())

    # out: met5 down to the met3 plate along the array's upper edge, clear of every capm2
    for k in range(int((span - 4.0) / 6.0) + 1):
        via(array_x + 2.0 + k * 6.0, top_y + 2.6, "met3", "met5")

    # cref's two plates joined across their gap, and the dummies' top plates tied down to VSS beside them
    x, y = corner(0, 5)
    box("met4", x + inset + 4.0, y + inset + REF - 1.0, x + inset + REF - 4.0, y + PITCH + inset + 1.0)
    for r in (2, 3):
        x, y = corner(r, 5)
        box("met4", x + UNIT, y + 2.0, x + UNIT + 0.8, y + UNIT - 2.0)
        for k in range(int(UNIT - 5.0) + 1):
            square("via3", x + UNIT + 0.45, y + 2.5 + k, 0.2)
    vss_x = corner(0, 5)[0] + UNIT - 2.5
    column("VSS", vss_x, rails["VSS"], array_y - 5.0)

    # plate_a: from its switch column under the array across to cref's lower plate on met4
    plate_x = dac["plate_a"]
    land = array_y - 3.0
    lift_x = corner(0, 5)[0] + inset + 3.0
    top_of = max(y for (net, x), ys in columns.items() if net == "plate_a" for y in ys)
    via(plate_x, top_of, "met3", "met4")
    box("met4", plate_x - 0.3, top_of, plate_x + 0.3, land + 0.3)
    box("met4", plate_x - 0.3, land - 0.3, lift_x + 0.3, land + 0.3)
    box("met4", lift_x - 0.3, land - 0.3, lift_x + 0.3, array_y + inset + 1.0)

    # sum: the met3 column ends short of the array and lifts to the sum plate
    column("IN", sum_x, array_y - 2.0)
    via(sum_x, array_y - 2.0, "met3", "met4")
    box("met4", sum_x - 0.5, array_y - 2.5, sum_x + 0.5, array_y)

    # OUT: the output column runs up into the met3 plate
    out_x = left["OUT"]
    column("OUT", out_x, array_y)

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
    label("met3", "IN", sum_x, array_y - 2.5)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
