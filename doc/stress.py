import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.check_switch import header  # noqa: E402
from model.run import SimulationError  # noqa: E402

OUT = ROOT / "build" / "stress"
CORE = ROOT / "build" / "extracted" / "ota_core_merged.spice"
BLOCKS = ["bootstrap_switch", "sampling_network", "clock_gen", "sampler"]
CORE_SCHEMATIC = ["ota", "bias", "cmfb", "ota_core"]
RUNS_AT_ONCE = 2

CORNERS = [
    {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": 0, "res": "low", "cap": "low"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 100, "res": "low", "cap": "low"},
]
COMMON_MODES = [1.0, 0.8]

# full scale, 0.3 V a side
AMPLITUDE = 0.3
# 19/40 of the clock rate with the peak at the sixth hold edge, so that the held
# levels sweep the whole range in both signs within the 20 judged holds
FREQUENCY = 4.75e6
PHASE_DEG = 229.5
STOP = 2.5e-6
# The run starts from an operating point that leaves the boost and doubler capacitors
# nearly empty, which a supply ramp never does, so the first five cycles are shown apart.
WARMUP = 0.5e-6

TOP = "xdut inp inn outp outn clk iref vdd 0 sampler"
DECK = """stress {name}, input common mode {cm} V
.include {header}
.include {netlist}
.options reltol=1e-5 vntol=1e-7

vdd vdd 0 {{vdd}}
{top}
cloadp outp 0 1p
cloadn outn 0 1p

iiref 0 iref dc 20u
riref iref 0 1meg
ciref iref 0 1p

vclk clks 0 pulse({{vdd}} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 500

vinp inps 0 sin({cm} {amplitude} {frequency} 0 0 {phase})
vinn inns 0 sin({cm} {minus} {frequency} 0 0 {phase})
rinp inps inp 50
rinn inns inn 50

.ic v(xdut.sump)={{vdd/6}} v(xdut.sumn)={{vdd/6}} v(xdut.xcore.vcmfb)=0.66 v(outp)={{vdd/2}} v(outn)={{vdd/2}}

.control
set num_threads=1
{saves}
tran 0.1n {stop}
write stress.raw
.endc

.end
"""

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAP = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
RES = re.compile(r"sky130_fd_pr__res_\w+$")
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("c1", "c2"), "res": ("r1", "r2", "b")}
QUANTITIES = {
    "mos": {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vgb": ("g", "b")},
    "cap": {"v": ("c1", "c2")},
    "res": {"v": ("r1", "r2")},
}
ERROR = re.compile(r"^\s*(error|fatal)|\berror\b|timestep too small|simulation\(s\) aborted",
                   re.IGNORECASE)


class StressError(Exception):
    pass


def logical_lines(text, source):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{source}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text, source):
    """Every .subckt of TEXT as its ports and element lines, lower case."""
    cells = {}
    current = None
    for line in logical_lines(text, source):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"{source}: .subckt {words[1]} inside another")
            current = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            if words[1] in cells:
                raise StressError(f"{source}: {words[1]} defined twice")
            cells[words[1]] = current
        elif words[0] == ".ends":
            if current is None:
                raise StressError(f"{source}: .ends without .subckt")
            current = None
        elif words[0] == ".include" and current is None:
            continue
        elif words[0].startswith(".") or current is None:
            raise StressError(f"{source}: cannot read '{line}'")
        else:
            current["elements"].append(words)
    if current is not None:
        raise StressError(f"{source}: .subckt not closed")
    return cells


def flatten(cells, instance, sep=".", root=None):
    """Kit devices under one instance line, with their terminals as simulator node names."""
    devices = []
    loads = []

    def walk(cell, path, mapping):
        for words in cells[cell]["elements"]:
            name = words[0]
            full = f"{path}{sep}{name}" if path else name
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            params = dict(w.split("=", 1) for w in words[1 + len(nodes):] if "=" in w)
            if name[0] == "c" and len(nodes) == 3:
                loads.append(full)
                continue
            if name[0] != "x" or len(nodes) < 2:
                raise StressError(f"{cell}: cannot read '{' '.join(words)}'")
            model, nodes = nodes[-1], nodes[:-1]
            local = [n if n == "0" else mapping.get(n, f"{path}{sep}{n}" if path else n) for n in nodes]
            if model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(local):
                    raise StressError(f"{full}: {len(local)} nodes for {model}'s {len(ports)} ports")
                walk(model, full, dict(zip(ports, local)))
                continue
            kind = "mos" if MOS.match(model) else "cap" if CAP.match(model) else "res" if RES.match(model) else None
            if kind is None:
                raise StressError(f"{full}: unknown device {model}")
            if len(local) != len(TERMINALS[kind]):
                raise StressError(f"{full}: {len(local)} terminals for a {model}")
            devices.append({"name": full, "kind": kind, "model": model, "params": params,
                            "nodes": dict(zip(TERMINALS[kind], local))})

    words = instance.lower().split()
    cell = words[-1]
    if cell not in cells:
        raise StressError(f"no subcircuit {cell}")
    ports = cells[cell]["ports"]
    if len(ports) != len(words) - 2:
        raise StressError(f"{words[0]}: {len(words) - 2} nodes for {cell}'s {len(ports)} ports")
    mapping = dict(zip(ports, words[1:-1]))
    walk(cell, words[0] if root is None else root, mapping)
    return devices, loads


