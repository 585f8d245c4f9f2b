import importlib.util
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"doc_{name}", ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress = load("stress")
StressError = stress.StressError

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
    devices, loads = stress.flatten(stress.subcircuits(text, "case"), instance, sep, root)
    return {d["name"]: d for d in devices}, loads


# netlist

def test_logical_lines_join_continuations_and_drop_comments():
    text = "* title\n\nxm1 a b\n* between\n+ c d\n  + w=1\nxm2 e f\n"
    assert stress.logical_lines(text, "case") == ["xm1 a b  c d  w=1", "xm2 e f"]
    with pytest.raises(StressError, match="continuation"):
        stress.logical_lines("* title\n+ a b\n", "case")


def test_subcircuits_ports_and_elements():
    cells = stress.subcircuits(NETLIST, "case")
    assert set(cells) == {"pair", "top"}
    assert cells["pair"]["ports"] == ["a", "b", "bias", "vdd", "vss"]
    assert cells["top"]["ports"] == ["in", "out", "vdd", "vss"]
    assert cells["pair"]["elements"][0] == ["xm1", "a", "bias", "mid", "vss", "sky130_fd_pr__nfet_01v8",
                                            "w=2", "l=0.15"]
    assert len(cells["pair"]["elements"]) == 4


@pytest.mark.parametrize("text,message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside another"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "defined twice"),
    (".ends\n", "without .subckt"),
    (".subckt a x\nxm1 x x x x sky130_fd_pr__nfet_01v8\n", "not closed"),
    (".subckt a x\n.param w=1\n.ends\n", "cannot read"),
    ("xm1 x x x x sky130_fd_pr__nfet_01v8\n", "cannot read"),
])
def test_subcircuits_refuse(text, message):
    with pytest.raises(StressError, match=message):
        stress.subcircuits(text, "case")


def test_flatten_hierarchical_names_and_nodes():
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


def project_core_as_extracted():
    parts = ["* ota_core, extracted by Magic\n"]
    parts += [(ROOT / "circuits" / f"{c}.spice").read_text() for c in stress.CORE_SCHEMATIC]
    return "".join(parts)


def test_project_sampler_reads_and_flattens(tmp_path, monkeypatch):
    core = tmp_path / "core.spice"
    core.write_text(project_core_as_extracted())
    monkeypatch.setattr(stress, "CORE", core)
    text = stress.netlist_text()
    assert ".include" not in text.lower()
    devices, loads = stress.flatten(stress.subcircuits(text, "sampler"), stress.TOP)
    assert all(sum(d["kind"] == kind for d in devices) for kind in stress.TERMINALS)
    assert loads
    for d in devices:
        assert d["name"].startswith("xdut.")
        assert all(n in ("inp", "inn", "outp", "outn", "clk", "iref", "vdd", "0") or n.startswith("xdut.")
                   for n in d["nodes"].values())
    track = [d["nodes"] for d in devices if d["name"].startswith("xdut.xswip.") and d["kind"] == "mos"]
    assert {"d": "inp", "g": "xdut.xswip.g", "s": "xdut.botp", "b": "0"} in track


def test_netlist_text_needs_the_extracted_core(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "CORE", tmp_path / "none.spice")
    with pytest.raises(StressError, match="make extract"):
        stress.netlist_text()
    core = tmp_path / "core.spice"
    core.write_text(project_core_as_extracted().replace("extracted", "drawn"))
    monkeypatch.setattr(stress, "CORE", core)
    with pytest.raises(StressError, match="does not say it is extracted"):
        stress.netlist_text()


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


