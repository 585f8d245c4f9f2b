from pathlib import Path

import numpy as np
import pytest

from measure import stress
from measure.stress import StressError

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """\
.include kit.spice
.subckt pair a b bias vdd vss w=1
* two in series
xm1 a bias mid vss sky130_fd_pr__nfet_01v8 w=2
+ l=0.15
xm2 mid bias b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xc1 a mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwire mid vss 1f
.ends pair

.SUBCKT Top in out vdd vss
xp1 in n1 vdd vdd vss pair
xp2 n1 out in vdd vss pair
xr n1 out vss sky130_fd_pr__res_high_po w=0.5 l=2
.ends top
"""


def flat(text=NETLIST, instance="xdut in out vdd 0 top", sep=".", root=None):
    cells, _ = stress.subcircuits(text, "case")
    devices, loads = stress.flatten(cells, instance, sep, root)
    return {d["name"]: d for d in devices}, loads


# netlist

def test_logical_lines_join_continuations_and_drop_comments():
    text = "* title\n\nxm1 a b\n* between\n+ c d\n  + w=1\nxm2 e f\n"
    assert stress.logical_lines(text, "case") == ["xm1 a b  c d  w=1", "xm2 e f"]
    with pytest.raises(StressError, match="continuation"):
        stress.logical_lines("* title\n+ a b\n", "case")


def test_subcircuits_ports_elements_and_top_lines():
    text = NETLIST + "vdd vdd 0 1.98\n.control\nsave all\nxfake a b c\n.endc\nXDUT in out vdd 0 top\n.end\n"
    cells, top = stress.subcircuits(text, "case")
    assert set(cells) == {"pair", "top"}
    assert cells["pair"]["ports"] == ["a", "b", "bias", "vdd", "vss"]
    assert cells["top"]["ports"] == ["in", "out", "vdd", "vss"]
    assert cells["pair"]["elements"][0] == ["xm1", "a", "bias", "mid", "vss", "sky130_fd_pr__nfet_01v8",
                                            "w=2", "l=0.15"]
    assert len(cells["pair"]["elements"]) == 4
    assert top == [["vdd", "vdd", "0", "1.98"], ["xdut", "in", "out", "vdd", "0", "top"]]
    assert stress.bench_instance(top) == ["xdut", "in", "out", "vdd", "0", "top"]


@pytest.mark.parametrize("text,message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside another"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "defined twice, differently"),
    (".subckt a x\nr1 x 0 1k\n.ends\n.subckt a x\nr1 x 0 2k\n.ends\n", "defined twice, differently"),
    (".ends\n", "without .subckt"),
    (".subckt a x\nxm1 x x x x sky130_fd_pr__nfet_01v8\n", "not closed"),
    (".subckt a x\n.param w=1\n.ends\n", "cannot read"),
    (".subckt a x\n.control\n.endc\n.ends\n", ".control inside"),
    (".control\nsave all\n", ".control not closed"),
])
def test_subcircuits_refuse(text, message):
    with pytest.raises(StressError, match=message):
        stress.subcircuits(text, "case")


def test_subcircuits_same_definition_twice():
    text = ".subckt a x\nr1 x 0 1k\n.ends\n.subckt a x\nr1 x 0 1k\n.ends a\nxa n a\n"
    cells, top = stress.subcircuits(text, "case")
    assert cells == {"a": {"ports": ["x"], "elements": [["r1", "x", "0", "1k"]]}}
    assert top == [["xa", "n", "a"]]


@pytest.mark.parametrize("lines", [[], [["xa", "a", "top"], ["xb", "b", "top"]]])
def test_bench_instance_one_and_only_one(lines):
    with pytest.raises(StressError, match=f"{len(lines)} subcircuit instances"):
        stress.bench_instance([["vdd", "vdd", "0", "1"]] + lines)


