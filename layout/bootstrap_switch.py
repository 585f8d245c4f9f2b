import sys

from primitives import (ISLAND_GAP, SD, TAP_W, Island, Row, Trunks, begin, box, column, label, mim, save,
                        via1, via2)


class Strip(Island):
    """one diffusion strip with its columns and gates in order, no dummies"""

    def __init__(self, cols, gates, w, l, lvt=False):
        super().__init__(cols[0], [], w, l, False)
        self.cols, self.gates, self.lvt = cols, gates, lvt

    def fingers(self):
        return self.cols, self.gates


def row(name, kind, ring, strips, width, y0, xc, bot=None, top=None):
    r = Row(name, kind, ring, strips, width)
    # bus order, first net nearest the fingers
    r.bot_nets = bot or r.bot_nets
    r.top_nets = top or r.top_nets
    r.draw(y0, xc)
    r.xc = xc
    heads(r)
    ROWS.append(r)
    return r


def heads(r):
    """poly heads under the gate contacts of short gates, lvtn over lvt strips"""
    dt = min(r.top.values()) - 1.0
    gc = dt + 0.325
    total = sum(s.width() for s in r.islands) + ISLAND_GAP * (len(r.islands) - 1)
    x = r.xc - total / 2
    for s in r.islands:
        if s.l < 0.27:
            for i in range(len(s.gates)):
                fx = x + SD + s.l / 2 + i * (s.l + SD)
                box("poly", fx - 0.135, gc - 0.165, fx + 0.135, gc + 0.165)
        if s.lvt:
            box("lvtn", x - 0.18, dt - s.w - 0.18, x + s.width() + 0.18, dt + 0.18)
        x += s.width() + ISLAND_GAP


ROWS = []
TRUNKS = Trunks()
M4 = []      # (x0, y0, x1, y1, net)
CAPM = []    # (x0, y0, x1, y1, top, bot)


