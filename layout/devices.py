import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "capm2": (97, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44), "prbndry": (235, 4),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut above each level: name, cut size, pad below, pad above
CUTS = {"li": ("mcon", 0.17, 0.33, 0.29), "met1": ("via1", 0.15, 0.32, 0.32), "met2": ("via2", 0.2, 0.37, 0.5),
        "met3": ("via3", 0.2, 0.5, 0.5), "met4": ("via4", 0.8, 1.2, 2.0)}


def grid(value):
    return round(value / 0.005) * 0.005


def nm(value):
    return round(grid(value) * 1000)


class Canvas:
    """Draws into one cell in um, on the kit's layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """A labelled pin shape on the metal's pin purpose, over drawn metal of the same box."""
        number = LAYERS[metal][0]
        self.box(metal, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(number, 16)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def via(self, x, y, low, high):
        x, y = grid(x), grid(y)
        for level in METALS[METALS.index(low):METALS.index(high)]:
            cut, size, below, above = CUTS[level]
            self.square(cut, x, y, size)
            self.square(level, x, y, below)
            self.square(METALS[METALS.index(level) + 1], x, y, above)

    def frame(self, layer, x1, y1, x2, y2, width):
        self.box(layer, x1, y1, x2, y1 + width)
        self.box(layer, x1, y2 - width, x2, y2)
        self.box(layer, x1, y1, x1 + width, y2)
        self.box(layer, x2 - width, y1, x2, y2)

    # transistors

    def mos(self, x0, y0, kind, w, l, gates, strips, gate_order, strip_order, buses):
        """One row of fingers with its diffusion at (x0, y0); every finger contacts its gate above and its strip below.

        kind is n, p or plvt. Each strip drops to a met2 bus below the row and each gate rises to one
        above it, at the bus's place in strip_order or gate_order. Appends (net, y, x1, x2) of every
        bus to buses and returns the right edge of the diffusion.
        """
        assert len(strips) == len(gates) + 1
        pitch = max(l + 0.36, 0.54)
        gap = pitch - l
        x1 = x0 + len(gates) * pitch + gap
        self.box("diff", x0, y0, x1, y0 + w)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        if kind == "plvt":
            self.box("lvtn", x0 - 0.25, y0 - 0.4, x1 + 0.25, y0 + w + 0.9)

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
                self.square("licon", x, first + 0.085 + k * 0.34, 0.17)
            self.box("li", x - 0.085, li_bottom, x + 0.085, li_top)
            for k in range(mcons):
                self.square("mcon", x, lowest + 0.085 + k * 0.36, 0.17)
            y = y0 - 0.7 - strip_order.index(net) * 0.6
            self.box("met1", x - 0.13, y - 0.16, x + 0.13, strip_top)
            self.square("via1", x, y, 0.15)
            spans.setdefault((net, y), []).append(x)

        pad = y0 + w + 0.435
        half = max(l / 2, 0.165)
        centres = []
        for at, net in enumerate(gates):
            x = x0 + gap + at * pitch + l / 2
            centres.append(x)
            self.box("poly", x - l / 2, y0 - 0.13, x + l / 2, pad)
            self.box("poly", x - half, pad - 0.185, x + half, pad + 0.185)
            self.square("licon", x, pad, 0.17)
            self.box("li", x - 0.085, pad - 0.185, x + 0.085, pad + 0.185)
            self.square("mcon", x, pad, 0.17)
            y = y0 + w + 1.0 + gate_order.index(net) * 0.6
            self.box("met1", x - 0.13, pad - 0.145, x + 0.13, y + 0.16)
            self.square("via1", x, y, 0.15)
            spans.setdefault((net, y), []).append(x)
        self.box("npc", centres[0] - half - 0.1, pad - 0.185, centres[-1] + half + 0.1, pad + 0.185)

        for (net, y), xs in spans.items():
            self.box("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)
            buses.append((net, y, min(xs) - 0.2, max(xs) + 0.2))
        return x1

    def stack(self, x0, y, rows, buses):
        """Rows (kind, w, l, gates, strips, gate_order, strip_order) placed upward from y, the bottom of the lowest bus.

        Returns the top of the highest bus.
        """
        for kind, w, l, gates, strips, gate_order, strip_order in rows:
            y0 = y + 0.7 + (len(strip_order) - 1) * 0.6 + 0.16
            self.mos(x0, y0, kind, w, l, gates, strips, gate_order, strip_order, buses)
            y = y0 + w + 1.0 + (len(gate_order) - 1) * 0.6 + 0.16 + 0.5
        return y - 0.5

    def ring(self, x1, y1, x2, y2, kind):
        """Tap ring on li and met1, outer edge given; an n ring sits in n-well."""
        width = 0.41
        for layer in ("tap", "li", "met1"):
            self.frame(layer, x1, y1, x2, y2, width)
        self.frame("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, width + 0.25)
        if kind == "n":
            self.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        for x in [grid(x1 + 0.3 + k * 0.5) for k in range(int((x2 - x1 - 0.6) / 0.5) + 1)]:
            for y in (y1 + width / 2, y2 - width / 2):
                self.square("licon", x, y, 0.17)
                self.square("mcon", x, y, 0.17)
        for y in [grid(y1 + 0.8 + k * 0.5) for k in range(int((y2 - y1 - 1.6) / 0.5) + 1)]:
            for x in (x1 + width / 2, x2 - width / 2):
                self.square("licon", x, y, 0.17)
                self.square("mcon", x, y, 0.17)

    def strap(self, outline, y):
        """Vias from a ring's edge at height y to the met2 rail under it."""
        x1, x2 = outline[0], outline[2]
        for k in range(int(x2 - x1 - 1.0) + 1):
            self.via(x1 + 0.5 + k, y, "met1", "met2")

    def guarded(self, x0, y, rows, kind):
        """A stack of rows in its own tap ring, 0.8 um clear of the buses; returns the buses and the ring's outline."""
        buses = []
        top_y = self.stack(x0 + 1.21, y + 1.21, rows, buses)
        right = max(x2 for _, _, _, x2 in buses) + 0.8 + 0.41
        outline = (x0, y, right, top_y + 1.21)
        self.ring(*outline, kind)
        return buses, outline

    # passives

    def resistor(self, x, y, width, length):
        """A straight res_high_po body of the given width and length, upward from y, with a 2 um contact head at each end.

        Returns the heads as (x, lower head's bottom, upper head's bottom); each head's met1 runs 2 um up from there.
        """
        total = length + 4.8
        self.box("poly", x, y, x + width, y + total)
        self.box("polyres", x, y + 2.4, x + width, y + 2.4 + length)
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, x - 0.3, y - 0.2, x + width + 0.3, y + total + 0.2)
        centre = x + width / 2
        heads = (y + 0.2, y + length + 2.6)
        for head in heads:
            self.box("licon", centre - 0.095, head, centre + 0.095, head + 2.0)
            self.box("li", centre - 0.175, head - 0.08, centre + 0.175, head + 2.08)
            for k in range(5):
                self.square("mcon", centre, head + 0.2 + k * 0.4, 0.17)
            self.box("met1", centre - 0.205, head - 0.08, centre + 0.205, head + 2.08)
        return (centre, *heads)

    def lying_resistor(self, x, y, width, length):
        """resistor laid along x: the strip runs right from x with its lower edge at y.

        Returns the strip's centre line and the left ends of its two heads.
        """
        total = length + 4.8
        self.box("poly", x, y, x + total, y + width)
        self.box("polyres", x + 2.4, y, x + 2.4 + length, y + width)
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, x - 0.2, y - 0.3, x + total + 0.2, y + width + 0.3)
        centre = y + width / 2
        heads = (x + 0.2, x + length + 2.6)
        for head in heads:
            self.box("licon", head, centre - 0.095, head + 2.0, centre + 0.095)
            self.box("li", head - 0.08, centre - 0.175, head + 2.08, centre + 0.175)
            for k in range(5):
                self.square("mcon", head + 0.2 + k * 0.4, centre, 0.17)
            self.box("met1", head - 0.08, centre - 0.205, head + 2.08, centre + 0.205)
        return (centre, *heads)

    def mim(self, x, y, size, plate=True):
        """A square cap_mim_m3_1 unit: capm with its via3 field to the met4 top plate, and a met3 bottom plate unless plate is False."""
        self.box("capm", x, y, x + size, y + size)
        count = int((size - 0.8) / 1.5) + 1
        offset = (size - (count - 1) * 1.5) / 2
        for i in range(count):
            for j in range(count):
                self.square("via3", x + offset + i * 1.5, y + offset + j * 1.5, 0.2)
        self.box("met4", x, y, x + size, y + size)
        if plate:
            self.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)

    def mim2(self, x, y, size):
        """A square cap_mim_m3_2 unit over met4: capm2 with its via4 field to a met5 top plate.

        The via4 cuts sit between those of a cap_mim_m3_1 unit of the same size and place drawn by mim.
        """
        self.box("capm2", x, y, x + size, y + size)
        count = int((size - 0.8) / 1.5) + 1
        offset = (size - (count - 1) * 1.5) / 2 + 0.75
        cuts = [offset + k * 3.0 for k in range(count) if offset + k * 3.0 <= size - 0.6]
        for a in cuts:
            for b in cuts:
                self.square("via4", x + a, y + b, 0.8)
        self.box("met5", x, y, x + size, y + size)
