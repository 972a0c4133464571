import sys
from pathlib import Path

import klayout.db as db

from devices import Canvas, grid

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight_comparator")
half = layout.create_cell("half")
whole = Canvas(layout, top)
left = Canvas(layout, half)

# A difference of 0.01 fF between np and nm, or om and op, moves the threshold by about 0.1 mV, and
# the extraction couples shapes up to 8 um apart. The left half is therefore drawn once into a
# scratch cell and flattened twice about AXIS, so the right half is its exact image. The nand latch
# is mirrored too, with a pair of shorted dummies on the left in place of the output driver.
# The input pair sits right under the INP and INN ports to keep the soft INP wire short, which puts
# the nmos ring on top and the pmos ring below it.

AXIS = 21.35
CORE_HALF = 14.05
WING = (0.2, 7.3)
N_RING = (4.2, 16.1)
P_RING = (19.1, 38.7)
HEIGHT = 43.5
SWAP = 0.55

# twisted pairs as (low track, high track, net on the low track at the left, stub)
# The twists lie at least 8 um apart, or the over and under halves of one couple unequally into the
# other. The stubs were set on Magic's extraction, to bring np against nm and om against op within 1 aF.
TWISTS = [(2.0, 2.6, "op", 0.89), (17.1, 17.7, "np", -0.665), (39.7, 40.3, "INP", 0.0), (41.3, 41.9, "lq", 0.0)]


class Unit:
    """One row of fingers and its buses, found by net and side."""

    def __init__(self, canvas, x0, y0, kind, w, gates, strips, gate_order, strip_order):
        self.buses = []
        canvas.mos(x0, y0, kind, w, 0.15, gates, strips, gate_order, strip_order, self.buses)
        self.y0 = y0

    def strip(self, net):
        return next(bus for bus in self.buses if bus[0] == net and bus[1] < self.y0)

    def gate(self, net):
        return next(bus for bus in self.buses if bus[0] == net and bus[1] > self.y0)


