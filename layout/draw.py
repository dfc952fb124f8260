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
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "NWell": (31, 0),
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


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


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
            fail("draw: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"draw: the kit has no PCell {name}")
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, grid(x), grid(y))))
        return cell

    def shapes_of(self, cell, layer, x=0, y=0):
        """Boxes of a layer in a placed cell, in the top cell's coordinates."""
        found = []
        iterator = cell.begin_shapes_rec(self.layers[layer])
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans()).moved(grid(x), grid(y))
            if box not in found:
                found.append(box)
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
    channel and two metal 2 straps above it, or with inside across the ends of
    the fingers themselves: the even diffusions join the lower one and the odd
    ones the upper one."""

    def __init__(self, drawing, model, w_um, l_um, fingers, x, y, strap=600, inside=False):
        self.drawing = drawing
        kind = "nmos" if "nmos" in model else "pmos"
        params = {"w": f"{w_um}u", "l": f"{l_um}u", "ng": fingers}
        cell = drawing.pcell(kind, params, x, y)
        stripes = sorted(drawing.shapes_of(cell, "Metal1", x, y), key=lambda b: b.left)
        polys = sorted(drawing.shapes_of(cell, "GatPoly", x, y), key=lambda b: b.left)
        active = max(drawing.shapes_of(cell, "Activ", x, y), key=lambda b: b.area())
        if len(stripes) != fingers + 1 or len(polys) != fingers:
            fail(f"draw: {kind} {params} drew {len(stripes)} diffusions and {len(polys)} gates")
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
            fail("draw: gate contacts too close to the channel")
        for poly in polys:
            centre = (poly.left + poly.right) // 2
            drawing.box("Cont", centre - CONT // 2, contact_bottom, centre + CONT // 2, contact_bottom + CONT)
        self.gate_y = contact_bottom + CONT // 2
        self.gate_left = polys[0].left - 100
        self.gate_right = polys[-1].right + 100
        drawing.box("Metal1", self.gate_left - 50, contact_bottom - 50, self.gate_right + 50, contact_bottom + CONT + 50)

        # diffusions up to their straps, or straps across the fingers' own ends
        if inside:
            low = (self.bottom_active, self.bottom_active + strap)
            high = (self.top_active - strap, self.top_active)
        else:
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
            left, right = xs[0] - VIA // 2 - VIA_END, xs[-1] + VIA // 2 + VIA_END

            # widen a one-finger strap to the metal 2 minimum area
            shortfall = grid(max(0, 144000 // (y2 - y1) - (right - left)) / 2 + 5)
            if parity == 0:
                left -= 2 * shortfall
            else:
                right += 2 * shortfall
            drawing.box("Metal2", left, y1, right, y2)
            self.straps[parity] = (left, y1, right, y2)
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


# netlist-driven leaves
#
# Every device of the leaf's schematic gets its own column: NMOS and passives in
# the lower row, PMOS in the upper row in an n-well for each body net. Each net is
# one metal 4 track in the channel between the rows, and each terminal rises to its
# net's track on its own metal 3 column, so no two nets ever share a column.

RISER = 300
RISER_PITCH = 700
TRACK = 300
TRACK_PITCH = 700
DEVICE_GAP = 1500
WELL_SPACE = 1800  # n-wells on different nets, NW.b1
LATCHUP_REACH = 20000  # p+ active to an n-tap in its well, LU.a
TAP_COLUMN = 1000

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_subckts(path):
    """Subcircuits of a file: {name: (ports, [(instance, nodes, model, params)])}."""
    cells = {}
    current = None
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            positional = [w for w in words[1:] if "=" not in w]
            cells[current][1].append((words[0], positional[:-1], positional[-1], params))
    return cells


def flatten(cells, name, prefix="", mapping=None):
    ports, devices = cells[name]
    mapping = mapping or {port: port for port in ports}
    flat = []
    for instance, nodes, model, params in devices:
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in cells:
            inner = dict(zip(cells[model][0], nets))
            flat += flatten(cells, model, f"{prefix}{instance}.", inner)
        else:
            flat.append((prefix + instance, nets, model, params))
    return flat


class Router:
    """Metal 3 risers from terminals to metal 4 tracks, one track a net."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.risers = []

    def riser(self, net, x, y):
        self.risers.append((net, grid(x), grid(y)))

    def route(self, channel_bottom, ports):
        drawing = self.drawing
        nets = sorted({net for net, _, _ in self.risers})
        tracks = {net: channel_bottom + 1000 + index * TRACK_PITCH for index, net in enumerate(nets)}
        columns = sorted(x for _, x, _ in self.risers)
        for left, right in zip(columns, columns[1:]):
            if right - left < RISER_PITCH:
                fail(f"draw: risers at {left} and {right} nm are too close")
        for net, x, y in self.risers:
            track = tracks[net]
            drawing.box("Metal3", x - RISER // 2, min(y, track) - RISER // 2, x + RISER // 2, max(y, track) + RISER // 2)
            drawing.box("Via3", x - VIA // 2, track - VIA // 2, x + VIA // 2, track + VIA // 2)
        for net, track in tracks.items():
            xs = [x for n, x, _ in self.risers if n == net]
            drawing.box("Metal4", min(xs) - RISER // 2, track - TRACK // 2, max(xs) + RISER // 2, track + TRACK // 2)
            if net in ports:
                drawing.label("Metal4", net, min(xs), track, half=100)
        return channel_bottom + 2000 + len(nets) * TRACK_PITCH


def stack_to_metal3(drawing, bottom, x, y):
    if bottom == "Metal2":
        drawing.via2(x, y)
    else:
        # pad the lone metal 2 square up to its minimum area
        drawing.via_stack(bottom, "Metal3", x, y, columns=1, rows=1)
        drawing.box("Metal2", x - 200, y - 200, x + 200, y + 200)


def place_mos(drawing, router, instance, nets, model, params, x, y, inside=False):
    drain, gate, source, _ = nets
    width = value_um(params["w"])
    length = value_um(params["l"])
    fingers = int(params.get("ng", "1"))
    mos = Mos(drawing, model, round(width, 4), round(length, 4), fingers, x + 1500, y, strap=400, inside=inside)

    # gate to a column left of the device
    gate_x = mos.gate_left - 900
    drawing.box("Metal1", gate_x - 200, mos.gate_y - 150, mos.gate_left, mos.gate_y + 150)
    stack_to_metal3(drawing, "Metal1", gate_x, mos.gate_y)
    router.riser(gate, gate_x, mos.gate_y)

    # source and drain straps to columns at their own ends
    low, high = mos.straps[0], mos.straps[1]
    source_x = low[0] + VIA // 2 + VIA_END
    drain_x = max(high[2] - VIA // 2 - VIA_END, source_x + RISER_PITCH)
    if drain_x > high[2] - VIA // 2 - VIA_END:
        drawing.box("Metal2", high[0], high[1], drain_x + VIA // 2 + VIA_END, high[3])
    stack_to_metal3(drawing, "Metal2", source_x, (low[1] + low[3]) // 2)
    router.riser(source, source_x, (low[1] + low[3]) // 2)
    stack_to_metal3(drawing, "Metal2", drain_x, (high[1] + high[3]) // 2)
    router.riser(drain, drain_x, (high[1] + high[3]) // 2)
    return max(mos.right, drain_x + 400) + DEVICE_GAP, mos


def place_rppd(drawing, router, instance, nets, params, x, y_top):
    width = value_um(params["w"])
    length = value_um(params["l"])
    cell_y = y_top - int(length * UM) - 430
    cell = drawing.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x + 800, cell_y)
    pads = sorted(drawing.shapes_of(cell, "Metal1", x + 800, cell_y), key=lambda b: b.bottom)
    for net, pad, column in zip(nets[:2], pads, (x + 400, x + 400 + RISER_PITCH + int(width * UM))):
        centre_y = (pad.bottom + pad.top) // 2
        drawing.box("Metal1", min(column, pad.left) - 200, pad.bottom, max(column, pad.right) + 200, pad.top)
        stack_to_metal3(drawing, "Metal1", column, centre_y)
        router.riser(net, column, centre_y)
    return x + 800 + int(width * UM) + 2 * RISER_PITCH + DEVICE_GAP


def place_cmim(drawing, router, instance, nets, params, x, y_top):
    size_w = value_um(params["w"])
    size_l = value_um(params["l"])
    plate_left = x + 4000
    bottom = y_top - int(size_l * UM) - 2000
    drawing.pcell("cmim", {"w": f"{size_w}u", "l": f"{size_l}u"}, plate_left, bottom)
    top_net, bottom_net = nets[:2]

    # top plate: a TopMetal1 tab to the left, down to metal 3
    tab_y = bottom + int(size_l * UM) // 2
    drawing.box("TopMetal1", x + 1000, tab_y - 1000, plate_left + 1000, tab_y + 1000)
    drawing.via_stack("Metal3", "TopMetal1", x + 2000, tab_y)
    router.riser(top_net, x + 2000, tab_y)

    # bottom plate: a metal 5 tab to the right, down to metal 3
    right = plate_left + int(size_w * UM)
    drawing.box("Metal5", right, tab_y - 1000, right + 3000, tab_y + 1000)
    drawing.via_stack("Metal3", "Metal5", right + 2000, tab_y)
    router.riser(bottom_net, right + 2000, tab_y)
    return right + 3000 + DEVICE_GAP


def netlist_leaf(drawing, name):
    cells = read_subckts(globals().get("schematic") or f"ip/{name}.sp")
    ports = cells[name][0]
    devices = flatten(cells, name)
    wires = [d for d in devices if d[2] == "cparasitic"]
    if wires:
        fail(f"draw: {name} still holds estimated wire loads: {', '.join(d[0] for d in wires)}")

    nmos = [d for d in devices if MOS_MODELS.get(d[2]) == "nmos"]
    pmos = [d for d in devices if MOS_MODELS.get(d[2]) == "pmos"]
    passives = [d for d in devices if d[2] in ("rppd", "cap_cmim")]
    unknown = [d for d in devices if d not in nmos + pmos + passives]
    if unknown:
        fail(f"draw: {name}: no drawing for {', '.join(d[2] for d in unknown)}")
    ground = [d[1][3] for d in nmos] + [d[1][2] for d in passives if d[2] == "rppd"]
    supply = [d[1][3] for d in pmos]
    if len(set(ground)) > 1:
        fail(f"draw: {name}: substrate bulks on more than one net ({set(ground)})")

    router = Router(drawing)

    # lower row: NMOS, then passives hanging below the row's top
    x = 0
    tops = []
    for instance, nets, model, params in nmos:
        x, mos = place_mos(drawing, router, instance, nets, model, params, x, 0)
        tops.append(mos.top)
    row_top = max(tops, default=5000)
    nmos_right = x
    for instance, nets, model, params in passives:
        if model == "rppd":
            x = place_rppd(drawing, router, instance, nets, params, x, row_top)
        else:
            x = place_cmim(drawing, router, instance, nets, params, x, row_top)

    # substrate tap under the NMOS row
    if nmos:
        tap_y = -2500
        substrate_tap(drawing, 0, tap_y - 1000, nmos_right - DEVICE_GAP, tap_y)
        drawing.box("Metal1", -1100, tap_y - 970, 500, tap_y - 30)
        stack_to_metal3(drawing, "Metal1", -800, tap_y - 500)
        router.riser(ground[0], -800, tap_y - 500)

    # upper row: PMOS, an n-well for each body net, side by side
    channel_top = router.route(row_top + 1000, ports) if not pmos else None
    if pmos:
        count = len({net for net, _, _ in router.risers} | {n for d in pmos for n in d[1][:3]} | set(supply))
        channel_top = row_top + 3000 + count * TRACK_PITCH
        for body in dict.fromkeys(supply):
            x = pmos_well(drawing, router, [d for d in pmos if d[1][3] == body], body, x, channel_top)
        router.route(row_top + 1000, ports)


def pmos_well(drawing, router, devices, body, x, channel_top):
    """PMOS on one body net in their own n-well from x, with its tap above;
    returns where the next well may start."""
    # the tap above sits about 3 um over the tallest finger
    tallest = max(value_um(d[3]["w"]) / int(d[3].get("ng", "1")) for d in devices)
    columns = tallest * UM + 3000 > LATCHUP_REACH
    p_start = x
    p_tops = []
    column_feet = []
    x += 2000
    for instance, nets, model, params in devices:
        x, mos = place_mos(drawing, router, instance, nets, model, params, x, channel_top)
        p_tops.append(mos.top)

        # add a tap column beside the device when the tap above is out of reach
        if columns:
            left = x - DEVICE_GAP + 700
            column_feet.append((left, mos.bottom_active))
            x = left + TAP_COLUMN + DEVICE_GAP
    tap_y = max(p_tops) + 1500
    drawing.pcell("ntap1", {"w": f"{(x - p_start - DEVICE_GAP) / UM}u", "l": "1u"}, p_start, tap_y)

    # Butt each column on the tap above, because their nBuLay must merge or stay
    # 1.5 um apart (NBL.b). Metal 1 bridges the gap between their pads.
    for left, bottom in column_feet:
        drawing.pcell("ntap1", {"w": f"{TAP_COLUMN / UM}u", "l": f"{(tap_y - bottom) / UM}u"}, left, bottom)
        drawing.box("Metal1", left, tap_y - 500, left + TAP_COLUMN, tap_y + 500)
    well_right = x - DEVICE_GAP + 600
    drawing.box("NWell", p_start - 600, channel_top - 1200, well_right, tap_y + 1600)
    stack_to_metal3(drawing, "Metal1", p_start + 400, tap_y + 500)
    router.riser(body, p_start + 400, tap_y + 500)
    return well_right + WELL_SPACE + 600


# active inductors
#
# ai24 and ai52 are drawn from a plan. Each PMOS of the gyrator loop sits
# above the NMOS it works with, across a channel of metal 4 tracks, and the
# loop's resistors lie in the channel itself. The capacitors hang in a band
# below the NMOS row and reach the channel on metal 5 straps, which cross the
# NMOS row clear of its metal 3 risers. Bias devices and bypass capacitors go
# to the ends of the rows, and the mirror gate net runs above the PMOS row.

STRAP = 400
STRAP_PITCH = 1400
BAND_TOP = -4000


class Mirror(Drawing):
    """A view of a drawing upside down about y = axis / 2, so that a device
    drawn through it faces the other way."""

    def __init__(self, drawing, router, axis):
        self.drawing = drawing
        self.router = router
        self.axis = axis
        self.layout = drawing.layout
        self.top = drawing.top
        self.layers = drawing.layers

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.axis - y1, x2, self.axis - y2)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, True, grid(x), grid(self.axis - y))))
        return cell

    def riser(self, net, x, y):
        self.router.riser(net, x, self.axis - y)


def footprint(model, params, inside):
    """Risers, advance and height of one MOS column drawn at the origin, from a scratch layout."""
    key = (model, tuple(sorted(params.items())), inside)
    if key not in footprint.cache:
        scratch = Drawing("scratch")
        router = Router(scratch)
        advance, mos = place_mos(scratch, router, "scratch", ["d", "g", "s", "b"], model, params, 0, 0, inside=inside)
        footprint.cache[key] = (router.risers, advance, mos.top)
    return footprint.cache[key]


footprint.cache = {}


class Channel:
    """Metal 4 tracks in rows, reached by metal 3 risers from the transistor
    rows and the resistors and by metal 5 straps from the capacitor band."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}
        self.risers = []
        self.straps = []

    def place(self, rows, bottom):
        for index, row in enumerate(rows):
            for net in row:
                if net in self.tracks:
                    fail(f"draw: net {net} has two rows in the plan")
                self.tracks[net] = bottom + index * TRACK_PITCH
        return bottom + (len(rows) - 1) * TRACK_PITCH

    def riser(self, net, x, y):
        self.risers.append((net, grid(x), grid(y)))

    def strap(self, net, x, y):
        self.straps.append((net, grid(x), grid(y)))

    def meets(self, pin, other, pitch):
        net, x, y = pin
        other_net, other_x, other_y = other
        if net == other_net or abs(x - other_x) >= pitch:
            return False
        low, high = sorted((y, self.tracks[net]))
        other_low, other_high = sorted((other_y, self.tracks[other_net]))
        return low < other_high + pitch and other_low < high + pitch

    def blocked(self, pins):
        return any(self.meets(pin, other, RISER_PITCH) for pin in pins for other in self.risers)

    def route(self, ports):
        drawing = self.drawing
        missing = {net for net, _, _ in self.risers + self.straps} - set(self.tracks)
        if missing:
            fail(f"draw: no track in the plan for {', '.join(sorted(missing))}")
        for pins, pitch in ((self.risers, RISER_PITCH), (self.straps, STRAP_PITCH)):
            for index, pin in enumerate(pins):
                for other in pins[index + 1:]:
                    if self.meets(pin, other, pitch):
                        fail(f"draw: {pin[0]} and {other[0]} meet at x {pin[1]} and {other[1]} nm")

        # risers and straps to their tracks; one via where two of a net meet
        for pins, layer, cut, width in ((self.risers, "Metal3", "Via3", RISER), (self.straps, "Metal5", "Via4", STRAP)):
            cuts = []
            for net, x, y in pins:
                track = self.tracks[net]
                drawing.box(layer, x - width // 2, min(y, track) - width // 2, x + width // 2, max(y, track) + width // 2)
                if all(other != net or abs(x - other_x) >= VIA + VIA_SPACE for other, other_x in cuts):
                    drawing.box(cut, x - VIA // 2, track - VIA // 2, x + VIA // 2, track + VIA // 2)
                    cuts.append((net, x))

        # tracks; nets that share a row must stay apart
        spans = {}
        for net, x, _ in self.risers + self.straps:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            for other, (other_low, other_high) in spans.items():
                if other != net and self.tracks[other] == self.tracks[net] and low < other_high + 1500 and other_low < high + 1500:
                    fail(f"draw: {net} ({low} to {high} nm) and {other} ({other_low} to {other_high} nm) share a track row")
            track = self.tracks[net]
            drawing.box("Metal4", low - RISER // 2, track - TRACK // 2, high + RISER // 2, track + TRACK // 2)
            if net in ports:
                drawing.label("Metal4", net, low, track, half=100)


def stack_to_metal5(drawing, bottom, x, y):
    drawing.via_stack(bottom, "Metal5", x, y, columns=1, rows=1)

    # pad the intermediate squares up to their minimum area
    layers = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for layer in layers[layers.index(bottom) + 1:]:
        drawing.box(layer, x - 200, y - 200, x + 200, y + 200)


def lying_rppd(drawing, nets, params, x, centre, flip):
    """A poly resistor lying along y = centre from x, with a metal 1 lead beyond
    each head; returns the leads as (net, x, y), the first net at the left
    unless flipped."""
    width = int(value_um(params["w"]) * UM)
    length = int(value_um(params["l"]) * UM)
    body_y = centre - width // 2
    origin = x + length + 610
    cell = drawing.pcell("rppd", {"w": params["w"], "l": params["l"], "b": 0}, origin, body_y, rotation=1)
    turn = db.Trans(1, False, grid(origin), grid(body_y))
    pads = sorted((pad.transformed(turn) for pad in drawing.shapes_of(cell, "Metal1")), key=lambda b: b.left)
    ends = nets[:2][::-1] if flip else nets[:2]
    leads = []
    for net, pad, outward in zip(ends, pads, (-1, 1)):
        column = pad.left - 500 if outward < 0 else pad.right + 500
        centre_y = (pad.bottom + pad.top) // 2
        drawing.box("Metal1", min(column, pad.left) - 200, centre_y - 150, max(column, pad.right) + 200, centre_y + 150)
        leads.append((net, column, centre_y))
    return leads


def band_cmim(drawing, channel, nets, params, x, top, flip, columns):
    """A MIM capacitor hung from top. The bottom plate rises on its own metal 5
    at one edge and the top plate through a TopMetal1 tab at the other; either
    can be led sideways along the top edge to a column of the plan."""
    width = int(value_um(params["w"]) * UM)
    length = int(value_um(params["l"]) * UM)
    top_net, bottom_net = nets[:2]
    plate_top = top - 2000
    drawing.pcell("cmim", {"w": params["w"], "l": params["l"]}, x, plate_top - length)
    bottom_x, top_x = (x + width - STRAP // 2, x + 1420) if flip else (x + STRAP // 2, x + width - 1420)
    bottom_to, top_to = (edge if to is None else int(to * UM) for to, edge in zip(columns, (bottom_x, top_x)))

    # bottom plate: the plate's metal 5, carried out along its top edge
    drawing.box("Metal5", min(bottom_x, bottom_to) - STRAP // 2, plate_top + 200, max(bottom_x, bottom_to) + STRAP // 2, plate_top + 600)
    channel.strap(bottom_net, bottom_to, plate_top + 600)

    # top plate: a TopMetal1 tab 0.6 um inside the MIM's edges, down to metal 5
    # clear of the bottom plate, which overhangs the MIM by 0.6 um
    via_y = plate_top + 1600
    drawing.box("TopMetal1", top_x - 820, plate_top - 1500, top_x + 820, via_y + 820)
    drawing.via_stack("Metal5", "TopMetal1", top_x, via_y, columns=1, rows=1)
    drawing.box("Metal5", min(top_x, top_to) - STRAP // 2, via_y - STRAP // 2, max(top_x, top_to) + STRAP // 2, via_y + STRAP // 2)
    channel.strap(top_net, top_to, via_y)


def inductor_leaf(drawing, name, plan):
    cells = read_subckts(globals().get("schematic") or f"ip/{name}.sp")
    ports = cells[name][0]
    devices = {d[0]: d for d in flatten(cells, name)}
    wires = [d for d in devices if devices[d][2] == "cparasitic"]
    if wires:
        fail(f"draw: {name} still holds estimated wire loads: {', '.join(wires)}")
    planned = [entry[0] for part in ("lower", "upper", "band", "lying") for entry in plan[part]]
    if sorted(planned) != sorted(devices):
        fail(f"draw: the plan of {name} and its schematic differ in {', '.join(sorted(set(planned) ^ set(devices)))}")
    channel = Channel(drawing)

    def inside(instance):
        """Straps across the fingers where two fit on them, which keeps the
        diffusion leads short."""
        params = devices[instance][3]
        return value_um(params["w"]) / int(params.get("ng", "1")) * UM >= 2 * 400 + M2_SPACE

    def place(instance, x, base):
        """One MOS column at x whose lowest shape sits at base, the right way up or flipped."""
        _, nets, model, params = devices[instance]
        _, _, height = footprint(model, params, inside(instance))
        view = Mirror(drawing, channel, 2 * base + height + 480) if instance in plan["flipped"] else drawing
        router = view if instance in plan["flipped"] else channel
        x, _ = place_mos(view, router, instance, nets, model, params, x, base + 480, inside=inside(instance))
        return x, base + height + 480

    # lower row: NMOS, each at its planned x or further right
    x = 0
    tops = []
    for instance, least in plan["lower"]:
        x = x if least is None else max(x, int(least * UM))
        x, top = place(instance, x, -480)
        tops.append(top)
    lower_left = int(plan["lower"][0][1] * UM)
    bottom = max(tops) + 1000
    channel_top = channel.place(plan["rows"], bottom)

    # bias nets and the ground under the row, over its substrate tap
    tap_y = -2500
    channel.place(plan["under"], -1200 - (len(plan["under"]) - 1) * TRACK_PITCH)
    substrate_tap(drawing, lower_left, tap_y - 1000, x - DEVICE_GAP, tap_y)
    drawing.box("Metal1", lower_left - 1100, tap_y - 970, lower_left + 500, tap_y - 30)
    stack_to_metal3(drawing, "Metal1", lower_left - 800, tap_y - 500)
    channel.riser(plan["ground"], lower_left - 800, tap_y - 500)

    # resistors lying in the channel, between rows
    for instance, at, level, flip in plan["lying"]:
        _, nets, model, params = devices[instance]
        if not 0 <= level <= len(plan["rows"]) - 1:
            fail(f"draw: {instance} lies outside the channel")
        for net, column, lead_y in lying_rppd(drawing, nets, params, int(at * UM), bottom + int(level * TRACK_PITCH), flip):
            stack_to_metal3(drawing, "Metal1", column, lead_y)
            drawing.box("Metal3", column - 200, lead_y - 200, column + 200, lead_y + 200)
            channel.riser(net, column, lead_y)

    # capacitors and bias resistors in the band below the tap
    for instance, at, drop, flip, columns in plan["band"]:
        _, nets, model, params = devices[instance]
        top = BAND_TOP - int(drop * UM)
        if model == "cap_cmim":
            band_cmim(drawing, channel, nets, params, int(at * UM), top, flip, columns or (None, None))
            continue
        for net, column, lead_y in lying_rppd(drawing, nets, params, int(at * UM), top - 1250, flip):
            stack_to_metal5(drawing, "Metal1", column, lead_y)
            channel.strap(net, column, lead_y)

    # upper row: PMOS in one n-well above the channel, the mirror gate net above it
    base = channel_top + 1000
    heights = [footprint(*devices[instance][2:], inside(instance))[2] for instance, _ in plan["upper"]]
    well_tap = base + max(heights) + 480 + 1500
    channel.place(plan["over"], well_tap + 2000)

    def pins(instance, x):
        """Where the risers of a PMOS placed at x would start."""
        _, nets, model, params = devices[instance]
        roles = {"d": nets[0], "g": nets[1], "s": nets[2]}
        risers, _, height = footprint(model, params, inside(instance))
        if instance in plan["flipped"]:
            return [(roles[net], x + rx, base + height - ry) for net, rx, ry in risers]
        return [(roles[net], x + rx, base + 480 + ry) for net, rx, ry in risers]

    # each PMOS moves right until its risers clear those below
    upper_left = int(plan["upper"][0][1] * UM) - 2000
    x = upper_left + 2000
    for instance, least in plan["upper"]:
        x = x if least is None else max(x, int(least * UM))
        while channel.blocked(pins(instance, x)):
            x += 100
        x, _ = place(instance, x, base)
    supply = devices[plan["upper"][0][0]][1][3]
    drawing.pcell("ntap1", {"w": f"{(x - upper_left - DEVICE_GAP) / UM}u", "l": "1u"}, upper_left, well_tap)
    drawing.box("NWell", upper_left - 600, base - 700, x - DEVICE_GAP + 600, well_tap + 1600)
    stack_to_metal3(drawing, "Metal1", upper_left + 400, well_tap + 500)
    channel.riser(supply, upper_left + 400, well_tap + 500)
    channel.route(ports)


# Plans: rows list (instance, x in um) left to right, None for right after the
# previous device; lying resistors sit at (x, level in track rows, flipped);
# band entries are (instance, x, drop below the band's top in um, flipped,
# columns in um that the bottom and top plates are led to). Track rows go
# bottom to top: "rows" in the channel, "under" below the NMOS row, "over"
# above the n-well tap. Flipped devices face their straps down.

AI24_PLAN = {
    "ground": "vss",
    "lower": [("xmc", 0), ("xmcs", None), ("xm6", None), ("xm4", None), ("xm7", None), ("xmd", None), ("xms", None)],
    "upper": [("xpc", -8.4), ("xp0", None), ("xp4", 2.9), ("xpa", None), ("xm5", None)],
    "lying": [("xrf", 13.8, 0, False), ("xrs", 29.0, 4.5, False)],
    "band": [("xdc", -29, 0, False, None), ("xcc", -17, 0, False, None), ("xrc", 0, 0, False, None),
             ("xcf", 13.2, 0, True, (30.2, 14.5)), ("xcs", 40, 0, True, None)],
    "rows": [["x", "g5"], [], ["s6", "y"], [], ["a"], ["sh"]],
    "under": [["vss"], ["vcd"], ["vc"]],
    "over": [["it"], ["vdd"]],
    "flipped": {"xpc", "xp0", "xp4", "xpa", "xm7"},
}

AI52_PLAN = {
    "ground": "vss",
    "lower": [("xmc", 0), ("xm6", None), ("xm4", None), ("xm7", None), ("xmd", None), ("xms", 36), ("xmm", None), ("xmn", None)],
    "upper": [("xpc", -8.45), ("xp0", None), ("xp4", 1.3), ("xpa", None), ("xm5", 30), ("xpm", 40)],
    "lying": [("xrf", 3.32, 0, False), ("xrg", 28, 3, False)],
    "band": [("xrc", -20, 0, False, None), ("xdc", -44, 0, False, None), ("xcc", -30, 0, False, None),
             ("xcf", 14, 1.5, True, (29.52, 8.72)), ("xcs", 36, 0, True, None)],
    "rows": [["x", "g5"], ["vm"], ["s6", "y"], ["yg"], ["a"], ["sh"]],
    "under": [["vss"], ["vcd"], ["vc"]],
    "over": [["it"], ["vdd"]],
    "flipped": {"xpc", "xp0", "xp4", "xpa", "xm7", "xpm"},
}


# tuning DAC
#
# The long mirror units stand in an array of rows ringed by shorted dummies.
# Under the array sit the PMOS mirror of the cascode bias, lying over the two
# inverter wells, and the switches with the base cascode. Below them run a
# channel of metal 4 tracks and a row with the NMOS of the bias and inverters.
# Long bias devices lie flat as single fingers, because folding them moves the
# cascode bias and with it the output current.

UNIT = {"w": "8u", "l": "6u"}
UNIT_PITCH = 7400
ARRAY_ROWS = 7
ARRAY_COLUMNS = 11
ARRAY_TRACK_PITCH = 600
SWITCH_PITCH = 510

# switched units about the array's centre, (row, column) offsets by bit
TDAC_SWITCHED = {
    0: [(0, 0)],
    1: [(0, -1), (0, 1)],
    2: [(-1, -1), (-1, 1), (1, -1), (1, 1)],
    3: [(-2, -1), (-2, 0), (-2, 1), (-1, 0), (1, 0), (2, -1), (2, 0), (2, 1)],
}

# the cascode-bias copy in the outer rows, clear of the switched units' tracks,
# each with its mirror image about the centre
TDAC_COPIES = [(1, 3), (1, 6), (1, 9)]

def tdac_array_plan():
    """Role of every slot, keyed (row, column); the ring is rows 0 and
    ARRAY_ROWS + 1 and columns 0 and ARRAY_COLUMNS + 1."""
    rows, columns = ARRAY_ROWS + 2, ARRAY_COLUMNS + 2
    middle = (rows // 2, columns // 2)
    plan = {(row, column): "dummy" for row in range(rows) for column in range(columns)}
    for bit, offsets in TDAC_SWITCHED.items():
        for copy, (row, column) in enumerate(offsets):
            plan[(middle[0] + row, middle[1] + column)] = f"xu{bit}_{copy}"

    def mirror(slot):
        return (rows - 1 - slot[0], columns - 1 - slot[1])

    for slot in TDAC_COPIES:
        plan[slot] = plan[mirror(slot)] = "xcm"

    # the rest in pairs about the centre, nearest first; a row is about 1.8 columns tall
    free = [slot for slot, role in plan.items() if role == "dummy" and 0 < slot[0] < rows - 1 and 0 < slot[1] < columns - 1]
    halves = sorted((slot for slot in free if slot < mirror(slot)),
                    key=lambda s: ((1.8 * (s[0] - middle[0])) ** 2 + (s[1] - middle[1]) ** 2, s))
    roles = [("xmr", "xmr"), ("xbm", "xbm")] * 13

    # 27 base units: the odd one faces a dummy at the far corner
    roles += [("xbm", "dummy"), ("dummy", "dummy")]
    if len(roles) != len(halves):
        fail(f"draw: tdac array has {len(halves)} pairs of free slots for {len(roles)} pairs of units")
    for slot, (role, other) in zip(halves, roles):
        plan[slot], plan[mirror(slot)] = role, other
    return plan


def mos_pins(device, x, y):
    """Where the risers of a MOS column placed at x, y would start."""
    _, nets, model, params = device
    roles = {"d": nets[0], "g": nets[1], "s": nets[2]}
    risers, _, _ = footprint(model, params, False)
    return [(roles[role], x + rx, y + ry) for role, rx, ry in risers]


def free_x(channel, pins, x):
    """The first x from x on, in 0.1 um steps, where the pins, given as
    offsets from x, meet no riser of the channel."""
    while channel.blocked([(net, x + offset, y) for net, offset, y in pins]):
        x += 100
    return x


def color_rows(spans, gap):
    """Nets packed into as few rows as their spans allow, in order of their left ends."""
    rows = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for row in rows:
            if all(high + gap < other_low or other_high + gap < low for _, other_low, other_high in row):
                row.append((net, low, high))
                break
        else:
            rows.append([(net, low, high)])
    return [[net for net, _, _ in row] for row in rows]


def long_unit(drawing, x, y):
    """One unit of the long mirrors, with its gate on a poly bar below the channel."""
    drawing.pcell("nmos", {"w": UNIT["w"], "l": UNIT["l"], "ng": 1}, x, y)
    drawing.box("GatPoly", x + 240, y - 480, x + 6440, y - 180)
    for contact in range(5):
        centre = x + 840 + contact * 1250
        drawing.box("Cont", centre - CONT // 2, y - 410, centre + CONT // 2, y - 250)
    drawing.box("Metal1", x + 190, y - 460, x + 6490, y - 200)


def lying_diode(drawing, channel, device, x, y, ground):
    """A diode-connected NMOS of one finger lying along x from x, its source
    led straight down on metal 1 to the substrate tap at ground and its gate
    and drain on a riser at the right end; returns its right end."""
    instance, nets, _, params = device
    if nets[0] != nets[1] or int(params.get("ng", "1")) != 1:
        fail(f"draw: {instance} is no single-finger diode")
    width = int(value_um(params["w"]) * UM)
    length = int(value_um(params["l"]) * UM)
    right = x + width
    drawing.pcell("nmos", {"w": params["w"], "l": params["l"], "ng": 1}, right, y, rotation=1)

    # gate: a poly pad beyond the channel's end, joined to the drain on metal 1
    drawing.box("GatPoly", right + 100, y + 340, right + 900, y + 340 + length)
    for centre in range(y + 740, y + length, 600):
        drawing.box("Cont", right + 420, centre - CONT // 2, right + 580, centre + CONT // 2)
    drawing.box("Metal1", right + 370, y + 600, right + 630, y + length + 1400)
    drawing.box("Metal1", right - 200, y + length + 450, right + 630, y + length + 610)
    stack_to_metal3(drawing, "Metal1", right + 500, y + length + 1200)
    channel.riser(nets[0], right + 500, y + length + 1200)

    # source: the lower diffusion down to the tap
    for bar in range(x + 2000, right, 10000):
        drawing.box("Metal1", bar - 150, ground, bar + 150, y + 230)
    return right + 900


def lying_mirror(drawing, channel, diode, copy, x, y):
    """The PMOS mirror of the cascode bias as two single fingers lying along x
    from x, the diode below an n-tap and the copy above it. Both sources face
    the tap, and both gates and the diode's drain meet in a metal 1 column at
    the right end. Returns the right end and the top."""
    _, nets, _, params = diode
    _, copy_nets, _, copy_params = copy
    if nets[0] != nets[1] or copy_nets[1] != nets[1] or nets[2] != copy_nets[2] or params != copy_params:
        fail("draw: tdac's PMOS mirror is no diode and copy of one size")
    width = int(value_um(params["w"]) * UM)
    length = int(value_um(params["l"]) * UM)
    height = length + 680
    right = x + width
    tap = y + height + 800
    upper = tap + 1000 + 800

    # the diode turned so its source is on top, the copy so its source is below
    drawing.pcell("pmos", {"w": params["w"], "l": params["l"], "ng": 1}, x, y + height, rotation=3)
    drawing.pcell("pmos", {"w": params["w"], "l": params["l"], "ng": 1}, right, upper, rotation=1)
    drawing.pcell("ntap1", {"w": f"{(width - 1000) / UM}u", "l": "1u"}, x + 500, tap)
    for bar in range(x + 2000, right, 10000):
        drawing.box("Metal1", bar - 150, y + height - 230, bar + 150, upper + 230)

    # gates: a poly pad beyond each channel's end, both on one metal 1 column with the diode's drain
    for bottom in (y, upper):
        drawing.box("GatPoly", right + 100, bottom + 340, right + 900, bottom + 340 + length)
        drawing.box("pSD", right, bottom + 160, right + 1100, bottom + 520 + length)
        for centre in range(bottom + 740, bottom + length, 600):
            drawing.box("Cont", right + 420, centre - CONT // 2, right + 580, centre + CONT // 2)
    drawing.box("Metal1", right + 370, y + 70, right + 630, upper + length + 70)
    drawing.box("Metal1", right - 200, y + 70, right + 630, y + 230)
    stack_to_metal3(drawing, "Metal1", right + 500, tap + 500)
    channel.riser(nets[1], right + 500, tap + 500)

    # the copy's drain up to a riser, the tap to the supply
    drain_x = right - 2000
    drawing.box("Metal1", drain_x - 130, upper + height - 230, drain_x + 130, upper + height + 700)
    stack_to_metal3(drawing, "Metal1", drain_x, upper + height + 500)
    channel.riser(copy_nets[0], drain_x, upper + height + 500)
    stack_to_metal3(drawing, "Metal1", x + 5000, tap + 500)
    channel.riser(nets[2], x + 5000, tap + 500)
    top = upper + height + 1300
    drawing.box("NWell", x - 900, y - 700, right + 1300, top)
    return right + 1300, top


def tdac_switches(drawing, channel, units, x, y):
    """The output and dump switches of every unit in one diffusion row: vdd,
    dump gate, cs, output gate, iout, and mirrored for the next unit. Returns
    the cs columns, the right end of the gate buses and the left end of iout."""
    fingers = 2 * len(units)
    drawing.pcell("nmos", {"w": f"{fingers * 0.5:g}u", "l": "0.13u", "ng": fingers}, x, y)
    bus = {"p": y - 1100, "n": y - 1800}

    # gates: a poly pad and a metal 1 lead down to the bus of their kind
    segments = {}
    for finger in range(fingers):
        centre = x + 405 + finger * SWITCH_PITCH
        kind = "n" if finger % 4 in (0, 3) else "p"
        bit = units[finger // 2][1]
        drawing.box("GatPoly", centre - 150, y - 480, centre + 150, y - 180)
        drawing.box("Cont", centre - CONT // 2, y - 410, centre + CONT // 2, y - 250)
        drawing.box("Metal1", centre - 130, bus[kind] - 145, centre + 130, y - 200)
        drawing.box("Via1", centre - VIA // 2, bus[kind] - VIA // 2, centre + VIA // 2, bus[kind] + VIA // 2)
        segments.setdefault(f"b{bit}{kind}", []).append(centre)

    # one riser for each bus segment, moved right past the others where needed
    bus_right = 0
    for net, centres in segments.items():
        kind = net[-1]
        riser = next((c for c in centres if not channel.blocked([(net, c, bus[kind])])), None)
        if riser is None:
            riser = free_x(channel, [(net, 0, bus[kind])], max(centres) + 500)
        # a lone gate's segment is padded to the metal 2 minimum area
        left, right = min(centres) - 145, max(centres + [riser]) + 145
        right = max(right, left + 500)
        drawing.box("Metal2", left, bus[kind] - 150, right, bus[kind] + 150)
        drawing.via2(riser, bus[kind])
        channel.riser(net, riser, bus[kind])
        bus_right = max(bus_right, right)

    # diffusions: iout and vdd on two strap rows, cs up to a metal 3 column
    columns = []
    ends = {"iout": [], "vdd": []}
    for diffusion in range(fingers + 1):
        centre = x + 150 + diffusion * SWITCH_PITCH
        if diffusion % 2:
            drawing.box("Metal1", centre - 80, y + 500, centre + 80, y + 2150)
            drawing.via1_column(centre, y + 2150, y + 2550)
            drawing.box("Metal2", centre - 200, y + 2150, centre + 200, y + 2550)
            drawing.via2(centre, y + 2350)
            columns.append(centre)
            continue
        net, low = ("vdd", 1450) if diffusion % 4 == 0 else ("iout", 750)
        drawing.box("Metal1", centre - 80, y + 500, centre + 80, y + low)
        drawing.via1_column(centre, y + low, y + low + 400)
        ends[net].append(centre)

    # vdd strap and its riser
    riser = next(c for c in range(min(ends["vdd"]), max(ends["vdd"]) + 1, 100) if not channel.blocked([("vdd", c, y + 1650)]))
    drawing.box("Metal2", min(ends["vdd"]) - 200, y + 1450, max(ends["vdd"]) + 200, y + 1850)
    drawing.via2(riser, y + 1650)
    channel.riser("vdd", riser, y + 1650)
    return columns, bus_right, min(ends["iout"]) - 200


def tdac_well(drawing, channel, devices, body, x, base):
    """PMOS on one body net in their own n-well from x, each moved right until
    its risers meet none so far; returns the columns, right edge and top of the well."""
    start = x
    x = start + 2000
    tops = []
    columns = {}
    for device in devices:
        instance, nets, model, params = device
        x = free_x(channel, [(net, px - x, py) for net, px, py in mos_pins(device, x, base)], x)
        columns[instance] = x
        x, mos = place_mos(drawing, channel, instance, nets, model, params, x, base)
        tops.append(mos.top)
        x -= DEVICE_GAP - 200
    right = x - 200
    tap_y = max(tops) + 1500
    drawing.pcell("ntap1", {"w": f"{(right - start) / UM}u", "l": "1u"}, start, tap_y)
    drawing.box("NWell", start - 600, base - 1200, right + 600, tap_y + 1600)
    stack_to_metal3(drawing, "Metal1", start + 400, tap_y + 500)
    channel.riser(body, start + 400, tap_y + 500)
    return columns, right + 600, tap_y + 1600


# channel rows, bottom to top; the lower row's own nets first, iout alone below them
TDAC_CHANNEL = ([["iout"], [], ["vss"], ["cdm"], ["tl"]]
                + [[f"b{bit}{kind}"] for bit in range(4) for kind in ("", "f", "n", "p")]
                + [["vcb"], ["cbn"], ["vdd"]])


class PlannedChannel(Channel):
    """A channel that judges where risers may go by the rows of a plan, which
    keeps every placement as it was while the rows it draws are packed.
    Everything above the channel is lifted to where the plan's rows would
    put it."""

    def __init__(self, drawing, plan, rows, bottom):
        super().__init__(drawing)
        self.bottom = bottom
        self.lift = (len(plan) - len(rows)) * TRACK_PITCH
        self.plan = {}
        for index, row in enumerate(plan):
            for net in row:
                self.plan[net] = bottom + index * TRACK_PITCH
        self.place(rows, bottom)

    def blocked(self, pins):
        def lifted(pin):
            net, x, y = pin
            return net, x, y + self.lift if y > self.bottom else y

        # risers of one net either stand in line or a pitch apart, since the
        # router gives two that nearly meet a single via
        if any(net == other and 0 < abs(x - other_x) < RISER_PITCH for net, x, _ in pins for other, other_x, _ in self.risers):
            return True
        drawn, self.tracks = self.tracks, self.plan
        try:
            return any(self.meets(lifted(pin), lifted(other), RISER_PITCH) for pin in pins for other in self.risers)
        finally:
            self.tracks = drawn


def pack_rows(channel, plan, bottom):
    """The plan's rows above the first two packed downwards. A net takes the
    lowest row clear of the spans already there and above every net whose
    riser from below passes one of its own from above."""
    below, above, spans = {}, {}, {}
    for net, x, y in channel.risers:
        (below if y < bottom else above).setdefault(net, []).append(x)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    rows = []
    placed = {}
    for net in (net for row in plan[2:] for net in row):
        least = 0
        for other, index in placed.items():
            if any(abs(a - b) < RISER_PITCH for a in below.get(other, []) for b in above.get(net, [])):
                least = max(least, index + 1)
        low, high = spans[net]
        index = least
        while index < len(rows) and any(low < spans[other][1] + 1600 and spans[other][0] < high + 1600 for other in rows[index]):
            index += 1
        if index == len(rows):
            rows.append([])
        rows[index].append(net)
        placed[net] = index
    return plan[:2] + rows


def tdac_leaf(drawing):
    # draw once on the plan's rows to learn the risers, then on the rows packed
    rows = tdac_draw(Drawing("scratch"), TDAC_CHANNEL)
    if tdac_draw(drawing, rows) != rows:
        fail("draw: tdac channel rows do not settle")


def tdac_draw(drawing, rows):
    cells = read_subckts(globals().get("schematic") or "ip/tdac.sp")
    ports = cells["tdac"][0]
    devices = {d[0]: d for d in flatten(cells, "tdac")}
    plan = tdac_array_plan()

    # the array's units must add up to the schematic's mirrors
    for name in ("xmr", "xbm", "xcm"):
        _, _, _, params = devices.pop(name)
        units = sum(role == name for role in plan.values())
        if params.get("l") != UNIT["l"] or value_um(params["w"]) != units * value_um(UNIT["w"]) or int(params.get("ng", 1)) != units:
            fail(f"draw: {name} is not {units} units of {UNIT['w']} by {UNIT['l']}")
    unit_nets = {}
    for role in set(plan.values()):
        if role.startswith("xu"):
            _, nets, _, params = devices.pop(f"{role}.xmu")
            if params.get("w") != UNIT["w"] or params.get("l") != UNIT["l"]:
                fail(f"draw: {role}.xmu is not a unit of {UNIT['w']} by {UNIT['l']}")
            unit_nets[role] = nets[0]
    switched = sorted(unit_nets, key=lambda role: (-int(role[2]), role))
    switches = [(unit_nets[role], int(role[2])) for role in switched]
    for role in switched:
        devices.pop(f"{role}.xon")
        devices.pop(f"{role}.xoff")

    # channel between the lower row and the upper row
    stacked = ["xcd"] + [f"xf{bit}n" for bit in range(4)]
    lower = [f"x{kind}{bit}n" for bit in range(4) for kind in "np"]
    tier = int(value_um(devices["xce"][3]["l"]) * UM) + 1400
    row_top = max([tier + footprint(*devices[name][2:], False)[2] for name in stacked]
                  + [footprint(*devices[name][2:], False)[2] for name in lower])
    channel_bottom = row_top + 1000
    channel = PlannedChannel(drawing, TDAC_CHANNEL, rows, channel_bottom + 1000)
    base = channel_bottom + 1000 + (len(rows) - 1) * TRACK_PITCH + 1000

    # upper row: the PMOS mirror lying over the two inverter wells, then the
    # switches and the base cascode
    vdd_well = [f"xf{bit}p" for bit in range(4)]
    vcb_well = [f"x{kind}{bit}p" for bit in range(4) for kind in "np"]
    well_top = base + max(footprint(*devices[name][2:], False)[2] for name in vdd_well + vcb_well) + 1500 + 1600
    mirror_right, upper_top = lying_mirror(drawing, channel, devices.pop("xcp"), devices.pop("xcq"), 0, well_top + WELL_SPACE + 700)
    partners = {}
    columns, right, top = tdac_well(drawing, channel, [devices.pop(i) for i in vdd_well], "vdd", 0, base)
    partners.update(columns)
    columns, right, top = tdac_well(drawing, channel, [devices.pop(i) for i in vcb_well], "vcb", right + WELL_SPACE + 600, base)
    partners.update(columns)
    if top != well_top:
        fail("draw: tdac inverter wells reach into the PMOS mirror")
    switch_x = max(right + 2500, mirror_right + 1500)
    switch_y = base + 2400
    cs_columns, bus_right, iout_left = tdac_switches(drawing, channel, switches, switch_x, switch_y)

    # base cascode beside them, its gate on vcb, its lower strap on iout
    _, nets, model, params = devices.pop("xbc")
    gate_y = switch_y - 1000 - 330
    cascode_x = free_x(channel, [(nets[1], 240 - 900, gate_y)], bus_right + 1200)
    cascode = Mos(drawing, model, value_um(params["w"]), value_um(params["l"]), int(params["ng"]), cascode_x, switch_y - 1000, strap=400)
    gate_x = cascode.gate_left - 900
    drawing.box("Metal1", gate_x - 200, cascode.gate_y - 150, cascode.gate_left, cascode.gate_y + 150)
    stack_to_metal3(drawing, "Metal1", gate_x, cascode.gate_y)
    channel.riser(nets[1], gate_x, cascode.gate_y)
    iout_x = free_x(channel, [("iout", 0, switch_y + 950)], cascode.right + 700)
    drawing.box("Metal2", iout_left, switch_y + 750, iout_x + 200, switch_y + 1150)
    drawing.via2(iout_x, switch_y + 950)
    channel.riser("iout", iout_x, switch_y + 950)
    strap = cascode.straps[1]
    bs_x = grid((strap[0] + strap[2]) / 2)
    drawing.via2(bs_x, switch_y + 1650)

    # substrate tap over the switches, which are too far from the others (LU.b)
    switch_tap = switch_y + 2850
    substrate_tap(drawing, switch_x - 500, switch_tap, iout_x + 500, switch_tap + 1000)
    upper_top = max(upper_top, switch_tap + 1000)

    # lower row: xce lying at the bottom left
    tap_y = -2500
    x = lying_diode(drawing, channel, devices.pop("xce"), 0, 0, tap_y - 30)
    stacked_right = x

    # over it xcd and the vdd-side inverters, beside it the vcb-side ones, each under its PMOS partner where it can
    x = 0
    for name in stacked + lower:
        device = devices.pop(name)
        y = tier if name in stacked else 0
        if name == lower[0]:
            x = max(x, stacked_right + DEVICE_GAP)
        x = free_x(channel, [(net, px - x, py) for net, px, py in mos_pins(device, x, y)], max(x, partners.get(name[:-1] + "p", 0)))
        x, _ = place_mos(drawing, channel, name, device[1], device[2], device[3], x, y)
        x -= DEVICE_GAP - 200
        if name in stacked and x > stacked_right - 2500:
            fail(f"draw: tdac {name} runs into the riser of xce")
    _, nets, _, params = devices.pop("xrt")
    body = int(value_um(params["w"]) * UM)
    x = free_x(channel, [(nets[0], 400, 0), (nets[1], 1100 + body, 0)], max(x + DEVICE_GAP, iout_x - 400))
    x = place_rppd(drawing, channel, "xrt", nets, params, x, row_top)
    _, nets, _, params = devices.pop("xct")
    plate = int(value_um(params["w"]) * UM)
    x = free_x(channel, [(nets[0], 2000, 0), (nets[1], plate + 6000, 0)], x)
    x = place_cmim(drawing, channel, "xct", nets, params, x, row_top)
    lower_right = x - DEVICE_GAP
    if devices:
        fail(f"draw: tdac has no place for {', '.join(sorted(devices))}")

    # substrate tap under the row
    substrate_tap(drawing, 0, tap_y - 1000, lower_right, tap_y)
    drawing.box("Metal1", -1100, tap_y - 970, 500, tap_y - 30)
    stack_to_metal3(drawing, "Metal1", -800, tap_y - 500)
    channel.riser("vss", -800, tap_y - 500)

    # cbn comes down from the array left of everything, next to xcp
    cbn_x = -1700

    # array: each row's tracks packed, the row pitch from the most a row needs
    bottom = upper_top + 2000
    verticals = {"bs": bs_x, "cbn": cbn_x}
    verticals.update({net: column for (net, _), column in zip(switches, cs_columns)})
    drains = {}
    for (row, column), role in plan.items():
        net = unit_nets.get(role) or {"xbm": "bs", "xcm": "cbn"}.get(role)
        if net:
            drains.setdefault(row, []).append((net, column * UNIT_PITCH + 6530))
    tracks = {}
    for row, pins in drains.items():
        spans = {}
        for net, pin in pins:
            low, high = spans.get(net, (verticals[net], verticals[net]))
            spans[net] = (min(low, pin), max(high, pin))
        for index, nets in enumerate(color_rows(spans, 1000)):
            for net in nets:
                tracks[(row, net)] = index
    depth = max(tracks.values()) + 1
    pitch = 8000 + 600 + (depth - 1) * ARRAY_TRACK_PITCH + 450 + 1700
    width = (ARRAY_COLUMNS + 2) * UNIT_PITCH - (UNIT_PITCH - 6680)

    # units and their leads up to the row's tracks
    connections = {}
    row_y = [bottom + row * pitch for row in range(ARRAY_ROWS + 2)]
    taps = [y + 8600 + (depth - 1) * ARRAY_TRACK_PITCH + 450 for y in row_y]
    for (row, column), role in sorted(plan.items()):
        x, y = column * UNIT_PITCH, row_y[row]
        long_unit(drawing, x, y)
        drawing.box("Metal1", x + 70, y + 8000, x + 230, taps[row] + 500)
        if role == "dummy":
            drawing.box("Metal1", x + 70, y - 460, x + 230, y)
            drawing.box("Metal1", x + 6450, y + 8000, x + 6610, taps[row] + 500)
            continue
        if role == "xmr":
            drawing.box("Metal1", x + 6450, y - 460, x + 6610, y)
            continue
        net = unit_nets.get(role) or {"xbm": "bs", "xcm": "cbn"}[role]
        track = y + 8600 + tracks[(row, net)] * ARRAY_TRACK_PITCH
        drawing.box("Metal1", x + 6450, y + 8000, x + 6610, track)
        drawing.box("Metal1", x + 6530 - 145, track - 145, x + 6530 + 145, track + 145)
        drawing.box("Via1", x + 6530 - VIA // 2, track - VIA // 2, x + 6530 + VIA // 2, track + VIA // 2)
        connections.setdefault((net, track), []).append(x + 6530)

    # a tap above each row, joined at the left; a gate line across each row's units
    for row, (y, tap) in enumerate(zip(row_y, taps)):
        substrate_tap(drawing, -1400, tap, width + 400, tap + 1000)
        used = [column for (other, column), role in plan.items() if other == row and role != "dummy"]
        if used:
            drawing.box("Metal1", min(used) * UNIT_PITCH + 190, y - 460, max(used) * UNIT_PITCH + 6490, y - 200)
            if any(plan[(row, column)] == "dummy" for column in range(min(used), max(used) + 1)):
                fail(f"draw: tdac row {row} has a dummy between its units")
    drawing.box("Metal1", -1400, taps[0], -600, taps[-1] + 1000)

    # tracks on metal 2, each to its net's column on metal 3
    for (net, track), pins in connections.items():
        column = verticals[net]
        drawing.box("Metal2", min(pins + [column]) - 150, track - 150, max(pins + [column]) + 150, track + 150)
        drawing.via2(column, track)
    for net, column in verticals.items():
        heights = [track for (other, track) in connections if other == net]
        low = {"bs": switch_y + 1650, "cbn": min(heights)}.get(net, switch_y + 2350)
        drawing.box("Metal3", column - RISER // 2, low - RISER // 2, column + RISER // 2, max(heights) + RISER // 2)
    channel.riser("cbn", cbn_x, max(track for (net, track) in connections if net == "cbn"))

    # irefd: the gate lines joined on metal 3 in the gap left of column 3
    irefd_x = 3 * UNIT_PITCH - 360
    gates = [y - 330 for y in row_y[1:-1]]
    for gate in gates:
        drawing.box("Metal1", irefd_x - 145, gate - 145, irefd_x + 145, gate + 145)
        drawing.box("Via1", irefd_x - VIA // 2, gate - VIA // 2, irefd_x + VIA // 2, gate + VIA // 2)
        drawing.box("Metal2", irefd_x - 200, gate - 200, irefd_x + 200, gate + 200)
        drawing.via2(irefd_x, gate)
    drawing.box("Metal3", irefd_x - RISER // 2, gates[0] - RISER // 2, irefd_x + RISER // 2, gates[-1] + RISER // 2)
    drawing.label("Metal3", "irefd", irefd_x, gates[0], half=100)

    # vss from the array's taps down to the channel and to the switches' tap
    stack_to_metal3(drawing, "Metal1", -1000, taps[0] + 500)
    channel.riser("vss", -1000, taps[0] + 500)
    gap = min((column * UNIT_PITCH + 7040 for column in range(ARRAY_COLUMNS + 1)), key=lambda x: abs(x - switch_x - 2000))
    drawing.box("Metal1", gap - 150, switch_tap + 500, gap + 150, taps[0] + 500)
    packed = pack_rows(channel, TDAC_CHANNEL, channel_bottom + 1000)
    if packed != rows:
        return packed
    print(f"draw: tdac array of {ARRAY_ROWS + 2} by {ARRAY_COLUMNS + 2} units, {depth} tracks a row, row pitch {pitch / UM} um; {len(rows)} channel rows")
    channel.route(ports)

    # the iout track is a stub between two risers in line; pad it to the metal 4 minimum area
    track = channel.tracks["iout"]
    drawing.box("Metal4", iout_x - 300, track - TRACK // 2, iout_x + 300, track + TRACK // 2)
    return rows


CELLS = {
    "gm_pair": gm_pair,
    "tdac": tdac_leaf,
    "ai24": lambda drawing: inductor_leaf(drawing, "ai24", AI24_PLAN),
    "ai52": lambda drawing: inductor_leaf(drawing, "ai52", AI52_PLAN),
}


def main():
    name = globals().get("cell") or os.environ.get("CELL")
    out = globals().get("out") or "build/layout"
    if name not in CELLS:
        fail(f"draw: unknown cell {name!r}; cells: {', '.join(CELLS)}")
    os.makedirs(out, exist_ok=True)
    drawing = Drawing(name)
    print(f"draw: {name}")
    CELLS[name](drawing)
    path = os.path.join(out, f"{name}.gds")
    drawing.write(path)
    print(f"draw: wrote {path}")


main()
