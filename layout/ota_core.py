import os
import sys

from primitives import (CT, MC_PITCH, TAP_W, TRUNK_W, Island, Row, Trunks, begin, box, column, label, mim, ring, save,
                        square, stack, via2, via3)


def draw_trunks(ports):
    """each trunk in pieces around its hops"""
    for net, x, ys in TRUNKS.spans(ports):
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


TRUNKS = Trunks()
HOPS = {}
# nets of the bias alone, which ota_cmfb leaves out with the bias rows
BIAS_NETS = ("iref", "vcm_in", "xn", "yp", "yv", "yq")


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


def draw(name, out):
    """ota_core, or ota_cmfb: the core less its bias devices, resistor string and decoupling"""
    core = name == "ota_core"
    begin(name)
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
    # the bias's tail diode sits between the tail's halves
    diode = [Island("vdd", [("vbtail", "vbtail")], 7.5, 0.5)] if core else []
    tail = Row("tail", "p", "vdd", [
        Island("vdd", [("vbtail", "tail")] * 3, 17.5, 0.5), *diode,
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
            if not core and r.name.startswith("bias_"):
                continue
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
    trunks = {net: xs for net, xs in trunks.items() if core or net not in BIAS_NETS}
    for net, xs in trunks.items():
        for x in xs:
            TRUNKS.rows(net, x, rows)
    m4 = M4()
    side = W / 2 + TAP_W + 3.0
    # 2 um past the widest cap, the core's decoupling or the sense caps
    x_edge = side + (32.0 if core else 24.2)

    def near(net, x):
        return min(trunks[net], key=lambda t: abs(t - x))

    def port(net, right, yy):
        x = near(net, 1e3 if right else -1e3)
        edge = x_edge if right else -x_edge
        y = m4.line(yy, edge, x)
        TRUNKS.via(net, x, y)
        label(net, "m4", edge - 0.3 if right else edge + 0.3, y)
        return y

    # summing nodes leave first, between two vss lines 1.5 um clear of them, and 1 um kept clear outside
    ys = TRUNKS.ys[("sump", -1.0)]
    y_sum = round(sum(ys) / len(ys))
    for net, right in (("sump", False), ("sumn", True)):
        if port(net, right, y_sum) != y_sum:
            raise SystemExit("summing node lines moved")
    for dy in (-2.0, 2.0):
        m4.line(y_sum + dy, -x_edge, x_edge, step=0.0)
        for x in trunks["vss"]:
            TRUNKS.via("vss", x, y_sum + dy)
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
            TRUNKS.via(net, x, y)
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
    if core:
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
                ("vcm_in", (xs[5] + xs[6]) / 2, heads[5][0] - 0.5),
                ("vss", (rbox[0] + rbox[2]) / 2, rbox[3] + TAP_W / 2)]
        for net, x, yy in taps:
            stack(x, yy, "m1", "m4")
            x1 = near(net, x)
            y = m4.line(yy, x, x1, step=0.0)
            TRUNKS.via(net, x1, y)

    # the other ports on met4 at the cell's side edges, n side right and the rest left
    ports = ["sump", "sumn", "outp", "outn", "iref", "ph1", "ph1_b", "ph2", "ph2_b",
             "vbtail", "vbp", "vbpc", "vbnc", "vbn", "vcm_in", "vocm", "vdd", "vss"]
    ports = [net for net in ports if core or net not in BIAS_NETS]
    y_out = None
    for net in ports[2:]:
        right = net == "outn"
        ys = TRUNKS.ys.get((net, near(net, 1e3 if right else -1e3)), [])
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
    save(out)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds"
    name = os.path.splitext(os.path.basename(out))[0]
    if name not in ("ota_core", "ota_cmfb"):
        raise SystemExit(f"{out}: draws ota_core.gds or ota_cmfb.gds")
    draw(name, out)


if __name__ == "__main__":
    main()