def test_core_labels_by_model_size_and_nets(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    for cell, text in SCHEMATIC.items():
        (tmp_path / "circuits" / f"{cell}.spice").write_text(text)
    monkeypatch.setattr(stress, "ROOT", tmp_path)
    labels = stress.core_labels(stress.subcircuits(EXTRACTED, "extracted"))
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


def test_top_picks_the_larger_device_in_both_orders():
    v = mos_vectors()
    v["g2"] = trace(0.2, n400=2.5)
    a, b = mos("xa"), mos("xb", g="g2")
    for order in ([a, b], [b, a]):
        rows = stress.worst(order, T, v, (0.0, 1e-6))
        best = stress.top(rows, "mos", "vgs")
        assert (best["device"], best["volts"]) == ("xb", pytest.approx(2.5))
        best = stress.top(rows, "mos", "vgd")
        assert (best["device"], best["volts"]) == ("xa", pytest.approx(2.4))


def test_report_names_the_worst_device(capsys):
    v = mos_vectors()
    v["g2"], v["d2"] = trace(0.2, n400=2.5), trace(0.5)
    v["p"], v["m"] = trace(1.0), trace(0.0)
    devices = [mos("xdut.xcore.x0", d="d2", g="g2"), mos("xdut.xsw.xm1"),
               {"name": "xdut.xc", "kind": "cap", "nodes": {"c1": "p", "c2": "m"}},
               {"name": "xdut.xr", "kind": "res", "nodes": {"r1": "p", "r2": "m", "b": "b"}}]
    rows = stress.worst(devices, T, v, (0.0, 1e-6))
    stress.report("case", rows, rows, {"xdut.xcore.x0": "xota.xmt"})
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["mos", "|vgs|", "2.500", "400.0", "xcore.x0", "(xota.xmt)"] in lines
    assert ["mos", "|vgd|", "2.400", "600.0", "xsw.xm1"] in lines
    assert ["mos", "|vds|", "1.100", "300.0", "xsw.xm1"] in lines
    assert ["mos", "|vgb|", "2.800", "400.0", "xcore.x0", "(xota.xmt)"] in lines
    five = lines[lines.index(["five", "worst", "devices"]) + 1:]
    assert [line[:4] for line in five[:2]] == [["2.800", "V", "|vgb|", "xcore.x0"],
                                               ["2.400", "V", "|vgd|", "xsw.xm1"]]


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


# one run, with the simulator replaced

DEVICES = [mos("xdut.x1", d="a", g="xdut.g", s="0", b="0")]
STEPS = np.linspace(0, stress.STOP, 301)


def fake_ngspice(monkeypatch, tmp_path, names, stop=stress.STOP, returncode=0, log=""):
    def run(args, cwd, capture_output, text, env):
        assert args == ["ngspice", "-b", "stress.sp"] and env["OMP_NUM_THREADS"] == "1"
        if names:
            time = np.linspace(0, stop, 301)
            table = np.column_stack([time] + [np.full(time.size, 0.1 * (k + 1)) for k in range(len(names))])
            (Path(cwd) / "stress.raw").write_bytes(raw(["time"] + [f"v({n})" for n in names], table))
        return subprocess.CompletedProcess(args, returncode, log, "")

    monkeypatch.setattr(stress, "subprocess", types.SimpleNamespace(run=run))
    monkeypatch.setattr(stress, "OUT", tmp_path)
    monkeypatch.setattr(stress, "header", lambda corner, pdk: "* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return stress.CORNERS[0], 1.0


def test_simulate_reads_every_device_node(tmp_path, monkeypatch):
    corner, cm = fake_ngspice(monkeypatch, tmp_path, ["a", "xdut.g"])
    time, v = stress.simulate(corner, cm, DEVICES, tmp_path / "net.spice")
    assert time[-1] == pytest.approx(stress.STOP)
    assert list(v["a"][:2]) == [0.1, 0.1] and v["xdut.g"][0] == 0.2 and not np.any(v["0"])
    deck = (tmp_path / f"{corner['name']}_cm1.0" / "stress.sp").read_text()
    assert "save v(a) v(xdut.g)\n" in deck and "v(0)" not in deck


@pytest.mark.parametrize("names,stop,returncode,log,message", [
    (["a"], stress.STOP, 0, "", "1 device nodes not in the output, first xdut.g"),
    (["a", "xdut.g"], stress.STOP / 2, 0, "", "does not reach 2.5 us"),
    (["a", "xdut.g"], stress.STOP, 1, "", "exited with 1"),
    (["a", "xdut.g"], stress.STOP, 0, "Error: no such vector xdut.g\n", "no such vector"),
    (["a", "xdut.g"], stress.STOP, 0, "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ([], stress.STOP, 0, "", "cannot read"),
])
def test_simulate_refuses(tmp_path, monkeypatch, names, stop, returncode, log, message):
    corner, cm = fake_ngspice(monkeypatch, tmp_path, names, stop, returncode, log)
    # a raw file left from an earlier run is not read again
    folder = tmp_path / f"{corner['name']}_cm1.0"
    folder.mkdir()
    (folder / "stress.raw").write_bytes(raw(["time", "v(a)", "v(xdut.g)"],
                                            np.column_stack([STEPS, STEPS, STEPS])))
    with pytest.raises(StressError, match=message):
        stress.simulate(corner, cm, DEVICES, tmp_path / "net.spice")
