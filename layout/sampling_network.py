import sys

from primitives import (BUS_PITCH, CT, ISLAND_GAP, SD, TAP_W, Island, Row, Trunks, begin, box, label, save, stack,
                        via2, via3, wire)

S = 11.0        # mim unit side
GAP = 2.0       # between unit columns, and between the active and the dummy rows
MID = 4.0       # between the two active rows: the summing-node buses
X = 50.0        # cell edge
W_SUM = 0.5     # summing-node port line
TRUNKS = Trunks()


def col_x0(k):
    return (k + 0.5) * (S + GAP) - S / 2


JOG = 1.0 - col_x0(-2)     # summing-node port lines leave the buses here, outside the active units
ROWS = {"top": MID / 2 + S + GAP, "r0": MID / 2, "r1": -MID / 2 - S, "bot": -MID / 2 - 2 * S - GAP}
# two rows cross-coupled, p p n n over n n p p, inside a ring of dummy units
ACTIVE = {("r0", -2): "p", ("r0", -1): "p", ("r0", 0): "n", ("r0", 1): "n",
          ("r1", -2): "n", ("r1", -1): "n", ("r1", 0): "p", ("r1", 1): "p"}


def unit(x0, y0):
    """capm with its met4 top plate and via3; mim() would add a met4 strip on the bottom plate"""
    box("capm", x0, y0, x0 + S, y0 + S)
    box("m4", x0 + 0.2, y0 + 0.2, x0 + S - 0.2, y0 + S - 0.2)
    n = int((S - 0.8) / 2.0) + 1
    for i in range(n):
        for j in range(n):
            via3(x0 + 0.4 + i * (S - 0.8) / (n - 1), y0 + 0.4 + j * (S - 0.8) / (n - 1))


def seg(layer, x0, y0, x1, y1, w):
    wire(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), w)


def gate_pads(row, xc):
    # poly heads for the gate contacts of 0.15 um fingers, which Row draws no wider than the finger
    yi0 = row.y0 + TAP_W
    dt = yi0 + 0.7 + BUS_PITCH * max(len(row.bot_nets) - 1, 0) + 0.7 + row.wmax
    gc = dt + 0.325
    total = sum(i.width() for i in row.islands) + ISLAND_GAP * (len(row.islands) - 1)
    x = xc - total / 2
    for isl in row.islands:
        _, gates = isl.fingers()
        for i in range(len(gates)):
            fx = x + SD + isl.l / 2 + i * (isl.l + SD)
            box("poly", fx - CT / 2 - 0.05, gc - CT / 2 - 0.08, fx + CT / 2 + 0.05, gc + CT / 2 + 0.08)
        x += isl.width() + ISLAND_GAP


def array():
    for (row, k) in [(r, k) for r in ROWS for k in range(-3, 3)]:
        unit(col_x0(k), ROWS[row])
    # active bottom plates: one met3 plate per pair, with a via2 tab on the outer side
    xl, xr = col_x0(-2) - 0.2, col_x0(-1) + S + 0.2
    for row, sgn in (("r0", 1), ("r1", -1)):
        y0, y1 = ROWS[row] - 0.2, ROWS[row] + S + 0.2
        yt = y1 + 0.15 if sgn > 0 else y0 - 0.15
        for xa, xb in ((xl, xr), (-xr, -xl)):
            box("m3", xa, min(y0, yt - 0.2), xb, max(y1, yt + 0.2))
            box("m2", xa + 0.2, yt - 0.2, xb - 0.2, yt + 0.2)
            for i in range(12):
                via2(xa + 0.7 + i * (xb - xa - 1.4) / 11, yt)
    # dummy ring: met3 on vss, broken where the summing nodes leave; top plates tied down by via3
    xo, xi = col_x0(-3) - 0.8, col_x0(-3) + S + 0.2
    yo, yi = ROWS["top"] + S + 0.8, ROWS["top"] - 0.2
    ym = MID / 2 - 0.2
    for sgn in (1, -1):
        box("m3", -xo, sgn * yi, xo, sgn * yo)
        box("m3", sgn * xo, -yo, sgn * xi, -ym)
        box("m3", sgn * xo, ym, sgn * xi, yo)
    for (row, k) in [(r, k) for r in ROWS for k in range(-3, 3)]:
        if (row, k) in ACTIVE:
            continue
        x0, y0 = col_x0(k), ROWS[row]
        if row in ("top", "bot"):
            yv = y0 + S + 0.4 if row == "top" else y0 - 0.4
            box("m4", x0 + 0.2, min(yv - 0.2, y0 + 0.2), x0 + S - 0.2, max(yv + 0.2, y0 + S - 0.2))
            for i in range(5):
                via3(x0 + 1.0 + i * (S - 2.0) / 4, yv)
        else:
            xv = x0 - 0.4 if k < 0 else x0 + S + 0.4
            box("m4", min(xv - 0.2, x0 + 0.2), y0 + 0.2, max(xv + 0.2, x0 + S - 0.2), y0 + S - 0.2)
            for j in range(5):
                via3(xv, y0 + 1.0 + j * (S - 2.0) / 4)


def summing_buses():
    """top plates joined in the channel between the active rows; sump crosses on met4, sumn on met2"""
    e = -JOG
    p_end = col_x0(1) + S - 0.2
    # sump: upper-left bus, jog through the centre, lower-right bus, port line out left
    box("m4", e, 1.0, 0.25, 2.5)
    box("m4", -0.25, -2.5, 0.25, 2.5)
    box("m4", -0.25, -2.5, p_end, -1.0)
    box("m4", e, -W_SUM / 2, e + 0.5, 2.5)
    # sumn: lower-left bus, met2 hop under the sump jog, upper-right bus, port line out right
    box("m4", -p_end, -2.5, -1.0, -1.0)
    box("m4", -1.5, -2.5, -1.0, 0.3)
    box("m4", 1.0, -0.3, 1.5, 2.5)
    box("m4", 1.0, 1.0, -e, 2.5)
    box("m4", -e - 0.5, -W_SUM / 2, -e, 2.5)
    for x in (-1.25, 1.25):
        stack(x, 0.0, "m2", "m4")
    seg("m2", -1.25, 0.0, 1.25, 0.0, 0.4)


