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

    def route(self, channel_bottom, ports, first=()):
        drawing = self.drawing
        nets = sorted({net for net, _, _ in self.risers}, key=lambda net: (net not in first, net))
        # leave an empty track beside the first nets
        spare = 2 if first else 0
        tracks = {net: channel_bottom + 1000 + (index + (spare if net not in first else 0)) * TRACK_PITCH
                  for index, net in enumerate(nets)}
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
        return channel_bottom + 2000 + (len(nets) + spare) * TRACK_PITCH


def stack_to_metal3(drawing, bottom, x, y):
    if bottom == "Metal2":
        drawing.via2(x, y)
    else:
        # pad the lone metal 2 square up to its minimum area
        drawing.via_stack(bottom, "Metal3", x, y, columns=1, rows=1)
        drawing.box("Metal2", x - 200, y - 200, x + 200, y + 200)


def place_mos(drawing, router, instance, nets, model, params, x, y, gap=RISER_PITCH, inside=False):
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
    drain_x = max(high[2] - VIA // 2 - VIA_END, source_x + gap)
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


def netlist_leaf(drawing, name, order=None, dummies=(), first=()):
    cells = read_subckts(globals().get("schematic") or f"ip/{name}.sp")
    ports = cells[name][0]
    devices = flatten(cells, name)
    wires = [d for d in devices if d[2] == "cparasitic"]
    if wires:
        fail(f"draw: {name} still holds estimated wire loads: {', '.join(d[0] for d in wires)}")

    # shorted dummies, dropped by LVS, placed by the order like any device
    if dummies:
        ground_net = [d for d in devices if MOS_MODELS.get(d[2]) == "nmos"][0][1][3]
        devices += [(f"dummy_{side}", [ground_net] * 4, "sg13_lv_nmos", dict(dummies)) for side in ("left", "right")]
    if order:
        devices.sort(key=lambda d: order(d[0]))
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
        # keep a sensitive drain's riser clear of its source's
        gap = 4 * RISER_PITCH if nets[0] in first else RISER_PITCH
        x, mos = place_mos(drawing, router, instance, nets, model, params, x, 0, gap)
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
    channel_top = router.route(row_top + 1000, ports, first) if not pmos else None
    if pmos:
        count = len({net for net, _, _ in router.risers} | {n for d in pmos for n in d[1][:3]} | set(supply))
        channel_top = row_top + 3000 + (count + (2 if first else 0)) * TRACK_PITCH
        for body in dict.fromkeys(supply):
            x = pmos_well(drawing, router, [d for d in pmos if d[1][3] == body], body, x, channel_top)
        router.route(row_top + 1000, ports, first)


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


# DAC units in a one-row common centroid: every bit's units share the row's middle
TDAC_UNITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]


def tdac_order(instance):
    """Row position: reference stack, the unit array, the bias and inverters, then
    the switches on iout next to the output network."""
    if instance.startswith("dummy_"):
        return 99 if instance.endswith("left") else 199
    if instance.startswith("xu"):
        bit, copy = (int(n) for n in instance.split(".")[0][2:].split("_"))
        slot = [index for index, value in enumerate(TDAC_UNITS) if value == bit][copy]
        device = instance.split(".")[1]
        return {"xmu": 100, "xoff": 350, "xon": 400}[device] + slot
    if instance.startswith("xr") or instance.startswith("xm"):
        return 0
    if instance == "xbc":
        return 450
    if instance.startswith("xb"):
        return 200
    return 300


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
    "lower": [("xmc", 0), ("xm6", None), ("xm4", None), ("xm7", None), ("xmd", None), ("xms", None)],
    "upper": [("xpc", -8.45), ("xp0", None), ("xp4", 1.3), ("xpa", None), ("xm5", 26)],
    "lying": [("xrf", 3.32, 0, False), ("xrs", 20.2, 4.5, False)],
    "band": [("xrc", -20, 0, False, None), ("xdc", -44, 0, False, None), ("xcc", -30, 0, False, None),
             ("xcf", 14, 1.5, True, (29.52, 8.72)), ("xcs", 36, 0, True, None)],
    "rows": [["x", "g5"], [], ["s6", "y"], [], ["a"], ["sh"]],
    "under": [["vss"], ["vcd"], ["vc"]],
    "over": [["it"], ["vdd"]],
    "flipped": {"xpc", "xp0", "xp4", "xpa", "xm7"},
}


CELLS = {
    "gm_pair": gm_pair,
    # end dummies of a unit mirror's size
    # iout is the inductor's mirror gate: its track runs nearest the switches
    "tdac": lambda drawing: netlist_leaf(drawing, "tdac", order=tdac_order, dummies={"w": "8u", "l": "6u"}, first=("iout",)),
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
