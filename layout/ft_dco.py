# ft_dco.py: the layout of the DCO core ft_dco from the kit's PCells and standard cells (KLayout, batch).
# Symmetric about x = 0: the a side (ta) is drawn at x < 0 and mirrored for the b side (tb).
# From the bottom edge up: coil ports, tank (fixed MIMs, band bank, fine bank, P unit), pair, tail DAC.
import os
import pya

OUT = os.environ.get('FT_DCO_GDS', 'build/gds/ft_dco.gds')
LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'M2': (10, 0), 'pSD': (14, 0),
          'V1': (19, 0), 'V2': (29, 0), 'M3': (30, 0), 'NWell': (31, 0), 'V3': (49, 0), 'M4': (50, 0),
          'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0), 'TV2': (133, 0), 'TM2': (134, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
# the cut above each metal: size, space (the array rule), enclosure by the metals below and above
CUTS = [('V1', .19, .29, .05, .05), ('V2', .19, .29, .05, .05), ('V3', .19, .29, .05, .05),
        ('V4', .19, .29, .05, .05), ('TV1', .42, .42, .10, .42), ('TV2', .90, 1.06, .50, .50)]


def sn(v):
    """onto the kit's 5 nm grid"""
    return round(round(v / 0.005) * 0.005, 3)


