# pi_core layout

import collections
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "pi_core.sp")
GDS = os.path.join(ROOT, "build", "layout", "pi_core.gds")
PNG = os.path.join(ROOT, "doc", "pi_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")

# kit layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)

# device column and track geometry
PITCH = 1.8
GAP = 2.0
Y_GATE = -0.6
Y_OUT = -1.3
DROP = 1.2
RAIL = 1.0
RAIL_CLEAR = 0.6
TRACK_PITCH = 3.0
EXPORT_PITCH = 1.2
CHANNEL_CLEAR = 0.8
CHANNEL_END = 1.2

# manufacturing grid, via and wire sizes
GRID = 0.005
VIA = 0.19
PAD = 0.31
M2_WIDTH = 0.2
M3_WIDTH = 0.2
PIN_PAD = 0.4

# Capacitance per um of each kind of wire, relative to a shielded track, from a
# fit to Magic's extraction of this layout. Loads are evened out on these weights.
WEIGHTS = {"stub": 1.0, "trunk": 1.5, "track": 1.0, "wire": 1.0}


def read_devices(path):
    devices = {}
    with open(path) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if not line.upper().startswith("X"):
                continue
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0].upper()] = {"nets": plain[:-1], "model": plain[-1], "params": params}
    return devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pi_core")
        self.library = db.Library.library_by_name("SG13_dev", "sg13g2")
        if self.library is None:
            sys.exit("pi_core.py: library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")
        self.variants = {}
        self.layers = {}
        self.metal = collections.defaultdict(float)

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, spec, x, y, text):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pcell_id = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, pcell_id, params)
        self.top.insert(db.DCellInstArray(self.variants[key], db.DTrans(db.DVector(x, y))))

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, PAD)
        self.square(METAL2, x, y, PAD)

    def shield_vertical(self, x, y1, y2, rows):
        """A grounded Metal2 line, tied to every vss rail that it crosses."""
        self.m2_vertical(x, y1, y2, "vss")
        for row in rows:
            if min(y1, y2) < row.vss_bottom and row.vss_top < max(y1, y2):
                self.via1(x, (row.vss_bottom + row.vss_top) / 2)

    def shield_band(self, ys, x1, x2, x_tie):
        """Grounded Metal3 lines between and beside a band's tracks, tied at x_tie."""
        offset = TRACK_PITCH / 2
        for y in sorted(set([y - offset for y in ys] + [y + offset for y in ys])):
            self.m3_horizontal(y, x1, x2, "vss")
            self.via2(x_tie, y)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, PIN_PAD)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL2, x, y, PAD)
        self.square(METAL3, x, y, PAD)

    def m2_vertical(self, x, y1, y2, net=None, kind="wire"):
        self.metal[net] += WEIGHTS[kind] * abs(y2 - y1)
        if abs(y2 - y1) < 1e-9:
            return 0.0
        low, high = min(y1, y2), max(y1, y2)
        self.box(METAL2, x - M2_WIDTH / 2, low - M2_WIDTH / 2, x + M2_WIDTH / 2, high + M2_WIDTH / 2)
        return high - low

    def m2_horizontal(self, y, x1, x2):
        if abs(x2 - x1) < 1e-9:
            return 0.0
        low, high = min(x1, x2), max(x1, x2)
        self.box(METAL2, low - M2_WIDTH / 2, y - M2_WIDTH / 2, high + M2_WIDTH / 2, y + M2_WIDTH / 2)
        return high - low

    def m3_horizontal(self, y, x1, x2, net=None, kind="wire"):
        self.metal[net] += WEIGHTS[kind] * abs(x2 - x1)
        if abs(x2 - x1) < 1e-9:
            return 0.0
        low, high = min(x1, x2), max(x1, x2)
        self.box(METAL3, low - M3_WIDTH / 2, y - M3_WIDTH / 2, high + M3_WIDTH / 2, y + M3_WIDTH / 2)
        return high - low

    def resistor(self, device, x, y_bottom):
        """Place an rppd with its lower terminal centred at (x, y_bottom); return the upper terminal's y."""
        params = device["params"]
        length = float(params["l"].rstrip("u"))
        width = float(params["w"].rstrip("u"))
        origin_x = x - width / 2
        origin_y = y_bottom + 0.28
        self.pcell("rppd", {"w": params["w"], "l": params["l"], "b": params.get("b", "0")}, origin_x, origin_y)

        # Magic drops EXTBlock from the rppd when it writes the GDS for LVS, so the
        # layer is drawn again in the top cell.
        self.box(EXTBLOCK, origin_x - 0.2, origin_y - 0.61, origin_x + width + 0.2, origin_y + length + 0.61)
        return origin_y + length + 0.28


