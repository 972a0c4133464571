import sys
from pathlib import Path

import klayout.db as db

from devices import Canvas, grid

BLOCKS = ["lakelight_core", "lakelight_bias", "lakelight_comparator", "lakelight_phases"]
RING = 2.0
CLEAR = 1.5
TRACK = 1.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lakelight")
canvas = Canvas(layout, top)
box, via, pin = canvas.box, canvas.via, canvas.pin


class Block:
    """A drawn block read from its GDS: its cell, size and the places of its labelled ports."""

    def __init__(self, folder, name):
        source = db.Layout()
        source.read(str(Path(folder) / f"{name}.gds"))
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source.top_cell())
        outline = self.cell.dbbox()
        self.left, self.bottom, self.width, self.height = outline.left, outline.bottom, outline.width(), outline.height()
        self.ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            for shape in source.top_cell().shapes(index).each():
                if shape.is_text():
                    self.ports[shape.text.string] = (shape.text.x * source.dbu, shape.text.y * source.dbu, info.layer)
        self.x = self.y = 0.0

    def move(self, x, y):
        """Lower-left corner of the block's outline at (x, y), not yet placed."""
        self.x, self.y = grid(x - self.left), grid(y - self.bottom)

    def place(self, x, y):
        self.move(x, y)
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(db.Point(round(self.x * 1000), round(self.y * 1000)))))

    def port(self, name):
        x, y, _ = self.ports[name]
        return grid(self.x + x), grid(self.y + y)

    @property
    def top(self):
        return self.y + self.bottom + self.height


