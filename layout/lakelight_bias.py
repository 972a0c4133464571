import sys
from pathlib import Path

import klayout.db as db

from devices import Canvas, grid

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight_bias")
canvas = Canvas(layout, top)
box, square, label, via, ring = canvas.box, canvas.square, canvas.label, canvas.via, canvas.ring

# a tap ring with its clearance inside, and the space between rings
RING = 1.21
GAP = 0.8


def row_height(w, gate_order, strip_order):
    return 0.7 + (len(strip_order) - 1) * 0.6 + 0.16 + w + 1.0 + (len(gate_order) - 1) * 0.6 + 0.16


def row(x0, y, kind, islands, gate_order, strip_order, buses, space=0.5):
    """Diffusion islands (w, l, gates, strips) side by side from x0, the lowest bus's bottom at y.

    One implant covers the row, and a net's buses are joined across the islands. Returns the row's top.
    """
    y0 = y + 0.7 + (len(strip_order) - 1) * 0.6 + 0.16
    pieces = []
    x = x0 - space
    for w, l, gates, strips in islands:
        x = canvas.mos(x + space, y0, kind, w, l, gates, strips, gate_order, strip_order, pieces)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
    spans = {}
    for net, y_bus, x1, x2 in pieces:
        spans.setdefault((net, y_bus), []).extend((x1, x2))
    for (net, y_bus), xs in spans.items():
        box("met2", min(xs), y_bus - 0.16, max(xs), y_bus + 0.16)
        buses.append((net, y_bus, min(xs), max(xs)))
    return y + row_height(w, gate_order, strip_order)


def contact(x, y):
    square("licon", x, y, 0.17)
    square("li", x, y, 0.33)


columns = {}


def reach(buses, net, x, outline=None):
    """Run every bus of net sideways to its column at x; a bus that crosses outline ties that ring."""
    for name, y, x1, x2 in buses:
        if name != net:
            continue
        if x < x1:
            box("met2", x - 0.2, y - 0.16, x1, y + 0.16)
        else:
            box("met2", x2, y - 0.16, x + 0.2, y + 0.16)
        via(x, y, "met2", "met3")
        columns.setdefault((net, grid(x)), []).append(y)
        if outline:
            side = outline[0] + 0.205 if x < x1 else outline[2] - 0.205
            via(side, y, "met1", "met2")