class Row:
    """One row of device columns: PMOS above, NMOS below, rails and taps."""

    def __init__(self, drawing, y, p_max, n_max, x_left, x_right, tracks_below=False):
        self.d = drawing
        self.y = y
        self.p_max = p_max
        self.n_max = n_max
        self.x_left = x_left
        self.x_right = x_right
        self.vdd_bottom = y + p_max + RAIL_CLEAR
        self.vdd_top = self.vdd_bottom + RAIL
        self.vss_top = y - GAP - n_max - RAIL_CLEAR
        self.vss_bottom = self.vss_top - RAIL
        self.y_gate = y + Y_GATE
        self.y_out = y + Y_OUT

        # Rows whose inputs come from below swap the pad and join levels, so that
        # gate stubs and the output drop never cross.
        self.tracks_below = tracks_below
        self.y_in = self.y_out if tracks_below else self.y_gate
        self.y_join = self.y_gate if tracks_below else self.y_out

    def track_y(self, index):
        if self.tracks_below:
            return self.y - GAP - 0.3 - TRACK_PITCH * index
        return self.y + 0.5 + TRACK_PITCH * index

    def rails(self, x_start, x_end, tap_xs):
        d = self.d
        d.box(METAL1, x_start, self.vdd_bottom, x_end, self.vdd_top)
        d.box(METAL1, x_start, self.vss_bottom, x_end, self.vss_top)
        d.box(NWELL, self.x_left, self.y - 0.5, self.x_right, self.vdd_top + 0.5)
        # An ntap1 narrower than 1 um breaks the nBuLay width rule (NBL.a).
        for x in tap_xs:
            d.pcell("ntap1", {"w": "1u", "l": "1u"}, x, self.vdd_bottom)
            d.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x + 0.11, self.vss_bottom + 0.11)

    def gate_pad(self, x, y):
        d = self.d
        d.box(GATPOLY, x + 0.03, y - 0.15, x + 0.47, y + 0.15)
        d.box(CONT, x + 0.10, y - 0.08, x + 0.26, y + 0.08)
        d.square(METAL1, x + 0.18, y, PAD)

    def column(self, x, pmos, nmos, y_pad):
        """An inverter column; the gate pad sits at y_pad and the shared drain strip joins both halves."""
        d = self.d
        wp = float(pmos["params"]["w"].rstrip("u"))
        wn = float(nmos["params"]["w"].rstrip("u"))
        shift = drain_shift(pmos, nmos)
        d.pcell("pmos", mos_params(pmos), x, self.y)
        d.pcell("nmos", mos_params(nmos), x, self.y - GAP - wn)
        d.box(GATPOLY, x + 0.34, self.y - GAP, x + 0.47 + shift, self.y)
        self.gate_pad(x, y_pad)
        d.box(METAL1, x + 0.58 + shift, self.y - GAP, x + 0.74 + shift, self.y)
        d.box(METAL1, x + 0.07, self.y + wp, x + 0.23, self.vdd_bottom + 0.1)
        d.box(METAL1, x + 0.07, self.vss_top - 0.1, x + 0.23, self.y - GAP - wn)

    def dummy(self, x, pmos, nmos):
        """A tied-off column: every terminal of the PMOS on vdd, of the NMOS on vss."""
        d = self.d
        wp = float(pmos["params"]["w"].rstrip("u"))
        wn = float(nmos["params"]["w"].rstrip("u"))
        shift = drain_shift(pmos, nmos)
        d.pcell("pmos", mos_params(pmos), x, self.y)
        d.pcell("nmos", mos_params(nmos), x, self.y - GAP - wn)
        d.box(GATPOLY, x + 0.34, self.y_gate, x + 0.47 + shift, self.y)
        d.box(GATPOLY, x + 0.34, self.y - GAP, x + 0.47 + shift, self.y_out)
        self.gate_pad(x, self.y_gate)
        self.gate_pad(x, self.y_out)
        for strip in (0.07, 0.58 + shift):
            d.box(METAL1, x + strip, self.y + wp, x + strip + 0.16, self.vdd_bottom + 0.1)
            d.box(METAL1, x + strip, self.vss_top - 0.1, x + strip + 0.16, self.y - GAP - wn)
        d.box(METAL1, x + 0.58 + shift, self.y_gate - PAD / 2, x + 0.74 + shift, self.y)
        d.box(METAL1, x + 0.025, self.y_gate - PAD / 2, x + 0.74 + shift, self.y_gate + PAD / 2)
        d.box(METAL1, x + 0.58 + shift, self.y - GAP, x + 0.74 + shift, self.y_out + PAD / 2)
        d.box(METAL1, x + 0.025, self.y_out - PAD / 2, x + 0.74 + shift, self.y_out + PAD / 2)