def test_flatten_maps_ports_and_internal_nodes():
    devices, loads = flat()
    assert set(devices) == {"xdut.xp1.xm1", "xdut.xp1.xm2", "xdut.xp1.xc1",
                            "xdut.xp2.xm1", "xdut.xp2.xm2", "xdut.xp2.xc1", "xdut.xr"}
    assert loads == ["xdut.xp1.cwire", "xdut.xp2.cwire"]
    assert devices["xdut.xp1.xm1"]["nodes"] == {"d": "in", "g": "vdd", "s": "xdut.xp1.mid", "b": "0"}
    assert devices["xdut.xp1.xm2"]["nodes"] == {"d": "xdut.xp1.mid", "g": "vdd", "s": "xdut.n1", "b": "0"}
    assert devices["xdut.xp2.xm1"]["nodes"] == {"d": "xdut.n1", "g": "in", "s": "xdut.xp2.mid", "b": "0"}
    assert devices["xdut.xp2.xc1"]["nodes"] == {"c1": "xdut.n1", "c2": "xdut.xp2.mid"}
    assert devices["xdut.xr"]["nodes"] == {"r1": "xdut.n1", "r2": "out", "b": "0"}
    assert devices["xdut.xp1.xm1"]["params"] == {"w": "2", "l": "0.15"}
    assert [devices[n]["kind"] for n in ("xdut.xp1.xm2", "xdut.xp1.xc1", "xdut.xr")] == ["mos", "cap", "res"]


def test_flatten_with_underscores_from_the_top():
    devices, _ = flat(instance="xcore in out vdd vss top", sep="_", root="")
    assert devices["xp2_xm1"]["nodes"] == {"d": "n1", "g": "in", "s": "xp2_mid", "b": "vss"}