def vertical(metal, x, y1, y2, width=0.4):
    box(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(metal, y, x1, x2, width=0.4):
    box(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def build(folder, path):
    core, bias, comparator, phases = (Block(folder, name) for name in BLOCKS)

    # placement: the core on top, the small blocks in a row under it
    # IN runs from the core's SUM column straight down to the bottom edge, with the bias and the
    # comparator on its left and the phases on its right, so nothing switching runs beside it
    inset = 2 * RING + 1.0 + CLEAR
    row_y = inset + 2.0
    row_height = max(block.height for block in (bias, comparator, phases))
    channel = 8 * TRACK
    core_x = inset
    core_y = row_y + row_height + channel - core.bottom
    core.place(core_x, core_y + core.bottom)
    sum_x, _ = core.port("IN")
    vbp_x, _ = core.port("VBP")
    core_bottom = core_y + core.bottom

    # the bias under VBP, the comparator under the pick-up of OUT, the phases right of IN
    bias.place(vbp_x - bias.ports["VBP"][0] + bias.left, row_y)
    out_x = grid(max(core_x + 55.0, bias.x + bias.left + bias.width + CLEAR + comparator.ports["INP"][0] - comparator.left))
    comparator.place(out_x - comparator.ports["INP"][0] + comparator.left, row_y)

    # the phases sit just right of IN's shield, nudged until no pin of theirs meets a core port's line in the channel
    depth = {net: core_bottom - (at + 1) * TRACK for at, net in enumerate(["P1", "P1B", "DUMP", "FIREB", "FIRE", "VREF"])}
    lines = ("P1", "P1B", "DUMP", "FIREB", "FIRE")
    for step in range(60):
        phases.move(sum_x + 3.0 + step * 0.1, row_y)
        downward = [(net, core.port(net)[0], depth[net], core_bottom) for net in lines + ("VREF",)]
        upward = [(net, phases.port(net)[0], phases.top, depth[net]) for net in lines]
        if not any(net != other and abs(x - place) < 0.8 and low < top and bottom < high
                   for net, x, low, high in downward for other, place, bottom, top in upward):
            break
    else:
        raise SystemExit("no place for the phases keeps their pins clear of the core's ports")
    phases.place(phases.x + phases.left, row_y)
    assert comparator.x + comparator.left + comparator.width < sum_x - 3.0, "the comparator reaches IN's shield"

    width = grid(max(core_x + core.width, phases.x + phases.left + phases.width) + inset)
    height = grid(core_bottom + core.height + inset)

    # supply rings on met4: VSS outside with a gap where VDD leaves for its pin, VDD inside
    vss_x = grid(inset + 12.0)
    vdd_x = grid(inset + 24.0)
    outer = db.Region(db.Box(0, 0, round(width * 1000), round(height * 1000)))
    outer -= db.Region(db.Box(round(RING * 1000), round(RING * 1000), round((width - RING) * 1000), round((height - RING) * 1000)))
    outer -= db.Region(db.Box(round((vdd_x - 3.0) * 1000), 0, round((vdd_x + 3.0) * 1000), round(RING * 1000)))
    top.shapes(canvas.index["met4"]).insert(outer)
    canvas.frame("met4", RING + 1.0, RING + 1.0, width - RING - 1.0, height - RING - 1.0, RING)
    vss_ring, vdd_ring = RING / 2, RING + 1.0 + RING / 2

    # core supplies from the left ring sides, on its met2 rails
    for net, ring_x in (("VSS", vss_ring), ("VDD", vdd_ring)):
        _, rail_y = core.port(net)
        horizontal("met2", rail_y, ring_x, core_x + 1.0, 1.0)
        for step in (-0.3, 0.3):
            via(ring_x, rail_y + step, "met2", "met4")
        box("met3", ring_x - 0.25, rail_y - 0.55, ring_x + 0.25, rail_y + 0.55)

    # block supplies: VSS down to the outer ring on met3, VDD over the block on met4 from the inner ring
    for block in (bias, comparator, phases):
        left = block.x + block.left
        _, vss_y = block.port("VSS")
        _, vdd_y = block.port("VDD")
        vertical("met3", left + 0.6, vss_ring, vss_y, 0.5)
        via(left + 0.6, vss_y, "met2", "met3")
        via(left + 0.6, vss_ring, "met3", "met4")
        vertical("met4", left + 2.6, vdd_ring, vdd_y, 1.6)
        via(left + 2.6, vdd_y, "met2", "met4")

    # IN: one met3 line from the bottom edge into the core's SUM column, VSS on either side and below
    # the core's SUM column starts 19.7 um above its outline, so the line overlaps it by 0.3 um
    column_bottom = core_bottom + 20.0
    vertical("met3", sum_x, 0.0, column_bottom, 0.6)
    for side in (-1.2, 1.2):
        vertical("met3", sum_x + side, vss_ring, core_bottom + 2.0, 0.5)
        via(sum_x + side, vss_ring, "met3", "met4")
    shield_top = core_bottom + 0.25 + 2.0
    box("met2", sum_x - 1.5, vss_ring - 0.5, sum_x + 1.5, shield_top)
    for y in (vss_ring, row_y + 1.0, core_bottom - 1.0):
        for side in (-1.2, 1.2):
            via(sum_x + side, y, "met2", "met3")

    def under_in(y, x1, x2):
        """A met2 line across IN, dropped to met1 under the VSS shield."""
        left, right = sorted((x1, x2))
        horizontal("met2", y, left, sum_x - 2.3)
        horizontal("met2", y, sum_x + 2.3, right)
        horizontal("met1", y, sum_x - 2.3, sum_x + 2.3)
        via(sum_x - 2.3, y, "met1", "met2")
        via(sum_x + 2.3, y, "met1", "met2")

    # VBP straight up from the bias
    x, y = bias.port("VBP")
    vertical("met3", x, bias.top, core_bottom + 0.5)

    # OUT: picked off the core's output rail and straight down to the comparator, away from every switching line
    _, out_rail = core.port("OUT")
    via(out_x, out_rail, "met2", "met3")
    vertical("met3", out_x, comparator.top, out_rail)

    # channel: the phase lines from the core's ports to the phases, P1 nearest the core and FIRE deepest
    for net in lines:
        start, _ = core.port(net)
        end, _ = phases.port(net)
        y = depth[net]
        vertical("met3", start, y, core_bottom + 0.5)
        via(start, y, "met2", "met3")
        horizontal("met2", y, start, end)
        via(end, y, "met2", "met3")
        vertical("met3", end, phases.top, y)

    # VREF: from the core's port to the comparator's INN, across IN under its shield, and down to the edge
    vref_x, _ = core.port("VREF")
    inn_x, _ = comparator.port("INN")
    pin_x = grid(comparator.x + comparator.left + comparator.width + 1.5)
    y = depth["VREF"]
    vertical("met3", vref_x, y, core_bottom + 0.5)
    via(vref_x, y, "met2", "met3")
    under_in(y, inn_x, vref_x)
    via(inn_x, y, "met2", "met3")
    vertical("met3", inn_x, comparator.top, y)
    via(pin_x, y, "met2", "met3")
    vertical("met3", pin_x, 0.0, y)

    # CLK: one line under the row to the comparator and the phases, and down to the edge at the comparator
    clock_y = row_y - 1.0
    comparator_clock, _ = comparator.port("CLK")
    phases_clock, _ = phases.port("CLK")
    under_in(clock_y, comparator_clock, phases_clock)
    for x in (comparator_clock, phases_clock):
        via(x, clock_y, "met2", "met3")
        vertical("met3", x, clock_y, row_y + 0.5)
    vertical("met3", comparator_clock, 0.0, clock_y)

    # DEC and D straight down to the edge
    for block, net, name in ((comparator, "Q", "DEC"), (phases, "D", "D")):
        x, _ = block.port(net)
        vertical("met3", x, 0.0, row_y + 0.5)

    # pins on the bottom edge: signals on met3, supplies on met4 (VDD through a gap in the VSS ring)
    for name, x in (("IN", sum_x), ("VREF", pin_x), ("CLK", comparator_clock), ("DEC", comparator.port("Q")[0]),
                    ("D", phases.port("D")[0])):
        pin("met3", name, x - 0.3, 0.0, x + 0.3, 1.0)
    pin("met4", "VSS", vss_x - 2.0, 0.0, vss_x + 2.0, RING)
    pin("met4", "VDD", vdd_x - 2.0, 0.0, vdd_x + 2.0, RING + 1.0 + RING)

    box("prbndry", 0.0, 0.0, width, height)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    print(f"{path}: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    build(Path(sys.argv[1]).parent, sys.argv[1])
