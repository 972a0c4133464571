import sys
from pathlib import Path

import klayout.db as db

from devices import Canvas, grid

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight_phases")
canvas = Canvas(layout, top)
box, square, label, via, ring = canvas.box, canvas.square, canvas.label, canvas.via, canvas.ring

# a tap ring with its clearance inside, the space between rings, the finger pitch at l = 0.15, the bus pitch
RING = 1.21
GAP = 0.8
PITCH = 0.54
TRACK = 0.6
# a MOS capacitor's diffusion across its gate, and its height with the gate's contact
CAP_WIDTH = 4.72
CAP_HEIGHT = 8.64

# islands (w, gates, strips) of each stage, the pmos before the nmos
# A strip of None is a series node, which needs no contact.
STAGES = [
    # phase 1 delay inverter and d_b
    ([(0.84, ["p1_rc", "D"], ["p1_late", "VDD", "d_b"])],
     [(0.42, ["p1_rc", "D"], ["p1_late", "VSS", "d_b"])]),
    # decision gating
    ([(0.84, ["fire_rc", "clk_b", "D", "d_b", "clk_b", "fire_rc"], ["fire_b", "VDD", "fire_b", "VDD", "dump_b", "VDD", "dump_b"])],
     [(1.26, ["fire_rc", "clk_b", "D", "d_b", "clk_b", "fire_rc"], ["fire_b", None, None, "VSS", None, None, "dump_b"])]),
    # fire, fire clamp and dump drivers
    ([(1.0, ["fire_b", "fire_b", "p1_late", "p1_late", "p1_enable_b", "p1_enable_b", "D", "D", "dump_b", "dump_b"],
       ["VDD", "FIRE", "VDD", "FIREB", "VDD", "FIREB", "VDD", "FIREB", "VDD", "DUMP", "VDD"])],
     [(1.0, ["fire_b"], ["FIRE", "VSS"]),
      (1.5, ["D", "p1_enable_b", "p1_late", "p1_late", "p1_enable_b", "D"],
       ["VSS", "fireb_n2", "fireb_n1", "FIREB", "fireb_n1", "fireb_n2", "VSS"]),
      (1.0, ["dump_b"], ["VSS", "DUMP"])]),
    # phase 2 released at the gates
    ([(0.84, ["FIRE", "DUMP", "DUMP", "FIRE"], ["VDD", "p2_clear_p", "p2_clear", "p2_clear_p", "VDD"])],
     [(0.42, ["FIRE", "DUMP"], ["p2_clear", "VSS", "p2_clear"])]),
    # phase 1 drivers
    ([(1.0, ["p1_enable", "p1_enable", "p1_enable_b", "p1_enable_b"], ["VDD", "P1B", "VDD", "P1", "VDD"])],
     [(1.0, ["p1_enable", "p1_enable_b"], ["P1B", "VSS", "P1"])]),
    # phase 1 released at the gates
    ([(0.84, ["p1_enable_b", "P1B", "p1_low", "P1"], ["p1_enable", "VDD", "p1_busy", "VDD", "p1_low"])],
     [(0.42, ["p1_enable_b", "P1"], ["p1_enable", "VSS", "p1_low"]),
      (0.84, ["p1_low", "P1B", "p2_late", "clk_buf"], ["p1_busy", None, "VSS", None, "p1_enable_b"])]),
    # clock input buffer and phase 1
    ([(0.84, ["CLK", "clk_buf", "p2_late", "clk_b"], ["clk_b", "VDD", "p1_enable_b", "VDD", "clk_buf"])],
     [(0.42, ["CLK", "clk_b"], ["clk_b", "VSS", "clk_buf"])]),
    # phase 2 delay inverters
    ([(0.84, ["p2_rc", "p2_late_b"], ["p2_late_b", "VDD", "p2_late"])],
     [(0.42, ["p2_rc", "p2_late_b"], ["p2_late_b", "VSS", "p2_late"])]),
]