def bottom_links():
    """bottom plates joined under the array: met2 from each tab, met1 across, so that the two cross"""
    yt = ROWS["r0"] + S + 0.35
    yb = ROWS["r1"] - 0.35
    for xa, ya, xb in ((-9.5, 7.5, 9.5), (3.5, -7.5, -3.5)):
        seg("m2", xa, yt, xa, ya, 0.4)
        seg("m1", xa, ya, xb, ya, 0.4)
        seg("m2", xb, ya, xb, yb, 0.4)
        for x in (xa, xb):
            stack(x, ya, "m1", "m2")
    # port lines on met2 along the upper tabs
    for net, sgn in (("botp", -1), ("botn", 1)):
        box("m2", sgn * 1.2, yt - 0.2, sgn * X, yt + 0.2)
        label(net, "m2", sgn * (X - 0.3), yt)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampling_network.gds"
    begin("sampling_network")
    array()
    summing_buses()
    bottom_links()

    # top-plate switches, the half-size dummy beside each on the array side; p left, n right
    sw_p = Row("top_plate_p", "n", "vss", [Island("sump", [("ph1e", "vcm_in")] * 2, 2.0, 0.15, False),
                                           Island("sump", [("ph1e_b", "sump")], 2.0, 0.15, False)], 7.0)
    sw_n = Row("top_plate_n", "n", "vss", [Island("sumn", [("ph1e_b", "sumn")], 2.0, 0.15, False),
                                           Island("sumn", [("ph1e", "vcm_in")] * 2, 2.0, 0.15, False)], 7.0)
    sw_n.top_nets = list(sw_p.top_nets)     # gate buses at the mirror's heights
    xs = X - 5.0
    for r, sgn in ((sw_p, -1), (sw_n, 1)):
        r.draw(-3.0 - r.height, sgn * xs)
        gate_pads(r, sgn * xs)

    # output reset between the two sides, below the array
    def reset(name, kind, ring, gate, w):
        return Row(name, kind, ring, [Island("outp", [(gate, "outn")], w, 0.35, False),
                                      Island("outn", [(gate, "outp")], w, 0.35, False)], 8.0, lvt=True)

    rs_p = reset("reset_p", "p", "vdd", "ph1_b", 2.5)
    rs_n = reset("reset_n", "n", "vss", "ph1", 1.25)
    y_p = ROWS["bot"] - 3.0 - rs_p.height
    rs_p.draw(y_p)
    y_n = y_p - 2.5 - rs_n.height
    rs_n.draw(y_n)
    rows = [sw_p, sw_n, rs_p, rs_n]

    # summing-node port lines between two vss lines, 1.5 um clear, to the cell's edges
    for net, sgn in (("sump", -1), ("sumn", 1)):
        seg("m4", sgn * (X - W_SUM / 2), 0.0, sgn * JOG, 0.0, W_SUM)
        label(net, "m4", sgn * (X - 0.3), 0.0)
        for dy in (-2.0, 2.0):
            seg("m4", sgn * (X - 0.25), dy, sgn * (col_x0(2) + 0.45), dy, 0.5)

    # horizontal port lines below the rows on met4; shared nets run the full width, labelled at both ends.
    # A quiet line parts each phase from its complement: 17 fF between ph1e and ph1e_b side by side
    # kicked ph1e 76 mV above vdd at the hold edge.
    y = y_n - 1.5
    lines = {}
    for net in ("out", "ph1", "vss", "ph1_b", "vdd", "ph1e", "vcm_in", "ph1e_b"):
        lines[net] = y
        y -= 1.0
    for net, y in lines.items():
        if net == "out":
            for n, sgn in (("outp", -1), ("outn", 1)):
                seg("m4", sgn * 3.0, y, sgn * (X - 0.25), y, 0.5)
                label(n, "m4", sgn * (X - 0.3), y)
            continue
        seg("m4", -X + 0.25, y, X - 0.25, y, 0.5)
        for sgn in (-1, 1):
            label(net, "m4", sgn * (X - 0.3), y)

    # trunks: switch rows to the summing-node lines, the vss lines and the port lines
    for sgn, sn in ((-1, "sump"), (1, "sumn")):
        x = sgn * (xs - 2.5)
        TRUNKS.rows(sn, x, rows)
        TRUNKS.via(sn, x, 0.0)
        x = sgn * (xs + 2.5)
        TRUNKS.rows("vss", x, rows)
        for yy in (-2.0, 2.0, lines["vss"]):
            TRUNKS.via("vss", x, yy)
        for net, dx in (("ph1e", 1.5), ("vcm_in", 0.5), ("ph1e_b", -0.5)):
            x = sgn * (xs + dx)
            TRUNKS.rows(net, x, rows)
            TRUNKS.via(net, x, lines[net])
    for net, x in (("outp", -3.0), ("outn", 3.0)):
        TRUNKS.rows(net, x, rows)
        TRUNKS.via(net, x, lines["out"])
    for net, x in (("ph1", -1.0), ("vss", -2.0), ("ph1_b", 1.0), ("vdd", 2.0)):
        TRUNKS.rows(net, x, rows)
        TRUNKS.via(net, x, lines[net])
    TRUNKS.draw()
    for r in rows:
        r.draw_buses()

    save(out)


if __name__ == "__main__":
    main()
