import math
import os
import sys

import klayout.db as db

# (gds layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN, TEXT = 2, 25       # datatypes of a metal's pin and text shapes
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws on one cell, in um on the 5 nm grid."""

    # size, space and margin of each cut layer: the space is the one for arrays of more
    # than 3 x 3 (V*.b1), the TopVia1 margin is TopMetal1's enclosure
    CUT = {VIA1: (0.19, 0.29, 0.06), VIA2: (0.19, 0.29, 0.06), VIA3: (0.19, 0.29, 0.06),
           VIA4: (0.19, 0.29, 0.06), TOPVIA1: (0.42, 0.42, 0.42)}

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def vias(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts filling the box (at least one)."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def cut(self, via, x1, y1, x2, y2):
        """Cuts of one via layer filling a box, inside the enclosure margin."""
        size, space, margin = self.CUT[via]
        self.vias(via, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal pads from layer low to high on one box, with the cuts between
        (no TopMetal1 pad: a TopMetal1 wire of at least 1.64 um must cover the box)."""
        first, last = METALS.index(low), METALS.index(high)
        for k in range(first, last + 1):
            if METALS[k] != TOPMETAL1:
                self.rect(METALS[k], x1, y1, x2, y2)
            if k < last:
                self.cut(VIAS[k], x1, y1, x2, y2)

    def label(self, net, layer, box, pin=True):
        """Text on a metal, with the pin shape under it for a port."""
        if pin:
            self.cell.shapes(self.layout.layer(layer[0], PIN)).insert(box)
        self.cell.shapes(self.layout.layer(layer[0], TEXT)).insert(db.DText(net, box.center().x, box.center().y))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))