def netlist_text():
    """The schematic blocks with ota_core replaced by the extracted, finger-merged core."""
    if not CORE.is_file():
        raise StressError(f"{CORE} is missing; make extract writes it")
    core = CORE.read_text()
    if "extracted" not in core[:200]:
        raise StressError(f"{CORE} does not say it is extracted")
    parts = [(ROOT / "circuits" / f"{b}.spice").read_text() for b in BLOCKS[:-1]] + [core]
    parts.append((ROOT / "circuits" / "sampler.spice").read_text())
    lines = "\n".join(parts).splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def device_key(device):
    """Model, sizes and nets of a MOS or capacitor, drain and source unordered."""
    nodes = device["nodes"]
    if device["kind"] == "mos":
        nets = (frozenset((nodes["d"], nodes["s"])), nodes["g"], nodes["b"])
    else:
        nets = tuple(nodes[t] for t in TERMINALS[device["kind"]])
    sizes = tuple(round(float(device["params"].get(k, "0")), 3) for k in ("w", "l"))
    return (device["model"], sizes, nets)


def core_labels(cells):
    """Schematic names of the extracted core's devices, by model, size and nets; dummies get none."""
    ports = " ".join(cells["ota_core"]["ports"])
    extracted, _ = flatten(cells, f"xcore {ports} ota_core", "_", "")
    text = "\n".join((ROOT / "circuits" / f"{c}.spice").read_text() for c in CORE_SCHEMATIC)
    schematic, _ = flatten(subcircuits(text, "ota_core schematic"), f"xcore {ports} ota_core", "_", "")
    names = {}
    for device in schematic:
        names.setdefault(device_key(device), []).append(device["name"].replace("_", ".", 1))
    labels = {}
    for device in extracted:
        found = names.get(device_key(device), [])
        nodes = device["nodes"]
        if len(found) == 1:
            labels["xdut.xcore." + device["name"]] = found[0]
        elif device["kind"] == "mos" and nodes["d"] == nodes["g"] == nodes["s"]:
            labels["xdut.xcore." + device["name"]] = "dummy"
        elif device["kind"] == "res":
            labels["xdut.xcore." + device["name"]] = "string bar"
    return labels


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis."""
    try:
        data = path.read_bytes()
    except OSError as err:
        raise StressError(f"{path}: cannot read ({err.strerror})") from err
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise StressError(f"{path}: no binary section")
    lines = data[:at].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for k, line in enumerate(lines):
        if line.startswith("Variables:"):
            rows = [row.split() for row in lines[k + 1:]]
            if any(len(row) < 2 for row in rows):
                raise StressError(f"{path}: a variable line without a name")
            names = [row[1].lower() for row in rows]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as err:
        raise StressError(f"{path}: header without variable or point count") from err
    if fields.get("Flags") != "real" or len(names) != count or count < 2 or points < 2:
        raise StressError(f"{path}: not {count} real vectors of {points} points")
    body = data[at + len(marker):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes for {count} vectors of {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: values that are not finite")
    vectors = {}
    for k, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, k]
    return vectors


def simulate(corner, cm, devices, netlist):
    """One transient; returns the run's node voltages by name."""
    folder = OUT / f"{corner['name']}_cm{cm:.1f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(header(corner, os.environ["PDK_ROOT"]))
    nodes = sorted({n for d in devices for n in d["nodes"].values()} - {"0"})
    saves = "\n".join("save " + " ".join(f"v({n})" for n in nodes[k:k + 8])
                      for k in range(0, len(nodes), 8))
    (folder / "stress.sp").write_text(DECK.format(
        name=corner["name"], cm=cm, header=folder / "corner.spice", netlist=netlist, top=TOP,
        amplitude=AMPLITUDE, minus=-AMPLITUDE, frequency=FREQUENCY, phase=PHASE_DEG,
        saves=saves, stop=STOP))
    raw = folder / "stress.raw"
    raw.unlink(missing_ok=True)
    proc = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = proc.stdout + proc.stderr
    (folder / "stress.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if proc.returncode != 0 or bad:
        raise StressError(f"{folder.name}: ngspice exited with {proc.returncode}"
                          + (f", {bad[0]}" if bad else ""))
    vectors = read_raw(raw)
    time = vectors.pop("time", None)
    if time is None or time[-1] < STOP * (1 - 1e-9) or np.any(np.diff(time) < 0):
        raise StressError(f"{folder.name}: the run does not reach {STOP * 1e6:g} us in order")
    missing = [n for n in nodes if n not in vectors]
    if missing:
        raise StressError(f"{folder.name}: {len(missing)} device nodes not in the output, "
                          f"first {missing[0]}")
    vectors["0"] = np.zeros_like(time)
    return time, vectors


def worst(devices, time, vectors, window):
    """The largest magnitude of every quantity of every device within WINDOW, with its time."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 100:
        raise StressError(f"fewer than 100 points from {window[0]:g} to {window[1]:g} s")
    rows = []
    for device in devices:
        for quantity, (a, b) in QUANTITIES[device["kind"]].items():
            across = np.abs(vectors[device["nodes"][a]][inside] - vectors[device["nodes"][b]][inside])
            k = int(np.argmax(across))
            rows.append({"device": device["name"], "kind": device["kind"], "quantity": quantity,
                         "volts": float(across[k]), "time": float(time[inside][k])})
    return rows


def top(rows, kind, quantity):
    return max((r for r in rows if r["kind"] == kind and r["quantity"] == quantity),
               key=lambda r: r["volts"])


def name_of(device, labels):
    short = device[len("xdut."):] if device.startswith("xdut.") else device
    return f"{short} ({labels[device]})" if device in labels else short


def worst_lines(rows, labels):
    for kind, quantities in QUANTITIES.items():
        for quantity in quantities:
            r = top(rows, kind, quantity)
            print(f"  {kind:<4} |{quantity}|{'':<{6 - len(quantity)}} {r['volts']:9.3f} "
                  f"{r['time'] * 1e9:8.1f}  {name_of(r['device'], labels)}")


def report(title, rows, warmup, labels):
    print(f"\n{title}")
    print(f"  {'kind':<4} {'quantity':<8} {'worst (V)':>9} {'at (ns)':>8}  device")
    worst_lines(rows, labels)
    print(f"  first {WARMUP * 1e9:g} ns, from the operating point")
    worst_lines(warmup, labels)
    per_device = {}
    for r in rows:
        if r["device"] not in per_device or r["volts"] > per_device[r["device"]]["volts"]:
            per_device[r["device"]] = r
    print("  five worst devices")
    for r in sorted(per_device.values(), key=lambda r: -r["volts"])[:5]:
        print(f"    {r['volts']:6.3f} V  |{r['quantity']}|  {name_of(r['device'], labels)}")


def main():
    if not os.environ.get("PDK_ROOT"):
        print("stress: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        netlist_source = netlist_text()
        cells = subcircuits(netlist_source, "stress netlist")
        devices, loads = flatten(cells, TOP)
        labels = core_labels(cells)
        OUT.mkdir(parents=True, exist_ok=True)
        netlist = OUT / "sampler_extracted_core.spice"
        netlist.write_text(netlist_source)
    except (StressError, OSError) as err:
        print(f"stress: {err}", file=sys.stderr)
        return 1
    counts = {kind: sum(d["kind"] == kind for d in devices) for kind in TERMINALS}
    if not all(counts.values()):
        print(f"stress: device counts {counts}, a kind is missing", file=sys.stderr)
        return 1
    print(f"sampler with the extracted ota_core: {counts['mos']} MOS, {counts['cap']} MIM capacitors, "
          f"{counts['res']} resistors, {len(loads)} wire loads not judged")

    runs = [(corner, cm) for corner in CORNERS for cm in COMMON_MODES]
    summary = []
    failed = False
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = [pool.submit(simulate, corner, cm, devices, netlist) for corner, cm in runs]
        for (corner, cm), future in zip(runs, futures):
            try:
                time, vectors = future.result()
            except (StressError, SimulationError) as err:
                print(f"stress: {err}", file=sys.stderr)
                failed = True
                continue
            try:
                rows = worst(devices, time, vectors, (WARMUP, STOP))
                warmup = worst(devices, time, vectors, (0.0, WARMUP))
            except StressError as err:
                print(f"stress: {corner['name']} {cm} V: {err}", file=sys.stderr)
                failed = True
                continue
            report(f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                   f"res and cap {corner['res']}), input common mode {cm} V, "
                   f"{WARMUP * 1e6:g} to {STOP * 1e6:g} us, {time.size} points", rows, warmup, labels)
            summary.append((f"{corner['name']} {cm} V", [top(rows, "mos", q)["volts"] for q in QUANTITIES["mos"]]
                            + [top(rows, "cap", "v")["volts"]]))

    print(f"\nworst from {WARMUP * 1e6:g} to {STOP * 1e6:g} us (V)")
    print(f"  {'corner, cm':<14}" + "".join(f"{'|' + q + '|':>7}" for q in QUANTITIES["mos"]) + f"{'cap':>7}")
    for run, values in summary:
        print(f"  {run:<14}" + "".join(f"{v:7.3f}" for v in values))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
