import os
import sys

import gdstk

GRID = 0.005
LAYER = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), polyres=(66, 13),
    licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44),
    m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20),
    capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), lvtn=(125, 44),
    rpm=(86, 20),
)
LABEL = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
PIN = dict(m1=(68, 16), m2=(69, 16), m3=(70, 16), m4=(71, 16))

# rules, um
SD = 0.34          # source/drain column: licon 0.17 with 0.085 to each gate
CT = 0.17          # licon and mcon
CT_PITCH = 0.34    # licon pitch
MC_PITCH = 0.36    # mcon pitch
M1W = 0.29         # stripe: mcon with 0.06 each side
BUS_H = 0.4        # m2 bus: via2 with 0.1 each side
BUS_PITCH = 0.8
TRUNK_W = 0.5
TAP_W = 0.41       # ring: licon with 0.12 each side
ISLAND_GAP = 1.2

cell = gdstk.Cell("ota_core")


def q(v):
    return round(v / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((q(x0), q(x1)))
    y0, y1 = sorted((q(y0), q(y1)))
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("via", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


def via3(x, y):
    square("via3", x, y, 0.2)


def stack(x, y, lo, hi):
    # vias and landing pads from metal lo up to metal hi at one point
    order = ["m1", "m2", "m3", "m4"]
    i0, i1 = order.index(lo), order.index(hi)
    for i in range(i0, i1):
        [via1, via2, via3][i](x, y)
    for i in range(i0 + 1, i1):
        square(order[i], x, y, 0.5)


def column(x, y0, y1, pitch, size=CT, margin=0.0):
    # centres of a column of cuts inside [y0, y1]
    span = y1 - y0 - 2 * margin
    n = max(1, int((span - size) / pitch + 1e-9) + 1)
    start = y0 + margin + (span - (n - 1) * pitch) / 2
    return [(x, start + i * pitch) for i in range(n)]


def label(net, layer, x, y, w=0.4, h=0.4):
    cell.add(gdstk.rectangle((q(x - w / 2), q(y - h / 2)), (q(x + w / 2), q(y + h / 2)),
                             layer=PIN[layer][0], datatype=PIN[layer][1]))
    cell.add(gdstk.Label(net, (q(x), q(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Island:
    """one diffusion strip: units of two fingers around a drain column, sources between"""

    def __init__(self, src, units, w, l, dummies=True):
        self.src, self.units, self.w, self.l, self.dummies = src, units, w, l, dummies

    def fingers(self):
        cols, gates = [self.src], []
        if self.dummies:
            cols, gates = [self.src, self.src], [None]
        for gate, drain in self.units:
            gates += [gate, gate]
            cols += [drain, self.src]
        if self.dummies:
            gates.append(None)
            cols.append(self.src)
        return cols, gates

    def width(self):
        _, gates = self.fingers()
        return len(gates) * (self.l + SD) + SD


class Row:
    """islands in one row inside a tap ring; gate straps on top, source/drain buses below"""

    def __init__(self, name, kind, ring, islands, width, lvt=False):
        self.name, self.kind, self.ring, self.islands = name, kind, ring, islands
        self.width, self.lvt = width, lvt
        self.top_nets, self.bot_nets = [], []
        for isl in islands:
            cols, gates = isl.fingers()
            for g in gates:
                if g and g not in self.top_nets:
                    self.top_nets.append(g)
            for c in cols:
                if c != ring and c not in self.bot_nets:
                    self.bot_nets.append(c)
        self.wmax = max(isl.w for isl in islands)
        nb, nt = len(self.bot_nets), len(self.top_nets)
        self.h_in = 0.7 + BUS_PITCH * max(nb - 1, 0) + 0.7 + self.wmax + 1.0 + BUS_PITCH * max(nt - 1, 0) + 0.7
        self.height = self.h_in + 2 * TAP_W

    def draw(self, y0):
        self.y0 = y0
        xi0, xi1 = -self.width / 2, self.width / 2
        yi0 = y0 + TAP_W
        yi1 = yi0 + self.h_in
        self.xi = (xi0, xi1)
        nb = len(self.bot_nets)
        self.bus = {n: yi0 + 0.7 + BUS_PITCH * (nb - 1 - k) for k, n in enumerate(self.bot_nets)}
        dt = yi0 + 0.7 + BUS_PITCH * max(nb - 1, 0) + 0.7 + self.wmax
        gc = dt + 0.325
        self.top = {n: dt + 1.0 + BUS_PITCH * k for k, n in enumerate(self.top_nets)}
        self.reach = {("bot", n): [] for n in self.bus}
        self.reach.update({("top", n): [] for n in self.top})
        self.draw_ring(xi0, yi0, xi1, yi1)
        sd_imp = "psdm" if self.kind == "p" else "nsdm"
        total = sum(i.width() for i in self.islands) + ISLAND_GAP * (len(self.islands) - 1)
        x = -total / 2
        straps, gate_x = [], []
        for isl in self.islands:
            cols, gates = isl.fingers()
            w, l = isl.w, isl.l
            p = l + SD
            db = dt - w
            box("diff", x, db, x + isl.width(), dt)
            box(sd_imp, x - 0.125, db - 0.125, x + isl.width() + 0.125, dt + 0.125)
            if self.lvt:
                box("lvtn", x - 0.18, db - 0.18, x + isl.width() + 0.18, dt + 0.18)
            cx = [x + SD / 2 + i * p for i in range(len(cols))]
            fx = [x + SD + l / 2 + i * p for i in range(len(gates))]
            gate_x += [f for f, g in zip(fx, gates) if g]
            lic = column(0, db, dt, CT_PITCH, margin=0.085)
            li_y0 = lic[0][1] - CT / 2 - 0.08
            li_y1 = lic[-1][1] + CT / 2 + 0.08
            mc = column(0, li_y0, li_y1, MC_PITCH)
            for i, net in enumerate(cols):
                for _, y in lic:
                    square("licon", cx[i], y, CT)
                for _, y in mc:
                    square("mcon", cx[i], y, CT)
                box("li", cx[i] - CT / 2, li_y0, cx[i] + CT / 2, li_y1)
                ytop = mc[-1][1] + CT / 2 + 0.06
                if net == self.ring:
                    ybot = yi0
                else:
                    ybot = self.bus[net] - 0.16
                    via1(cx[i], self.bus[net])
                    self.reach[("bot", net)].append(cx[i])
                box("m1", cx[i] - M1W / 2, ybot, cx[i] + M1W / 2, ytop)
            # gates: poly, contact on top
            for i, g in enumerate(gates):
                box("poly", fx[i] - l / 2, db - 0.13, fx[i] + l / 2, gc + 0.165)
                square("licon", fx[i], gc, CT)
            box("npc", fx[0] - CT / 2 - 0.1, gc - 0.185, fx[-1] + CT / 2 + 0.1, gc + 0.185)
            run = None
            for i, g in enumerate(gates + [None]):
                if run and g != run[0]:
                    box("li", run[1] - 0.165, gc - 0.125, run[2] + 0.165, gc + 0.125)
                    straps.append(run)
                    run = None
                if g is None:
                    continue
                square("mcon", fx[i], gc, CT)
                run = [g, run[1], fx[i]] if run else [g, fx[i], fx[i]]
            if isl.dummies:
                # dummy gates to the end columns
                for ci, fi in ((0, 0), (len(cols) - 1, len(gates) - 1)):
                    box("li", cx[ci] - CT / 2, li_y1 - 0.1, cx[ci] + CT / 2, gc + 0.125)
                    box("li", min(cx[ci], fx[fi]) - 0.165, gc - 0.125, max(cx[ci], fx[fi]) + 0.165, gc + 0.125)
            x += isl.width() + ISLAND_GAP
        # m1 straps, merged across islands with the same gate, and a stub to each gate bus
        merged = []
        for g, a, b in straps:
            if merged and merged[-1][0] == g:
                merged[-1][2] = b
            else:
                merged.append([g, a, b])
        for g, a, b in merged:
            box("m1", a - 0.145, gc - 0.145, b + 0.145, gc + 0.145)
            xs = (a + b) / 2
            xs = min((f for f in gate_x if a - 1e-6 <= f <= b + 1e-6), key=lambda f: abs(f - xs))
            box("m1", xs - M1W / 2, gc, xs + M1W / 2, self.top[g] + 0.16)
            via1(xs, self.top[g])
            self.reach[("top", g)].append(xs)
        if self.kind == "p":
            box("nwell", xi0 - TAP_W - 0.18, y0 - 0.18, xi1 + TAP_W + 0.18, y0 + self.height + 0.18)
        return y0 + self.height

    def draw_buses(self):
        # each met2 bus runs only as far as its stripes and trunks
        for (side, n), xs in self.reach.items():
            yb = (self.bus if side == "bot" else self.top)[n]
            box("m2", min(xs) - 0.3, yb - BUS_H / 2, max(xs) + 0.3, yb + BUS_H / 2)

    def draw_ring(self, xi0, yi0, xi1, yi1):
        ring(self.kind, xi0, yi0, xi1, yi1)
        self.ring_y = yi1 + TAP_W / 2

    def landings(self, net, x):
        # (y, kind) where a trunk of net at x lands in this row
        out = []
        if not (self.xi[0] + 0.6 <= x <= self.xi[1] - 0.6):
            return out
        if net in self.bus:
            out.append((self.bus[net], "m2"))
            self.reach[("bot", net)].append(x)
        if net in self.top:
            out.append((self.top[net], "m2"))
            self.reach[("top", net)].append(x)
        if net == self.ring:
            out.append((self.ring_y, "m1"))
        return out


def ring(kind, xi0, yi0, xi1, yi1):
    """tap ring with li and met1 around an inner box; n-tap for kind p"""
    imp = "nsdm" if kind == "p" else "psdm"
    t = TAP_W
    sides = [(xi0 - t, yi0 - t, xi1 + t, yi0), (xi0 - t, yi1, xi1 + t, yi1 + t),
             (xi0 - t, yi0, xi0, yi1), (xi1, yi0, xi1 + t, yi1)]
    for x0, y0, x1, y1 in sides:
        box("tap", x0, y0, x1, y1)
        box(imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        box("m1", x0, y0, x1, y1)
        horizontal = x1 - x0 > y1 - y0
        if horizontal:
            box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
            cuts = [(x0 + 0.385 + k * 0.5, (y0 + y1) / 2) for k in range(int((x1 - x0 - 0.6) / 0.5))]
        else:
            box("li", x0 + 0.04, y0 - t + 0.04, x1 - 0.04, y1 + t - 0.04)
            cuts = [((x0 + x1) / 2, y0 + 0.385 + k * 0.5) for k in range(int((y1 - y0 - 0.6) / 0.5))]
        for xc, yc in cuts:
            square("licon", xc, yc, CT)
            square("mcon", xc, yc, CT)


def trunk(net, x, rows):
    for r in rows:
        for y, kind in r.landings(net, x):
            stack(x, y, kind, "m3")
            TRUNKS.setdefault((net, x), []).append(y)


def draw_trunks(ports):
    for (net, x), ys in TRUNKS.items():
        if len(ys) < 2 and net not in ports:
            raise SystemExit(f"trunk {net} at {x} joins nothing")
        y0 = min(ys) - 0.25
        for yh, dy in sorted(HOPS.get((net, x), [])):
            if any(abs(t - yh) < dy + 0.5 for t in ys):
                raise SystemExit(f"trunk {net} at {x} lands inside its hop")
            box("m3", x - TRUNK_W / 2, y0, x + TRUNK_W / 2, yh - dy + 0.25)
            y0 = yh + dy - 0.25
        box("m3", x - TRUNK_W / 2, y0, x + TRUNK_W / 2, max(ys) + 0.25)


def hop(net, x, y, shield):
    """the trunk of net drops to met2 under a met3 patch on the shield lines at y +- shield"""
    dy = shield + 0.8
    HOPS.setdefault((net, x), []).append((y, dy))
    for yv in (y - dy, y + dy):
        via2(x, yv)
    box("m2", x - 0.2, y - dy - 0.2, x + 0.2, y + dy + 0.2)
    box("m3", x - 0.4, y - shield - 0.25, x + 0.4, y + shield + 0.25)
    for yv in (y - shield, y + shield):
        via3(x, yv)


TRUNKS = {}
HOPS = {}


class M4:
    """horizontal met4 lines at free heights"""

    def __init__(self):
        self.lines = []

    def free(self, y, x0, x1, w=0.5):
        for ly, lx0, lx1, lw in self.lines:
            if x0 < lx1 + 0.45 and lx0 < x1 + 0.45 and abs(ly - y) < (w + lw) / 2 + 0.45:
                return False
        return True

    def line(self, y, x0, x1, w=0.5, step=1.0):
        x0, x1 = min(x0, x1), max(x0, x1)
        for k in range(200):
            for yy in (y + k * step, y - k * step):
                if self.free(yy, x0, x1, w):
                    self.lines.append((yy, x0, x1, w))
                    box("m4", x0 - 0.25, yy - w / 2, x1 + 0.25, yy + w / 2)
                    return yy
        raise SystemExit(f"no met4 height free near {y} for {x0}..{x1}")


def mim(x0, y0, w, l):
    """cap_mim_m3_1: met3 bottom plate, capm top plate with via3 to met4; returns the contact heights"""
    box("capm", x0, y0, x0 + w, y0 + l)
    box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 1.4)
    box("m4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    nx, ny = int((w - 0.8) / 2.0) + 1, int((l - 0.8) / 2.0) + 1
    for i in range(nx):
        for j in range(ny):
            via3(x0 + 0.4 + i * (w - 0.8) / max(nx - 1, 1), y0 + 0.4 + j * (l - 0.8) / max(ny - 1, 1))
    yb = y0 + l + 0.8
    box("m4", x0 - 0.2, yb - 0.25, x0 + w + 0.2, yb + 0.25)
    for _, x in column(0, x0, x0 + w, 1.0, size=0.2):
        via3(x, yb)
    return y0 + l / 2, yb


def land(net, x, y):
    """via3 from a met4 line onto a met3 trunk"""
    via3(x, y)
    TRUNKS.setdefault((net, x), []).append(y)


def res_string(x0, y0, n, pitch=2.0, body=24.0):
    """n res_high_po bars, w 0.5, side by side; returns their x, head heights and ring box"""
    xs = [x0 + 2.5 + i * pitch for i in range(n)]
    yb0, yb1 = y0 + 4.0, y0 + 4.0 + body
    heads = []
    for x in xs:
        box("poly", x - 0.25, yb0 - 2.08, x + 0.25, yb1 + 2.08)
        box("polyres", x - 0.25, yb0, x + 0.25, yb1)
        hs = []
        for ya, yz in ((yb0 - 2.0, yb0), (yb1, yb1 + 2.0)):
            box("licon", x - 0.095, ya, x + 0.095, yz)
            box("li", x - 0.25, ya - 0.08, x + 0.25, yz + 0.08)
            for _, y in column(x, ya, yz, MC_PITCH):
                square("mcon", x, y, CT)
            box("m1", x - 0.2, ya - 0.055, x + 0.2, yz + 0.055)
            hs.append((ya + yz) / 2)
        heads.append(hs)
    box("rpm", xs[0] - 0.635, yb0 - 2.28, xs[-1] + 0.635, yb1 + 2.28)
    box("psdm", xs[0] - 1.025, yb0 - 2.855, xs[-1] + 1.025, yb1 + 2.855)
    box("npc", xs[0] - 0.345, yb0 - 2.175, xs[-1] + 0.345, yb1 + 2.175)
    xi0, xi1 = xs[0] - 2.5, xs[-1] + 2.5
    yi0, yi1 = yb0 - 3.5, yb1 + 3.5
    ring("n", xi0, yi0, xi1, yi1)
    return xs, heads, (xi0, yi0, xi1, yi1)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    W = 47.0
    def cmfb_row(name, kind, ring, ph1, ph2, w1, w2):
        """the eight switches of one type, one unit of two fingers each, p side left"""
        sw = [("outp", ph2, "bp", w2), ("vcmfb", ph2, "ap", w2), ("vocm", ph1, "bp", w1), ("vbn", ph1, "ap", w1),
              ("vbn", ph1, "an", w1), ("vocm", ph1, "bn", w1), ("vcmfb", ph2, "an", w2), ("outn", ph2, "bn", w2)]
        return Row(name, kind, ring, [Island(src, [(g, d)], w, 0.35, False) for src, g, d, w in sw], W, lvt=True)

    cn = cmfb_row("cmfb_n", "n", "vss", "ph1", "ph2", 0.5, 1.5)
    cp = cmfb_row("cmfb_p", "p", "vdd", "ph1_b", "ph2_b", 1.0, 3.0)
    # bias
    nb1 = Row("bias_n1", "n", "vss", [
        Island("vss", [("iref", "iref"), ("iref", "vbp"), ("iref", "vbpc"), ("iref", "vbtail")], 4.0, 1.2),
        Island("vss", [("vbn", "xn")], 9.6, 1.8),
    ], W)
    nb2 = Row("bias_n2", "n", "vss", [
        Island("xn", [("vbnc", "vbn")], 6.4, 1.0), Island("vss", [("vbnc", "vbnc")], 0.7, 1.0),
    ], W)
    bp1 = Row("bias_p1", "p", "vdd", [
        Island("vdd", [("vbp", "yp")] * 2 + [("vbp", "yv")] * 2 + [("vbp", "yq")] * 2, 11.0, 1.0),
    ], W)
    bp2 = Row("bias_p2", "p", "vdd", [
        Island("yp", [("vbpc", "vbp")], 15.0, 0.5, False), Island("yv", [("vbpc", "vbn")], 15.0, 0.5, False),
        Island("yq", [("vbpc", "vbnc")], 15.0, 0.5, False), Island("vdd", [("vbpc", "vbpc")], 1.0, 0.5, False),
    ], W)
    # ota
    src = Row("sources", "p", "vdd", [
        Island("vdd", [("vbp", "sp"), ("vbp", "sn")] * 8, 19.4, 1.0),
    ], W)
    cas = lambda a, b: Row("cascodes", "p", "vdd", [
        Island(a[0], [("vbpc", a[1])] * 3, 17.6, 0.5), Island(b[0], [("vbpc", b[1])] * 3, 17.6, 0.5),
    ], W)
    cas1, cas2 = cas(("sp", "outp"), ("sn", "outn")), cas(("sn", "outn"), ("sp", "outp"))
    tail = Row("tail", "p", "vdd", [
        Island("vdd", [("vbtail", "tail")] * 3, 17.5, 0.5), Island("vdd", [("vbtail", "vbtail")], 7.5, 0.5),
        Island("vdd", [("vbtail", "tail")] * 3, 17.5, 0.5),
    ], W)
    pair1 = Row("pair", "p", "tail", [
        Island("tail", [("sump", "fp")] * 2 + [("sumn", "fn")] * 2, 18.0, 0.35)], 17.0)
    pair2 = Row("pair", "p", "tail", [
        Island("tail", [("sumn", "fn")] * 2 + [("sump", "fp")] * 2, 18.0, 0.35)], 17.0)
    nc = lambda a, b: Row("ncascodes", "n", "vss", [
        Island(a[0], [("vbnc", a[1])] * 2, 11.25, 1.0), Island(b[0], [("vbnc", b[1])] * 2, 11.25, 1.0),
    ], W)
    nc1, nc2 = nc(("fp", "outp"), ("fn", "outn")), nc(("fn", "outn"), ("fp", "outp"))
    gp, gn, fp, fn = ("vcmfb", "fp"), ("vcmfb", "fn"), ("vbn", "fp"), ("vbn", "fn")
    sk1 = Row("sinks", "n", "vss", [Island("vss", [gp, fn, fp, gn, gp, fn, fp, gn], 15.96, 1.8)], W)
    sk2 = Row("sinks", "n", "vss", [Island("vss", [gn, fp, fn, gp, gn, fp, fn, gp], 15.96, 1.8)], W)

    groups = [[cn, nb2, nb1, sk2, sk1, nc2, nc1], [pair2, pair1], [tail, cas2, cas1, src, bp2, bp1, cp]]
    rows, y = [], 0.0
    for g in groups:
        for r in g:
            y = r.draw(y) - TAP_W
            rows.append(r)
        y += TAP_W + 2.5

    # signal trunks alternate with quiet bias trunks, which shield them from each other
    trunks = {
        "sump": [-1.0], "sumn": [1.0], "tail": [-2.0, 2.0], "fp": [-3.0], "fn": [3.0],
        "vbnc": [-4.0, 4.0], "vcm_in": [-5.0], "vbpc": [-6.0, 6.0], "sp": [-7.0], "sn": [7.0],
        "vbp": [-8.0, 8.0], "bp": [-9.0], "bn": [9.0], "vbn": [-10.0, 10.0], "ap": [-11.0], "an": [11.0],
        "vbtail": [-12.0, 12.0], "vcmfb": [-13.0, 13.0], "vocm": [-14.0, 14.0], "outp": [-15.0], "outn": [15.0],
        "iref": [16.0], "xn": [17.0], "yp": [18.0], "yv": [19.0], "yq": [20.0],
        "ph1": [-16.0], "ph2": [-17.0], "ph1_b": [-18.0], "ph2_b": [-19.0],
        "vdd": [-21.0, 21.0], "vss": [-22.0, 22.0],
    }
    for net, xs in trunks.items():
        for x in xs:
            trunk(net, x, rows)
    m4 = M4()
    side = W / 2 + TAP_W + 3.0
    x_edge = side + 32.0

    def near(net, x):
        return min(trunks[net], key=lambda t: abs(t - x))

    def port(net, right, yy):
        x = near(net, 1e3 if right else -1e3)
        edge = x_edge if right else -x_edge
        y = m4.line(yy, edge, x)
        land(net, x, y)
        label(net, "m4", edge - 0.3 if right else edge + 0.3, y)
        return y

    # summing nodes leave first, between two vss lines 1.5 um clear of them, and 1 um kept clear outside
    ys = TRUNKS[("sump", -1.0)]
    y_sum = round(sum(ys) / len(ys))
    for net, right in (("sump", False), ("sumn", True)):
        if port(net, right, y_sum) != y_sum:
            raise SystemExit("summing node lines moved")
    for dy in (-2.0, 2.0):
        m4.line(y_sum + dy, -x_edge, x_edge, step=0.0)
        for x in trunks["vss"]:
            land("vss", x, y_sum + dy)
    m4.lines.append((y_sum, -x_edge, x_edge, 6.5))
    # output trunks stay clear of the pair rows and pass under the summing-node lines on met2
    for net in ("outp", "outn"):
        for x in trunks[net]:
            if abs(x) < pair1.width / 2 + TAP_W + 1.0:
                raise SystemExit(f"{net} trunk runs through the pair rows")
            hop(net, x, y_sum, 2.0)

    def cap(top, bot, w, l, x0, y0):
        """a mim cap and its two met4 lines to the nearest trunks"""
        while not (m4.free(y0 + l / 2, x0 - 0.2, x0 + w + 0.2, l + 0.4) and m4.free(y0 + l + 0.8, x0 - 0.2, x0 + w + 0.2)):
            y0 += 0.5
        ymid, yb = mim(x0, y0, w, l)
        inner = x0 if x0 > 0 else x0 + w
        for net, yy, fixed in ((bot, yb, True), (top, ymid, False)):
            x = near(net, inner)
            edge = inner + (0.0 if fixed else 0.5) * (1 if x0 > 0 else -1)
            y = m4.line(yy, x, edge, step=0.0 if fixed else 1.0)
            if abs(y - yy) > (0.0 if fixed else l / 2 - 0.6):
                raise SystemExit(f"cap line {net} moved")
            land(net, x, y)
        m4.lines.append((yb, x0 - 0.2, x0 + w + 0.2, 0.5))
        m4.lines.append((ymid, x0, x0 + w, l - 0.4))
        return y0 + l + 3.0

    # output, sense and refresh caps, p side left and n side right as mirror images
    yc = pair1.y0
    for (tp, bp_, tn, bn_), w in ((("outp", "vss", "outn", "vss"), 15.6), (("vcmfb", "outp", "vcmfb", "outn"), 22.2),
                                  (("ap", "bp", "an", "bn"), 14.0)):
        yp_ = cap(tp, bp_, w, w, -side - w, yc)
        yc = cap(tn, bn_, w, w, side, yc)
        if yc != yp_:
            raise SystemExit("n-side caps are not the mirror of the p side")
    # decoupling left, resistor string right
    y_left = cap("vocm", "vss", 30.0, 30.0, -side - 30.0, yc)
    cap("vbn", "vss", 15.0, 15.0, -side - 30.0, y_left)
    y_right = cap("vcm_in", "vss", 30.0, 30.0, side, yc)
    # a dummy bar on vss at each end of the six
    xs, heads, rbox = res_string(side + 2.0, y_right, 8)
    # series jumpers, bottom then top alternately: r1 top is vdd, r6 top is vss
    for i in range(1, 6):
        hy = heads[i][0] if i % 2 == 1 else heads[i][1]
        box("m1", xs[i] - 0.2, hy - 0.9, xs[i + 1] + 0.2, hy + 0.9)
    for i, edge in ((0, rbox[0]), (7, rbox[2])):
        for hy in heads[i]:
            box("m1", min(xs[i], edge) - 0.2, hy - 0.5, max(xs[i], edge) + 0.2, hy + 0.5)
    box("m1", xs[6] - 0.2, heads[6][1] - 0.5, xs[7] + 0.2, heads[6][1] + 0.5)
    taps = [("vdd", xs[1], heads[1][1]), ("vocm", (xs[3] + xs[4]) / 2, heads[3][0] + 0.5),
            ("vcm_in", (xs[5] + xs[6]) / 2, heads[5][0] - 0.5), ("vss", (rbox[0] + rbox[2]) / 2, rbox[3] + TAP_W / 2)]
    for net, x, yy in taps:
        stack(x, yy, "m1", "m4")
        x1 = near(net, x)
        y = m4.line(yy, x, x1, step=0.0)
        land(net, x1, y)

    # the other ports on met4 at the cell's side edges, n side right and the rest left
    ports = ["sump", "sumn", "outp", "outn", "iref", "ph1", "ph1_b", "ph2", "ph2_b",
             "vbtail", "vbp", "vbpc", "vbnc", "vbn", "vcm_in", "vocm", "vdd", "vss"]
    y_out = None
    for net in ports[2:]:
        right = net == "outn"
        ys = TRUNKS.get((net, near(net, 1e3 if right else -1e3)), [])
        yy = round(sum(ys) / len(ys)) if ys else 0.0
        if net == "outn":
            yy = y_out
        y = port(net, right, yy)
        if net == "outp":
            y_out = y
        elif net == "outn" and y != y_out:
            raise SystemExit("outn port is not the mirror of outp")
    draw_trunks(ports)
    for r in rows:
        r.draw_buses()
    lib.add(cell)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)


if __name__ == "__main__":
    main()