def shapes_of(layout, cell, layer):
    """Boxes (um) of one layer in a cell, sorted by x."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((box.to_dtype(layout.dbu) for box in (poly.bbox() for poly in region.each())),
                  key=lambda b: (b.left, b.bottom))


# --------------------------------------------------------- input pair and tail

# PCell geometry of nmosHV (kit values)
PAIR_STRIP = 0.30          # source/drain strip
PAIR_GATE_OFFSET = 0.34    # strip edge to gate edge
PAIR_POLY_END = 0.18       # gate poly beyond Activ


class Row:
    """One nmosHV PCell: strip k and gate j positions in absolute um."""

    def __init__(self, pen, x, y, w, l, ng, narrow=()):
        self.x, self.y, self.w, self.l, self.ng = x, y, w, l, ng
        self.finger = w / ng
        self.pitch = snap(PAIR_STRIP + 2 * (PAIR_GATE_OFFSET - PAIR_STRIP) + l)
        pcell = pen.layout.create_cell(
            "nmosHV", "SG13_dev",
            {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        pen.place(pcell, x, y)
        self.pen = pen
        self.width = ng * self.pitch + PAIR_STRIP
        self.top = y + self.finger
        # widened Metal1 on the strips, for Via1 enclosure and lower resistance;
        # strips in narrow (the pair's drains) keep the kit's width and get
        # pads under their vias only, to keep the drain-gate fringe small
        self.narrow = set(narrow)
        for k in range(ng + 1):
            if k in self.narrow:
                continue
            sx = self.strip(k)
            pen.rect(METAL1, sx + 0.005, y, sx + 0.295, self.top)

    def strip(self, k):
        return self.x + k * self.pitch

    def gate(self, j):
        return self.x + j * self.pitch + PAIR_GATE_OFFSET

    def strap(self, strips, y1, y2):
        """Via1 columns from the listed strips up to a Metal2 track (y1, y2)."""
        for k in strips:
            sx = self.strip(k)
            if k in self.narrow:
                self.pen.rect(METAL1, sx + 0.045, y1, sx + 0.255, y2)
                self.pen.vias(VIA1, sx + 0.055, y1 + 0.05, sx + 0.245, y2 - 0.05, 0.19, 0.22)
            else:
                self.pen.cut(VIA1, sx + 0.005, y1, sx + 0.295, y2)

    def gate_bar(self, first, last, below):
        """Poly bar joining gates first..last with one contact a finger.
        Returns the Metal1 bar's y range."""
        d = self.pen
        if below:
            py1, py2 = self.y - PAIR_POLY_END - 0.40, self.y - PAIR_POLY_END
        else:
            py1, py2 = self.top + PAIR_POLY_END, self.top + PAIR_POLY_END + 0.40
        gx1 = self.gate(first)
        gx2 = self.gate(last) + self.l
        d.rect(GATPOLY, gx1, py1, gx2, py2)
        cy = (py1 + py2) / 2
        for j in range(first, last + 1):
            cx = self.gate(j) + self.l / 2
            if self.l >= 0.8:
                # two contacts on the long tail gates
                for dx in (-0.2, 0.2):
                    d.rect(CONT, cx + dx - 0.08, cy - 0.08, cx + dx + 0.08, cy + 0.08)
            else:
                d.rect(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        my1, my2 = cy - 0.15, cy + 0.15
        d.rect(METAL1, gx1, my1, gx2, my2)
        return my1, my2


def ptap_ring(d, width, height, bar):
    """Substrate ring on the outline, plus one bar across it at x = bar:
    Activ 0.6 wide, pSD 0.03 beyond it."""
    inset, ring = 0.03, 0.6
    side = ring + 2 * inset
    for (x1, y1, x2, y2) in (
            (0, 0, width, side),
            (0, height - side, width, height),
            (0, 0, side, height),
            (width - side, 0, width, height),
            (bar, 0, bar + side, height)):
        d.rect(PSD, x1, y1, x2, y2)
        ax1, ay1, ax2, ay2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
        d.rect(ACTIV, ax1, ay1, ax2, ay2)
        d.rect(METAL1, ax1, ay1, ax2, ay2)
    a = inset
    b = inset + ring
    # contacts along each side, kept clear of the corners
    for (x1, y1, x2, y2) in (
            (a + 0.07, a + 0.07, width - a - 0.07, b - 0.07),
            (a + 0.07, height - b + 0.07, width - a - 0.07, height - a - 0.07),
            (a + 0.07, b + 0.3, b - 0.07, height - b - 0.3),
            (width - b + 0.07, b + 0.3, width - a - 0.07, height - b - 0.3),
            (bar + a + 0.07, b + 0.3, bar + b - 0.07, height - b - 0.3)):
        d.vias(CONT, x1, y1, x2, y2, 0.16, 0.18)


def draw_pair(layout):
    cell = layout.create_cell("saplow_pair")
    d = Pen(layout, cell)
    pins = {}

    width, height = 46.1, 34.0

    # ---- INPUT PAIR: CROSS-COUPLED QUAD ----
    # A B over B A, one ng=16 PCell a row, mirror-symmetric about x = 9.79; drains on
    # the inner strips, TAIL fed on the axis; no dummy gates: each side owns one
    # row-end finger in each row, so end effects cancel between the sides
    qx = 3.0
    drains = range(1, 16, 2)
    bottom = Row(d, qx, 1.5, 160, 0.45, 16, narrow=drains)
    top = Row(d, qx, 14.8, 160, 0.45, 16, narrow=drains)
    axis = qx + bottom.width / 2
    d.rect(THICKOX, qx - 0.27, bottom.y - 0.52, qx + bottom.width + 0.27, top.top + 0.52)

    def mirror(x1, x2):
        return 2 * axis - x2, 2 * axis - x1

    left_drains, right_drains = [1, 3, 5, 7], [9, 11, 13, 15]
    sources = list(range(0, 17, 2))
    tracks = {}
    for name, row in (("bottom", bottom), ("top", top)):
        s = (row.y + 0.8, row.y + 3.8)
        dr = (row.y + 6.8, row.y + 8.2)
        row.strap(sources, *s)
        row.strap(left_drains + right_drains, *dr)
        d.rect(METAL2, row.strip(0), s[0], row.strip(16) + PAIR_STRIP, s[1])
        d.rect(METAL2, row.strip(1), dr[0], row.strip(7) + PAIR_STRIP, dr[1])
        d.rect(METAL2, row.strip(9), dr[0], row.strip(15) + PAIR_STRIP, dr[1])
        tracks[name] = (s, dr)

    # gates: poly bars face the channel between the rows
    bl = bottom.gate_bar(0, 7, below=False)
    br = bottom.gate_bar(8, 15, below=False)
    tl = top.gate_bar(0, 7, below=True)
    tr = top.gate_bar(8, 15, below=True)
    xp_track = (13.3, 13.9)
    xn_track = (12.4, 13.0)
    # Metal1 stubs from each bar to its net's track; XP and XN each get one
    # short and one long stub, so the two gate nets have equal length
    stub_tl = (qx + 4.2, qx + 4.5)
    stub_bl = (qx + 2.6, qx + 2.9)
    stub_tr = mirror(*stub_tl)
    stub_br = mirror(*stub_bl)

    def stub(xs, bar, track):
        vy = (track[0] + track[1]) / 2
        y1 = min(bar[0], vy - 0.145)
        y2 = max(bar[1], vy + 0.145)
        d.rect(METAL1, xs[0], y1, xs[1], y2)
        d.cut(VIA1, xs[0], vy - 0.145, xs[1], vy + 0.145)

    stub(stub_tl, tl, xp_track)
    stub(stub_br, br, xp_track)
    stub(stub_tr, tr, xn_track)
    stub(stub_bl, bl, xn_track)
    xp_line = (1.2, 2.2)
    xn_line = mirror(*xp_line)
    d.rect(METAL2, xp_line[0], xp_track[0], stub_br[1] + 0.05, xp_track[1])
    d.rect(METAL2, stub_bl[0] - 0.05, xn_track[0], xn_line[1], xn_track[1])
    # side lines to the bottom pins, clear of the drains and beside TAIL strips
    for line, track in ((xp_line, xp_track), (xn_line, xn_track)):
        d.rect(METAL3, line[0], 0, line[1], xp_track[1])
        d.cut(VIA2, line[0], track[0], line[1], track[1])
    pins["XP"] = [(METAL3, db.DBox(xp_line[0], 0, xp_line[1], 1.0))]
    pins["XN"] = [(METAL3, db.DBox(xn_line[0], 0, xn_line[1], 1.0))]

    # drains: Metal3 up to two bars at the top
    yp1 = (qx + 3.4, qx + 4.6)     # top-left XM1P half
    yn2 = (qx + 1.0, qx + 2.2)     # bottom-left XM1N half
    yn1 = mirror(*yp1)
    yp2 = mirror(*yn2)
    yn_bar = (24.2, 24.8)
    yp_bar = (25.1, 25.7)
    feed_bar = (26.9, 27.9)     # 1.2 um clear of the YP bar
    top_d = tracks["top"][1]
    bottom_d = tracks["bottom"][1]
    d.rect(METAL3, yp1[0], top_d[0], yp1[1], height)
    d.rect(METAL3, yn1[0], top_d[0], yn1[1], height)
    d.rect(METAL3, yn2[0], bottom_d[0], yn2[1], yn_bar[1])
    d.rect(METAL3, yp2[0], bottom_d[0], yp2[1], yp_bar[1])
    d.cut(VIA2, yp1[0], top_d[0], yp1[1], top_d[1])
    d.cut(VIA2, yn1[0], top_d[0], yn1[1], top_d[1])
    d.cut(VIA2, yn2[0], bottom_d[0], yn2[1], bottom_d[1])
    d.cut(VIA2, yp2[0], bottom_d[0], yp2[1], bottom_d[1])
    d.rect(METAL2, yn2[0], yn_bar[0], yn1[1], yn_bar[1])
    d.rect(METAL2, yp1[0], yp_bar[0], yp2[1], yp_bar[1])
    for line, bar in ((yn2, yn_bar), (yn1, yn_bar), (yp1, yp_bar), (yp2, yp_bar)):
        d.cut(VIA2, line[0], bar[0], line[1], bar[1])
    pins["YP"] = [(METAL3, db.DBox(yp1[0], height - 1.0, yp1[1], height))]
    pins["YN"] = [(METAL3, db.DBox(yn1[0], height - 1.0, yn1[1], height))]

    # TAIL on the axis: one Metal3 line through both source tracks
    centre = (axis - 0.5, axis + 0.5)
    d.rect(METAL3, centre[0], tracks["bottom"][0][0], centre[1], feed_bar[1])
    d.cut(VIA2, centre[0], tracks["bottom"][0][0], centre[1], tracks["bottom"][0][1])
    d.cut(VIA2, centre[0], tracks["top"][0][0], centre[1], tracks["top"][0][1])
    d.cut(VIA2, centre[0], feed_bar[0], centre[1], feed_bar[1])

    # ---- TAIL ----
    # cascode next to the pair, so TAIL stays short; gates on their straps (TGC, TG)
    tx = 21.5
    tail_line = (19.8, 21.0)
    tailm_line = (29.85, 31.05)
    tgc_line = (25.0, 26.2)
    tg_line = (36.5, 37.7)
    tails_line = (39.0, 44.2)
    rows_y = [2.2, 7.8, 13.4, 19.0]
    for y in rows_y:
        casc = Row(d, tx, y, 40, 0.5, 10)
        bias = Row(d, casc.strip(10), y, 40, 1.0, 10)
        t1 = (y + 0.3, y + 1.7)
        t2 = (y + 2.3, y + 3.7)
        casc.strap(range(0, 11, 2), *t1)
        bias.strap(range(2, 11, 2), *t1)
        casc.strap(range(1, 10, 2), *t2)
        bias.strap(range(1, 10, 2), *t2)
        d.rect(METAL2, casc.strip(0), t1[0], bias.strip(10) + PAIR_STRIP, t1[1])
        d.rect(METAL2, tail_line[0], t2[0], casc.strip(9) + PAIR_STRIP, t2[1])
        d.rect(METAL2, bias.strip(1), t2[0], bias.strip(10) + PAIR_STRIP, t2[1])
        d.cut(VIA2, tail_line[0], t2[0], tail_line[1], t2[1])
        d.cut(VIA2, tailm_line[0], t1[0], tailm_line[1], t1[1])
        d.cut(VIA2, tails_line[0], t2[0], tails_line[1], t2[1])
        for row, line in ((casc, tgc_line), (bias, tg_line)):
            my = row.gate_bar(0, 9, below=True)
            d.rect(METAL2, line[0], my[0], line[1], my[1])
            d.cut(VIA1, line[0], my[0] - 0.005, line[1], my[1] + 0.005)
            d.cut(VIA2, line[0], my[0] - 0.005, line[1], my[1] + 0.005)
    tail_right = bias.strip(10) + PAIR_STRIP
    bar_low = rows_y[0] - 0.53

    # ---- TAIL SWITCH ----
    # XMS, 80u/0.45u, a fifth row of 4u fingers over the tail: 20 fingers where the
    # schematic has 8 of 10u, the same width (LVS sums it). Each tail row's TAILS track
    # reaches it through one wide Metal3 collector (1 mA); its VSS track goes to the
    # ring at both ends
    sy = rows_y[-1] + 5.6
    xms = Row(d, tx, sy, 80, 0.45, 20)
    s1 = (sy + 0.3, sy + 1.7)
    s2 = (sy + 2.3, sy + 3.7)
    xms.strap(range(0, 21, 2), *s1)
    xms.strap(range(1, 20, 2), *s2)
    d.rect(METAL2, 2 * axis, s1[0], width, s1[1])
    d.cut(VIA1, 2 * axis + 0.03, s1[0], 2 * axis + 0.63, s1[1])
    d.cut(VIA1, width - 0.63, s1[0], width - 0.03, s1[1])
    d.rect(METAL2, xms.strip(1), s2[0], tails_line[1], s2[1])
    d.rect(METAL3, tails_line[0], rows_y[0] + 2.3, tails_line[1], s2[1])
    d.cut(VIA2, tails_line[0], s2[0], tails_line[1], s2[1])
    # PTS from the gate bar under the row to the edge, clear of the pair
    my = xms.gate_bar(0, 19, below=True)
    pts_track = (my[0] - 0.1, my[1] + 0.1)
    gx = xms.gate(19)
    d.rect(METAL2, gx, pts_track[0], width, pts_track[1])
    d.cut(VIA1, gx, my[0] - 0.005, gx + 0.45, my[1] + 0.005)

    # gate switches XMSGC, XMSG at the straps' upper ends: strap | drain | gate | source,
    # gates joined by a Metal1 PTG bar; VBT leaves beside its switch, VBTC above it,
    # PTG under both, beside PTS
    gy = sy + 4.8
    pad = (gy + 0.1, gy + 0.9)
    ptg_track = (rows_y[-1] + 4.05, rows_y[-1] + 4.55)
    ptg_line = (width - 1.65, width - 0.95)
    vbtc_track = (gy + 2.2, gy + 3.0)
    switches = []
    for line in (tgc_line, tg_line):
        sw = Row(d, line[1] + 0.2, gy, 1, 0.45, 1)
        sw.strap([0, 1], *pad)
        d.rect(METAL3, line[0], bar_low, line[1], pad[1])
        d.rect(METAL2, line[0], pad[0], sw.strip(0) + PAIR_STRIP + 0.005, pad[1])
        d.cut(VIA2, line[0], pad[0], line[1], pad[1])
        switches.append((sw, sw.gate_bar(0, 0, below=False)))
    (swc, my_c), (swt, _) = switches
    d.rect(METAL2, swt.strip(1) - 0.005, pad[0], width, pad[1])
    d.rect(METAL2, swc.strip(1) - 0.05, pad[0], swc.strip(1) + PAIR_STRIP + 0.05, vbtc_track[1])
    d.rect(METAL2, swc.strip(1) - 0.05, vbtc_track[0], width, vbtc_track[1])
    # PTG down the outer side to beside PTS: along VBT it put 5 fF on the line
    d.rect(METAL1, swc.gate(0), my_c[0], ptg_line[1], my_c[1])
    d.rect(METAL2, ptg_line[0], my_c[0] - 0.1, ptg_line[1], my_c[1] + 0.1)
    d.cut(VIA1, ptg_line[0], my_c[0] - 0.005, ptg_line[1], my_c[1] + 0.005)
    d.cut(VIA2, ptg_line[0], my_c[0] - 0.1, ptg_line[1], my_c[1] + 0.1)
    d.rect(METAL3, ptg_line[0], ptg_track[0], ptg_line[1], my_c[1] + 0.1)
    d.rect(METAL2, ptg_line[0], ptg_track[0], width, ptg_track[1])
    d.cut(VIA2, ptg_line[0], ptg_track[0], ptg_line[1], ptg_track[1])
    d.rect(THICKOX, tx - 0.27, rows_y[0] - 0.9, tail_right + 0.27, gy + 1.7)

    d.rect(METAL3, tail_line[0], rows_y[0] + 2.3, tail_line[1], height)
    d.rect(METAL3, tailm_line[0], rows_y[0] + 0.3, tailm_line[1], height)
    d.rect(METAL2, centre[0], feed_bar[0], tail_line[1], feed_bar[1])
    d.cut(VIA2, tail_line[0], feed_bar[0], tail_line[1], feed_bar[1])
    pins["TAIL"] = [(METAL3, db.DBox(tail_line[0], height - 1.0, tail_line[1], height))]
    pins["TAILM"] = [(METAL3, db.DBox(tailm_line[0], height - 1.0, tailm_line[1], height))]
    for net, track in (("VBT", pad), ("VBTC", vbtc_track), ("PTG", ptg_track), ("PTS", pts_track)):
        pins[net] = [(METAL2, db.DBox(width - 1.0, track[0], width, track[1]))]
    pins["VSS"] = [(METAL2, db.DBox(width - 1.0, s1[0] + 0.2, width, s1[1] - 0.2))]

    # the bar between pair and tail mirrors the ring's left side about the
    # pair's axis, so XN's side line sees what XP's sees
    ptap_ring(d, width, height, 2 * axis)
    return cell, pins


# ---------------------------------------------------------------- R_L and R_FB

RES_PITCH = 2.9  # SalBlock gap 0.5 (Sal.b 0.42), pSD and EXTBlock gaps above 0.31
RES_WIDTH = 2.0
RES_LENGTH_LOAD = 7.4
RES_LENGTH_FEEDBACK = 5.2
RES_LEFT = 0.5  # poly of column 0
RES_ROW_Y = 3.2  # bottom of every resistor body
RES_HEAD_LOW, RES_HEAD_HIGH = -0.43, -0.13  # PCell head Metal1, below the body
RES_DROP = 0.6  # half width of a Metal2 drop on a head
RES_TRACK_YN = (1.3, 1.7)
RES_TRACK_YP = (2.0, 2.4)
RES_TAP_Y = (11.6, 12.2)  # ptap Activ
RES_CELL_WIDTH = 69.7
RES_CELL_HEIGHT = 12.23

# ---- R_L, R_FB ROW ----
# 24 columns: R_L dummy P N N P dummy, R_FB dummy (P N N P) x 4 dummy
# the ratio sets the noise: same width and orientation, sides interleaved, dummies
# give every segment the same neighbours
RES_LOAD = {1: ("RLP1", "VDD", "RLP"), 2: ("RLN1", "VDD", "RLN"),
            3: ("RLN2", "YN", "RLN"), 4: ("RLP2", "YP", "RLP")}
RES_FEEDBACK_ORDER = "PNNPPNNPPNNPPNNP"
RES_DUMMIES = (0, 5, 6, 23)


def res_feedback_columns():
    columns = {}
    count = {"P": 0, "N": 0}
    for position, side in enumerate(RES_FEEDBACK_ORDER):
        count[side] += 1
        n = count[side]
        nets = ["Y" + side] + ["F%s%d" % (side, i) for i in range(1, 8)] + ["W" + side]
        # odd segments start at the bottom head, even ones at the top head
        low, high = (nets[n - 1], nets[n]) if n % 2 else (nets[n], nets[n - 1])
        columns[6 + 1 + position] = ("RF%s%d" % (side, n), low, high)
    return columns


def res_center(column):
    return RES_LEFT + column * RES_PITCH + RES_WIDTH / 2


def draw_res(layout):
    cell = layout.create_cell("saplow_res")
    pen = Pen(layout, cell)

    def vias(key, x, y, columns, rows, pitch=0.41):
        for i in range(columns):
            for j in range(rows):
                vx = x + (i - (columns - 1) / 2) * pitch
                vy = y + (j - (rows - 1) / 2) * pitch
                pen.rect(key, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)

    load = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "7.4u"})
    feedback = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "5.2u"})
    heads = {}  # net -> list of (column, "low" or "high")
    columns = dict(RES_LOAD)
    columns.update(res_feedback_columns())
    for column in range(24):
        device = load if column < 6 else feedback
        x = RES_LEFT + column * RES_PITCH
        pen.place(device, x, RES_ROW_Y)
        if column in columns:
            _, low, high = columns[column]
            heads.setdefault(low, []).append((column, "low"))
            heads.setdefault(high, []).append((column, "high"))

    def head_y(column, end):
        if end == "high":
            length = RES_LENGTH_LOAD if column < 6 else RES_LENGTH_FEEDBACK
            return RES_ROW_Y + length - (RES_HEAD_LOW + RES_HEAD_HIGH) / 2
        return RES_ROW_Y + (RES_HEAD_LOW + RES_HEAD_HIGH) / 2

    def head_via(column, end):
        cx, cy = res_center(column), head_y(column, end)
        vias(VIA1, cx, cy, 3, 1)
        pen.rect(METAL2, cx - RES_DROP, cy - 0.15, cx + RES_DROP, cy + 0.15)

    # series joints between segment heads
    for net, ends in heads.items():
        if len(ends) != 2 or net in ("VDD", "YP", "YN"):
            continue
        (a, end), (b, _) = sorted(ends)
        cy = head_y(a, end)
        if b - a == 1:
            pen.rect(METAL1, res_center(a), cy - 0.15, res_center(b), cy + 0.15)
        else:
            # strap widened away from the body to 0.6 um, for a few ohms less
            head_via(a, end)
            head_via(b, end)
            low, high = (cy - 0.15, cy + 0.45) if end == "high" else (cy - 0.45, cy + 0.15)
            pen.rect(METAL2, res_center(a) - RES_DROP, low, res_center(b) + RES_DROP, high)

    low_y = head_y(0, "low")

    def drop(column, bottom):
        cx = res_center(column)
        head_via(column, "low")
        pen.rect(METAL2, cx - RES_DROP, bottom, cx + RES_DROP, low_y + 0.15)

    def pin_stack(cx, cy):
        pen.rect(METAL2, cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
        pen.rect(METAL3, cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
        vias(VIA2, cx, cy, 2, 2)
        return (METAL3, db.DBox(cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5))

    pins = {}
    # VDD: the R_L chains start at columns 1 and 2, out to the left side
    drop(1, RES_TRACK_YP[0])
    drop(2, RES_TRACK_YP[0])
    pen.rect(METAL1, res_center(1), low_y - 0.15, res_center(2), low_y + 0.15)
    pen.rect(METAL2, 0, RES_TRACK_YP[0], res_center(2) + RES_DROP, RES_TRACK_YP[1])
    pins["VDD"] = [pin_stack(0.5, 2.2)]
    # YN: R_L column 3 and R_FB column 8 on the lower track, pin under column 3
    drop(3, 0)
    drop(8, RES_TRACK_YN[0])
    pen.rect(METAL2, res_center(3) - RES_DROP, RES_TRACK_YN[0], res_center(8) + RES_DROP, RES_TRACK_YN[1])
    pins["YN"] = [pin_stack(res_center(3), 0.5)]
    # YP: R_L column 4 and R_FB column 7 on the upper track, down on Metal3 over YN
    drop(4, RES_TRACK_YP[0])
    drop(7, RES_TRACK_YP[0])
    pen.rect(METAL2, res_center(4) - RES_DROP, RES_TRACK_YP[0], res_center(7) + RES_DROP, RES_TRACK_YP[1])
    cx = res_center(4)
    pen.rect(METAL3, cx - 0.5, 0, cx + 0.5, RES_TRACK_YP[1])
    vias(VIA2, cx, sum(RES_TRACK_YP) / 2, 2, 1)
    pins["YP"] = [pin_stack(cx, 0.5)]
    for net, column in (("WN", 21), ("WP", 22)):
        drop(column, 0)
        pins[net] = [pin_stack(res_center(column), 0.5)]

    # substrate tie along the top; dummies shorted to it by Metal1 over their bodies
    pen.rect(ACTIV, 0.03, RES_TAP_Y[0], RES_CELL_WIDTH - 0.03, RES_TAP_Y[1])
    pen.rect(PSD, 0, RES_TAP_Y[0] - 0.03, RES_CELL_WIDTH, RES_TAP_Y[1] + 0.03)
    pen.rect(METAL1, 0.03, RES_TAP_Y[0], RES_CELL_WIDTH - 0.03, RES_TAP_Y[1])
    count = int((RES_CELL_WIDTH - 0.4) / 0.36)
    start = (RES_CELL_WIDTH - (count - 1) * 0.36) / 2
    for i in range(count):
        x = round((start + i * 0.36) * 200) / 200
        pen.rect(CONT, x - 0.08, sum(RES_TAP_Y) / 2 - 0.08, x + 0.08, sum(RES_TAP_Y) / 2 + 0.08)
    for column in RES_DUMMIES:
        x = RES_LEFT + column * RES_PITCH
        pen.rect(METAL1, x + 0.02, RES_ROW_Y + RES_HEAD_LOW, x + RES_WIDTH - 0.02, RES_TAP_Y[0])
    pins["VSS"] = []
    for cx in (0.5, RES_CELL_WIDTH - 0.5):
        vias(VIA1, cx, sum(RES_TAP_Y) / 2, 2, 1)
        pins["VSS"].append(pin_stack(cx, RES_CELL_HEIGHT - 0.5))
    return cell, pins


# -------------------------------------------------------------------- Cs array

MIM_SIDE = 12.86     # 250 fF unit
MIM_GAP = 5.1        # room for one 2 um TopMetal1 wire 1.64 um clear of the plates
M5_OVER = 0.6        # the PCell's Metal5 beyond the MIM
PLATE_IN = 0.13      # the PCell's TopMetal1 inside the MIM
CAP_PITCH = MIM_SIDE + MIM_GAP
CAP_WIRE = 2.0
CAP_STUB = 4.0


def draw_caps(layout):
    """Cs of both sides, 4 + 4 cap_cmim units inside a ring of 16 dummies.

    Common centroid (A = P side, B = N side), rows 4 to 1: A B, B A, B A, A B.
    """
    cell = layout.create_cell("saplow_cs")
    pen = Pen(layout, cell)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "12.86u", "l": "12.86u"})
    s, g = MIM_SIDE, MIM_GAP
    width = M5_OVER * 2 + 3 * CAP_PITCH + s
    height = M5_OVER * 2 + 5 * CAP_PITCH + s

    def x0(c):
        return M5_OVER + c * CAP_PITCH

    def y0(r):
        return M5_OVER + r * CAP_PITCH

    def cx(c):
        return x0(c) + s / 2

    def cy(r):
        return y0(r) + s / 2

    def vx(k):  # vertical channel left of column k
        return x0(k) - g / 2

    def hy(j):  # horizontal channel below row j
        return y0(j) - g / 2

    for c in range(4):
        for r in range(6):
            pen.place(unit, x0(c), y0(r))

    def tm1_stub(c, r, side, x_wire):
        """TopMetal1 from a unit's plate (left or right edge) to a vertical wire."""
        edge = x0(c) + PLATE_IN + 1.0 if side == "left" else x0(c) + s - PLATE_IN - 1.0
        pen.rect(TOPMETAL1, edge, cy(r) - CAP_STUB / 2, x_wire, cy(r) + CAP_STUB / 2)

    def m5_stub(c, r, side, x_wire):
        edge = x0(c) - M5_OVER + 0.5 if side == "left" else x0(c) + s + M5_OVER - 0.5
        pen.rect(METAL5, edge, cy(r) - CAP_STUB / 2, x_wire, cy(r) + CAP_STUB / 2)

    def tm1_bridge_rows(c, r):  # plate of (c, r) to plate of (c, r + 1)
        pen.rect(TOPMETAL1, cx(c) - CAP_STUB / 2, y0(r) + s - PLATE_IN - 1.0, cx(c) + CAP_STUB / 2, y0(r + 1) + PLATE_IN + 1.0)

    def m5_bridge_rows(c, r):
        pen.rect(METAL5, cx(c) - CAP_STUB / 2, y0(r) + s + 0.1, cx(c) + CAP_STUB / 2, y0(r + 1) - 0.1)

    def tm1_bridge_cols(c, r):  # plate of (c, r) to plate of (c + 1, r)
        pen.rect(TOPMETAL1, x0(c) + s - PLATE_IN - 1.0, cy(r) - CAP_STUB / 2, x0(c + 1) + PLATE_IN + 1.0, cy(r) + CAP_STUB / 2)

    def m5_bridge_cols(c, r):
        pen.rect(METAL5, x0(c) + s + 0.1, cy(r) - CAP_STUB / 2, x0(c + 1) - 0.1, cy(r) + CAP_STUB / 2)

    def topvias(x, y):
        pen.vias(TOPVIA1, x - 0.63, y - 0.63, x + 0.63, y + 0.63, 0.42, 0.42)

    # X (top plates) on TopMetal1. Each side: one wire in its outer channel from the
    # top edge down to row 1, a link through the middle channel and a bridge across
    # rows 2-3. The two sides are mirror images of each other but for the middle link
    # (XP at rows 3-4, XN at rows 1-2, where each crosses the other side's P link
    # once); the lengths are equal.
    for side, k, col, other in (("P", 1, 1, 2), ("N", 3, 2, 1)):
        near = "left" if side == "P" else "right"
        pen.rect(TOPMETAL1, vx(k) - CAP_WIRE / 2, cy(1) - CAP_STUB / 2, vx(k) + CAP_WIRE / 2, height)
        tm1_stub(col, 4, near, vx(k))
        tm1_stub(col, 1, near, vx(k))
        tm1_bridge_rows(other, 2)
    pen.rect(TOPMETAL1, vx(2) - CAP_WIRE / 2, cy(3) - CAP_STUB / 2, vx(2) + CAP_WIRE / 2, cy(4) + CAP_STUB / 2)
    tm1_stub(1, 4, "right", vx(2))
    tm1_stub(2, 3, "left", vx(2))
    pen.rect(TOPMETAL1, vx(2) - CAP_WIRE / 2, cy(1) - CAP_STUB / 2, vx(2) + CAP_WIRE / 2, cy(2) + CAP_STUB / 2)
    tm1_stub(1, 2, "right", vx(2))
    tm1_stub(2, 1, "left", vx(2))

    # P (bottom plates) on Metal5, the same scheme turned upside down: the outer
    # channel from row 4 to the bottom edge, a link through a horizontal channel
    # (PP below row 2, PN below row 4) and a bridge across rows 2-3.
    for side, k, col, other in (("P", 1, 1, 2), ("N", 3, 2, 1)):
        near = "left" if side == "P" else "right"
        pen.rect(METAL5, vx(k) - CAP_WIRE / 2, 0, vx(k) + CAP_WIRE / 2, cy(4) + CAP_STUB / 2)
        m5_stub(col, 4, near, vx(k))
        m5_stub(col, 1, near, vx(k))
        m5_bridge_rows(other, 2)
    # PP: (2,2) down to (1,1)
    pen.rect(METAL5, cx(1) - CAP_STUB / 2, hy(2) - CAP_WIRE / 2, cx(2) + CAP_STUB / 2, hy(2) + CAP_WIRE / 2)
    pen.rect(METAL5, cx(1) - CAP_STUB / 2, y0(1) + s + 0.1, cx(1) + CAP_STUB / 2, hy(2))
    pen.rect(METAL5, cx(2) - CAP_STUB / 2, hy(2), cx(2) + CAP_STUB / 2, y0(2) - 0.1)
    # PN: (1,3) up to (2,4)
    pen.rect(METAL5, cx(1) - CAP_STUB / 2, hy(4) - CAP_WIRE / 2, cx(2) + CAP_STUB / 2, hy(4) + CAP_WIRE / 2)
    pen.rect(METAL5, cx(1) - CAP_STUB / 2, y0(3) + s + 0.1, cx(1) + CAP_STUB / 2, hy(4))
    pen.rect(METAL5, cx(2) - CAP_STUB / 2, hy(4), cx(2) + CAP_STUB / 2, y0(4) - 0.1)

    # Dummy ring, both plates on VSS: neighbours joined on Metal5 and TopMetal1 with
    # TopVia1 between, except where X leaves at the top (Metal5 only) and P at the
    # bottom (TopMetal1 only).
    for c in (0, 3):
        for r in range(5):
            m5_bridge_rows(c, r)
            tm1_bridge_rows(c, r)
            topvias(cx(c), hy(r + 1))
    for r in (0, 5):
        for c in range(3):
            exit_channel = c != 1
            if r == 5 or not exit_channel:
                m5_bridge_cols(c, r)
            if r == 0 or not exit_channel:
                tm1_bridge_cols(c, r)
            if not exit_channel:
                topvias(vx(c + 1), cy(r))

    # P and VSS down to Metal2 at the bottom edge
    via_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal5",
                                                             "vn_columns": 3, "vn_rows": 3})
    pen.rect(METAL5, vx(2) - CAP_WIRE / 2, 0, vx(2) + CAP_WIRE / 2, cy(0))
    pins = {}
    for net, k in (("PP", 1), ("PN", 3), ("VSS", 2)):
        pen.place(via_stack, vx(k), 0.8)
        pins[net] = [(layer, pen.rect(layer, vx(k) - 0.8, 0, vx(k) + 0.8, 1.6)) for layer in (METAL2, METAL3)]
    for net, k in (("XP", 1), ("XN", 3)):
        pins[net] = [(TOPMETAL1, db.DBox(snap(vx(k) - CAP_WIRE / 2), snap(height - 2.0), snap(vx(k) + CAP_WIRE / 2), snap(height)))]
    assert abs(cell.dbbox().width() - snap(width)) < 1e-6 and abs(cell.dbbox().height() - snap(height)) < 1e-6
    return cell, pins