def build(path):
    # start-up stack: 12 series pfets, two to a column, so its length sets the block's height
    length, width, pitch = 16.0, 0.42, 0.8
    stack_length = 0.36 + length + 0.36 + length + 0.36
    stack_top = 0.2 + 2 * RING + stack_length

    # resistor: straight, a dummy strip on either side
    body, strip, spacing = 17.0, 0.69, 0.5
    r_ring = (0.2, 0.2, 0.2 + 2 * RING + 0.4 + body + 4.8, 0.2 + 2 * RING + 0.6 + 3 * strip + 2 * spacing)
    body_x = r_ring[0] + RING + 0.2
    lower, middle, upper = [canvas.lying_resistor(body_x, r_ring[1] + RING + 0.3 + k * (strip + spacing), strip, body)
                            for k in range(3)]
    ring(*r_ring, "p")

    # nmos: start-up devices below the 1:4 pair
    nmos = []
    nmos_x = r_ring[0] + RING
    y = r_ring[3] + GAP + RING
    y = row(nmos_x, y, "n", [
        (0.42, 16.0, ["start"], ["VBP", "VSS"]),
        (0.42, 2.0, ["vbn"], ["VSS", "start"]),
    ], ["start", "vbn"], ["VSS", "VBP", "start"], nmos)

    # 1:4 pair, common centroid: xmn1 alone in the middle, two xmn2-5 units and a shorted dummy on each side
    y = row(nmos_x, y + 0.5, "n", [
        (4.0, 2.0, ["rs", "vbn", "vbn"], ["rs", "rs", "VBP", "rs"]),
        (4.0, 2.0, ["vbn"], ["VSS", "vbn"]),
        (4.0, 2.0, ["vbn", "vbn", "rs"], ["rs", "VBP", "rs", "rs"]),
    ], ["vbn", "rs"], ["VSS", "vbn", "VBP", "rs"], nmos)
    nmos_ring = (r_ring[0], r_ring[3] + GAP, max(x2 for *_, x2 in nmos) + RING, y + RING)
    ring(*nmos_ring, "p")

    # pmos mirror, interdigitated: xmp1, xmp3, xmp2, xmp4, then xms15, under the rail
    pmos = []
    pmos_rows = (["VBP", "start"], ["VDD", "vbn", "VBP"])
    pmos_height = 2 * RING + row_height(4.0, *pmos_rows)
    height = max(stack_top, nmos_ring[3] + GAP + pmos_height) + 0.2
    pmos_y2 = height - 0.2
    row(nmos_x, pmos_y2 - pmos_height + RING, "p", [
        (4.0, 1.0, ["VBP", "VBP"], ["vbn", "VDD", "VBP"]),
        (4.0, 1.0, ["VBP", "VBP"], ["vbn", "VDD", "VBP"]),
        (4.0, 4.0, ["start"], ["VDD", "VDD"]),
    ], *pmos_rows, pmos)
    pmos_ring = (r_ring[0], pmos_y2 - pmos_height, max(x2 for *_, x2 in pmos) + RING, pmos_y2)
    ring(*pmos_ring, "n")

    # columns between the transistor rings and the stack; rs drops onto the resistor's head inside its ring
    first = max(nmos_ring[2], pmos_ring[2]) + 1.0
    places = {net: grid(first + at * 0.9) for at, net in enumerate(["rs", "VBP", "vbn", "start", "VSS"])}

    # the stack: gate plates joined by a bridge on the left, chain from VDD at the right foot to start at the left
    stack_x = places["VSS"] + 0.2 + GAP
    bridge = stack_x + RING
    centres = [bridge + 0.8 + 0.3 + width / 2 + k * pitch for k in range(6)]
    foot = 0.2 + RING
    head = foot + stack_length
    for x in centres:
        box("diff", x - width / 2, foot, x + width / 2, head)
    box("psdm", centres[0] - 0.335, foot - 0.125, centres[-1] + 0.335, head + 0.125)
    plate_end = centres[-1] + width / 2 + 0.13
    box("poly", bridge, foot + 0.36, plate_end, foot + 0.36 + length)
    box("poly", bridge, head - 0.36 - length, plate_end, head - 0.36)
    box("poly", bridge, foot + 0.36, bridge + 0.8, head - 0.36)
    for x in centres:
        contact(x, foot + 0.18)
        contact(x, head - 0.18)
    for k in (0, 2, 4):
        box("li", centres[k] - 0.165, head - 0.345, centres[k + 1] + 0.165, head - 0.015)
    for k in (1, 3):
        box("li", centres[k] - 0.165, foot + 0.015, centres[k + 1] + 0.165, foot + 0.345)
    gate = (bridge + 0.4, foot + stack_length / 2)
    square("licon", *gate, 0.17)
    square("npc", *gate, 0.37)
    via(*gate, "li", "met2")
    via(centres[0], foot + 0.18, "li", "met2")
    stack = [("VSS", gate[1], gate[0] - 0.16, gate[0] + 0.16), ("start", foot + 0.18, centres[0] - 0.16, centres[0] + 0.16)]
    stack_ring = (stack_x, 0.2, centres[-1] + width / 2 + RING, stack_top)
    ring(*stack_ring, "n")
    width_total = stack_ring[2] + 0.2

    # VBP
    reach(nmos, "VBP", places["VBP"])
    reach(pmos, "VBP", places["VBP"])

    # vbn
    reach(nmos, "vbn", places["vbn"])
    reach(pmos, "vbn", places["vbn"])

    # rs: the resistor's right head and the pair's sources and dummy gates
    rs_x = middle[2] + 1.8
    via(rs_x, middle[0], "met1", "met2")
    box("met2", rs_x - 0.16, middle[0] - 0.16, places["rs"] + 0.2, middle[0] + 0.16)
    via(places["rs"], middle[0], "met2", "met3")
    columns.setdefault(("rs", places["rs"]), []).append(middle[0])
    reach(nmos, "rs", places["rs"])

    # start
    reach(nmos, "start", places["start"])
    reach(pmos, "start", places["start"])
    reach(stack, "start", places["start"])

    # VSS: the resistor's ring sits on the rail, the dummies and the left head tie to that ring
    box("met2", 0.0, 0.0, width_total, 1.0)
    canvas.strap(r_ring, r_ring[1] + 0.205)
    left = middle[1] + 1.0
    box("met1", left - 0.205, r_ring[1] + 0.1, left + 0.205, r_ring[3] - 0.1)
    right = middle[2] + 1.0
    box("met1", right - 0.205, r_ring[1] + 0.1, right + 0.205, lower[0])
    box("met1", right - 0.205, upper[0], right + 0.205, r_ring[3] - 0.1)
    reach(nmos, "VSS", places["VSS"], nmos_ring)
    reach(stack, "VSS", places["VSS"])
    via(places["VSS"], 0.5, "met2", "met3")
    columns[("VSS", places["VSS"])].append(0.5)

    # VDD: the pmos and stack rings sit on the rail
    box("met2", 0.0, height - 1.0, width_total, height)
    canvas.strap(pmos_ring, pmos_ring[3] - 0.205)
    canvas.strap(stack_ring, stack_ring[3] - 0.205)
    for name, y, x1, x2 in pmos:
        if name == "VDD":
            box("met2", x2, y - 0.16, pmos_ring[2] - 0.05, y + 0.16)
            via(pmos_ring[2] - 0.205, y, "met1", "met2")
    box("li", centres[-1] - 0.165, foot + 0.015, stack_ring[2] - 0.2, foot + 0.345)

    # columns and ports
    columns[("VBP", places["VBP"])].append(height - 0.25)
    for (net, x), ys in columns.items():
        box("met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
    label("met2", "VSS", 0.5, 0.5)
    label("met2", "VDD", 0.5, height - 0.5)
    label("met3", "VBP", places["VBP"], height - 0.3)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