class Lay:
    """the top cell; everything drawn goes through the transform T (identity, or M90 for the b side)"""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.lib = pya.Library.library_by_name('SG13_dev')
        self.std, self.stdcells = None, {}
        self.T = pya.DTrans()

    def box(self, layer, x1, y1, x2, y2):
        b = self.T * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.ly.layer(*LAYERS[layer])).insert(pya.DBox(sn(b.left), sn(b.bottom), sn(b.right), sn(b.top)))

    def label(self, metal, text, x, y):
        p = self.T * pya.DPoint(x, y)
        self.top.shapes(self.ly.layer(LAYERS[metal][0], 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(sn(p.x), sn(p.y)))))

    def pcell(self, name, t, **params):
        ci = self.ly.add_pcell_variant(self.lib, self.lib.layout().pcell_id(name), params)
        self.top.insert(pya.DCellInstArray(ci, self.T * t))
        return self.ly.cell(ci)

    def stdcell(self, name, x, y):
        if self.std is None:
            self.std = pya.Layout()
            self.std.read(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
        if name not in self.stdcells:
            c = self.ly.create_cell(name)
            c.copy_tree(self.std.cell(name))
            self.stdcells[name] = c.cell_index()
        self.top.insert(pya.DCellInstArray(self.stdcells[name], self.T * pya.DTrans(sn(x), sn(y))))

    def cuts(self, cut, size, space, x1, y1, x2, y2):
        """as many cuts as fit in the box, centred"""
        nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        ox = (x1 + x2 - nx * size - (nx - 1) * space) / 2
        oy = (y1 + y2 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(cut, ox + i * (size + space), oy + j * (size + space),
                         ox + i * (size + space) + size, oy + j * (size + space) + size)

    def stack(self, x1, y1, x2, y2, lo, hi):
        """a via stack: the metals lo..hi over the box, with the cuts between them"""
        a, b = METALS.index(lo), METALS.index(hi)
        for i in range(a, b + 1):
            self.box(METALS[i], x1, y1, x2, y2)
        for i in range(a, b):
            cut, size, space, e1, e2 = CUTS[i]
            e = max(e1, e2)
            self.cuts(cut, size, space, x1 + e, y1 + e, x2 - e, y2 - e)

    def via(self, x, y, lo, hi, w=0.42):
        """single cuts centred at (x, y) from lo up to hi, with a w square of every metal above lo"""
        a, b = METALS.index(lo), METALS.index(hi)
        for i in range(a, b):
            self.box(CUTS[i][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.box(METALS[i + 1], x - w / 2, y - w / 2, x + w / 2, y + w / 2)

    def wire(self, metal, w, *pts):
        """a Manhattan path of width w through the points"""
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            self.box(metal, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)


class Mos:
    """a kit MOS PCell placed with its diffusion's lower left corner at (x, y) after the rotation rot;
    straps are drawn in the device's own frame: fingers along y, the even strips sources, the odd drains"""

    def __init__(self, lay, kind, x, y, w, l, ng, rot=0):
        self.lay = lay
        c = lay.ly.cell(lay.ly.add_pcell_variant(lay.lib, lay.lib.layout().pcell_id(kind), {'w': w, 'l': l, 'ng': ng}))
        reg = lambda n: pya.Region(c.begin_shapes_rec(lay.ly.layer(*LAYERS[n]))).merged()
        um = lambda b: (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
        act, poly, m1 = reg('Activ'), reg('GatPoly'), reg('M1')
        ax1, ay1, ax2, ay2 = um(act.bbox())
        self.act_bot, self.act_top, self.width = ay1, ay2, ax2
        self.poly_bot, self.poly_top = um(poly.bbox())[1], um(poly.bbox())[3]
        self.gates = sorted(um(p.bbox())[0:3:2] for p in poly.each())
        self.strips = sorted(um(p.bbox())[0:3:2] for p in m1.each())
        self.m1_bot, self.m1_top = um(m1.bbox())[1], um(m1.bbox())[3]
        r = pya.DTrans(rot, False, 0, 0)
        b = r * pya.DBox(ax1, ay1, ax2, ay2)
        self.t = pya.DTrans(rot, False, sn(x - b.left), sn(y - b.bottom))
        lay.pcell(kind, self.t, w=w, l=l, ng=ng)

    def box(self, layer, x1, y1, x2, y2):
        b = self.t * pya.DBox(x1, y1, x2, y2)
        self.lay.box(layer, b.left, b.bottom, b.right, b.top)
        return (b.left, b.bottom, b.right, b.top)

    def gate_bar(self, side='top', h=0.26):
        """a poly strap over every gate beyond the diffusion, one contact a gate, and a Metal1 bar h high"""
        if side == 'top':
            m1a = max(self.act_top + 0.09, self.m1_top + 0.18)
            c1 = m1a + 0.05
            m1b = m1a + max(h, 0.26)
            ext = (self.poly_top - 0.01, c1 - 0.06)
        else:
            m1b = min(self.act_bot - 0.09, self.m1_bot - 0.18)
            c1 = m1b - 0.21
            m1a = m1b - max(h, 0.26)
            ext = (c1 + 0.22, self.poly_bot + 0.01)
        gx1, gx2 = self.gates[0][0] - 0.1, self.gates[-1][1] + 0.1
        self.box('GatPoly', gx1, c1 - 0.07, gx2, c1 + 0.23)
        for a, b in self.gates:
            if max(ext) > min(ext) + 0.001:
                self.box('GatPoly', a, min(ext), b, max(ext))
            n = max(1, int((b - a - 0.16) / 0.34) + 1)
            for k in range(n):
                xc = (a + b) / 2 + (k - (n - 1) / 2) * 0.34
                self.box('Cont', xc - 0.08, c1, xc + 0.08, c1 + 0.16)
        return self.box('M1', gx1, m1a, gx2, m1b)

    def sd(self, which):
        return [s for i, s in enumerate(self.strips) if which == 'SD' or i % 2 == (0 if which == 'S' else 1)]

    def sd_bar(self, which, side='bottom', h=0.3):
        """a Metal1 bar beyond the diffusion joining the sources, the drains or both"""
        st = self.sd(which)
        if side == 'bottom':
            y2 = self.m1_bot - 0.18
            y1, ys = y2 - h, (y2 - h, self.m1_bot + 0.01)
        else:
            y1 = self.m1_top + 0.18
            y2, ys = y1 + h, (self.m1_top - 0.01, y1 + h)
        for a, b in st:
            self.box('M1', a, ys[0], b, ys[1])
        return self.box('M1', st[0][0], y1, st[-1][1], y2)

    def sd_pads(self, which):
        """a via on every contact pad of a narrow device and a Metal2 rail over them: the node keeps
        no Metal1 beyond the pads (Magic counts a node's Metal1 as the source area of a device whose
        source and drain are that node)"""
        st = self.sd(which)
        for a, b in st:
            c = (a + b) / 2
            self.box('M1', c - 0.105, -0.175, c + 0.105, 0.255)
            p = self.t * pya.DBox(c - 0.095, 0.015, c + 0.095, 0.205)
            self.lay.box('V1', p.left, p.bottom, p.right, p.top)
        return self.box('M2', st[0][0] - 0.07, -0.4, st[-1][1] + 0.07, 0.27)

    def sd_strap(self, which, y1, y2):
        """a Metal2 strap across the device between y1 and y2 (device frame), one via column a strip"""
        st = self.sd(which)
        for a, b in st:
            c = (a + b) / 2
            self.box('M1', c - 0.105, y1, c + 0.105, y2)
            p = self.t * pya.DBox(c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05)
            self.lay.cuts('V1', .19, .29, p.left, p.bottom, p.right, p.top)
        return self.box('M2', st[0][0] - 0.05, y1, st[-1][1] + 0.05, y2)


def mirrored(lay, fn):
    """draw fn for the a side, then again mirrored about x = 0 for the b side"""
    for side, t in (('a', pya.DTrans()), ('b', pya.DTrans.M90)):
        lay.T = t
        fn(side)
    lay.T = pya.DTrans()


L = Lay('ft_dco')
tank = {'a': 'ta', 'b': 'tb'}

# ---------------------------------------------------------------- tank: x plan (a side, |x|)
XI = 17.6                 # inner edge of the MIMs' bottom plates (the switch column lies inside)
XO = XI + 25.4            # outer edge of the widest plate (the fixed capacitor)
XF = 45.0                 # inner edge of the fine bank's column
# fine column: a2 (gate bar inside), a shared ta stack column, a1 (gate bar outside)
XA2 = XF + 0.74           # a2's diffusion, outer edge
XA1 = XA2 + 2.56          # a1's diffusion, inner edge (the two rails 1.2 um apart)
XP = XA1 + 0.3 + 0.9 + 1.1  # substrate tap column (vss), inner edge
XB = XA1 + 0.62           # outer edge of the tank bus (over the fine bank's stacks)
XBI = XB - 29.7           # its inner edge: under 30 um wide, the widest TopMetal2 without slits
XSS, XDD = XP + 1.5, XP + 2.7  # vss and vdco straps (Metal2, 0.8 wide), inner edges
XC = XDD + 1.2            # driver cells, inner edge
YMIM = 4.6                # bottom of the fixed capacitor

# rows of the band bank: (bit, Cs side, Cp side or 0, switch w, ng, finger)
ROWS = [(5, 19.7, 0, '260u', 52, 5.0), (4, 13.97, 0, '130u', 26, 5.0), (3, 9.86, 0, '65u', 13, 5.0),
        (2, 7.0, 0, '32u', 8, 4.0), (1, 7.0, 7.85, '16u', 4, 4.0), (0, 7.0, 11.4, '8u', 2, 4.0)]
GAP = 3.0
mims = [('x', 24.2, 0, YMIM)]
y = YMIM + 24.2 + GAP
for bit, s, p, *_ in ROWS:
    h = max(s, p)
    mims.append((bit, s, p, y + (h - s) / 2))
    y += h + GAP
YTANK = y - GAP           # top of the last MIM row

m3_lines_a = []           # y of the band bank's Metal3 lines on the a side


def band_row(bit, s, p, w, ng, wf, ymc):
    """one bit of the band bank centred on ymc: the switch, its substrate tap and the two resistors"""
    ng_w = ng * 0.51 + 0.3
    yb = ymc - (1.7 + wf + 3.0) / 2 - 0.2
    L.pcell('ptap1', pya.DTrans(sn(-max(ng_w, 1.6) / 2), sn(yb)), w='%gu' % max(ng_w, 1.6), l='1u')
    L.stack(-0.5, yb + 0.2, 0.5, yb + 0.8, 'M1', 'M5')          # to the vss trunk
    yd = yb + 1.7
    m = Mos(L, 'nmos', -ng_w / 2, yd, w, '0.13u', ng)
    g = m.gate_bar('top')
    ya = (0.3, 1.5)                   # narrow straps, far apart: the off switch's a-b capacitance
    yb_ = (wf - 1.5, wf - 0.3)
    sa = m.sd_strap('D', *ya)         # drain: node a (lower strap, leaves to the left)
    sb = m.sd_strap('S', *yb_)        # source: node b (upper strap, leaves to the right)
    xr = ng_w / 2 + 1.3
    for side, st in (('a', sa), ('b', sb)):
        L.T = pya.DTrans() if side == 'a' else pya.DTrans.M90
        # strap out to the stack onto the MIM's bottom plate
        x_end = -st[2] if side == 'b' else st[0]
        L.box('M2', -(XI - 0.4), st[1], x_end, st[3])
        L.stack(-(XI + 0.3), st[1], -(XI - 1.9), st[3], 'M2', 'M5')
        ym = (st[1] + st[3]) / 2
        L.pcell('rhigh', pya.DTrans(sn(-xr - 0.25), sn(ym + 0.28)), w='0.5u', l='3.4u', b=0)
        L.cuts('V1', .19, .29, -xr - 0.095, ym - 0.095, -xr + 0.095, ym + 0.095)
        ytop = ym + 0.28 + 3.68
        L.stack(-xr - 0.23, ytop - 0.2, -xr + 0.23, ytop + 0.2, 'M1', 'M3')
        if side == 'a':
            ykp = ytop
        else:
            L.wire('M3', 0.3, (-xr, ytop), (-xr, ykp))      # the b resistor sits one strap higher
    L.T = pya.DTrans()
    # b_p line across both resistors (drawn in full from the a side's point of view)
    L.wire('M3', 0.3, (-(XC + 1.44) + 0.97, ykp), (xr, ykp))
    ykn = ykp + 1.0
    xg = g[0] + 0.25
    L.box('M1', xg - 0.2, g[1], xg + 0.2, ykn + 0.2)
    L.stack(xg - 0.2, ykn - 0.2, xg + 0.2, ykn + 0.2, 'M1', 'M3')
    L.wire('M3', 0.3, (-(XC + 2.88) + 0.97, ykn), (xg, ykn))
    m3_lines_a.extend([ykp, ykn])
    # drivers at the left edge: band -> bn (switch gate) -> bp (resistors' far ends)
    yc = ykp - 1.0
    x1, x2 = -(XC + 2.88), -(XC + 1.44)
    L.stdcell('sg13g2_inv_1', x1, yc)
    L.stdcell('sg13g2_inv_1', x2, yc)
    L.box('M1', x1 + 0.855, yc + 1.52, x2 + 0.625, yc + 1.85)     # Y of the first to A of the second
    L.via(x1 + 0.97, ykn, 'M1', 'M3')
    L.via(x2 + 0.97, ykp, 'M1', 'M3')
    L.label('M1', 'band%d' % bit, x1 + 0.47, yc + 1.68)
    driver_rails(x1, yc, 2.88)


driver_rows = []


def driver_rails(x, yc, wd):
    """a driver row's rails out to the vdco and vss straps (Metal1, then a via onto the strap), a side frame"""
    driver_rows.append(yc)
    L.box('M1', x + wd - 0.1, yc + 3.56, -XDD + 0.1, yc + 4.0)
    L.cuts('V1', .19, .29, -(XDD + 0.75), yc + 3.6, -(XDD + 0.05), yc + 3.96)
    L.box('M1', x + wd - 0.1, yc - 0.22, -XSS + 0.1, yc + 0.22)
    L.cuts('V1', .19, .29, -(XSS + 0.75), yc - 0.18, -(XSS + 0.05), yc + 0.18)


# ---------------------------------------------------------------- tank: capacitors and buses
def tank_side(side):
    t = tank[side]
    for bit, s, p, y0 in mims:
        L.pcell('cmim', pya.DTrans(sn(-XI - 0.6 - s), sn(y0)), w='%gu' % s, l='%gu' % s)
        # top plate onto the bus: TopVia2 over the plate
        xr = -XI - 1.5 if bit in (1, 0) else -XBI - 0.5     # the bus's inner edge over this row
        L.cuts('TV2', .9, 1.06, -XI - 0.6 - s + 0.9, y0 + 0.9, min(-XI - 1.5, xr), y0 + s - 0.9)
        if p:
            # Cp to vss at the column's outer edge, its top plate joined to the Cs bottom plate by TopMetal1
            yp = y0 + s / 2 - p / 2
            L.pcell('cmim', pya.DTrans(sn(-XO + 0.6), sn(yp)), w='%gu' % p, l='%gu' % p)
            xt = -XI - 0.6 - s - 1.9
            L.box('TM1', -XO + 0.6 + p / 2, y0 + s / 2 - 1.0, xt + 0.42, y0 + s / 2 + 1.0)
            L.box('M5', xt - 0.62, y0 + s / 2 - 1.0, -XI - 0.6 - s, y0 + s / 2 + 1.0)
            L.cuts('TV1', .42, .42, xt - 0.52, y0 + s / 2 - 0.6, xt, y0 + s / 2 + 0.6)
            # Cp's bottom plate (vss) out to the vss strap on Metal3, not under the bus
            L.stack(-XO + 0.2, y0 + s / 2 - 0.5, -XO + 1.2, y0 + s / 2 + 0.5, 'M3', 'M5')
            L.box('M3', -XSS - 0.8, y0 + s / 2 - 0.2, -XO + 0.2, y0 + s / 2 + 0.2)
            L.via(-XSS - 0.4, y0 + s / 2, 'M2', 'M3')
    # bus: full width up to the band rows' smaller bits, then over the Cs column
    # bus: over the column and the fine bank up to the band bank's smaller bits, then over the Cs column
    wide_top = mims[4][3] + mims[4][1] + 1.5
    L.box('TM2', -XB, 0, -XBI, wide_top)
    L.box('TM2', -XI - 8.2, wide_top - 2.0, -XI, YPAIR + 6.0)
    L.label('TM2', t, -(XB + XBI) / 2, 1.0)
    # the fixed capacitor's bottom plate down to the vss bar
    L.box('M5', -XO, 0.8, -XI, YMIM)
    for x in range(6):
        L.stack(-XO + 0.5 + 4.1 * x, 0.8, -XO + 3.5 + 4.1 * x, 2.6, 'M2', 'M5')


def switch_rows():
    for (bit, s, p, w, ng, wf), (_, _, _, y0) in zip(ROWS, mims[1:]):
        band_row(bit, s, p, w, ng, wf, y0 + s / 2)


# ---------------------------------------------------------------- fine bank and P unit
# each sub-column from the bottom up: (bit, bottom of the device, height of its gate line); 'pp' and
# 'pn' are the P unit's two signs, each on both sides as the fine bits
# The lines run under the fixed capacitor (vss) or in the gaps between the band bank's plates, never
# under a switched plate, and 4.6 um apart (their drivers' rows; pn's buffer sits 0.7 um lower)
FINE_A2 = [(0, 4.555, 5.0), (2, 22.07, 23.4), (3, 25.49, 28.0), (5, 44.5, 52.9), (6, 65.2, 82.83)]
FINE_A1 = [(1, 8.86, 9.6), ('pp', 13.755, 14.2), ('pn', 19.055, 19.5), (7, 23.0, 69.97), (4, 100.0, 103.68)]
LINES = sorted({yl for _, _, yl in FINE_A2 + FINE_A1})
FINE_W = 0.28             # the fine unit's finger width (cells/ft_dco.spice)
P_W = {'pp': 0.25, 'pn': 0.25}   # the P unit's finger widths, one finger a side (cells/ft_dco.spice)
fine_lines = {}
PN_LINE = dict((b, yl) for b, _, yl in FINE_A1)['pn']


def fine_col(side):
    rails = {}
    for col, devs, rot, x in (('a2', FINE_A2, 3, -XA2), ('a1', FINE_A1, 1, -XA1 - 0.3)):
        ylo, yhi = [], []
        for bit, y0, yl in devs:
            ng = 1 if bit in P_W else 2 ** bit
            w = P_W[bit] if bit in P_W else FINE_W * ng
            m = Mos(L, 'nmos', x, y0, '%gu' % round(w, 3), '0.15u', ng, rot)
            g = m.gate_bar('top', h=0.61)
            sdb = m.sd_pads('SD')
            ylo.append(sdb[1])
            yhi.append(sdb[3])
            # the gate line (Metal4) lands on the gate bar, clear of the rail
            xg = (g[0] + g[2]) / 2
            L.box('M1', g[0], min(g[1], yl - 0.25), g[2], max(g[3], yl + 0.25))
            L.via(xg, yl, 'M1', 'M4', w=0.38)
            fine_lines[(side, bit)] = (yl, xg if side == 'a' else -xg)
        rails[col] = (sdb[0], sdb[2])
        L.box('M2', sdb[0], min(ylo), sdb[2], max(yhi))
    # ta stacks joining the two rails up to the TopMetal2 strip, clear of the lines
    x1, x2 = rails['a1'][0], rails['a2'][1]
    busy = LINES + m3_lines_a
    y = 8.0
    while y < 99:
        if all(abs(y - b) > 1.6 for b in busy):
            L.stack(x1, y - 0.5, x2, y + 0.5, 'M2', 'M5')
            L.stack(x1 - 0.35, y - 1.0, x1 + 1.65, y + 1.0, 'M5', 'TM2')
            y += 25.0
        else:
            y += 0.5
    # substrate taps, onto the vss strap
    L.pcell('ptap1', pya.DTrans(sn(-XP - 1.0), sn(4.0)), w='1u', l='96u')
    rows = driver_rows + [yl - (2.5 if yl == PN_LINE else 1.8) for yl in LINES]
    rails = rows + [yc + 3.78 for yc in rows]
    for y in range(6, 100, 4):
        if any(abs(y + 0.2 - r) < 1.0 for r in rails):
            continue
        L.box('M1', -XP - 0.2, y, -XSS - 0.75, y + 0.4)
        L.cuts('V1', .19, .29, -XSS - 0.75, y + 0.05, -XSS - 0.05, y + 0.35)
    # supply straps of the drivers' column
    L.box('M2', -XSS - 0.8, 0.8, -XSS, YPAIR - 2.0)
    L.box('M2', -XDD - 0.8, 0.8, -XDD, YPAIR - 2.0)


def fine_drivers():
    """the fine bank's and the P unit's drivers at the right edge, each on its own Metal4 line"""
    ends = {}
    for (side, bit), (yl, xg) in fine_lines.items():
        name = bit if bit in P_W else 'fine%d' % bit
        ends.setdefault(name, [yl, []])[1].append(xg)
    rows = sorted(yl - (2.5 if name == 'pn' else 1.8) for name, (yl, _) in ends.items())
    if min(b - a for a, b in zip(rows, rows[1:])) < 4.56:
        raise RuntimeError('two fine drivers closer than a row and its neighbour\'s tie allow')
    for name, (yl, xs) in ends.items():
        cell, wd, pin, yv = ('sg13g2_buf_1', 1.92, (0.48, 2.1, 1.45), 2.5) if name == 'pn' else ('sg13g2_inv_1', 1.44, (0.47, 1.68, 0.97), 1.8)
        yc = yl - yv
        L.stdcell(cell, XC, yc)
        L.via(XC + pin[2], yl, 'M1', 'M4')
        L.wire('M4', 0.3, (XC + pin[2], yl), (min(xs), yl))
        L.label('M1', name, XC + pin[0], yc + pin[1])
        L.T = pya.DTrans.M90
        driver_rails(-XC - wd, yc, wd)
        L.T = pya.DTrans()


# ---------------------------------------------------------------- the cross-coupled pair
YPAIR = YTANK + 4.5
PW = 16 * 0.51 + 0.3      # one quarter of the pair: 16 fingers of 5 um


def pair():
    """A B B A, each device as two PCells of 16 fingers: XMca (drains ta, gates tb) outside, XMcb
    (drains tb, gates ta) inside; gates strapped below, sources up to cs, drains and gates to the
    TopMetal1 straps (ta above, tb below) on Metal3"""
    yp = YPAIR
    xs = [-1.3 - 2 * PW - 1.0, -1.3 - PW, 1.3, 1.3 + PW + 1.0]
    who = ['A', 'B', 'B', 'A']
    for x, k in zip(xs, who):
        m = Mos(L, 'pmos', x, yp, '80u', '0.13u', 16)
        g = m.gate_bar('bottom', h=0.5)
        L.box('M2', g[0], g[1], g[2], g[1] + 0.29)
        L.cuts('V1', .19, .29, g[0] + 0.1, g[1] + 0.05, g[2] - 0.1, g[1] + 0.24)
        m.sd_strap('D', 1.5, 3.5)
        m.sd_bar('S', 'top', h=0.6)
        if k == 'A':
            # drains up to the ta strap, gates straight down onto the tb strap: nothing crosses
            for i in range(8):
                xc = x + 0.9 + i * 0.95
                if i % 2 == 0:
                    L.box('M3', xc - 0.2, yp + 2.35, xc + 0.2, yp + 4.62)
                    L.stack(xc - 0.31, yp + 4.0, xc + 0.31, yp + 4.62, 'M3', 'M5')
                    L.cuts('TV1', .42, .42, xc - 0.21, yp + 4.1, xc + 0.21, yp + 4.52)
                    L.cuts('V2', .19, .29, xc - 0.095, yp + 2.405, xc + 0.095, yp + 2.595)
                else:
                    L.stack(xc - 0.31, yp - 1.05, xc + 0.31, yp - 0.2, 'M3', 'M5')
                    L.cuts('TV1', .42, .42, xc - 0.21, yp - 0.835, xc + 0.21, yp - 0.415)
                    L.cuts('V2', .19, .29, xc - 0.095, g[1] + 0.05, xc + 0.095, g[1] + 0.24)
        else:
            # gate (ta) out into the outer gap and up, drain (tb) out into the middle gap and down,
            # so that neither crosses the other's strap
            sg = -1 if x < 0 else 1
            xg = x - 0.5 if sg < 0 else x + PW + 0.5          # outer gap
            xd = x + PW + 0.4 if sg < 0 else x - 0.4          # middle gap
            L.box('M2', min(xg - 0.3, g[0]), g[1], max(xg + 0.3, g[2]), g[1] + 0.29)
            L.box('M3', xg - 0.3, g[1], xg + 0.3, yp + 4.62)
            L.cuts('V2', .19, .29, xg - 0.095, g[1] + 0.05, xg + 0.095, g[1] + 0.24)
            L.stack(xg - 0.31, yp + 4.0, xg + 0.31, yp + 4.62, 'M3', 'M5')
            L.cuts('TV1', .42, .42, xg - 0.21, yp + 4.1, xg + 0.21, yp + 4.52)
            L.box('M2', min(xd - 0.3, x), yp + 1.5, max(xd + 0.3, x + PW), yp + 3.5)
            L.box('M3', xd - 0.3, yp - 1.05, xd + 0.3, yp + 3.5)
            L.cuts('V2', .19, .29, xd - 0.2, yp + 1.55, xd + 0.2, yp + 3.45)
            L.stack(xd - 0.31, yp - 1.05, xd + 0.31, yp - 0.2, 'M3', 'M5')
            L.cuts('TV1', .42, .42, xd - 0.21, yp - 0.835, xd + 0.21, yp - 0.415)
    # straps: ta high, tb low; each out to its bus
    x1, x2 = xs[0] - 0.2, xs[-1] + PW + 0.2
    L.box('TM1', -XI - 8.2, yp + 3.6, x2, yp + 6.0)
    L.box('TM1', x1, yp - 1.5, XI + 8.2, yp + 0.9)
    L.cuts('TV2', .9, 1.06, -XI - 8.2 + 0.5, yp + 4.1, -XI - 0.5, yp + 5.5)
    L.cuts('TV2', .9, 1.06, XI + 0.5, yp - 1.0, XI + 8.2 - 0.5, yp + 0.4)
    # well (cs) with its taps at both ends and in the middle, joined to the source bar
    for xt in (xs[0] - 1.8, -0.5, xs[-1] + PW + 0.8):
        L.pcell('ntap1', pya.DTrans(sn(xt), sn(yp)), w='1u', l='5u')
        L.box('M1', xt + 0.08, yp + 4.5, xt + 0.92, yp + 5.78)
    L.box('NWell', xs[0] - 2.2, yp - 0.45, xs[-1] + PW + 2.2, yp + 5.45)
    L.box('M1', xs[0] - 1.8, yp + 5.18, xs[-1] + PW + 1.8, yp + 5.78)
    L.box('M2', xs[0] - 1.8, yp + 5.18, xs[-1] + PW + 1.8, yp + 5.78)
    L.cuts('V1', .19, .29, xs[0] - 1.7, yp + 5.23, xs[-1] + PW + 1.7, yp + 5.73)


# ---------------------------------------------------------------- bias and tail DAC
# branches: tail and dummy fingers (2 um each), dummy switch w and ng, and the nets of the two gates
BRANCH = {'f': (108, 36, '54u', 14, 'ten', 'enb'), 'fh': (144, 48, '72u', 18, 'tkh', 'dkh'),
          '0': (9, 3, '4.5u', 2, 'tk0', 'dk0'), 'h0': (12, 4, '6u', 2, 'tkh0', 'dkh0'),
          '1': (18, 6, '9u', 3, 'tk1', 'dk1'), 'h1': (24, 8, '12u', 3, 'tkh1', 'dkh1'),
          '2': (36, 12, '18u', 5, 'tk2', 'dk2'), 'h2': (48, 16, '24u', 6, 'tkh2', 'dkh2'),
          '3': (72, 24, '36u', 9, 'tk3', 'dk3'), 'h3': (96, 32, '48u', 12, 'tkh3', 'dkh3')}
# rows from the pair up: tail devices under their switches, then dummies under their switches;
# 'r' is the reference diode XMr, in the tail rows so that it matches the tail fingers
TS_ROWS = [['fh'], ['f', '2'], ['h3', 'h1', '1'], ['3', 'h2', 'h0', '0', 'r']]
UD_ROWS = [['fh', 'h2'], ['f', '3'], ['h3', '2', 'h1', '1', 'h0', '0']]
XV = 54.9                 # vbf trunks (Metal3), |x|
XCS = (-20.5, 0.0, 20.5)  # cs trunks (Metal5) from the pair up through the switch rows
XIREF = 47.8              # iref line (Metal3) from XMr down to Rf
gate_lines = {}           # net: (x, y) where its Metal4 line leaves a switch's gate
gate_bars = []            # (net, x1, x2, y) of every switch's gate bar
used_x = []


def track_x(x1, x2):
    """a free x for a Metal4 gate line within [x1, x2], clear of the others and of the cs trunks"""
    c = (x1 + x2) / 2
    for k in range(2000):
        for x in (c + 0.05 * k, c - 0.05 * k):
            x = sn(x)
            if x1 <= x <= x2 and all(abs(x - u) > 0.75 for u in used_x) and all(abs(x - t) > 1.7 for t in XCS):
                used_x.append(x)
                return x
    raise RuntimeError("no track for a gate line in [%g, %g] (taken: %s)" % (x1, x2, sorted(u for u in used_x if abs(u - x1) < 3)))


def dac_pair(row, y0, lower):
    """one pair of device rows at y0: tails (or dummies) below, their switches above; returns the top"""
    yl, yu = y0 + 1.6, y0 + 4.7
    l_lo, pitch = ('0.26u', 0.64) if lower == 'T' else ('1.1u', 1.48)
    widths = []
    for k in row:
        n = 9 if k == 'r' else BRANCH[k][0 if lower == 'T' else 1]
        widths.append(n * pitch + 0.3)
    x = -(sum(widths) + 1.0 * (len(row) - 1)) / 2
    L.pcell('ntap1', pya.DTrans(sn(x), sn(y0)), w='%gu' % sn(sum(widths) + len(row) - 1), l='1u')
    xs_row, gates_lo, straps_up = [], [], []
    for k, wd in zip(row, widths):
        t, u, dw, dn, tk, dk = BRANCH.get(k, (9, 0, 0, 0, 0, 0))
        n = t if lower == 'T' else u
        lo = Mos(L, 'pmos', x, yl, '%gu' % (2 * n), l_lo, n)
        gates_lo.append(lo.gate_bar('top'))
        lo.sd_bar('S', 'bottom')
        lo.sd_strap('D', 0.5, 1.5)
        L.box('M2', x - 0.05, yl + 0.5, x + wd + 0.05, yl + 1.5)
        if k == 'r':
            # the diode: gate and drain joined, then the iref line down the right side
            g = gates_lo.pop()
            L.box('M2', x + 1.0, yl + 0.5, x + 1.6, g[3])
            L.cuts('V1', .19, .29, x + 1.0, g[1], x + 1.6, g[3])
            L.box('M2', x + 1.0, yl + 0.5, XIREF + 0.3, yl + 1.5)
            L.box('M3', XIREF - 0.3, YRF + 31.1, XIREF + 0.3, yl + 1.5)
            L.via(XIREF, yl + 1.0, 'M2', 'M3', w=0.6)
            xs_row.append((x, wd))
            x += wd + 1.0
            continue
        hi = Mos(L, 'pmos', x, yu, '%gu' % (2 * t), '0.13u', t) if lower == 'T' else Mos(L, 'pmos', x, yu, dw, '0.13u', dn)
        shi = hi.sd_bar('S', 'bottom')
        ghi = hi.gate_bar('top')
        wf = hi.act_top
        straps_up.append(hi.sd_strap('D', 0.5, min(1.5, wf - 0.5) if lower == 'T' else 1.2))
        # the node between them: Metal3 links from the lower drain strap to the upper source bar
        xa, xb = max(x, shi[0]) + 0.3, min(x + wd, shi[2]) - 0.3
        nl = max(1, int((xb - xa) / 4.0) + 1)
        for i in range(nl):
            xc = (xa + xb) / 2 if nl == 1 else xa + i * (xb - xa) / (nl - 1)
            L.box('M3', xc - 0.2, yl + 0.85, xc + 0.2, yu - 0.13)
            L.cuts('V2', .19, .29, xc - 0.095, yl + 0.905, xc + 0.095, yl + 1.095)
            L.box('M2', xc - 0.25, yu - 0.48, xc + 0.25, yu - 0.18)
            L.cuts('V1', .19, .29, xc - 0.095, yu - 0.425, xc + 0.095, yu - 0.235)
            L.cuts('V2', .19, .29, xc - 0.095, yu - 0.425, xc + 0.095, yu - 0.235)
        # the switch's gate line
        gate_bars.append((tk if lower == 'T' else dk, ghi[0] + 0.2, ghi[2] - 0.2, (ghi[1] + ghi[3]) / 2))
        xs_row.append((x, wd))
        x += wd + 1.0
    # row-wide bars: sources (vdco) with the well tap, gates (vbf), switch straps (cs or vss)
    x1 = xs_row[0][0]
    x2 = xs_row[-1][0] + xs_row[-1][1]
    L.box('M1', -XDD - 0.8, yl - 0.48, XDD + 0.8, yl - 0.18)
    L.box('M1', x1 + 0.07, y0 + 0.17, x2 - 0.07, yl - 0.3)
    for sx in (-1, 1):
        L.cuts('V1', .19, .29, min(sx * (XDD + 0.05), sx * (XDD + 0.75)), yl - 0.43, max(sx * (XDD + 0.05), sx * (XDD + 0.75)), yl - 0.23)
    gy = (gates_lo[0][1], gates_lo[0][3])
    right = XV + 0.3 if 'r' not in row else gates_lo[-1][2]
    L.box('M1', -XV - 0.3, gy[0], right, gy[1])
    for sx in ((-1, 1) if 'r' not in row else (-1,)):
        L.stack(sx * XV - 0.3, gy[0] - 0.07, sx * XV + 0.3, gy[1] + 0.07, 'M1', 'M3')
    sy = (straps_up[0][1], straps_up[-1][3])
    if lower == 'T':
        L.box('M2', straps_up[0][0], sy[0], straps_up[-1][2], sy[1])
        for xt in XCS:
            L.stack(xt - 1.0, sy[0], xt + 1.0, sy[1], 'M2', 'M5')
    else:
        L.box('M2', -XSS - 0.4, yu + 0.5, XSS + 0.4, yu + 1.2)
    return yu + (4.94 if lower == 'U' else 2.94)      # above the switches' gate bars


YRF = YTANK + 3.0         # bottom of Rf (its far end, vbf)
YDAC = YTANK + 36.0       # bottom of the tail DAC
TOP_VBF = YDAC + 54.2     # top of the vbf trunks (the last dummy row's gates)
XRIGHT = XC + 1.92        # right edge of the block


def bias():
    """Cf (vbf over vdco) beside the pair on the left, its TopMetal1 clear of the pair's ta strap;
    Rf on the right with the iref port"""
    yc = YTANK + 2.6
    L.pcell('cmim', pya.DTrans(sn(-XI - 10.8 - 30), sn(yc)), w='30u', l='30u')
    for y in range(4, 30, 5):
        L.stack(-XDD - 0.8, yc + y, -XDD, yc + y + 1.0, 'M2', 'M5')
    # top plate out above the plate to the left vbf trunk
    L.box('TM1', -XV - 1.0, yc + 28.0, -XV + 1.0, yc + 33.4)
    L.stack(-XV - 0.5, yc + 31.2, -XV + 0.5, yc + 32.8, 'M3', 'M5')
    L.cuts('TV1', .42, .42, -XV - 0.21, yc + 31.79, -XV + 0.21, yc + 32.21)
    L.box('M3', -XV - 0.3, yc + 31.2, -XV + 0.3, TOP_VBF)
    # Rf: its near end (iref) at the top, its far end (vbf) to the right trunk
    L.pcell('rhigh', pya.DTrans(sn(XIREF - 0.25), sn(YRF)), w='0.5u', l='31u', b=0)
    L.via(XIREF, YRF + 31.28, 'M1', 'M3')
    L.via(XIREF, YRF - 0.28, 'M1', 'M3')
    L.wire('M3', 0.4, (XIREF, YRF - 0.28), (XV, YRF - 0.28), (XV, TOP_VBF))
    # iref to the right edge
    L.via(XIREF, YRF + 32.4, 'M3', 'M4', w=0.6)
    L.box('M4', XIREF - 0.3, YRF + 32.1, XRIGHT, YRF + 32.7)
    L.label('M4', 'iref', XRIGHT - 0.3, YRF + 32.4)
    # cs trunks from the pair's source strap up to the switch rows
    for xt in XCS:
        L.stack(xt - 1.0, YPAIR + 5.18, xt + 1.0, YPAIR + 5.78, 'M2', 'M5')
        L.box('M5', xt - 1.0, YPAIR + 5.18, xt + 1.0, YDAC + 7.64 * len(TS_ROWS))


# ---------------------------------------------------------------- tail drivers at the top edge
CELLS = [('XIen', 'inv'), ('XIenb', 'inv'), ('XIh', 'nand'), ('XIhd', 'inv')]
for k in range(4):
    CELLS += [('XIt%d' % k, 'nand'), ('XId%d' % k, 'inv'), ('XIht%d' % k, 'nand'), ('XIhd%d' % k, 'inv')]
CONN = {'XIen': {'A': 'en', 'Y': 'ten'}, 'XIenb': {'A': 'ten', 'Y': 'enb'},
        'XIh': {'A': 'tail4', 'B': 'en', 'Y': 'tkh'}, 'XIhd': {'A': 'tkh', 'Y': 'dkh'}}
for k in range(4):
    CONN.update({'XIt%d' % k: {'A': 'tail%d' % k, 'B': 'en', 'Y': 'tk%d' % k}, 'XId%d' % k: {'A': 'tk%d' % k, 'Y': 'dk%d' % k},
                 'XIht%d' % k: {'A': 'tail%d' % k, 'B': 'dkh', 'Y': 'tkh%d' % k}, 'XIhd%d' % k: {'A': 'tkh%d' % k, 'Y': 'dkh%d' % k}})
PINS = {'inv': {'A': 0.47, 'Y': 0.97}, 'nand': {'B': 0.475, 'Y': 0.96, 'A': 1.435}}
WIDTH = {'inv': 1.44, 'nand': 1.92}


def tail_drivers(ybot):
    """the driver row above a channel: every pin drops on Metal2 to its net's Metal3 track, every
    switch gate rises on Metal4 to it; returns the top of the block"""
    pins, x = {}, -sum(WIDTH[c] for _, c in CELLS) / 2
    places = []
    for name, kind in CELLS:
        places.append((name, kind, x))
        for pin, px in PINS[kind].items():
            pins.setdefault(CONN[name][pin], []).append(x + px)
        x += WIDTH[kind]
    nets = {n: sorted(xs + ([gate_lines[n][0]] if n in gate_lines else [])) for n, xs in pins.items()}
    tracks, ends = {}, []
    for n in sorted((n for n in nets if len(nets[n]) > 1), key=lambda n: nets[n][0]):
        lo, hi = nets[n][0] - 0.2, nets[n][-1] + 0.2
        t = next((i for i, e in enumerate(ends) if e < lo - 0.5), len(ends))
        if t == len(ends):
            ends.append(hi)
        ends[t] = hi
        tracks[n] = ybot + 0.6 + 0.6 * t
    ycell = ybot + 0.6 * len(ends) + 1.8
    for n, yt in tracks.items():
        L.box('M3', nets[n][0] - 0.2, yt - 0.15, nets[n][-1] + 0.2, yt + 0.15)
        if n in gate_lines:
            xg, yg = gate_lines[n]
            L.box('M4', xg - 0.15, yg, xg + 0.15, yt + 0.15)
            L.box('V3', xg - 0.095, yt - 0.095, xg + 0.095, yt + 0.095)
    for name, kind, x in places:
        L.stdcell('sg13g2_%s' % ('inv_1' if kind == 'inv' else 'nand2_1'), x, ycell)
        for pin, px in PINS[kind].items():
            n = CONN[name][pin]
            yp = ycell + 1.68
            if n in tracks:
                L.box('V1', x + px - 0.095, yp - 0.095, x + px + 0.095, yp + 0.095)
                L.box('M2', x + px - 0.13, tracks[n] - 0.15, x + px + 0.13, yp + 0.15)
                L.box('V2', x + px - 0.095, tracks[n] - 0.095, x + px + 0.095, tracks[n] + 0.095)
            if n.startswith('tail') or n == 'en':
                L.label('M1', n, x + px, yp)
                pins[n] = []            # one label a net
    # the row's rails out to the supply straps
    x1, x2 = places[0][2], places[-1][2] + WIDTH[places[-1][1]]
    for sx, xe in ((-1, x1), (1, x2)):
        L.box('M1', min(sx * (XDD + 0.8), xe), ycell + 3.56, max(sx * (XDD + 0.8), xe), ycell + 4.0)
        L.cuts('V1', .19, .29, min(sx * (XDD + 0.05), sx * (XDD + 0.75)), ycell + 3.6, max(sx * (XDD + 0.05), sx * (XDD + 0.75)), ycell + 3.96)
        L.box('M1', min(sx * (XSS + 0.8), xe), ycell - 0.22, max(sx * (XSS + 0.8), xe), ycell + 0.22)
        L.cuts('V1', .19, .29, min(sx * (XSS + 0.05), sx * (XSS + 0.75)), ycell - 0.18, max(sx * (XSS + 0.05), sx * (XSS + 0.75)), ycell + 0.18)
    return ycell + 4.0


def dac():
    y = YDAC
    for row in TS_ROWS:
        y = dac_pair(row, y, 'T')
    for row in UD_ROWS:
        y = dac_pair(row, y, 'U')
    L.box('NWell', -51.9, YDAC - 0.4, 51.9, y - 0.2)
    # gate lines: the narrowest switches choose first
    for net, x1, x2, yg in sorted(gate_bars, key=lambda g: g[2] - g[1]):
        xg = track_x(x1, x2)
        L.via(xg, yg, 'M1', 'M4')
        gate_lines[net] = (xg, yg)
    top = tail_drivers(y)
    # supply straps up the sides to the driver row
    for sx in (-1, 1):
        for xs in (XSS, XDD):
            L.box('M2', sx * xs, YPAIR - 2.5, sx * (xs + 0.8), top)
    return top


# ---------------------------------------------------------------- build
mirrored(L, tank_side)
switch_rows()
mirrored(L, fine_col)
fine_drivers()
# vss: bar along the bottom edge, the trunk up the switch column, the port between ta and tb
L.box('M2', -XSS - 0.8, 0.8, XSS + 0.8, 2.6)
L.box('M5', -0.6, 0.8, 0.6, YTANK)
L.stack(-0.6, 0.8, 0.6, 2.6, 'M2', 'M5')
L.stack(-2.5, 0.0, 2.5, 2.6, 'M5', 'TM2')
L.label('TM2', 'vss', 0, 1.3)
L.label('M2', 'vss', -XSS - 0.4, 1.7)
# vdco: the two straps joined above the tank
L.box('M4', -XDD - 0.8, YTANK + 0.6, XDD + 0.8, YTANK + 1.4)
for sx in (-1, 1):
    L.stack(min(sx * XDD, sx * (XDD + 0.8)), YTANK + 0.6, max(sx * XDD, sx * (XDD + 0.8)), YTANK + 1.4, 'M2', 'M4')
L.label('M2', 'vdco', -XDD - 0.4, YTANK)
pair()
bias()
dac()

os.makedirs(os.path.dirname(OUT) or '.', exist_ok=True)
L.ly.write(OUT)