@pytest.mark.parametrize("line,message", [
    ("xq a b vss sky130_fd_pr__npn_05v5", "unknown device"),
    ("xm a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "3 terminals"),
    ("xm a b vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "5 terminals"),
    ("xc a b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4", "3 terminals"),
    ("xr a b sky130_fd_pr__res_high_po w=0.5 l=2", "2 terminals"),
    ("xp a b vdd vss pair", "4 nodes for pair's 5 ports"),
    ("xp a b a b vdd vss pair", "6 nodes for pair's 5 ports"),
    ("r1 a b 1k", "cannot read"),
    ("vb b 0 1", "cannot read"),
])
def test_flatten_refuses(line, message):
    text = NETLIST.replace("xr n1 out vss sky130_fd_pr__res_high_po w=0.5 l=2", line)
    with pytest.raises(StressError, match=message):
        flat(text, instance="xdut a b vdd 0 top")


def test_flatten_top_instance_checked():
    with pytest.raises(StressError, match="3 nodes for top's 4 ports"):
        flat(instance="xdut in out 0 top")
    with pytest.raises(StressError, match="no subcircuit"):
        flat(instance="xdut in out vdd 0 bottom")


def test_project_sampler_reads_and_flattens():
    names = ["bootstrap_switch", "sampling_network", "ota", "bias", "cmfb", "ota_core", "clock_phases", "clock_chan", "sampler"]
    text = "\n".join((ROOT / "circuits" / f"{n}.spice").read_text() for n in names)
    cells, top = stress.subcircuits(text + "\nxdut inp inn outp outn clk iref vdd 0 sampler\n", "sampler")
    devices, loads = stress.flatten(cells, stress.bench_instance(top))
    assert all(sum(d["kind"] == kind for d in devices) for kind in stress.TERMINALS)
    assert loads
    for d in devices:
        assert d["name"].startswith("xdut.")
        assert all(n in ("inp", "inn", "outp", "outn", "clk", "iref", "vdd", "0") or n.startswith("xdut.")
                   for n in d["nodes"].values())
    track = [d["nodes"] for d in devices if d["name"].startswith("xdut.xswip.") and d["kind"] == "mos"]
    assert {"d": "inp", "g": "xdut.xswip.g", "s": "xdut.botp", "b": "0"} in track


# extracted core labels

SCHEMATIC = {
    "ota": """\
.subckt ota inp inn out vdd vss
xm1 out inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
xm2 out inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
xm3 tail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends ota
""",
    "bias": """\
.subckt bias vb vdd vss
xr1 vdd vb vss sky130_fd_pr__res_high_po w=0.5 l=24
xc1 vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias
""",
    "cmfb": """\
.subckt cmfb out vb vss
xn1 out vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn2 out vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cmfb
""",
    "ota_core": """\
.include ota.spice
.include bias.spice
.include cmfb.spice
.subckt ota_core inp inn out vdd vss
xota inp inn out vdd vss ota
xbias vb vdd vss bias
xcmfb out vb vss cmfb
.ends ota_core
""",
}

EXTRACTED = """\
* ota_core, extracted by Magic
.subckt ota_core inp inn out vdd vss
X0 xota_tail inp out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
X1 out inn xota_tail vdd sky130_fd_pr__pfet_01v8 w=4.0001 l=0.5
X2 xota_tail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X3 vdd vb vss sky130_fd_pr__res_high_po w=0.5 l=24
X4 vb vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vss vb sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vss vss vss sky130_fd_pr__res_high_po w=0.5 l=24
X7 xota_tail xota_tail xota_tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X8 out vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 out inp xota_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
X10 xota_tail vdd xota_tail vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5
Cw0 out vss 1e-15
.ends ota_core
"""


def test_core_labels_by_model_size_and_nets(tmp_path):
    (tmp_path / "circuits").mkdir()
    for cell, text in SCHEMATIC.items():
        (tmp_path / "circuits" / f"{cell}.spice").write_text(text)
    cells, _ = stress.subcircuits(EXTRACTED, "extracted")
    labels = stress.cell_labels(cells, "ota_core", "xdut.xcore.", tmp_path)
    assert labels == {
        # drain and source swapped
        "xdut.xcore.x0": "xota.xm1",
        "xdut.xcore.x1": "xota.xm2",
        "xdut.xcore.x2": "xota.xm3",
        "xdut.xcore.x3": "xbias.xr1",
        "xdut.xcore.x4": "xbias.xc1",
        "xdut.xcore.x6": "string bar",
        "xdut.xcore.x7": "dummy",
    }


SWITCH = """\
.subckt bootstrap_switch vin vout en vss
xmsa vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
xmsb vout g vin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
xmk n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmo n en g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bootstrap_switch
"""

SAMPLER = """\
.subckt bootstrap_switch vin vout en vss
X0 vin g vout vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
X1 vss en n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 n en g vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends bootstrap_switch
.subckt sampler a b en vss
xswa a b en vss bootstrap_switch
xswb b a en vss bootstrap_switch
xclk a en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sampler
"""


def test_drawn_labels_name_merged_fingers_under_each_instance(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "bootstrap_switch.spice").write_text(SWITCH)
    cells, _ = stress.subcircuits(SAMPLER, "extracted")
    labels = stress.drawn_labels(cells, ["xdut", "a", "b", "en", "0", "sampler"], tmp_path)
    # x2 is twice xmo's width, so it is no merge of it
    assert labels == {"xdut.xswa.x0": "xmsa+xmsb", "xdut.xswa.x1": "xmk",
                      "xdut.xswb.x0": "xmsa+xmsb", "xdut.xswb.x1": "xmk"}


def test_device_lines_by_pattern_of_the_schematic_path():
    v = mos_vectors()
    names = ["xdut.xswa.x1", "xdut.xswb.x1", "xdut.xcore.x5", "xdut.xclk"]
    rows = stress.worst([mos(n) for n in names], T, v, (0.0, 1e-6))
    labels = {"xdut.xswa.x1": "xmk", "xdut.xswb.x1": "xmk", "xdut.xcore.x5": "xota.xmk"}
    shown = [line.split(":")[0].strip() for line in stress.device_lines(rows, ("xsw*.xmk",), labels)]
    assert shown == ["xdut.xswa.x1 (xmk)", "xdut.xswb.x1 (xmk)"]
    shown = [line.split(":")[0].strip() for line in stress.device_lines(rows, ("xmk",), labels)]
    assert shown == ["xdut.xcore.x5 (xota.xmk)", "xdut.xswa.x1 (xmk)", "xdut.xswb.x1 (xmk)"]
    assert len(stress.device_lines(rows, ("xcore.*",), labels)) == 1
    with pytest.raises(StressError, match="no device named xsw.xmk"):
        stress.device_lines(rows, ("xsw.xmk",), labels)


# worst voltages

T = np.linspace(0, 1e-6, 1001)


def mos(name, d="d", g="g", s="s", b="b"):
    return {"name": name, "kind": "mos", "nodes": {"d": d, "g": g, "s": s, "b": b}}


def trace(base, **spikes):
    """BASE everywhere but at each nanosecond given, as n300=-1.1."""
    v = np.full(T.size, float(base))
    for at, value in spikes.items():
        v[int(at[1:])] = value
    return v


def mos_vectors():
    return {"d": trace(0.9, n300=-1.1), "g": trace(0.2, n600=-1.5), "s": trace(0.0), "b": trace(-0.3)}


def by_quantity(rows):
    return {r["quantity"]: (r["volts"], round(r["time"] * 1e9)) for r in rows}


def test_worst_of_each_mos_quantity_negative_peaks():
    rows = stress.worst([mos("x1")], T, mos_vectors(), (0.0, 1e-6))
    got = by_quantity(rows)
    assert got["vgs"] == (pytest.approx(1.5), 600)
    assert got["vgd"] == (pytest.approx(2.4), 600)
    assert got["vds"] == (pytest.approx(1.1), 300)
    assert got["vgb"] == (pytest.approx(1.2), 600)
    assert got["vbs"] == (pytest.approx(0.3), 0)
    # the bulk against the other diffusion, which Magic may list as the source
    assert got["vbd"] == (pytest.approx(1.2), 0)


def test_worst_of_capacitor_and_resistor():
    v = {"p": trace(1.0, n700=2.0), "m": trace(0.5, n200=1.7), "b": trace(-5.0)}
    cap = {"name": "xc", "kind": "cap", "nodes": {"c1": "p", "c2": "m"}}
    res = {"name": "xr", "kind": "res", "nodes": {"r1": "m", "r2": "p", "b": "b"}}
    rows = stress.worst([cap, res], T, v, (0.0, 1e-6))
    assert [(r["device"], r["quantity"]) for r in rows] == [("xc", "v"), ("xr", "v")]
    assert by_quantity(rows[:1])["v"] == (pytest.approx(1.5), 700)
    assert by_quantity(rows[1:])["v"] == (pytest.approx(1.5), 700)
    v["m"] = trace(0.5, n200=3.0)
    rows = stress.worst([cap], T, v, (0.0, 1e-6))
    assert by_quantity(rows)["v"] == (pytest.approx(2.0), 200)


def test_worst_window_excludes_earlier_and_later_values():
    v = mos_vectors()
    v["g"] = trace(0.2, n50=3.0, n600=-1.5)
    assert by_quantity(stress.worst([mos("x1")], T, v, (0.0, 1e-6)))["vgs"] == (pytest.approx(3.0), 50)
    assert by_quantity(stress.worst([mos("x1")], T, v, (99.5e-9, 1e-6)))["vgs"] == (pytest.approx(1.5), 600)
    assert by_quantity(stress.worst([mos("x1")], T, v, (99.5e-9, 599.5e-9)))["vgs"] == (pytest.approx(0.2), 100)
    with pytest.raises(StressError, match="fewer than 100 points"):
        stress.worst([mos("x1")], T, v, (0.0, 90e-9))


def test_worst_missing_node_fails():
    v = mos_vectors()
    del v["b"]
    with pytest.raises(StressError, match="x1: node b not in the output"):
        stress.worst([mos("x1")], T, v, (0.0, 1e-6))


def test_top_picks_the_larger_device_in_both_orders():
    v = mos_vectors()
    v["g2"] = trace(0.2, n400=2.5)
    a, b = mos("xa"), mos("xb", g="g2")
    for order in ([a, b], [b, a]):
        rows = stress.worst(order, T, v, (0.0, 1e-6))
        best = stress.top(rows, "mos", ("vgs",))
        assert (best["device"], best["volts"]) == ("xb", pytest.approx(2.5))
        best = stress.top(rows, "mos", ("vgd",))
        assert (best["device"], best["volts"]) == ("xa", pytest.approx(2.4))
        # xb's |vgb| of 2.8 V is reported but not judged
        best = stress.top(rows, "mos", stress.JUDGED)
        assert (best["device"], best["quantity"], best["volts"]) == ("xb", "vgs", pytest.approx(2.5))
    with pytest.raises(StressError, match="no res device"):
        stress.top(rows, "res", ("v",))


def test_device_lines_and_five_worst():
    v = mos_vectors()
    v["g2"] = trace(0.2, n400=2.5)
    rows = stress.worst([mos("xdut.xsw.xmq1"), mos("xdut.xcore.x0", g="g2")], T, v, (0.0, 1e-6))
    labels = {"xdut.xcore.x0": "xota.xmt"}
    lines = stress.device_lines(rows, ("xmq1",), labels)
    assert lines == ["    xdut.xsw.xmq1: |vgs| 1.500  |vgd| 2.400  |vds| 1.100  |vgb| 1.200  |vbs| 0.300  |vbd| 1.200"]
    with pytest.raises(StressError, match="no device named xmq3"):
        stress.device_lines(rows, ("xmq1", "xmq3"), labels)
    five = [line.split() for line in stress.five_worst(rows, labels)]
    assert five == [["2.500", "V", "|vgs|", "xdut.xcore.x0", "(xota.xmt)"],
                    ["2.400", "V", "|vgd|", "xdut.xsw.xmq1"]]


# raw output

def raw(names, table, **header):
    fields = {"Title": "case", "Date": "Thu Jan  1 00:00:00  2026", "Command": "ngspice-45",
              "Plotname": "Transient Analysis", "Flags": "real", "No. Variables": str(len(names)),
              "No. Points": str(len(table))}
    fields.update(header)
    lines = [f"{key}: {value}" for key, value in fields.items() if value is not None]
    lines.append("Variables:")
    lines += [f"\t{k}\t{n}\t{'time' if n == 'time' else 'voltage'}" for k, n in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


TABLE = [[0.0, 1.0, -0.5], [1e-9, 1.5, -0.25], [2e-9, 1.25, 0.125]]
NAMES = ["time", "v(A)", "v(xdut.xsw.g)"]


def test_read_raw_vectors(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw(NAMES, TABLE))
    v = stress.read_raw(path)
    assert set(v) == {"time", "a", "xdut.xsw.g"}
    assert list(v["time"]) == [0.0, 1e-9, 2e-9]
    assert list(v["a"]) == [1.0, 1.5, 1.25]
    assert list(v["xdut.xsw.g"]) == [-0.5, -0.25, 0.125]


@pytest.mark.parametrize("garble,message", [
    (lambda b: b[:-8], "bytes for 3 vectors of 3 points"),
    (lambda b: b[:-3], "bytes for 3 vectors of 3 points"),
    (lambda b: b + b"\0" * 8, "bytes for 3 vectors of 3 points"),
    (lambda b: b[:b.find(b"Binary:")], "no binary section"),
    (lambda b: b.replace(b"Flags: real", b"Flags: complex"), "not 3 real vectors"),
    (lambda b: b.replace(b"No. Variables: 3", b"No. Variables: 4"), "not 4 real vectors"),
    (lambda b: b.replace(b"No. Points: 3", b"No. Points: three"), "without variable or point count"),
    (lambda b: b.replace(b"No. Points: 3\n", b""), "without variable or point count"),
    (lambda b: b.replace(b"\t2\tv(xdut.xsw.g)\tvoltage", b"\t2"), "without a name"),
    (lambda b: b[:-8] + np.array([np.nan]).tobytes(), "not finite"),
])
def test_read_raw_refuses(tmp_path, garble, message):
    path = tmp_path / "a.raw"
    path.write_bytes(garble(raw(NAMES, TABLE)))
    with pytest.raises(StressError, match=message):
        stress.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(StressError, match="cannot read"):
        stress.read_raw(tmp_path / "none.raw")


# one bench run: a ramp to 1.98 V, clk held high until 1.2 us, then 10 MHz

VDD = 1.98
STEP = 0.5e-9
TIME = np.arange(round(stress.STOP / STEP) + 1) * STEP


def clock(first=stress.FIRST_HOLD, period=100e-9, held=True):
    """clk high until FIRST, then low for the first half of each period, each edge one step long."""
    k = np.arange(TIME.size)
    start, steps = round(first / STEP), round(period / STEP)
    low = (k - start) % steps < steps // 2
    if held:
        low &= k >= start
    return np.convolve(np.where(low, 0.0, VDD), np.ones(2) / 2, mode="same")


def run_vectors():
    """A gate that peaks at 2.1 V at 1.3 us and 2.0 V at 2.5 us, and 2.9 V during the ramp."""
    v = {"vdd": np.where(TIME < stress.RAMP_END, TIME / stress.RAMP_END * VDD, VDD), "clk": clock()}
    g = np.full(TIME.size, 1.5)
    for at, value in ((0.5e-6, 2.9), (1.3e-6, 2.1), (2.5e-6, 2.0)):
        g[round(at / STEP)] = value
    v["xdut.g"] = g
    v["xdut.mid"] = np.full(TIME.size, 0.2)
    v["out"] = np.full(TIME.size, 0.6)
    return v


RUN = ".include cells.spice\nvdd vdd 0 {vdd}\nxdut clk out vdd 0 cell\ncl out 0 1p\n" \
      ".control\nsave all\ntran 0.1n 3.2u 1u\nwrite stress.raw\n.endc\n.end\n"
CELLS = """\
.subckt cell a out vdd vss
xm1 out g mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 vdd vdd g vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xc1 g vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr1 vdd mid vss sky130_fd_pr__res_high_po w=0.5 l=2
cwire g vss 1f
.ends cell
"""


def write_run(folder, vectors, run=RUN, cells=CELLS):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(run)
    (folder / "cells.spice").write_text(cells)
    names = ["time"] + list(vectors)
    table = np.column_stack([TIME] + [vectors[n] for n in vectors])
    (folder / "stress.raw").write_bytes(raw(names, table))
    return folder


def test_judge_known_answer(tmp_path):
    lines, figures = stress.judge(write_run(tmp_path / "run", run_vectors()), VDD, ("xm1",))
    # xm1's |vgs| 2.1 - 0.2 at 1.3 us; the 2.9 V during the ramp is not judged
    assert figures["vmax_v"] == pytest.approx(1.9)
    assert figures["vmax_start_v"] == pytest.approx(1.9)
    # the steady window's worst is xm1's gate at 2.0 V over its source at 0.2 V
    assert figures["vmax_steady_v"] == pytest.approx(1.8)
    assert figures["vgb_max_v"] == pytest.approx(2.1)
    # xm1's bulk at vss under its drain out at 0.6 V, above xm2's bulk over its source g (0.48 V)
    assert figures["vbs_max_v"] == pytest.approx(0.6)
    assert "2 MOS, 1 MIM capacitors, 1 resistors, 1 wire loads not judged" in lines[0]
    assert "21 hold edges from 1200.0 ns" in lines[0]
    assert any(line.startswith("    xdut.xm1: |vgs| 1.900") for line in lines)


def test_judge_steady_and_start_apart(tmp_path):
    v = run_vectors()
    v["xdut.g"][round(1.3e-6 / STEP)] = 1.5
    v["xdut.g"][round(2.5e-6 / STEP)] = 2.4
    _, figures = stress.judge(write_run(tmp_path / "run", v), VDD)
    assert figures["vmax_v"] == pytest.approx(2.2)
    assert figures["vmax_steady_v"] == pytest.approx(2.2)
    # start: xm1's |vgs| of 1.5 - 0.2 V, above xm2's 0.48 V
    assert figures["vmax_start_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("change,message", [
    (lambda v: v.update(clk=clock(held=False)), "not held high"),
    (lambda v: v.update(clk=clock(first=1.15e-6)), "not held high"),
    (lambda v: v.update(clk=clock(first=1.25e-6)), "first hold edge at 1250.0 ns"),
    (lambda v: v.update(clk=clock(period=200e-9)), "11 hold edges, expected 20"),
    (lambda v: v.update(vdd=np.full(TIME.size, 1.8)), "vdd is not 1.98 V"),
    (lambda v: v.pop("clk"), "no vector clk"),
    (lambda v: v.pop("xdut.mid"), "node xdut.mid not in the output"),
])
def test_judge_refuses_a_wrong_run(tmp_path, change, message):
    v = run_vectors()
    change(v)
    with pytest.raises(StressError, match=message):
        stress.judge(write_run(tmp_path / "run", v), VDD)


def test_judge_refuses_a_short_run(tmp_path):
    folder = write_run(tmp_path / "run", run_vectors())
    data = stress.read_raw(folder / "stress.raw")
    keep = data["time"] <= 3.0e-6
    names = list(data)
    table = np.column_stack([data[n][keep] for n in names])
    (folder / "stress.raw").write_bytes(raw(names, table))
    with pytest.raises(StressError, match="covers 0 to 3 us"):
        stress.judge(folder, VDD)


@pytest.mark.parametrize("missing,message", [
    ("run.sp", "cannot read the bench"), ("cells.spice", "cannot read the bench"),
    ("stress.raw", "cannot read"),
])
def test_judge_missing_file(tmp_path, missing, message):
    folder = write_run(tmp_path / "run", run_vectors())
    (folder / missing).unlink()
    with pytest.raises(StressError, match=message):
        stress.judge(folder, VDD)


def test_judge_needs_every_kind(tmp_path):
    cells = CELLS.replace("xr1 vdd mid vss sky130_fd_pr__res_high_po w=0.5 l=2\n", "")
    with pytest.raises(StressError, match="a kind is missing"):
        stress.judge(write_run(tmp_path / "run", run_vectors(), cells=cells), VDD)


def test_main_prints_figures_and_fails_without_its_run(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path / "run", run_vectors())
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert stress.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert stress.main(["--show", "xm1,xm2"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "vmax_v = 1.9" in out
    monkeypatch.setenv("SIGNOFF_VDD", "zero")
    assert stress.main([]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    (folder / "stress.raw").write_bytes(b"garbled")
    assert stress.main([]) == 1
    assert "no binary section" in capsys.readouterr().err
