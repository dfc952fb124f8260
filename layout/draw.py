# tafnotch drawn core
#
# Run as: klayout -zz -r layout/draw.py -rd cell=gm_pair -rd out=build/layout
# with KLAYOUT_PATH pointing at the kit's klayout folder.

import os
import sys

import klayout.db as db

UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# design rules in nm (SG13G2)
CONT = 160
CONT_SPACE = 180
POLY_CONT_ENCLOSURE = 70
CONT_TO_ACTIV = 140
M1_WIDTH = 160
M1_SPACE = 180
M1_WIDE_SPACE = 220
VIA = 190
VIA_SPACE = 220
VIA_END = 50
M2_WIDTH = 200
M2_SPACE = 210
MN_WIDE_SPACE = 240


def grid(value):
    return int(round(value / 5.0)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("draw: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"draw: the kit has no PCell {name}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, grid(x), grid(y))))
        return cell

    def shapes_of(self, cell, layer, x=0, y=0):
        """Boxes of a layer in a placed cell, in the top cell's coordinates."""
        found = []
        iterator = cell.begin_shapes_rec(self.layers[layer])
        while not iterator.at_end():
            found.append(iterator.shape().bbox().transformed(iterator.trans()).moved(grid(x), grid(y)))
            iterator.next()
        return found

    def via1_column(self, x, y1, y2):
        """Via1 cuts centred on x from y1 to y2, with metal 1 and 2 pads around them."""
        pitch = VIA + VIA_SPACE
        count = max(1, (y2 - y1 - 2 * VIA_END + VIA_SPACE) // pitch)
        start = (y1 + y2) // 2 - (count * pitch - VIA_SPACE) // 2
        for index in range(count):
            bottom = start + index * pitch
            self.box("Via1", x - VIA // 2, bottom, x + VIA // 2, bottom + VIA)
        self.box("Metal1", x - VIA // 2 - VIA_END, y1, x + VIA // 2 + VIA_END, y2)

    def via2(self, x, y):
        self.box("Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.box("Metal2", x - VIA // 2 - VIA_END, y - VIA // 2 - VIA_END, x + VIA // 2 + VIA_END, y + VIA // 2 + VIA_END)
        self.box("Metal3", x - VIA // 2 - VIA_END, y - VIA // 2 - VIA_END, x + VIA // 2 + VIA_END, y + VIA // 2 + VIA_END)

    def via_stack(self, bottom, top, x, y, columns=2, rows=2):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": 1, "vt1_rows": 1}
        return self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y, half=150):
        self.box(f"{layer}.pin", x - half, y - half, x + half, y + half)
        self.top.shapes(self.layers[f"{layer}.text"]).insert(db.Text(text, db.Trans(grid(x), grid(y))))

    def write(self, path):
        self.layout.write(path)


class Mos:
    """A multi-finger MOS from the kit's PCell, with a gate strap below the
    channel and two metal 2 straps above it: the even diffusions join the lower
    one and the odd ones the upper one."""

    def __init__(self, drawing, model, w_um, l_um, fingers, x, y, strap=600):
        self.drawing = drawing
        kind = "nmos" if "nmos" in model else "pmos"
        params = {"w": f"{w_um}u", "l": f"{l_um}u", "ng": fingers}
        cell = drawing.pcell(kind, params, x, y)
        stripes = sorted(drawing.shapes_of(cell, "Metal1", x, y), key=lambda b: b.left)
        polys = sorted(drawing.shapes_of(cell, "GatPoly", x, y), key=lambda b: b.left)
        active = max(drawing.shapes_of(cell, "Activ", x, y), key=lambda b: b.area())
        if len(stripes) != fingers + 1 or len(polys) != fingers:
            sys.exit(f"draw: {kind} {params} drew {len(stripes)} diffusions and {len(polys)} gates")
        self.left, self.right = active.left, active.right
        self.top_active = active.top
        self.bottom_active = active.bottom

        # gate strap: poly bar, a contact on every finger, metal 1 along it
        poly_end = min(p.bottom for p in polys)
        bar_top = poly_end
        bar_bottom = poly_end - (CONT + 2 * POLY_CONT_ENCLOSURE)
        drawing.box("GatPoly", polys[0].left - 100, bar_bottom, polys[-1].right + 100, bar_top)
        contact_bottom = bar_bottom + POLY_CONT_ENCLOSURE
        if self.bottom_active - (contact_bottom + CONT) < CONT_TO_ACTIV:
            sys.exit("draw: gate contacts too close to the channel")
        for poly in polys:
            centre = (poly.left + poly.right) // 2
            drawing.box("Cont", centre - CONT // 2, contact_bottom, centre + CONT // 2, contact_bottom + CONT)
        self.gate_y = contact_bottom + CONT // 2
        self.gate_left = polys[0].left - 100
        self.gate_right = polys[-1].right + 100
        drawing.box("Metal1", self.gate_left - 50, contact_bottom - 50, self.gate_right + 50, contact_bottom + CONT + 50)

        # diffusions up to their straps
        low = (self.top_active + 250, self.top_active + 250 + strap)
        high = (low[1] + MN_WIDE_SPACE + 60, low[1] + MN_WIDE_SPACE + 60 + strap)
        for index, stripe in enumerate(stripes):
            centre = (stripe.left + stripe.right) // 2
            y1, y2 = low if index % 2 == 0 else high
            drawing.box("Metal1", stripe.left, stripe.bottom, stripe.right, y2)
            drawing.via1_column(centre, y1, y2)
        self.straps = {}
        for parity, (y1, y2) in ((0, low), (1, high)):
            xs = [(s.left + s.right) // 2 for i, s in enumerate(stripes) if i % 2 == parity]
            drawing.box("Metal2", xs[0] - VIA // 2 - VIA_END, y1, xs[-1] + VIA // 2 + VIA_END, y2)
            self.straps[parity] = (xs[0] - VIA // 2 - VIA_END, y1, xs[-1] + VIA // 2 + VIA_END, y2)
        self.top = high[1]
        self.bottom = bar_bottom


def substrate_tap(drawing, x1, y1, x2, y2):
    """A ptap ring segment: pSD active with contacts, metal 1 over it."""
    drawing.pcell("ptap1", {"w": f"{(x2 - x1) / UM}u", "l": f"{(y2 - y1) / UM}u"}, x1, y1)


# cells

def gm_pair(drawing):
    # M1: 80 fingers of 5 um, M2: 32 fingers of 5 um, X joins their upper straps
    m1 = Mos(drawing, "sg13_lv_nmos", 400, 0.13, 80, 0, 0, strap=800)
    gap = 2000
    m2 = Mos(drawing, "sg13_lv_nmos", 160, 0.13, 32, m1.right + gap, 0, strap=800)
    _, y1, _, y2 = m1.straps[1]
    drawing.box("Metal2", m1.straps[1][0], y1, m2.straps[1][2], y2)

    # gates out to the left and right on metal 1, with labels
    drawing.box("Metal1", m1.gate_left - 1500, m1.gate_y - 150, m1.gate_left, m1.gate_y + 150)
    drawing.label("Metal1", "G", m1.gate_left - 1300, m1.gate_y)
    drawing.box("Metal1", m2.gate_right, m2.gate_y - 150, m2.gate_right + 1500, m2.gate_y + 150)
    drawing.label("Metal1", "VCAS", m2.gate_right + 1300, m2.gate_y)

    # source of M1 and drain of M2 on their lower straps
    s = m1.straps[0]
    drawing.label("Metal2", "S", (s[0] + s[2]) // 2, (s[1] + s[3]) // 2)
    d = m2.straps[0]
    drawing.label("Metal2", "D", (d[0] + d[2]) // 2, (d[1] + d[3]) // 2)

    # substrate tap below both devices, tied to VSS
    tap_top = min(m1.bottom, m2.bottom) - 600
    substrate_tap(drawing, m1.left, tap_top - 1000, m2.right, tap_top)
    drawing.label("Metal1", "VSS", (m1.left + m2.right) // 2, tap_top - 500)

    # cascode gate bypass below the tap: bottom plate to VSS, top plate to VCAS
    cap_top = tap_top - 3000
    cap_left = m1.left
    drawing.pcell("cmim", {"w": "58u", "l": "58u"}, cap_left, cap_top - 58 * UM)
    vss_x = cap_left + 20 * UM
    drawing.via_stack("Metal1", "Metal5", vss_x, tap_top - 500)
    drawing.box("Metal5", vss_x - 1000, cap_top + 600 - 100, vss_x + 1000, tap_top - 200)
    vcas_x = m2.gate_right + 3000
    drawing.box("Metal1", m2.gate_right, m2.gate_y - 150, vcas_x, m2.gate_y + 150)
    drawing.via_stack("Metal1", "TopMetal1", vcas_x, m2.gate_y)
    drawing.box("TopMetal1", vcas_x - 1000, cap_top - 2000, vcas_x + 1000, m2.gate_y)
    drawing.box("TopMetal1", cap_left + 56 * UM, cap_top - 2000, vcas_x + 1000, cap_top)


CELLS = {"gm_pair": gm_pair}


def main():
    name = globals().get("cell") or os.environ.get("CELL")
    out = globals().get("out") or "build/layout"
    if name not in CELLS:
        sys.exit(f"draw: unknown cell {name!r}; cells: {', '.join(CELLS)}")
    os.makedirs(out, exist_ok=True)
    drawing = Drawing(name)
    print(f"draw: {name}")
    CELLS[name](drawing)
    path = os.path.join(out, f"{name}.gds")
    drawing.write(path)
    print(f"draw: wrote {path}")


main()
