import os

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

# every primitive draws into the cell that begin() made
cell = None


def begin(name):
    global cell
    cell = gdstk.Cell(name)
    return cell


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

    def draw(self, y0, xc=0.0):
        # xc is the row's centre line
        self.y0 = y0
        xi0, xi1 = xc - self.width / 2, xc + self.width / 2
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
        x = xc - total / 2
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


def wire(layer, x0, y0, x1, y1, w):
    """straight wire of width w from (x0, y0) to (x1, y1), horizontal or vertical"""
    if x0 != x1 and y0 != y1:
        raise SystemExit(f"wire {layer} from {x0},{y0} to {x1},{y1} is not straight")
    if y0 == y1:
        box(layer, x0 - w / 2, y0 - w / 2, x1 + w / 2, y0 + w / 2)
    else:
        box(layer, x0 - w / 2, y0 - w / 2, x0 + w / 2, y1 + w / 2)


class Trunks:
    """vertical met3 trunks: each net at each x runs from its lowest landing to its highest"""

    def __init__(self):
        self.ys = {}

    def tap(self, net, x, y):
        self.ys.setdefault((net, x), []).append(y)

    def via(self, net, x, y):
        """via3 from a met4 line onto the trunk"""
        via3(x, y)
        self.tap(net, x, y)

    def rows(self, net, x, rows):
        """a via stack up from each landing of net at x in the rows"""
        for r in rows:
            for y, kind in r.landings(net, x):
                stack(x, y, kind, "m3")
                self.tap(net, x, y)

    def spans(self, ports=()):
        """net, x and landings of each trunk; a trunk that joins nothing stops the script unless on a port"""
        for (net, x), ys in self.ys.items():
            if len(ys) < 2 and net not in ports:
                raise SystemExit(f"trunk {net} at {x} joins nothing")
            yield net, x, ys

    def draw(self, check=None):
        """every trunk whole; check(net, x, y0, y1) may stop the script first"""
        for net, x, ys in self.spans():
            y0, y1 = min(ys) - 0.25, max(ys) + 0.25
            if check:
                check(net, x, y0, y1)
            box("m3", x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y1)


def save(out):
    """the cell that begin() made, alone in a GDS library at out"""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