# met3 columns, left to right
COLUMNS = {
    "fire_rc": 2.2, "p1_rc": 3.1, "d_b": 9.85, "p1_late": 11.2, "fire_b": 12.1, "D": 13.9, "dump_b": 16.05,
    "FIRE": 17.1, "FIREB": 18.3, "DUMP": 21.2, "p2_clear": 22.5, "p1_enable": 27.25, "P1B": 28.15, "P1": 29.35,
    "p1_enable_b": 30.25, "clk_b": 31.15, "p1_busy": 32.05, "p1_low": 32.95, "CLK": 34.6, "clk_buf": 35.5,
    "p2_late": 36.45, "p2_late_b": 39.05, "p2_rc": 47.3,
}
TOP_PORTS = ("FIRE", "FIREB", "DUMP", "P1B", "P1")
BOTTOM_PORTS = ("CLK", "D")


def lay(x, stages, space=0.5, between=1.0):
    """Place the stages' islands from x, the pmos and nmos of each stage starting together."""
    pmos, nmos = [], []
    for stage in stages:
        ends = []
        for placed, islands in zip((pmos, nmos), stage):
            at = x
            for w, gates, strips in islands:
                placed.append((at, w, gates, strips))
                at += len(gates) * PITCH + 0.39 + space
            ends.append(at - space)
        x = max(ends) + between
    return pmos, nmos


def tallest(placed):
    return max(w for _, w, _, _ in placed)


def fingers_of(placed):
    """x of every contacted strip and of every gate, by net."""
    strips, gates = {}, {}
    for x0, w, gate_nets, strip_nets in placed:
        for at, net in enumerate(strip_nets):
            if net:
                strips.setdefault(net, []).append(x0 + 0.195 + at * PITCH)
        for at, net in enumerate(gate_nets):
            gates.setdefault(net, []).append(x0 + 0.465 + at * PITCH)
    return strips, gates


def pack(spans, supply=None):
    """Track of each net's bus, counted from the first; nets whose spans lie apart share a track.

    The supply has the first track to itself. Returns the tracks and their number.
    """
    tracks, ends = {}, []
    if supply in spans:
        tracks[supply] = 0
        ends.append(float("inf"))
    for net in sorted((net for net in spans if net != supply), key=lambda net: spans[net][0]):
        low, high = spans[net]
        free = [k for k, end in enumerate(ends) if end + 0.3 <= low]
        if free:
            ends[free[0]] = high
            tracks[net] = free[0]
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def fingers(x0, y0, kind, w, gates, strips, strip_y, gate_y):
    """Canvas.mos at l = 0.15, with the height of every net's bus given.

    The row draws the implant and the buses, so islands of any width can share them.
    """
    x1 = x0 + len(gates) * PITCH + 0.39
    box("diff", x0, y0, x1, y0 + w)

    licons = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
    first = grid(y0 + (w - (licons * 0.34 - 0.17)) / 2)
    li_bottom, li_top = first - 0.1, first + licons * 0.34 - 0.17 + 0.1
    mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
    lowest = grid(li_bottom + (li_top - li_bottom - (mcons * 0.36 - 0.19)) / 2)
    strip_top = lowest + mcons * 0.36 - 0.19 + 0.06
    for at, net in enumerate(strips):
        if net is None:
            continue
        x = x0 + 0.195 + at * PITCH
        for k in range(licons):
            square("licon", x, first + 0.085 + k * 0.34, 0.17)
        box("li", x - 0.085, li_bottom, x + 0.085, li_top)
        for k in range(mcons):
            square("mcon", x, lowest + 0.085 + k * 0.36, 0.17)
        y = strip_y[net]
        box("met1", x - 0.13, y - 0.16, x + 0.13, strip_top)
        square("via1", x, y, 0.15)

    pad = y0 + w + 0.435
    centres = [x0 + 0.465 + at * PITCH for at in range(len(gates))]
    for x, net in zip(centres, gates):
        box("poly", x - 0.075, y0 - 0.13, x + 0.075, pad)
        box("poly", x - 0.165, pad - 0.185, x + 0.165, pad + 0.185)
        square("licon", x, pad, 0.17)
        box("li", x - 0.085, pad - 0.185, x + 0.085, pad + 0.185)
        square("mcon", x, pad, 0.17)
        y = gate_y[net]
        box("met1", x - 0.13, pad - 0.145, x + 0.13, y + 0.16)
        square("via1", x, y, 0.15)
    box("npc", centres[0] - 0.265, pad - 0.185, centres[-1] + 0.265, pad + 0.185)
    return x1