# ----------------------------------------------------------- transmission gate

# Sizes of the core's transmission gates (ip/core.spice): wn, wp in um, ngn, ngp
TG_SIZES = {
    "S_IN": (100, 400, 10, 40),
    "S_FL": (30, 120, 4, 12),
    "S_FB": (2, 32, 2, 4),
    "S_BY": (2, 32, 2, 4),
    "S_YS": (2, 32, 2, 4),
    "S_OR": (10, 20, 2, 2),
}

RAIL_SPACE = 0.35
TAP = 1.0            # tap active width
TAP_GAP = 0.8        # tap active to device active (the ntap's nBuLay is 0.5 clear of P+)
WELL_OVER = 0.62     # NWell and ThickGateOx beyond active
COLLECTOR = 1.6      # A and B collectors on Metal2
MAX_FINGERS = 20     # per row


def um(value):
    if isinstance(value, str):
        value = value.strip().lower()
        scale = 1.0
        if value.endswith("u"):
            value = value[:-1]
        elif value.endswith("n"):
            value, scale = value[:-1], 1e-3
        return float(value) * scale
    return float(value)


def split_rows(ng):
    """Rows of at most MAX_FINGERS, each with an even finger count."""
    rows = max(1, math.ceil(ng / MAX_FINGERS))
    while ng % rows or (ng // rows) % 2:
        rows += 1
    return rows


def rails(y, width):
    """Metal2 rails across a finger of the given width: (y1, y2, net), A and B alternating."""
    pairs = max(1, int((width + RAIL_SPACE) / 2.5))
    count = 2 * pairs
    rail = math.floor((width - (count - 1) * RAIL_SPACE) / count / GRID) * GRID
    start = y + (width - count * rail - (count - 1) * RAIL_SPACE) / 2
    return [(snap(start + i * (rail + RAIL_SPACE)), snap(start + i * (rail + RAIL_SPACE) + rail), "AB"[i % 2])
            for i in range(count)]


def draw_tg(layout, name, wn, wp, ngn, ngp):
    """One saplow_tg: NMOS row(s) over a ptap, PMOS row(s) in an n-well with ntaps on
    three sides; A collected on the left, B on the right (Metal2), G and GB (Metal3)
    and VSS (Metal2) at the bottom, VDD (Metal2) at the top.

    Each row is one device with A on its inner strips, as in ip/tg.spice; a PMOS of
    more than 20 fingers is split into parallel rows (LVS merges them).
    """
    wn, wp, ngn, ngp = um(wn), um(wp), int(ngn), int(ngp)
    cell = layout.create_cell("saplow_tg_" + name.lower())
    pen = Pen(layout, cell)

    rows = []  # (kind, device cell), bottom up
    for kind, width, fingers, pcell, length in (("n", wn, ngn, "nmosHV", "0.45u"), ("p", wp, ngp, "pmosHV", "0.4u")):
        count = split_rows(fingers)
        device = layout.create_cell(pcell, "SG13_dev", {"w": "%gu" % snap(width / count), "l": length,
                                                        "ng": str(fingers // count)})
        rows += [(kind, device)] * count
    finger = {"n": snap(wn / ngn), "p": snap(wp / ngp)}
    row_width = max(db.Region(device.begin_shapes_rec(layout.layer(*ACTIV))).bbox().right for _, device in rows)
    row_width = max(row_width * layout.dbu, 3.0)  # room for the G and GB stacks

    x_dev = WELL_OVER + TAP + TAP_GAP           # device active left
    x_right = x_dev + row_width + TAP_GAP + TAP + WELL_OVER
    y_ptap = WELL_OVER

    # rows, bottom up
    y = y_ptap + TAP + 0.6
    placed = []  # (kind, y of active, strips, gates)
    previous = None
    for kind, device in rows:
        if previous == "n" and kind == "p":
            y += 1.66     # NMOS gate bus, PMOS gate bus, n-well edge
        elif previous is not None:
            y += 1.2 if kind == "p" else 1.3
        pen.place(device, x_dev, y)
        strips = [db.DBox(b.left + x_dev, b.bottom + y, b.right + x_dev, b.top + y) for b in shapes_of(layout, device, METAL1)]
        gates = [db.DBox(b.left + x_dev, b.bottom + y, b.right + x_dev, b.top + y) for b in shapes_of(layout, device, GATPOLY)]
        placed.append((kind, y, strips, gates))
        y += finger[kind]
        previous = kind
    y_top_device = y
    y_ntap = y_top_device + TAP_GAP
    y_well = placed[[k for k, *_ in placed].index("p")][1] - WELL_OVER
    top = y_ntap + TAP + WELL_OVER

    x_gate = {"n": x_dev + 0.5, "p": x_dev + row_width - 0.5}
    gate_bus_y = {"n": [], "p": []}
    for kind, y0, strips, gates in placed:
        w = finger[kind]
        # gates: poly bar beyond the active, contacts, Metal1 bus
        if kind == "n":
            bar, cut, bus = (y0 + w + 0.18, y0 + w + 0.68), (y0 + w + 0.35, y0 + w + 0.51), (y0 + w + 0.30, y0 + w + 0.56)
        else:
            bar, cut, bus = (y0 - 0.68, y0 - 0.18), (y0 - 0.51, y0 - 0.35), (y0 - 0.56, y0 - 0.30)
        pen.rect(GATPOLY, gates[0].left, bar[0], gates[-1].right, bar[1])
        for gate in gates:
            xc = gate.center().x
            pen.rect(CONT, xc - 0.08, cut[0], xc + 0.08, cut[1])
        pen.rect(METAL1, min(gates[0].left, x_gate[kind] - 0.25), bus[0], max(gates[-1].right, x_gate[kind] + 0.25), bus[1])
        gate_bus_y[kind].append((bus[0] + bus[1]) / 2)
        # A (inner strips) and B (outer strips) rails on Metal2
        for r1, r2, net in rails(y0, w):
            if net == "A":
                pen.rect(METAL2, 0, r1, strips[-1].right, r2)
            else:
                pen.rect(METAL2, strips[0].center().x - 0.3, r1, x_right, r2)
            for index, strip in enumerate(strips):
                if "BA"[index % 2] != net:
                    continue
                xc = strip.center().x
                count = 2 if r2 - r1 >= 0.7 else 1
                middle = snap((r1 + r2) / 2)
                cuts = [middle - 0.095] if count == 1 else [middle - 0.3, middle + 0.11]
                for c in cuts:
                    pen.rect(VIA1, xc - 0.095, c, xc + 0.095, c + 0.19)
                pen.rect(METAL1, xc - 0.145, cuts[0] - 0.05, xc + 0.145, cuts[-1] + 0.24)

    # collectors
    y_first = placed[0][1]
    pins = {"A": [(METAL2, pen.rect(METAL2, 0, y_first, COLLECTOR, y_top_device))],
            "B": [(METAL2, pen.rect(METAL2, x_right - COLLECTOR, y_first, x_right, y_top_device))]}

    # gate stacks: Metal1 bus, Via1, Metal2 pad, Via2, Metal3 line down to the bottom edge
    for kind, net in (("n", "G"), ("p", "GB")):
        x = x_gate[kind]
        for yc in gate_bus_y[kind]:
            pen.rect(VIA1, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
            pen.rect(METAL2, x - 0.3, yc - 0.15, x + 0.3, yc + 0.15)
            pen.rect(VIA2, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
        pen.rect(METAL3, x - 0.2, 0, x + 0.2, max(gate_bus_y[kind]) + 0.2)
        pins[net] = [(METAL3, pen.rect(METAL3, x - 0.5, 0, x + 0.5, 1.0))]

    # ties: ptap under the NMOS, ntap over and beside the PMOS
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % snap(x_right - 2 * WELL_OVER), "l": "%gu" % TAP})
    pen.place(ptap, WELL_OVER, y_ptap)
    # The ntap is drawn, not the ntap1 PCell: the PCell's nBuLay, in a ring, fails
    # the isolated-PWell rules.
    y_column = y_well + WELL_OVER
    ntap_boxes = [(WELL_OVER, y_ntap, x_right - WELL_OVER, y_ntap + TAP)]
    ntap_boxes += [(x, y_column, x + TAP, y_ntap + TAP) for x in (WELL_OVER, x_right - WELL_OVER - TAP)]
    for x1, y1, x2, y2 in ntap_boxes:
        pen.rect(ACTIV, x1, y1, x2, y2)
        pen.rect(METAL1, x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    pen.vias(CONT, WELL_OVER + 0.12, y_ntap + 0.12, x_right - WELL_OVER - 0.12, y_ntap + TAP - 0.12, 0.16, 0.2)
    for x in (WELL_OVER, x_right - WELL_OVER - TAP):
        pen.vias(CONT, x + 0.12, y_column + 0.12, x + TAP - 0.12, y_ntap - 0.3, 0.16, 0.2)
    pen.rect(NWELL, 0, y_well, x_right, top)
    pen.rect(THICKOX, 0, 0, x_right, top)

    # VSS and VDD on Metal2 (VSS kept clear of the G and GB pins)
    x_vss = x_gate["p"] + 1.0
    pen.vias(VIA1, x_vss + 0.1, y_ptap + 0.1, x_right - WELL_OVER - 0.2, y_ptap + TAP - 0.1, 0.19, 0.29)
    pins["VSS"] = [(METAL2, pen.rect(METAL2, x_vss, 0, x_right - WELL_OVER, y_ptap + TAP))]
    pen.vias(VIA1, WELL_OVER + 0.2, y_ntap + 0.1, x_right - WELL_OVER - 0.2, y_ntap + TAP - 0.1, 0.19, 0.29)
    pins["VDD"] = [(METAL2, pen.rect(METAL2, WELL_OVER, y_ntap, x_right - WELL_OVER, top))]
    return cell, pins


# ---- SAPLOW_CORE ----
# X: one TopMetal1 line a side, mirrored about the axis, equal lengths (S_YS lies under
# the XN stub only); no phase track or riser crosses X or runs beside it

AXIS = 68.0             # common axis of the Cs array and the pair's quad
CELL_WIDTH = 2 * AXIS
Y_BAND = 20.0           # bottom of S_IN, S_FL, S_OR
Y_VDD_RAIL = (58.0, 59.5)    # Metal2
Y_VSS_RAIL = (60.0, 61.5)    # Metal4
Y_CAPS = 62.0
Y_UPPER = 180.0         # bottom of S_YS, S_BY, S_FB
Y_X_STUB = (186.0, 188.0)    # TopMetal1 X branch to S_FB and the side edge
Y_W = (196.5, 197.5)         # Metal4 W to the S_BY/S_FB junction
Y_X_JOG = (199.0, 201.0)     # TopMetal1 X jog to the pair's gate pin
Y_PAIR = 203.0
Y_YN, Y_YP, Y_WN = (239.5, 240.5), (241.5, 242.5), (243.5, 244.5)   # Metal4 tracks of the Y band
Y_RES = 246.0
TRUNK_VSS = ((0.0, 2.5), (CELL_WIDTH - 2.5, CELL_WIDTH))     # Metal3
TRUNK_VDD = ((3.5, 6.0), (CELL_WIDTH - 6.0, CELL_WIDTH - 3.5))
S_FB_GAP = 20.0         # axis to the S_FB cells' inner edge

# phase tracks (Metal4, 1 um, 2 um pitch): bottom bus index and upper-row index
BUS = {"PH1EB": 0, "PH1E": 1, "PH1RB": 2, "PH1R": 3, "PH2B": 4, "PH2": 5, "PH1B": 6, "PH1": 7}
UPPER = {"PH1EB": 0, "PH1E": 1, "PH1RB": 2, "PH1R": 3, "PH2B": 4, "PH2": 5}
RISERS_LEFT = {"PH2": -51.0, "PH2B": -52.8, "PH1R": -54.6, "PH1RB": -56.4, "PH1E": -58.2, "PH1EB": -60.0}
RISERS_RIGHT = {"PH1R": 40.0, "PH1RB": 41.8, "PH1E": 43.6, "PH1EB": 45.4}
# the tail switch's phases: riser, Metal2 lane under the VDD trunk where XN's stub
# crosses (the trunk shields them from X), its lower and upper jogs (the upper ones
# 8 um clear of the stub), upper riser
TAIL_PHASES = {"PTS": (-49.2, (3.75, 4.25), (150.0, 150.6), (197.6, 198.2), (6.4, 7.2)),
               "PTG": (-47.4, (4.65, 5.15), (151.0, 151.6), (196.6, 197.2), (7.7, 8.5))}
LANES_CLEAR = 5.45      # upper left VDD rail's start, clear of the lanes


def bus_y(net):
    y = 2.5 + 2 * BUS[net]
    return y, y + 1.0


def upper_y(net):
    y = 167.5 + 2 * UPPER[net]
    return y, y + 1.0


class Placed:
    """A part placed in the top cell, optionally mirrored about its vertical centre line."""

    def __init__(self, pen, part, x, y, mirror=False):
        cell, self.pins = part
        self.width = cell.dbbox().right
        self.height = cell.dbbox().top
        if mirror:
            self.trans = db.DTrans(db.DTrans.M90, db.DVector(snap(x + self.width), snap(y)))
        else:
            self.trans = db.DTrans(db.DVector(snap(x), snap(y)))
        pen.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.x, self.y = x, y

    def pin(self, net, layer=None):
        boxes = [box for lay, box in self.pins[net] if layer is None or lay == layer]
        return self.trans * boxes[0]


def draw_core(layout):
    top = layout.create_cell("saplow_core")
    pen = Pen(layout, top)
    r = pen.rect
    a = AXIS

    caps = draw_caps(layout)
    pair = draw_pair(layout)
    res = draw_res(layout)
    tg_in = draw_tg(layout, "in", *TG_SIZES["S_IN"])
    tg_fl = draw_tg(layout, "fl", *TG_SIZES["S_FL"])
    tg_or = draw_tg(layout, "or", *TG_SIZES["S_OR"])
    tg_small = draw_tg(layout, "small", *TG_SIZES["S_FB"])   # S_FB, S_BY and S_YS
    w_in, w_fl, w_or = (c[0].dbbox().right for c in (tg_in, tg_fl, tg_or))
    w_small = tg_small[0].dbbox().right

    # ---- placement
    # bottom band, N half mirrored: INN | S_IN_N | PN | S_FL_N | OUTN | S_OR | OUTP | S_FL_P | PP | S_IN_P | INP
    s_or = Placed(pen, tg_or, a - w_or / 2, Y_BAND, mirror=True)
    s_fl_n = Placed(pen, tg_fl, s_or.x - w_fl, Y_BAND)
    s_in_n = Placed(pen, tg_in, s_fl_n.x - w_in, Y_BAND, mirror=True)
    s_fl_p = Placed(pen, tg_fl, s_or.x + w_or, Y_BAND, mirror=True)
    s_in_p = Placed(pen, tg_in, s_fl_p.x + w_fl, Y_BAND)
    # the Cs array and the pair mirrored, N on the left, so that the pair's YN/YP
    # line up with R_L's YN/YP without a crossing
    cs = Placed(pen, caps, a - caps[0].dbbox().right / 2, Y_CAPS, mirror=True)
    quad = (pair[1]["XP"][0][1].center().x + pair[1]["XN"][0][1].center().x) / 2
    pre = Placed(pen, pair, a - (pair[0].dbbox().right - quad), Y_PAIR, mirror=True)
    y_centre = (res[1]["YP"][0][1].center().x + res[1]["YN"][0][1].center().x) / 2
    rl = Placed(pen, res, a - y_centre, Y_RES)
    # upper rows: YP | S_YS | YN | S_BY_N | WN | S_FB_N | XN  and  XP | S_FB_P | WP | S_BY_P | YP
    s_fb_n = Placed(pen, tg_small, a - S_FB_GAP - w_small, Y_UPPER, mirror=True)
    s_by_n = Placed(pen, tg_small, s_fb_n.x - w_small, Y_UPPER, mirror=True)
    s_ys = Placed(pen, tg_small, s_by_n.x - w_small, Y_UPPER)
    s_fb_p = Placed(pen, tg_small, a + S_FB_GAP, Y_UPPER)
    s_by_p = Placed(pen, tg_small, s_fb_p.x + w_small, Y_UPPER)

    top_y = rl.y + rl.height
    labels = []     # (net, layer, box, pin)

    # ---- trunks
    for x1, x2 in TRUNK_VSS:
        r(METAL3, x1, 0, x2, top_y)
    for x1, x2 in TRUNK_VDD:
        r(METAL3, x1, 0, x2, Y_RES + 2.7)
    labels.append(("VSS", METAL3, db.DBox(TRUNK_VSS[0][0], 0, TRUNK_VSS[0][1], 1.0), True))
    labels.append(("VDD", METAL3, db.DBox(TRUNK_VDD[0][0], 0, TRUNK_VDD[0][1], 1.0), True))

    def to_trunk(trunks, side, y1, y2, low):
        """A via stack from a horizontal on layer low up to the left or right trunk."""
        x1, x2 = trunks[side]
        if low == METAL4:
            pen.cut(VIA3, x1, y1, x2, y2)
        else:
            pen.stack(x1 + 0.1, y1, x2 - 0.1, y2, low, METAL3)

    # ---- phase lines
    bus = {}        # net -> list of x ranges that meet its bottom track
    upper = {}      # (net, side) -> x ranges that meet its upper track

    def gate_stub(pin, net, track, down_to=None):
        """Metal3 from a switch's gate pin down to its Metal4 track."""
        y1 = track[0] if down_to is None else down_to
        r(METAL3, pin.left, y1, pin.right, pin.top)
        pen.cut(VIA3, pin.left, track[0], pin.right, track[1])
        return (pin.left, pin.right)

    gates_bottom = [(s_in_n, "PH1", "PH1B"), (s_in_p, "PH1", "PH1B"), (s_fl_n, "PH2", "PH2B"),
                    (s_fl_p, "PH2", "PH2B"), (s_or, "PH2B", "PH2")]
    for part, g, gb in gates_bottom:
        for pin_name, net in (("G", g), ("GB", gb)):
            pin = part.pin(pin_name)
            port = part is s_in_n
            bus.setdefault(net, []).append(gate_stub(pin, net, bus_y(net), 0.0 if port else None))
            if port:
                labels.append((net, METAL3, db.DBox(pin.left, 0, pin.right, 1.0), True))
    for net, dx in RISERS_LEFT.items():
        x1, x2 = a + dx, a + dx + 1.0
        r(METAL3, x1, 0, x2, upper_y(net)[1])
        pen.cut(VIA3, x1, bus_y(net)[0], x2, bus_y(net)[1])
        pen.cut(VIA3, x1, upper_y(net)[0], x2, upper_y(net)[1])
        bus.setdefault(net, []).append((x1, x2))
        upper.setdefault((net, "left"), []).append((x1, x2))
        labels.append((net, METAL3, db.DBox(x1, 0, x2, 1.0), True))
    for net, dx in RISERS_RIGHT.items():
        x1, x2 = a + dx, a + dx + 1.0
        r(METAL3, x1, bus_y(net)[0], x2, upper_y(net)[1])
        pen.cut(VIA3, x1, bus_y(net)[0], x2, bus_y(net)[1])
        pen.cut(VIA3, x1, upper_y(net)[0], x2, upper_y(net)[1])
        bus.setdefault(net, []).append((x1, x2))
        upper.setdefault((net, "right"), []).append((x1, x2))
    gates_upper = [(s_ys, "PH2", "PH2B", "left"), (s_by_n, "PH1R", "PH1RB", "left"),
                   (s_fb_n, "PH1E", "PH1EB", "left"), (s_fb_p, "PH1E", "PH1EB", "right"),
                   (s_by_p, "PH1R", "PH1RB", "right")]
    for part, g, gb, side in gates_upper:
        for pin_name, net in (("G", g), ("GB", gb)):
            upper[(net, side)].append(gate_stub(part.pin(pin_name), net, upper_y(net)))
    for net, spans in bus.items():
        r(METAL4, min(s[0] for s in spans), bus_y(net)[0], max(s[1] for s in spans), bus_y(net)[1])
    for (net, side), spans in upper.items():
        r(METAL4, min(s[0] for s in spans), upper_y(net)[0], max(s[1] for s in spans), upper_y(net)[1])

    # ---- inputs and outputs: Metal3 from the collectors down to the bottom edge
    def collector_drop(net, boxes):
        x1, x2 = min(b.left for b in boxes), max(b.right for b in boxes)
        y = max(b.bottom for b in boxes)
        r(METAL3, x1, 0, x2, y + 3.6)
        pen.cut(VIA2, x1, y + 0.2, x2, y + 3.6)
        labels.append((net, METAL3, db.DBox(x1, 0, x2, 1.0), True))

    collector_drop("INN", [s_in_n.pin("B")])
    collector_drop("INP", [s_in_p.pin("B")])
    collector_drop("OUTN", [s_fl_n.pin("B"), s_or.pin("B")])
    collector_drop("OUTP", [s_or.pin("A"), s_fl_p.pin("B")])

    # ---- P: Cs bottom plates down to the S_IN/S_FL junction
    for net, s_in, s_fl in (("PN", s_in_n, s_fl_n), ("PP", s_in_p, s_fl_p)):
        plate = cs.pin(net, METAL3)
        joint = [s_in.pin("A"), s_fl.pin("A")]
        x1 = min([plate.left] + [b.left for b in joint])
        x2 = max([plate.right] + [b.right for b in joint])
        y = max(b.bottom for b in joint)
        r(METAL3, x1, y + 2.0, x2, plate.top)
        pen.cut(VIA2, x1, y + 2.0, x2, s_fl.pin("A").top - 0.2)
        labels.append((net, METAL3, db.DBox(x1, y + 2.0, x2, y + 3.0), False))

    # ---- bottom band supplies
    r(METAL2, TRUNK_VDD[0][0], Y_VDD_RAIL[0], TRUNK_VDD[1][1], Y_VDD_RAIL[1])
    for side in (0, 1):
        pen.cut(VIA2, TRUNK_VDD[side][0], Y_VDD_RAIL[0], TRUNK_VDD[side][1], Y_VDD_RAIL[1])
    for part in (s_in_n, s_in_p):
        pad = part.pin("VDD")
        r(METAL2, pad.left, pad.bottom, pad.right, Y_VDD_RAIL[1])
    for part, half in ((s_fl_n, 3.0), (s_fl_p, 3.0), (s_or, 2.0)):
        pad = part.pin("VDD")
        xc = pad.center().x
        r(METAL2, xc - half, pad.bottom, xc + half, Y_VDD_RAIL[1])
    # ptap Metal1 of the band joined into one strip, out to both VSS trunks
    tap = (Y_BAND + 0.72, Y_BAND + 1.52)
    r(METAL1, TRUNK_VSS[0][0], tap[0], TRUNK_VSS[1][1], tap[1])
    to_trunk(TRUNK_VSS, 0, *tap, METAL1)
    to_trunk(TRUNK_VSS, 1, *tap, METAL1)
    # Cs dummies: VSS pin to a Metal4 rail between both trunks
    r(METAL4, TRUNK_VSS[0][0], Y_VSS_RAIL[0], TRUNK_VSS[1][1], Y_VSS_RAIL[1])
    to_trunk(TRUNK_VSS, 0, *Y_VSS_RAIL, METAL4)
    to_trunk(TRUNK_VSS, 1, *Y_VSS_RAIL, METAL4)
    dummy = cs.pin("VSS", METAL3)
    r(METAL4, dummy.left, Y_VSS_RAIL[0], dummy.right, dummy.top)   # the array's via stack has the Via3

    # ---- upper rows' supplies
    for row, side in (((s_ys, s_by_n, s_fb_n), 0), ((s_fb_p, s_by_p), 1)):
        pads = [p.pin("VDD") for p in row]
        y1, y2 = pads[0].bottom, pads[0].top
        x1, x2 = min(p.left for p in pads), max(p.right for p in pads)
        if side == 0:
            # on the left, only the trunk's inner edge: the tail phases' lanes pass under it
            r(METAL2, LANES_CLEAR, y1, x2, y2)
            pen.cut(VIA2, LANES_CLEAR, y1, TRUNK_VDD[0][1], y2)
        else:
            r(METAL2, x1, y1, TRUNK_VDD[1][1], y2)
            pen.cut(VIA2, TRUNK_VDD[1][0], y1, TRUNK_VDD[1][1], y2)
        tap = (Y_UPPER + 0.72, Y_UPPER + 1.52)
        if side == 0:
            r(METAL1, TRUNK_VSS[0][0], tap[0], x2, tap[1])
        else:
            r(METAL1, x1, tap[0], TRUNK_VSS[1][1], tap[1])
        to_trunk(TRUNK_VSS, side, *tap, METAL1)

    # ---- X: Cs top plates to the pair's gates, S_FB and the side edge
    for net, s_fb, side in (("XN", s_fb_n, -1), ("XP", s_fb_p, 1)):
        plate = cs.pin(net, TOPMETAL1)
        gate = pre.pin(net)
        r(TOPMETAL1, plate.left, plate.bottom, plate.right, Y_X_JOG[1])
        xg = gate.center().x
        if side < 0:
            r(TOPMETAL1, plate.left, Y_X_JOG[0], xg + 1.0, Y_X_JOG[1])
            r(TOPMETAL1, 0, Y_X_STUB[0], plate.right, Y_X_STUB[1])
            edge = db.DBox(0, Y_X_STUB[0], 2.0, Y_X_STUB[1])
        else:
            r(TOPMETAL1, xg - 1.0, Y_X_JOG[0], plate.right, Y_X_JOG[1])
            r(TOPMETAL1, plate.left, Y_X_STUB[0], CELL_WIDTH, Y_X_STUB[1])
            edge = db.DBox(CELL_WIDTH - 2.0, Y_X_STUB[0], CELL_WIDTH, Y_X_STUB[1])
        labels.append((net, TOPMETAL1, edge, True))
        # stack down to the pair's gate pin
        y1, y2 = Y_X_JOG[0] + 0.2, Y_X_JOG[1] - 0.2
        pen.stack(xg - 0.7, y1, xg + 0.7, y2, METAL3, TOPMETAL1)
        r(METAL3, gate.left, y1, gate.right, gate.top)
        # stack down to S_FB's A collector
        col = s_fb.pin("A")
        pen.stack(col.left + 0.1, Y_X_STUB[0], col.right - 0.1, Y_X_STUB[1], METAL2, TOPMETAL1)

    # ---- Y band
    for net, track in (("YN", Y_YN), ("YP", Y_YP)):
        lower, upper_pin = pre.pin(net), rl.pin(net)
        jog = (Y_YP[1] - 0.5, Y_YP[1] + 0.5) if net == "YN" else (Y_WN[0] - 1.0, Y_WN[0])
        r(METAL3, lower.left, lower.bottom, lower.right, jog[1])
        r(METAL3, min(lower.left, upper_pin.left), jog[0], max(lower.right, upper_pin.right), jog[1])
        r(METAL3, upper_pin.left, jog[0], upper_pin.right, upper_pin.top)
        pen.cut(VIA3, lower.left, track[0], lower.right, track[1])
        labels.append((net, METAL3, db.DBox(lower.left, lower.top, lower.right, lower.top + 1.0), False))

    def drop(x1, x2, y_track, collector_top=None, y_bottom=None):
        """Metal3 from a Metal4 track down onto collectors (Via2 near their top) or to y_bottom."""
        bottom = collector_top - 3.7 if y_bottom is None else y_bottom
        r(METAL3, x1, bottom, x2, y_track[1])
        pen.cut(VIA3, x1, y_track[0], x2, y_track[1])
        if collector_top is not None:
            pen.cut(VIA2, x1, bottom, x2, collector_top)

    # YN to S_YS B / S_BY_N B; YP to S_YS A and S_BY_P B
    yn_col = s_ys.pin("B")
    yn_x = (yn_col.left + 0.1, yn_col.right - 0.4)   # 0.6 um clear of the pair's ring
    drop(*yn_x, Y_YN, yn_col.top)
    r(METAL4, yn_x[0], Y_YN[0], pre.pin("YN").right, Y_YN[1])
    yp_left = s_ys.pin("A")
    yp_right = s_by_p.pin("B")
    drop(yp_left.left + 0.1, yp_left.right - 0.1, Y_YP, yp_left.top)
    drop(yp_right.left + 0.1, yp_right.right - 0.1, Y_YP, yp_right.top)
    r(METAL4, yp_left.left + 0.1, Y_YP[0], yp_right.right - 0.1, Y_YP[1])

    # W: from R_FB's far ends to the S_BY/S_FB junctions
    wn_pin, wp_pin = rl.pin("WN"), rl.pin("WP")
    wn_x = (yp_left.left - 1.9, yp_left.left - 0.7)
    r(METAL3, wn_pin.left, Y_WN[0], wn_pin.right, wn_pin.top)
    pen.cut(VIA3, wn_pin.left, Y_WN[0], wn_pin.right, Y_WN[1])
    r(METAL4, wn_x[0], Y_WN[0], wn_pin.right, Y_WN[1])
    drop(*wn_x, Y_WN, y_bottom=Y_W[0])
    pen.cut(VIA3, wn_x[0], Y_W[0], wn_x[1], Y_W[1])
    r(METAL3, wp_pin.left, Y_W[0], wp_pin.right, wp_pin.top)
    pen.cut(VIA3, wp_pin.left, Y_W[0], wp_pin.right, Y_W[1])
    for net, part, x_from in (("WN", s_fb_n, wn_x[0]), ("WP", s_by_p, wp_pin.right)):
        joint = part.x
        col_top = part.pin("A").top
        r(METAL4, min(x_from, joint - 1.0), Y_W[0], max(x_from, joint + 1.0), Y_W[1])
        r(METAL3, joint - 1.0, col_top - 3.7, joint + 1.0, Y_W[1])
        pen.cut(VIA3, joint - 1.0, Y_W[0], joint + 1.0, Y_W[1])
        pen.cut(VIA2, joint - 1.0, col_top - 3.7, joint + 1.0, col_top)
        labels.append((net, METAL3, db.DBox(joint - 1.0, Y_W[0] - 1.5, joint + 1.0, Y_W[0] - 0.5), False))

    # ---- tail bias and VSS out to the left edge
    for net in ("VBT", "VBTC", "VSS"):
        pin = pre.pin(net)
        r(METAL2, 0, pin.bottom, pin.right, pin.top)
        if net == "VSS":
            pen.cut(VIA2, TRUNK_VSS[0][0], pin.bottom, TRUNK_VSS[0][1], pin.top)
        else:
            labels.append((net, METAL2, db.DBox(0, pin.bottom, 1.0, pin.top), True))

    # ---- tail switch phases: up from the bottom edge beside the phase risers
    for net, (dx, lane, low, high, up) in TAIL_PHASES.items():
        x1, x2 = a + dx, a + dx + 1.0
        pin = pre.pin(net)
        r(METAL3, x1, 0, x2, low[1])
        pen.cut(VIA2, x1, low[0], x2, low[1])
        r(METAL2, lane[0], low[0], x2, low[1])
        r(METAL2, lane[0], low[0], lane[1], high[1])
        r(METAL2, lane[0], high[0], up[1], high[1])
        pen.cut(VIA2, up[0], high[0], up[1], high[1])
        r(METAL3, up[0], high[0], up[1], pin.top)
        pen.cut(VIA2, up[0], pin.bottom, up[1], pin.top)
        r(METAL2, up[0], pin.bottom, pin.right, pin.top)
        labels.append((net, METAL3, db.DBox(x1, 0, x2, 1.0), True))
    for net in ("TAIL", "TAILM"):
        pin = pre.pin(net)
        r(METAL3, pin.left, pin.bottom, pin.right, pin.top)
        labels.append((net, METAL3, pin, False))

    # ---- R_L and R_FB supplies
    vdd = rl.pin("VDD")
    r(METAL4, TRUNK_VDD[0][0], vdd.bottom, vdd.right, vdd.top)
    pen.cut(VIA3, vdd.left, vdd.bottom, vdd.right, vdd.top)
    pen.cut(VIA3, TRUNK_VDD[0][0], vdd.bottom, TRUNK_VDD[0][1], vdd.top)
    for _, box in rl.pins["VSS"]:
        pin = rl.trans * box
        if pin.center().x < a:
            r(METAL4, 0, pin.bottom, pin.right, pin.top)
            pen.cut(VIA3, TRUNK_VSS[0][0], pin.bottom, TRUNK_VSS[0][1], pin.top)
        else:
            r(METAL4, pin.left, pin.bottom, CELL_WIDTH, pin.top)
            pen.cut(VIA3, TRUNK_VSS[1][0], pin.bottom, TRUNK_VSS[1][1], pin.top)
        pen.cut(VIA3, pin.left, pin.bottom, pin.right, pin.top)

    for net, layer, box, pin in labels:
        pen.label(net, layer, box, pin)
    return top


def write_png(layout, path, width=640):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "saplow_core"
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(path, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
    sys.path.append(kit + "/python")
    sys.path.append(kit + "/python/pycell4klayout-api/source/python")
    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

    if len(sys.argv) != 3:
        sys.exit("usage: saplow_core.py OUT.gds OUT.png")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    draw_core(layout)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
    write_png(layout, sys.argv[2])