class Wiring:
    """Buses run along to met3 columns; each column spans every via and mark it holds."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.columns = {}

    def extend(self, bus, x):
        _, y, x1, x2 = bus
        self.canvas.box("met2", min(x1, x - 0.2), y - 0.16, max(x2, x + 0.2), y + 0.16)

    def reach(self, bus, x):
        self.extend(bus, x)
        self.drop(x, bus[1])

    def drop(self, x, y):
        self.canvas.via(x, y, "met2", "met3")
        self.mark(x, y)

    def mark(self, x, *ys):
        self.columns.setdefault(grid(x), []).extend(ys)

    def tie(self, bus, x):
        """A supply bus onto a ring's vertical edge at x."""
        self.extend(bus, x)
        self.canvas.via(x, bus[1], "met1", "met2")

    def track(self, y, x1, x2):
        self.canvas.box("met2", min(x1, x2) - 0.2, y - 0.16, max(x1, x2) + 0.2, y + 0.16)

    def draw(self):
        for x, ys in self.columns.items():
            self.canvas.box("met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)


def twist(canvas, low, high, stub):
    """Swap two tracks at the axis: the low-left net rises over on met3, the high-left net drops on met2.

    The met2 jog runs on along the axis by stub (down if negative), so that the net under the bridge
    carries as much capacitance as the one that takes the bridge and its vias.
    """
    mid = (low + high) / 2
    for x, y in ((AXIS - SWAP, low), (AXIS + SWAP, high)):
        canvas.via(x, y, "met2", "met3")
    canvas.box("met3", AXIS - SWAP - 0.2, low, AXIS - SWAP + 0.2, mid + 0.2)
    canvas.box("met3", AXIS - SWAP - 0.2, mid - 0.2, AXIS + SWAP + 0.2, mid + 0.2)
    canvas.box("met3", AXIS + SWAP - 0.2, mid - 0.2, AXIS + SWAP + 0.2, high)
    canvas.box("met2", AXIS - SWAP, high - 0.16, AXIS + 0.16, high + 0.16)
    canvas.box("met2", AXIS - 0.16, min(low, low + stub) - 0.16, AXIS + 0.16, max(high, high + stub) + 0.16)
    canvas.box("met2", AXIS - 0.16, low - 0.16, AXIS + SWAP, low + 0.16)


def build(path):
    at = lambda d: grid(AXIS - d)
    image = lambda x: grid(2 * AXIS - x)
    core_edge = at(CORE_HALF - 0.205)
    wing_edge = WING[0] + 0.205
    tracks = {net: low for low, _, net, _ in TWISTS}
    tracks.update({high_net: high for (_, high, _, _), high_net in zip(TWISTS, ["om", "nm", "INN", "lqb"])})
    wire = Wiring(left)

    # core columns on the left, by distance from the axis
    col = {"tail": at(0.9), "nm_aux": at(1.8), "np": at(2.7), "op_aux": at(3.6), "om": at(4.5),
           "INP": at(7.6), "INN_aux": at(8.5), "CLK": at(11.2)}
    # wing columns, from the outer edge in
    wing = {"Q": 1.6, "lq": 2.5, "lqb_aux": 3.4, "setb": 4.3, "sm": 5.2, "om": 6.1}

    # tail, two fingers on the axis
    tail = Unit(whole, at(0.735), 25.89, "n", 1.0, ["CLK", "CLK"], ["VSS", "tail", "VSS"], ["CLK"], ["tail", "VSS"])

    # input pair and kickback devices: cross-quad, end dummies on tail and on CLK
    # the top row holds the INP halves on the left, the row below it the INN halves
    # the CLK dummies stand on their own diffusion past the CLK column, because next to the kickback
    # finger they added 0.3 fF from CLK to INP and shifted the decisions by 0.1 mV at ss
    pair_inp = Unit(left, at(6.57), 34.73, "n", 1.0, ["tail", "INP"], ["tail", "tail", "np"], ["INP", "tail"], ["tail", "np"])
    kick_inp = Unit(left, at(10.43), 34.73, "n", 0.75, ["INP"], ["CLK", "CLK"], ["INP"], ["CLK"])
    dummy_inp = Unit(left, at(12.73), 34.73, "n", 0.75, ["CLK"], ["CLK", "CLK"], ["INP", "CLK"], ["CLK"])
    pair_inn = Unit(left, at(6.57), 30.01, "n", 1.0, ["tail", "INN"], ["tail", "tail", "nm"], ["INN", "tail"], ["tail", "nm"])
    kick_inn = Unit(left, at(10.43), 30.01, "n", 0.75, ["INN"], ["CLK", "CLK"], ["INN"], ["CLK"])
    dummy_inn = Unit(left, at(12.73), 30.01, "n", 0.75, ["CLK"], ["CLK", "CLK"], ["INN", "CLK"], ["CLK"])

    # latch nmos; latch pmos and reset
    latch_n = Unit(left, at(6.03), 21.77, "n", 1.0, ["op"], ["om", "np"], ["op"], ["om", "np"])
    reset = Unit(left, at(6.57), 12.73, "p", 0.5, ["CLK", "CLK"], ["om", "VDD", "np"], ["CLK"], ["om", "VDD", "np"])
    latch_p = Unit(left, at(8.13), 12.73, "p", 1.0, ["op"], ["VDD", "om"], ["op"], ["om", "VDD"])

    # wing: buffers, the nand gate, and the driver or its dummy image (strip X, gate G)
    buffer_p = Unit(left, 2.0, 7.47, "p", 0.84, ["sm", "om"], ["setb", "VDD", "sm"], ["om", "sm"], ["sm", "VDD", "setb"])
    drive_p = Unit(left, 2.0, 12.63, "p", 1.0, ["G"], ["X", "VDD"], ["G"], ["VDD", "lq", "X"])
    nand_p = Unit(left, 3.6, 12.63, "p", 0.5, ["lqb", "setb"], ["VDD", "lq", "VDD"], ["lqb", "setb"], ["VDD", "lq", "X"])
    buffer_n = Unit(left, 2.0, 22.37, "n", 0.42, ["sm", "om"], ["setb", "VSS", "sm"], ["om", "sm"], ["sm", "VSS", "setb"])
    nand_n = Unit(left, 2.0, 27.71, "n", 0.5, ["G", "lqb", "setb"], ["X", "VSS", "sq", "lq"],
                  ["setb", "lqb", "G"], ["VSS", "lq", "sq", "X"])

    # tail
    wire.reach((None, tail.strip("tail")[1], AXIS, AXIS), col["tail"])
    for unit in (pair_inp, pair_inn):
        wire.reach(unit.strip("tail"), col["tail"])
        wire.reach(unit.gate("tail"), col["tail"])

    # np and nm
    wire.reach(pair_inp.strip("np"), col["np"])
    wire.reach(pair_inn.strip("nm"), col["nm_aux"])
    wire.reach(latch_n.strip("np"), col["np"])
    wire.reach(reset.strip("np"), col["np"])
    wire.track(tracks["np"], col["np"], AXIS - SWAP)
    wire.drop(col["np"], tracks["np"])
    wire.track(tracks["nm"], col["nm_aux"], AXIS - SWAP)
    wire.drop(col["nm_aux"], tracks["nm"])

    # INP and INN, on two columns between the pair and the kickback devices
    wire.reach(pair_inp.gate("INP"), col["INP"])
    wire.extend(kick_inp.gate("INP"), col["INP"])
    wire.reach(kick_inn.gate("INN"), col["INN_aux"])
    wire.extend(pair_inn.gate("INN"), col["INN_aux"])
    wire.track(tracks["INP"], col["INP"], AXIS - SWAP)
    wire.drop(col["INP"], tracks["INP"])
    wire.mark(col["INP"], HEIGHT - 0.25)
    wire.track(tracks["INN"], col["INN_aux"], AXIS - SWAP)
    wire.drop(col["INN_aux"], tracks["INN"])

    # CLK, on the outer columns down to the port
    wire.reach((None, tail.gate("CLK")[1], AXIS, AXIS), col["CLK"])
    for unit in (kick_inp, kick_inn, dummy_inp, dummy_inn):
        wire.reach(unit.strip("CLK"), col["CLK"])
    for unit in (dummy_inp, dummy_inn):
        wire.reach(unit.gate("CLK"), col["CLK"])
    wire.reach(reset.gate("CLK"), col["CLK"])
    wire.mark(col["CLK"], 0.25)

    # VSS shield between the input columns and CLK, which took another 0.2 fF off CLK to INP
    shield_y = P_RING[1] - 0.205
    left.via(at(9.85), shield_y, "met1", "met3")
    left.box("met3", at(9.85) - 0.2, kick_inn.strip("CLK")[1], at(9.85) + 0.2, shield_y + 0.25)

    # om and op
    wire.reach(latch_n.strip("om"), col["om"])
    wire.reach(reset.strip("om"), col["om"])
    wire.reach(latch_p.strip("om"), col["om"])
    wire.reach(latch_n.gate("op"), col["op_aux"])
    wire.reach(latch_p.gate("op"), col["op_aux"])
    wire.track(tracks["op"], col["op_aux"], AXIS - SWAP)
    wire.drop(col["op_aux"], tracks["op"])
    wire.track(tracks["om"], wing["om"], AXIS - SWAP)
    wire.drop(col["om"], tracks["om"])
    wire.drop(wing["om"], tracks["om"])
    for unit in (buffer_n, buffer_p):
        wire.reach(unit.gate("om"), wing["om"])

    # sm and setb
    for unit in (buffer_n, buffer_p):
        wire.reach(unit.gate("sm"), wing["sm"])
        wire.reach(unit.strip("sm"), wing["sm"])
        wire.reach(unit.strip("setb"), wing["setb"])
    for unit in (nand_n, nand_p):
        wire.reach(unit.gate("setb"), wing["setb"])

    # lq and lqb
    for unit in (nand_n, nand_p):
        wire.reach(unit.strip("lq"), wing["lq"])
        wire.reach(unit.gate("lqb"), wing["lqb_aux"])
    wire.track(tracks["lq"], wing["lq"], AXIS - SWAP)
    wire.drop(wing["lq"], tracks["lq"])
    wire.track(tracks["lqb"], wing["lqb_aux"], AXIS - SWAP)
    wire.drop(wing["lqb_aux"], tracks["lqb"])

    # driver image: X is Q and G is lqb on the right, both are supplies on the left
    wire.reach(nand_n.strip("X"), wing["Q"])
    wire.mark(wing["Q"], 0.25, drive_p.strip("X")[1])
    for bus in (nand_n.gate("G"), drive_p.strip("X"), drive_p.gate("G")):
        wire.extend(bus, wing_edge)

    # VSS and VDD: buses onto the rings, the nmos rings down to the VSS rail and the pmos rings up to VDD
    wire.tie((None, tail.strip("VSS")[1], AXIS, AXIS), core_edge)
    wire.tie(reset.strip("VDD"), core_edge)
    for unit, supply in ((nand_n, "VSS"), (buffer_n, "VSS"), (buffer_p, "VDD"), (nand_p, "VDD")):
        wire.tie(unit.strip(supply), wing_edge)
    vss_y, vdd_y = P_RING[0] + 0.205, N_RING[0] + 0.205
    left.via(core_edge, vss_y, "met1", "met3")
    left.via(core_edge, 0.5, "met2", "met3")
    left.box("met3", core_edge - 0.2, 0.25, core_edge + 0.2, vss_y + 0.25)
    left.via(wing_edge, vdd_y, "met1", "met3")
    left.via(wing_edge, HEIGHT - 0.5, "met2", "met3")
    left.box("met3", wing_edge - 0.2, vdd_y - 0.25, wing_edge + 0.2, HEIGHT - 0.25)
    wire.draw()

    # both halves into the top cell
    mirror = db.Trans(db.Trans.M90, db.Vector(round(2 * AXIS * 1000), 0))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), mirror))
    top.flatten(True)

    # twists at the axis
    for low, high, _, stub in TWISTS:
        twist(whole, low, high, stub)

    # driver on the right, its dummies tied to the supplies on the left
    whole.via(image(wing["lq"]), nand_n.gate("G")[1], "met2", "met3")
    whole.via(image(wing["lq"]), drive_p.gate("G")[1], "met2", "met3")
    whole.via(image(wing["Q"]), drive_p.strip("X")[1], "met2", "met3")
    whole.via(wing["Q"], 0.5, "met2", "met3")
    for bus in (nand_n.gate("G"), drive_p.strip("X"), drive_p.gate("G")):
        whole.via(wing_edge, bus[1], "met1", "met2")

    # rings
    for x1, x2 in (WING, (image(WING[1]), image(WING[0])), (at(CORE_HALF), image(at(CORE_HALF)))):
        whole.ring(x1, P_RING[0], x2, P_RING[1], "p")
        whole.ring(x1, N_RING[0], x2, N_RING[1], "n")

    # rails and ports
    width = 2 * AXIS
    whole.box("met2", 0.0, 0.0, width, 1.0)
    whole.box("met2", 0.0, HEIGHT - 1.0, width, HEIGHT)
    whole.label("met2", "VSS", 0.5, 0.5)
    whole.label("met2", "VDD", 0.5, HEIGHT - 0.5)
    whole.label("met3", "INP", col["INP"], HEIGHT - 0.3)
    whole.label("met3", "INN", image(col["INP"]), HEIGHT - 0.3)
    whole.label("met3", "CLK", col["CLK"], 0.3)
    whole.label("met3", "Q", image(wing["Q"]), 0.3)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