def capacitor(x, y, kind, floor):
    """A W = 8, L = 4 MOS capacitor, its diffusion's lower-left corner at (x, y) and its gate's contact above.

    Source and drain are strips along the sides, which drop on li to the ring's edge at floor.
    Returns the contact's centre.
    """
    width, length, end = 8.0, 4.0, 0.36
    across = CAP_WIDTH
    box("diff", x, y, x + across, y + width)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + across + 0.125, y + width + 0.125)
    box("poly", x + end, y - 0.13, x + end + length, y + width + 0.13)

    count = int((width - 0.4 - 0.17) / 0.34) + 1
    start = y + (width - (count - 1) * 0.34) / 2
    for strip in (x + end / 2, x + across - end / 2):
        for k in range(count):
            square("licon", strip, start + k * 0.34, 0.17)
        box("li", strip - 0.165, floor, strip + 0.165, start + (count - 1) * 0.34 + 0.165)

    centre = (x + across / 2, y + width + 0.435)
    box("poly", centre[0] - 0.2, y + width, centre[0] + 0.2, centre[1])
    square("poly", *centre, 0.4)
    square("licon", *centre, 0.17)
    square("npc", *centre, 0.37)
    return centre


columns = {}


def column(net, *ys):
    columns.setdefault(net, []).extend(ys)


def lead(resistor, end, net):
    """A resistor's head on met2 along its own strip to the net's column. End 0 is the left head."""
    centre, heads = resistor[0], resistor[1:]
    x = heads[end] + 1.0
    via(x, centre, "met1", "met2")
    box("met2", min(x, COLUMNS[net]) - 0.2, centre - 0.16, max(x, COLUMNS[net]) + 0.2, centre + 0.16)
    via(COLUMNS[net], centre, "met2", "met3")
    column(net, centre)


def levels(channels, kind, bottom, diffusion):
    """Diffusion baseline, bus heights and ring top of a row whose ring starts at bottom."""
    _, strip_tracks, strip_count = channels[kind, "strip"]
    _, gate_tracks, gate_count = channels[kind, "gate"]
    inner = bottom + RING + 0.16
    y0 = inner + (strip_count - 1) * TRACK + 0.7
    strip_y = {net: inner + k * TRACK for net, k in strip_tracks.items()}
    gate_y = {net: y0 + diffusion + 1.0 + k * TRACK for net, k in gate_tracks.items()}
    ring_top = max(y0 + diffusion + 1.0 + (gate_count - 1) * TRACK + 0.16, bottom + RING + CAP_HEIGHT) + RING
    return y0, strip_y, gate_y, ring_top


def tie(low, high, bar, track):
    """Jogs from a supply bus down to its ring's lower edge."""
    for x in [grid(low + 0.3 + k * 2.0) for k in range(int((high - low - 0.6) / 2.0) + 1)]:
        box("met2", x - 0.16, bar + 0.1, x + 0.16, track)
        via(x, bar + 0.205, "met1", "met2")