def mos_params(device):
    params = device["params"]
    return {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")}


def drain_shift(pmos, nmos):
    """How far a column's drain strip sits right of where a 0.13 um gate puts it."""
    length = float(pmos["params"]["l"].rstrip("u"))
    assert length == float(nmos["params"]["l"].rstrip("u")), "a column's devices must share one gate length"
    return round(length - 0.13, 3)


def drain_x(pmos, nmos):
    return 0.66 + drain_shift(pmos, nmos)


def draw_cell_row(drawing, row, origins, cells, tracks, with_output):
    """Draw the mixing cells of one row; return the x of each cell's drop to the ring."""
    nodes = []
    for origin, cell in zip(origins, cells):
        xa, xb, xc = origin, origin + PITCH, origin + 2 * PITCH
        row.column(xa, cell["pa"], cell["na"], row.y_in)
        row.column(xb, cell["pb"], cell["nb"], row.y_in)

        # tie the gates to their tracks
        for x, net in ((xa, cell["in_a"]), (xb, cell["in_b"])):
            drawing.via1(x + 0.18, row.y_in)
            y_track = tracks[net]
            drawing.m2_vertical(x + 0.18, row.y_in, y_track, net, "stub")
            drawing.via2(x + 0.18, y_track)

        # join the two halves
        drop_x = xb + DROP
        drain_a = xa + drain_x(cell["pa"], cell["na"])
        drain_b = xb + drain_x(cell["pb"], cell["nb"])
        drawing.via1(drain_a, row.y_join)
        drawing.via1(drain_b, row.y_join)
        join_end = drop_x
        if with_output:
            row.column(xc, cell["pc"], cell["nc"], row.y_join)
            drawing.via1(xc + 0.18, row.y_join)
            join_end = xc + 0.18
            drain_c = xc + drain_x(cell["pc"], cell["nc"])
            drawing.via1(drain_c, row.y_in)
            drawing.square(METAL2, drain_c, row.y_in, PIN_PAD)
            drawing.square(METAL2_PIN, drain_c, row.y_in, PIN_PAD)
            drawing.label(METAL2_PIN, drain_c, row.y_in, cell["port"])
        drawing.m2_horizontal(row.y_join, drain_a, join_end)
        nodes.append(drop_x)
    return nodes


def draw_ring(drawing, top_row, bottom_row, top_nodes, bottom_nodes, pitch, resistors, sample):
    """Fold a ring of equal resistors between two rows so that every link has the same wire length.

    resistors: (top links, right end, bottom links, left end) as device records.
    Returns the channel's node levels and the M2 verticals that each node owns inside the channel.
    """
    top_links, right_end, bottom_links, left_end = resistors
    length = float(sample["params"]["l"].rstrip("u")) + 0.56
    y_b = bottom_row.vdd_top + CHANNEL_CLEAR
    drop = y_b - bottom_row.y_join
    y_rb = y_b + CHANNEL_END
    y_rt = y_rb + length
    y_t = y_rt + CHANNEL_END
    assert abs((top_row.y_join - y_t) - drop) < 1e-6
    links = []
    owners = {}

    # drop the cell outputs to the node levels
    for x in top_nodes:
        drawing.m2_vertical(x, y_t, top_row.y_join)
        drawing.via2(x, y_t)
    for x in bottom_nodes:
        drawing.m2_vertical(x, bottom_row.y_join, y_b)
        drawing.via2(x, y_b)

    # link the top row
    for k, device in enumerate(top_links):
        x0, x1 = top_nodes[k], top_nodes[k + 1]
        xr, xq = x0 + 0.6, x0 + 1.6
        y_top = drawing.resistor(device, xr, y_rb)
        wire = drawing.m3_horizontal(y_t, x0, xr)
        drawing.via2(xr, y_t)
        wire += drawing.m2_vertical(xr, y_top, y_t)
        drawing.via1(xr, y_top)
        drawing.stack(xr, y_rb)
        wire += drawing.m3_horizontal(y_rb, xr, xq)
        drawing.via2(xq, y_rb)
        wire += drawing.m2_vertical(xq, y_rb, y_t)
        drawing.via2(xq, y_t)
        wire += drawing.m3_horizontal(y_t, xq, x1)
        links.append(wire)
        owners.setdefault(("top", k + 1), []).append((xq, y_rb, y_t))

    # link the bottom row
    for j, device in enumerate(bottom_links):
        x0, x1 = bottom_nodes[j], bottom_nodes[j + 1]
        xr, xq = x0 + 2.6, x0 + 3.6
        y_top = drawing.resistor(device, xr, y_rb)
        wire = drawing.m3_horizontal(y_b, x0, xr)
        drawing.via2(xr, y_b)
        wire += drawing.m2_vertical(xr, y_b, y_rb)
        drawing.via1(xr, y_rb)
        drawing.stack(xr, y_top)
        wire += drawing.m3_horizontal(y_top, xr, xq)
        drawing.via2(xq, y_top)
        wire += drawing.m2_vertical(xq, y_b, y_top)
        drawing.via2(xq, y_b)
        wire += drawing.m3_horizontal(y_b, xq, x1)
        links.append(wire)
        owners.setdefault(("bottom", j + 1), []).append((xq, y_b, y_top))

    # link round the row ends
    reach = (pitch + length) / 2
    for device, x_node, side in ((left_end, top_nodes[0], -1), (right_end, top_nodes[-1], 1)):
        xr = x_node + side * reach
        y_top = drawing.resistor(device, xr, y_rb)
        wire = drawing.m3_horizontal(y_t, x_node, xr)
        drawing.via2(xr, y_t)
        wire += drawing.m2_vertical(xr, y_top, y_t)
        drawing.via1(xr, y_top)
        drawing.via1(xr, y_rb)
        wire += drawing.m2_vertical(xr, y_b, y_rb)
        drawing.via2(xr, y_b)
        wire += drawing.m3_horizontal(y_b, xr, x_node)
        links.append(wire)
        if side < 0:
            owners.setdefault(("top", 0), []).append((xr, y_top, y_t))
            owners.setdefault(("bottom", 0), []).append((xr, y_b, y_rb))

    spread = max(links) - min(links)
    print("pi_core.py: ring of %d links, wire %.2f um each (spread %.3f um), drop %.2f um"
          % (len(links), links[0], spread, drop))
    assert spread < 1e-6
    return {"y_b": y_b, "y_rb": y_rb, "y_rt": y_rt, "y_t": y_t, "drop": drop, "owners": owners,
            "left_x": top_nodes[0] - reach, "right_x": top_nodes[-1] + reach}


def track_order(cells, nets, every=False):
    """Order a row's input tracks so that the nets with most gates in the row lie nearest."""
    count = collections.Counter(cell[half] for cell in cells for half in ("in_a", "in_b"))
    return sorted((net for net in nets if every or net in count), key=lambda net: (-count[net], nets.index(net)))


def channel_top_row_y(bottom_row, sample):
    """The top row's baseline that gives both rows' drops the same length."""
    length = float(sample["params"]["l"].rstrip("u")) + 0.56
    y_b = bottom_row.vdd_top + CHANNEL_CLEAR
    drop = y_b - bottom_row.y_join
    y_t = y_b + 2 * CHANNEL_END + length
    return y_t + drop - Y_OUT


def main():
    devices = read_devices(SCHEMATIC)
    print("pi_core.py: read %d devices from %s" % (len(devices), os.path.relpath(SCHEMATIC, ROOT)))
    d = Drawing()

    def width(name):
        return float(devices[name]["params"]["w"].rstrip("u"))

    def gate(name):
        return devices[name]["nets"][1]

    # collect the stage cells in ring order
    mids = [0, 2, 4, 6, 8, 10, 12, 14]
    stage1 = {}
    for m in mids:
        stage1[m] = {"pa": devices["XMPMID%dA" % m], "na": devices["XMNMID%dA" % m],
                     "pb": devices["XMPMID%dB" % m], "nb": devices["XMNMID%dB" % m],
                     "in_a": gate("XMNMID%dA" % m), "in_b": gate("XMNMID%dB" % m)}
    stage2 = {}
    for k in range(16):
        out = "ph%d" % ((k + 8) % 16)
        stage2[k] = {"pa": devices["XMPFINE%dA" % k], "na": devices["XMNFINE%dA" % k],
                     "pb": devices["XMPFINE%dB" % k], "nb": devices["XMNFINE%dB" % k],
                     "pc": devices["XMPOUT%d" % ((k + 8) % 16)], "nc": devices["XMNOUT%d" % ((k + 8) % 16)],
                     "in_a": gate("XMNFINE%dA" % k), "in_b": gate("XMNFINE%dB" % k), "port": out}
        assert gate("XMNOUT%d" % ((k + 8) % 16)) == "fine%d" % k

    p1 = max(width("XMPMID%d%s" % (m, h)) for m in mids for h in "AB")
    n1 = max(width("XMNMID%d%s" % (m, h)) for m in mids for h in "AB")
    p2 = max([width("XMPFINE%d%s" % (k, h)) for k in range(16) for h in "AB"] +
             [width("XMPOUT%d" % k) for k in range(16)])
    n2 = max([width("XMNFINE%d%s" % (k, h)) for k in range(16) for h in "AB"] +
             [width("XMNOUT%d" % k) for k in range(16)])

    ins = ["in0", "in4", "in8", "in12"]
    buffers = {net: (devices["XMPIN%s" % net[2:]], devices["XMNIN%s" % net[2:]], devices["XRIN%s" % net[2:]])
               for net in ins}
    pb = max(width("XMPIN%s" % net[2:]) for net in ins)
    nb = max(width("XMNIN%s" % net[2:]) for net in ins)

    # plan the columns
    cell1 = 2 * PITCH
    cell2 = 3 * PITCH
    x_cells = 0.0
    origins1_top = [x_cells + i * cell1 for i in range(4)]
    origins2_top = [x_cells + i * cell2 for i in range(8)]
    row1_left = x_cells - cell1 - 0.5
    row1_right = x_cells + 5 * cell1 + 0.5
    row2_left = x_cells - cell2 - 0.5
    row2_right = x_cells + 9 * cell2 + 0.5
    mid_trunk_x = [row2_left - 2.5 - TRACK_PITCH * i for i in range(8)]
    buffer_pitch = 2 * TRACK_PITCH + 1.0
    top1 = [stage1[m] for m in (0, 2, 4, 6)]
    bottom1 = [stage1[m] for m in (14, 12, 10, 8)]
    order1_t = track_order(top1, ins, True)

    # Buffers run in the reverse order of their top tracks, which spreads the
    # equal-path trunks below apart. Their buses step down from left to right,
    # so no trunk meets another clock's riser.
    slot = [len(ins) - 1 - order1_t.index(net) for net in ins]
    res_x = [x_cells + 17.0 + buffer_pitch * slot[n] for n in range(4)]
    strap_vdd = row2_right + 2.0
    strap_vss = strap_vdd + 1.6
    x_end = strap_vss + 1.0
    x_start = mid_trunk_x[-1] - TRACK_PITCH / 2 - 1.0

    # place the clock buffers and their resistors
    y = 0.0
    buf_row = Row(d, y, pb, nb, min(res_x) - 2.4 - 0.5, max(res_x) + 1.0)
    buf_row.rails(buf_row.x_left, x_end, [x - 2.4 + 0.9 for x in res_x])
    y_res_bottom = buf_row.vdd_top + 0.5 + 1.5
    y_bus = []
    res_tops = []
    for n, net in enumerate(ins):
        pmos, nmos, res = buffers[net]
        x = res_x[n] - 2.4
        buf_row.column(x, pmos, nmos, buf_row.y_gate)
        d.via1(x + 0.18, buf_row.y_gate)
        d.square(METAL2, x + 0.18, buf_row.y_gate, PIN_PAD)
        d.square(METAL2_PIN, x + 0.18, buf_row.y_gate, PIN_PAD)
        d.label(METAL2_PIN, x + 0.18, buf_row.y_gate, pmos["nets"][1])
        d.via1(x + drain_x(pmos, nmos), buf_row.y_out)
        d.m2_horizontal(buf_row.y_out, x + drain_x(pmos, nmos), res_x[n])
        d.m2_vertical(res_x[n], buf_row.y_out, y_res_bottom)
        d.via1(res_x[n], y_res_bottom)
        res_tops.append(d.resistor(res, res_x[n], y_res_bottom))
    for n in range(4):
        y_bus.append(res_tops[n] + 1.0 + 0.6 * (len(ins) - 1 - slot[n]))

    # place the stage 1 rows and ring
    s1_bottom_y = max(y_bus) + 1.5 + 0.3 + TRACK_PITCH * 3.5 + GAP
    s1b = Row(d, s1_bottom_y, p1, n1, row1_left, row1_right, tracks_below=True)
    s1t = Row(d, channel_top_row_y(s1b, devices["XRMID0"]), p1, n1, row1_left, row1_right)
    tracks1_t = {net: s1t.track_y(i) for i, net in enumerate(order1_t)}
    tracks1_b = {net: s1b.track_y(i) for i, net in enumerate(track_order(bottom1, ins, True))}
    taps1 = [o + 0.9 for o in [origins1_top[0] - cell1] + origins1_top + [origins1_top[-1] + cell1]]
    for row in (s1b, s1t):
        row.rails(x_start, x_end, taps1)
    nodes1_t = draw_cell_row(d, s1t, origins1_top, top1, tracks1_t, False)
    nodes1_b = draw_cell_row(d, s1b, origins1_top, bottom1, tracks1_b, False)
    for row, sample in ((s1t, stage1[0]), (s1b, stage1[14])):
        for origin in (origins1_top[0] - cell1, origins1_top[-1] + cell1):
            row.dummy(origin, sample["pa"], sample["na"])
            row.dummy(origin + PITCH, sample["pb"], sample["nb"])
    ring1 = draw_ring(d, s1t, s1b, nodes1_t, nodes1_b, cell1,
                      ([devices["XRMID%d" % m] for m in (0, 2, 4)], devices["XRMID6"],
                       [devices["XRMID%d" % m] for m in (12, 10, 8)], devices["XRMID14"]),
                      devices["XRMID0"])

    # route the clocks to stage 1 along equal paths
    # Each trunk sits right of its input resistor by half of what the rest of its
    # path lacks, so every clock has the same route to the stage 1 rows.
    x_row_end = row1_right
    rest = [tracks1_t[net] - res_tops[n] + res_x[n] - x_row_end for n, net in enumerate(ins)]
    total = max(rest) + 2.0
    in_trunk_x = [res_x[n] + (total - rest[n]) / 2 for n in range(4)]
    order = sorted(range(4), key=lambda n: in_trunk_x[n])
    for a, b in zip(order, order[1:]):
        assert in_trunk_x[b] - in_trunk_x[a] >= TRACK_PITCH
    for n in range(4):
        for m in range(4):
            assert m == n or abs(in_trunk_x[n] - res_x[m]) > 0.45 or y_bus[n] > y_bus[m]
        assert in_trunk_x[n] > ring1["right_x"] + 1.5
    paths = []
    for n, net in enumerate(ins):
        length = d.m2_vertical(res_x[n], res_tops[n], y_bus[n], net)
        d.via1(res_x[n], res_tops[n])
        d.via2(res_x[n], y_bus[n])
        length += d.m3_horizontal(y_bus[n], res_x[n], in_trunk_x[n], net)
        d.via2(in_trunk_x[n], y_bus[n])
        length += d.m2_vertical(in_trunk_x[n], y_bus[n], tracks1_t[net], net, "trunk")
        for tracks, row in ((tracks1_b, s1b), (tracks1_t, s1t)):
            d.via2(in_trunk_x[n], tracks[net])
            d.m3_horizontal(tracks[net], row.x_left, in_trunk_x[n], net, "track")
        length += in_trunk_x[n] - x_row_end
        paths.append(length)
    print("pi_core.py: clock paths from input resistor to stage 1 row edge %s um"
          % " ".join("%.2f" % p for p in paths))
    assert max(paths) - min(paths) < 1e-6

    # even out the clock loads
    # The gate stubs and lower tracks differ from clock to clock, and 1.7 fF less
    # on in4 set it 5 ps early at slow_cold. The lighter clocks' top tracks run on
    # past the row's left end as open stubs.
    before = dict((net, d.metal[net]) for net in ins)
    longest = max(before.values())
    for net in ins:
        d.m3_horizontal(tracks1_t[net], row1_left - (longest - before[net]) / WEIGHTS["track"], row1_left, net,
                        "track")
    x_pad = row1_left - (longest - min(before.values())) / WEIGHTS["track"]
    print("pi_core.py: clock wiring %.1f weighted um each, from %s"
          % (longest, " ".join("%s %.1f" % (net, before[net]) for net in ins)))

    # shield the clock trunks and tracks
    # Neighbouring clocks and stage 1 outputs coupled by up to 3 fF along their
    # tracks and skewed the steps by 10 ps, so grounded lines run between them.
    y_shield_low = max(y_bus) + 0.6
    in_shields = [in_trunk_x[order[0]] - TRACK_PITCH / 2] + \
        [(in_trunk_x[a] + in_trunk_x[b]) / 2 for a, b in zip(order, order[1:])] + \
        [in_trunk_x[order[-1]] + TRACK_PITCH / 2]
    y_shield_high = max(tracks1_t.values()) + TRACK_PITCH / 2
    for x in in_shields:
        d.shield_vertical(x, y_shield_low, y_shield_high, [s1b, s1t])
    for tracks in (tracks1_t, tracks1_b):
        d.shield_band(list(tracks.values()), x_pad - 0.5, in_shields[-1], in_shields[-1])

    # place the stage 2 rows and ring
    mid_nets = ["mid%d" % m for m in mids]
    top2 = [stage2[k] for k in range(8)]
    bottom2 = [stage2[k] for k in range(15, 7, -1)]
    order2_t = track_order(top2, mid_nets)
    order2_b = track_order(bottom2, mid_nets)

    # A net that feeds both rows takes the nearest track where it has most gates
    # and the farthest in the other row, which shortens the longest outputs.
    shared = [net for net in order2_t if net in order2_b]
    for net in shared:
        near, far = (order2_t, order2_b) if order2_t.index(net) <= order2_b.index(net) else (order2_b, order2_t)
        near.remove(net)
        near.insert(0, net)
        far.remove(net)
        far.append(net)
    s2_bottom_y = max(tracks1_t.values()) + TRACK_PITCH / 2 + 0.6 + GAP + 0.3 + TRACK_PITCH * (len(order2_b) - 0.5)
    s2b = Row(d, s2_bottom_y, p2, n2, row2_left, row2_right, tracks_below=True)
    s2t = Row(d, channel_top_row_y(s2b, devices["XRFINE0"]), p2, n2, row2_left, row2_right)
    tracks2_t = {net: s2t.track_y(i) for i, net in enumerate(order2_t)}
    tracks2_b = {net: s2b.track_y(i) for i, net in enumerate(order2_b)}
    taps2 = [o + 0.9 for o in [origins2_top[0] - cell2] + origins2_top + [origins2_top[-1] + cell2]]
    for row in (s2b, s2t):
        row.rails(x_start, x_end, taps2)
    nodes2_t = draw_cell_row(d, s2t, origins2_top, top2, tracks2_t, True)
    nodes2_b = draw_cell_row(d, s2b, origins2_top, bottom2, tracks2_b, True)
    for row, sample in ((s2t, stage2[0]), (s2b, stage2[15])):
        for origin in (origins2_top[0] - cell2, origins2_top[-1] + cell2):
            row.dummy(origin, sample["pa"], sample["na"])
            row.dummy(origin + PITCH, sample["pb"], sample["nb"])
            row.dummy(origin + 2 * PITCH, sample["pc"], sample["nc"])
    draw_ring(d, s2t, s2b, nodes2_t, nodes2_b, cell2,
              ([devices["XRFINE%d" % k] for k in range(7)], devices["XRFINE7"],
               [devices["XRFINE%d" % k] for k in range(14, 7, -1)], devices["XRFINE15"]),
              devices["XRFINE0"])

    # route the stage 1 outputs to the stage 2 tracks
    node_nets = {("top", i): "mid%d" % m for i, m in enumerate((0, 2, 4, 6))}
    node_nets.update({("bottom", i): "mid%d" % m for i, m in enumerate((14, 12, 10, 8))})
    band = 0
    exports = {}
    trunk_order = ["mid0", "mid14", "mid8", "mid12", "mid10", "mid6", "mid4", "mid2"]
    for key, net in sorted(node_nets.items(), key=lambda item: int(item[1][3:])):
        x, y1, y2 = ring1["owners"][key][0]
        if key == ("top", 0):
            y = ring1["y_rt"] + 0.6
        elif key == ("bottom", 0):
            y = ring1["y_rb"] - 0.6
        else:
            y = ring1["y_rb"] + 0.8 + EXPORT_PITCH * band
            band += 1
        assert y1 - 1e-6 <= y <= y2 + 1e-6 and y < ring1["y_rt"] + 1.0 and y > ring1["y_rb"] - 1.0
        trunk = mid_trunk_x[trunk_order.index(net)]
        exports[net] = y
        d.via2(x, y)
        d.m3_horizontal(y, trunk, x, net)
        d.via2(trunk, y)
        rows = [(tracks, row, cells) for tracks, row, cells in ((tracks2_b, s2b, bottom2), (tracks2_t, s2t, top2))
                if net in tracks]
        d.m2_vertical(trunk, y, rows[-1][0][net], net, "trunk")
        for tracks, row, cells in rows:
            d.via2(trunk, tracks[net])
            reach = max(origin + offset + 0.18 for origin, cell in zip(origins2_top, cells)
                        for offset, half in ((0, "in_a"), (PITCH, "in_b")) if cell[half] == net)
            d.m3_horizontal(tracks[net], trunk, reach, net, "track")

    # even out the stage 1 loads
    # The stage 1 outputs feed different rows from different ends, and the
    # heavier ones came out late at slow_cold. Every trunk therefore runs on to
    # the top band as far as it needs, and the shorter nets get open trunk below
    # their export and, if that is not enough, open track left of their trunk.
    before = dict((net, d.metal[net]) for net in mid_nets)
    longest = max(before.values())
    y_top = max(tracks2_t.values())
    for net in mid_nets:
        if net not in tracks2_t:
            up = min((longest - d.metal[net]) / WEIGHTS["trunk"], y_top - tracks2_b[net])
            d.m2_vertical(mid_trunk_x[trunk_order.index(net)], tracks2_b[net], tracks2_b[net] + up, net, "trunk")
    y_floor = buf_row.vss_bottom
    y_low = min(exports.values())
    x_left = min(mid_trunk_x) - TRACK_PITCH
    for net in mid_nets:
        trunk = mid_trunk_x[trunk_order.index(net)]
        down = min((longest - d.metal[net]) / WEIGHTS["trunk"], exports[net] - y_floor)
        d.m2_vertical(trunk, exports[net] - down, exports[net], net, "trunk")
        y_low = min(y_low, exports[net] - down)
        rest = (longest - d.metal[net]) / WEIGHTS["track"]
        tracks = tracks2_t if net in tracks2_t else tracks2_b
        d.m3_horizontal(tracks[net], trunk - rest, trunk, net, "track")
        x_left = min(x_left, trunk - rest - TRACK_PITCH)
    print("pi_core.py: stage 1 output wiring %.1f weighted um each, from %s"
          % (longest, " ".join("%s %.1f" % (net, before[net]) for net in mid_nets)))

    # shield the stage 1 output trunks and tracks
    mid_shields = [x + TRACK_PITCH / 2 for x in mid_trunk_x] + [mid_trunk_x[-1] - TRACK_PITCH / 2]
    for x in mid_shields:
        d.shield_vertical(x, y_low - 1.0, y_top + TRACK_PITCH / 2, [s1b, s1t, s2b, s2t])
    tie = min(mid_shields)
    for tracks, row in ((tracks2_t, s2t), (tracks2_b, s2b)):
        d.shield_band(list(tracks.values()), x_left, row.x_right, tie)
    print("pi_core.py: stage 2 tracks, top %s, bottom %s" % (" ".join(order2_t), " ".join(order2_b)))

    # strap the supply rails
    rows = [buf_row, s1b, s1t, s2b, s2t]
    y_low = buf_row.vss_bottom
    y_high = s2t.vdd_top
    for x, name, rails in ((strap_vdd, "vdd", [(r.vdd_bottom, r.vdd_top) for r in rows]),
                           (strap_vss, "vss", [(r.vss_bottom, r.vss_top) for r in rows])):
        d.box(METAL2, x, y_low, x + 1.0, y_high)
        for bottom, top in rails:
            for i in range(2):
                for j in range(2):
                    d.square(VIA1, x + 0.275 + 0.45 * i, bottom + 0.275 + 0.45 * j, VIA)
        d.box(METAL2_PIN, x, y_high - 2.0, x + 1.0, y_high)
        d.label(METAL2_PIN, x + 0.5, y_high - 1.0, name)

    bbox = d.top.dbbox()
    print("pi_core.py: %d instances placed, %.1f x %.1f um, %.0f um2"
          % (sum(1 for _ in d.top.each_inst()), bbox.width(), bbox.height(), bbox.width() * bbox.height()))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    d.layout.write(GDS)
    print("pi_core.py: wrote %s" % os.path.relpath(GDS, ROOT))

    # render the picture
    view = lay.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 560, int(560 * bbox.height() / bbox.width()))
    print("pi_core.py: wrote %s" % os.path.relpath(PNG, ROOT))


main()