def m4(net, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    wide = min(x1 - x0, y1 - y0) > 3.0
    for a0, b0, a1, b1, other in M4:
        if other == net:
            continue
        gap = 0.4 if wide or min(a1 - a0, b1 - b0) > 3.0 else 0.3
        if x0 < a1 + gap and a0 < x1 + gap and y0 < b1 + gap and b0 < y1 + gap:
            raise SystemExit(f"met4 {net} at {x0:.2f},{y0:.2f} runs into {other}")
    M4.append((x0, y0, x1, y1, net))
    box("m4", x0, y0, x1, y1)


def line(net, x0, x1, y, w=0.5):
    m4(net, min(x0, x1) - 0.25, y - w / 2, max(x0, x1) + 0.25, y + w / 2)


def clear_of_mims(net, x, y0, y1):
    for c in CAPM:
        if net not in c[4:] and x + 0.25 > c[0] - 1.34 and x - 0.25 < c[2] + 1.34 \
                and y1 > c[1] - 1.34 and y0 < c[3] + 1.34:
            raise SystemExit(f"trunk {net} at {x} passes within 1.34 um of a mim")


def cap(top, bot, w, l, x0, y0):
    """a mim cap; returns the y span of its top plate and the height of its bottom plate's strip"""
    ymid, yb = mim(x0, y0, w, l)
    CAPM.append((x0, y0, x0 + w, y0 + l, top, bot))
    M4.append((x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, top))
    M4.append((x0 - 0.2, yb - 0.25, x0 + w + 0.2, yb + 0.25, bot))
    return (y0 + 0.45, y0 + l - 0.45), yb


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bootstrap_switch.gds"
    begin("bootstrap_switch")
    S = Strip
    W = 16.0
    left = -W / 2 - TAP_W

    # main switch row: vin and vout buses lowest, g highest
    ra = row("switch", "n", "vss", [
        S(["vin", "vout"] * 3, ["g"] * 5, 8.0, 0.15),              # xmsa..xmse
        S(["n", "bot"], ["g"], 1.0, 0.15),                         # xmn1
        S(["n", "bot"], ["en"], 1.0, 0.15),                        # xmk
        S(["bot", "vin"], ["en"], 2.0, 0.15),                      # xmb3
        S(["vin", "bot"], ["g"], 4.0, 0.15),                       # xmb2
        S(["bot", "vss"], ["en_b"], 4.0, 0.15),                    # xmb1
    ], W, 0.0, 0.0, bot=["n", "bot", "vin", "vout"], top=["en", "en_b", "g"])
    rb = row("gate", "n", "vss", [
        S(["vdd", "m"], ["g"], 2.0, 0.15),                         # xmh
        S(["m", "g"], ["vdd"], 4.0, 0.15, lvt=True),               # xmpr
        S(["m", "vdd"], ["en"], 4.0, 0.15),                        # xmpre
        S(["m", "vss"], ["en_b"], 2.0, 0.15),                      # xmoff
        S(["vss", "pa"], ["en"], 1.0, 0.15),                       # xdan
        S(["vss", "pb"], ["en_b"], 0.42, 0.15),                    # xdbn
    ], W, ra.y0 + ra.height - TAP_W, 0.0, bot=["pa", "m", "g", "vdd", "pb"], top=["en", "en_b", "vdd", "g"])

    # top band: xcn, the boost pfet in its own well on top, the vdd well of the drivers
    yt = rb.y0 + rb.height + 1.5
    wx, wp = 3.3, 7.4
    xx = left + 2.4 + 0.6 + TAP_W + wx / 2
    rx = row("boost", "p", "top", [S(["top", "g"], ["n"], 4.0, 0.15)], wx, yt, xx)   # xmp
    xp = xx + wx / 2 + 2 * TAP_W + 1.7 + wp / 2
    # pa's bus beside en_b, which rises when en falls and kicks pa
    rp = row("drivers", "p", "vdd", [
        S(["vdd", "n"], ["en"], 0.42, 0.15),                       # xmo
        S(["pb", "en"], ["vss"], 0.42, 1.0),                       # xdbp
        S(["pa", "en_b"], ["vss"], 0.42, 0.7),                     # xdap
    ], wp, yt, xp, bot=["en", "pb", "n", "en_b", "pa"])

    # right column: boost cap above the vout line, the doubler and its caps above it
    xr = W / 2 + TAP_W + 1.5
    yb = ra.bus["bot"]
    cb_y = ra.bus["vout"] + 1.1
    (_, cb_t1), _ = cap("top", "bot", 20.0, 20.0, xr + 0.2, cb_y)                  # xcb
    # bottom plate tab out to the bot bus of the switch row
    box("m3", xr - 0.7, yb - 0.3, xr + 0.1, yb + 0.3)
    via2(xr - 0.35, yb)
    ra.reach[("bot", "bot")].append(xr - 0.35)
    # vss plate under the bottom plate, on the rings' right side; bot needs its capacitance at turn-off
    p0, p1 = yb + 0.75, cb_y + 20.0
    box("m2", W / 2 + 0.05, p0, xr + 20.4, p1)
    for _, y in column(W / 2 + TAP_W / 2, p0, p1, 1.0, size=0.15, margin=0.2):
        via1(W / 2 + TAP_W / 2, y)

    yu = cb_y + 20.0 + 1.4 + 1.2
    wc = 7.5
    xd = xr + TAP_W + wc / 2
    rc = row("doubler", "n", "vss", [
        S(["vdd", "a"], ["vdd"], 1.0, 0.15),                       # xmqa
        S(["vdd", "a"], ["b"], 0.5, 0.15),                         # xmq1
        S(["vdd", "b"], ["a"], 0.5, 0.15),                         # xmq2
        S(["vdd", "top"], ["a"], 2.0, 0.15),                       # xmt
    ], wc, yu - 0.8, xd)
    x1 = xd + wc / 2 + TAP_W + 1.6
    x2 = x1 + 5.6
    y1 = yu + 0.2
    # the second column stands 2.3 um higher, so that its lines pass between the first column's caps
    q1, q1b = cap("a", "pa", 4.0, 4.0, x1, y1)                    # xcq1
    q2, q2b = cap("b", "pb", 4.0, 4.0, x1, y1 + 7.8)              # xcq2
    ca, cab = cap("pa", "vss", 4.0, 4.0, x2, y1 + 2.3)            # xcpa
    cb, cbb = cap("pb", "vss", 4.0, 4.0, x2, y1 + 10.1)           # xcpb
    yn = yt + 1.0
    cn, cnb = cap("n", "vss", 2.0, 2.0, left + 0.2, yn)           # xcn

    # left column trunks: boost well nets over the boost row, driver nets over the driver row.
    # top stands between g and n, because g falling next to n delays the turn-off of xmp.
    xs = {"g": xx - 1.0, "top": xx, "n": xx + 1.0}
    # pa and pb apart, with a quiet trunk between them
    for k, net in enumerate(["pa", "vss", "pb", "vdd", "en", "en_b"]):
        xs[net] = xp - 2.5 + k
    for net, x in xs.items():
        TRUNKS.rows(net, x, [ra, rb, rx, rp])
    # driver row's n bus to the n trunk over the boost row
    rp.reach[("bot", "n")].append(xs["n"])
    via2(xs["n"], rp.bus["n"])
    TRUNKS.tap("n", xs["n"], rp.bus["n"])
    xt = {"a": xd - 2.0, "b": xd - 1.0, "top": xd, "vdd": xd + 1.0, "vss": xd + 2.0}
    for net, x in xt.items():
        TRUNKS.rows(net, x, [rc])

    def tie(net, x, x0, x1, y):
        """met4 line from a trunk at x into a plate or strip that spans x0..x1"""
        end = x0 + 0.5 if abs(x - x0) < abs(x - x1) else x1 - 0.5
        line(net, x, end, y)
        TRUNKS.via(net, x, y)

    tie("top", xs["top"], xr + 0.2, xr + 20.2, cb_t1 - 1.0)
    # doubler to the left column
    for k, net in enumerate(("top", "vdd", "vss")):
        yy = rc.y0 + 1.5 + 0.8 * k
        line(net, xs[net], xt[net], yy)
        TRUNKS.via(net, xs[net], yy)
        TRUNKS.via(net, xt[net], yy)
    tie("a", xt["a"], x1, x1 + 4.0, q1[1])
    tie("b", xt["b"], x1, x1 + 4.0, q2[0])
    tie("pa", xs["pa"], x1 - 0.2, x1 + 4.2, q1b)
    tie("pb", xs["pb"], x1 - 0.2, x1 + 4.2, q2b)
    tie("pa", xs["pa"], x2, x2 + 4.0, ca[1])
    tie("vss", xs["vss"], x2 - 0.2, x2 + 4.2, cab)
    tie("pb", xs["pb"], x2, x2 + 4.0, cb[1])
    tie("vss", xs["vss"], x2 - 0.2, x2 + 4.2, cbb)
    tie("n", xs["n"], left + 0.2, left + 2.2, (cn[0] + cn[1]) / 2)
    tie("vss", xs["vss"], left, left + 2.4, cnb)

    # ports: vin left and vout right on met2, the rest on met3 at the top edge
    ytop = max(max(ys) for ys in TRUNKS.ys.values()) + 1.0
    for net in ("en", "en_b", "vdd", "vss"):
        TRUNKS.tap(net, xs[net], ytop - 0.25)
        label(net, "m3", xs[net], ytop - 0.25, 0.5, 0.5)
    xright = xr + 20.4
    ra.reach[("bot", "vin")].append(left + 0.3)
    ra.reach[("bot", "vout")].append(xright - 0.3)
    label("vin", "m2", left + 0.2, ra.bus["vin"])
    label("vout", "m2", xright - 0.2, ra.bus["vout"])

    TRUNKS.draw(clear_of_mims)
    for r in ROWS:
        r.draw_buses()
    save(out)


if __name__ == "__main__":
    main()