def build(path):
    left, right = 0.2, 0.2 + 2 * RING + 0.4 + 44.0 + 4.8
    width = right + 0.2

    # poly delays in one ring on VSS, 44 um and 42 um under 15 um
    strip, pitch = 0.35, 0.85
    body_x = left + RING + 0.2
    r_ring = (left, 0.2, right, 0.2 + 2 * RING + 0.6 + 3 * strip + 2 * (pitch - strip))
    r2, r3, r1 = [canvas.lying_resistor(body_x, r_ring[1] + RING + 0.3 + k * pitch, strip, length)
                  for k, length in enumerate((44.0, 42.0, 15.0))]
    # One implant covers all three, because the shorter strips' own would leave a step narrower than rpm's width.
    for layer in ("rpm", "psdm", "npc"):
        box(layer, body_x - 0.2, r_ring[1] + RING, body_x + 44.0 + 4.8 + 0.2, r_ring[3] - RING)
    ring(*r_ring, "p")

    # bus tracks, with the capacitors in the rings' corners and the rows between them
    # Each capacitor's contact joins its net's gate bus.
    capacitors = {"p1_rc": ("n", left + RING), "fire_rc": ("p", left + RING), "p2_rc": ("p", right - RING - CAP_WIDTH)}
    pmos, nmos = lay(left + RING + CAP_WIDTH + GAP, STAGES)
    rows = {"p": fingers_of(pmos), "n": fingers_of(nmos)}
    channels = {}
    for kind, (strips, gates) in rows.items():
        for side, xs_by_net in (("strip", strips), ("gate", gates)):
            spans = {}
            for net, xs in xs_by_net.items():
                xs = list(xs)
                if net in COLUMNS:
                    xs.append(COLUMNS[net])
                if side == "gate" and capacitors.get(net, (None,))[0] == kind:
                    xs.append(capacitors[net][1] + CAP_WIDTH / 2)
                spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
            channels[kind, side] = (spans, *pack(spans, "VDD" if kind == "p" else "VSS"))

    # nmos ring sharing the resistors' upper edge, pmos ring above it
    n_ring_bottom = r_ring[3] - 0.41
    n_y0, n_strip_y, n_gate_y, n_top = levels(channels, "n", n_ring_bottom, tallest(nmos))
    n_ring = (left, n_ring_bottom, right, n_top)
    p_ring_bottom = n_top + GAP
    p_y0, p_strip_y, p_gate_y, p_top = levels(channels, "p", p_ring_bottom, tallest(pmos))
    p_ring = (left, p_ring_bottom, right, p_top)
    height = p_top + 0.2

    # transistors
    for kind, placed, y0, strip_y, gate_y in (("p", pmos, p_y0, p_strip_y, p_gate_y),
                                              ("n", nmos, n_y0, n_strip_y, n_gate_y)):
        for x0, w, gates, strips in placed:
            x1 = fingers(x0, y0, kind, w, gates, strips, strip_y, gate_y)
        box("nsdm" if kind == "n" else "psdm", placed[0][0] - 0.125, y0 - 0.125, x1 + 0.125, y0 + tallest(placed) + 0.125)
    ring(*n_ring, "p")
    ring(*p_ring, "n")

    # capacitors
    for net, (kind, x) in capacitors.items():
        outline, gate_y = (n_ring, n_gate_y) if kind == "n" else (p_ring, p_gate_y)
        contact = capacitor(x, outline[1] + RING, kind, outline[1])
        via(*contact, "li", "met1")
        box("met1", contact[0] - 0.145, gate_y[net] - 0.16, contact[0] + 0.145, contact[1])
        via(contact[0], gate_y[net], "met1", "met2")

    # every bus to its net's column
    for (kind, side), (spans, _, _) in channels.items():
        ys = {("p", "strip"): p_strip_y, ("p", "gate"): p_gate_y,
              ("n", "strip"): n_strip_y, ("n", "gate"): n_gate_y}[kind, side]
        for net, (low, high) in spans.items():
            box("met2", low, ys[net] - 0.16, high, ys[net] + 0.16)
            if net in COLUMNS:
                via(COLUMNS[net], ys[net], "met2", "met3")
                column(net, ys[net])

    # phase 1 delay
    lead(r1, 0, "p1_rc")
    lead(r1, 1, "p1_busy")

    # break from clamp off to fire on
    lead(r2, 0, "fire_rc")
    lead(r2, 1, "p1_late")

    # phase 2 delay
    lead(r3, 0, "p2_clear")
    lead(r3, 1, "p2_rc")

    # VSS, through the resistors' ring on the rail
    box("met2", 0.0, 0.0, width, 1.0)
    canvas.strap(r_ring, r_ring[1] + 0.205)
    tie(*channels["n", "strip"][0]["VSS"], n_ring[1], n_strip_y["VSS"])

    # VDD, through the pmos ring under the rail
    box("met2", 0.0, height - 1.0, width, height)
    canvas.strap(p_ring, p_ring[3] - 0.205)
    tie(*channels["p", "strip"][0]["VDD"], p_ring[1], p_strip_y["VDD"])

    # columns and ports
    for net, ys in columns.items():
        x = COLUMNS[net]
        low, high = min(ys) - 0.25, max(ys) + 0.25
        if net in TOP_PORTS:
            high = height
            label("met3", net, x, height - 0.3)
        if net in BOTTOM_PORTS:
            low = 0.0
            label("met3", net, x, 0.3)
        box("met3", x - 0.2, low, x + 0.2, high)
    label("met2", "VSS", 0.5, 0.5)
    label("met2", "VDD", 0.5, height - 0.5)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
