"""Largest voltage across every device of the sampler in the stress bench.

The bench ramps the supply over RAMP_END with clk held high, releases the
clock at FIRST_HOLD and clocks a full-scale input until STOP, saving every
node from the end of the ramp. The post flattens the bench's `xdut` instance
from run.sp and cells.spice and judges every MOS device's |Vgs|, |Vgd| and
|Vds| at every saved instant; |Vgb|, |Vbs| and |Vbd| are reported beside them
(Magic lists a diffusion pair in either order, so vbs_max_v takes the larger), and
MIM capacitors and poly resistors by the voltage across them.
"""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

import numpy as np

from .post import print_report, run_dir, run_vdd

ROOT = Path(__file__).resolve().parent.parent
RAMP_END = 1e-6
FIRST_HOLD = 1.2e-6
STOP = 3.2e-6
HOLDS = 20
# the held clock's start and its first three cycles, against the steady clocking after them
START = FIRST_HOLD + 300e-9
EDGE_TOL = 5e-9
# drawn cells and the schematics that their extracted devices are named from
DRAWN = {"ota_core": ["ota", "bias", "cmfb", "ota_core"], "bootstrap_switch": ["bootstrap_switch"],
         "sampling_network": ["sampling_network"]}

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAP = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
RES = re.compile(r"sky130_fd_pr__res_\w+$")
TERMINALS = {"mos": ("d", "g", "s", "b"), "cap": ("c1", "c2"), "res": ("r1", "r2", "b")}
QUANTITIES = {
    "mos": {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vgb": ("g", "b"), "vbs": ("b", "s"),
            "vbd": ("b", "d")},
    "cap": {"v": ("c1", "c2")},
    "res": {"v": ("r1", "r2")},
}
# the three that the kit's 1.95 V range and the project's row judge
JUDGED = ("vgs", "vgd", "vds")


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
    """Every .subckt of TEXT as its ports and element lines, and the top-level element lines.

    signoff writes a cell's schematic with its includes beside the deck's own copies of the
    blocks below it, so a subcircuit may come twice; both copies must then be the same.
    """
    cells = {}
    top = []
    current = None
    name = None
    control = False
    for line in logical_lines(text, source):
        words = line.lower().split()
        if control:
            control = words[0] != ".endc"
        elif words[0] == ".control":
            if current is not None:
                raise StressError(f"{source}: .control inside .subckt")
            control = True
        elif words[0] == ".subckt":
            if current is not None:
                raise StressError(f"{source}: .subckt {words[1]} inside another")
            name = words[1]
            current = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
        elif words[0] == ".ends":
            if current is None:
                raise StressError(f"{source}: .ends without .subckt")
            if name in cells and cells[name] != current:
                raise StressError(f"{source}: {name} defined twice, differently")
            cells[name] = current
            current = None
        elif words[0].startswith("."):
            if current is not None:
                raise StressError(f"{source}: cannot read '{line}' inside a subcircuit")
        elif current is None:
            top.append(words)
        else:
            current["elements"].append(words)
    if current is not None:
        raise StressError(f"{source}: .subckt not closed")
    if control:
        raise StressError(f"{source}: .control not closed")
    return cells, top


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

    words = instance if isinstance(instance, list) else instance.lower().split()
    cell = words[-1]
    if cell not in cells:
        raise StressError(f"no subcircuit {cell}")
    ports = cells[cell]["ports"]
    if len(ports) != len(words) - 2:
        raise StressError(f"{words[0]}: {len(words) - 2} nodes for {cell}'s {len(ports)} ports")
    mapping = dict(zip(ports, words[1:-1]))
    walk(cell, words[0] if root is None else root, mapping)
    return devices, loads


def bench_instance(top):
    """The one subcircuit instance at the top of the bench."""
    found = [words for words in top if words[0].startswith("x")]
    if len(found) != 1:
        raise StressError(f"{len(found)} subcircuit instances at the top of the bench, expected one")
    return found[0]


def device_key(device):
    """Model, sizes and nets of a device, drain and source unordered."""
    nodes = device["nodes"]
    if device["kind"] == "mos":
        nets = (frozenset((nodes["d"], nodes["s"])), nodes["g"], nodes["b"])
    else:
        nets = tuple(nodes[t] for t in TERMINALS[device["kind"]])
    try:
        sizes = tuple(round(float(device["params"].get(k, "0")), 3) for k in ("w", "l"))
    except ValueError:
        sizes = None
    return (device["model"], sizes, nets)


def cell_labels(cells, cell, prefix, root=ROOT):
    """Schematic names of an extracted cell's devices, by model, size and nets.

    A device that merges several schematic devices of one model, length and
    nets, with the sum of their widths, is named by all of them with '+'.
    """
    if cell not in cells:
        return {}
    ports = cells[cell]["ports"]
    extracted, _ = flatten(cells, ["x"] + ports + [cell], "_", "")
    try:
        text = "\n".join((root / "circuits" / f"{c}.spice").read_text() for c in DRAWN[cell])
    except OSError:
        return {}
    schematic_cells, _ = subcircuits(text, f"{cell} schematic")
    schematic, _ = flatten(schematic_cells, ["x"] + ports + [cell], "_", "")
    names, merged = {}, {}
    for device in schematic:
        name = device["name"].replace("_", ".", 1)
        names.setdefault(device_key(device), []).append(name)
        model, sizes, nets = device_key(device)
        if device["kind"] == "mos" and sizes:
            group = merged.setdefault((model, sizes[1], nets), [0.0, []])
            group[0] += sizes[0]
            group[1].append(name)
    labels = {}
    for device in extracted:
        key = device_key(device)
        found = names.get(key, [])
        nodes = device["nodes"]
        model, sizes, nets = key
        group = merged.get((model, sizes[1], nets)) if device["kind"] == "mos" and sizes else None
        if len(found) == 1 and found[0] != device["name"]:
            labels[prefix + device["name"]] = found[0]
        elif not found and group and len(group[1]) > 1 and abs(group[0] - sizes[0]) < 1e-3:
            labels[prefix + device["name"]] = "+".join(group[1])
        elif device["kind"] == "mos" and nodes["d"] == nodes["g"] == nodes["s"]:
            labels[prefix + device["name"]] = "dummy"
        elif device["kind"] == "res" and len(found) != 1:
            labels[prefix + device["name"]] = "string bar"
    return labels


def drawn_labels(cells, instance, root=ROOT):
    """Schematic names of the devices of every drawn cell under the bench's instance."""
    labels = {}
    for words in cells.get(instance[-1], {"elements": []})["elements"]:
        model = [w for w in words[1:] if "=" not in w][-1]
        if words[0].startswith("x") and model in DRAWN:
            labels.update(cell_labels(cells, model, f"{instance[0]}.{words[0]}.", root))
    return labels


def schematic_path(device, labels, instance):
    """A device's name below the bench's instance, by its schematic name where it has one."""
    path = device[len(instance) + 1:] if device.startswith(instance + ".") else device
    label = labels.get(device)
    if label and label not in ("dummy", "string bar"):
        path = path.rsplit(".", 1)[0] + "." + label if "." in path else label
    return path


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


def falling_edges(t, v, threshold):
    """Times at which V falls through THRESHOLD, interpolated."""
    above = v > threshold
    k = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[k] + (v[k] - threshold) * (t[k + 1] - t[k]) / (v[k] - v[k + 1])


def check_run(t, vectors, vdd):
    """The run covers the ramp's end to STOP with the clock held, then released at FIRST_HOLD."""
    if np.any(np.diff(t) <= 0):
        raise StressError("time does not increase")
    if t[0] > RAMP_END + 1e-12 or t[-1] < STOP - 1e-12:
        raise StressError(f"the run covers {t[0] * 1e6:g} to {t[-1] * 1e6:g} us, "
                          f"not {RAMP_END * 1e6:g} to {STOP * 1e6:g} us")
    for name in ("vdd", "clk"):
        if name not in vectors:
            raise StressError(f"no vector {name}")
    supply = vectors["vdd"][t >= RAMP_END]
    if np.max(np.abs(supply - vdd)) > 1e-3:
        raise StressError(f"vdd is not {vdd:g} V from the end of the ramp")
    edges = falling_edges(t, vectors["clk"], vdd / 2)
    held = t < FIRST_HOLD - EDGE_TOL
    if np.any(vectors["clk"][held] < vdd / 2) or edges.size == 0:
        raise StressError("clk is not held high until the first hold edge")
    if abs(edges[0] - FIRST_HOLD) > EDGE_TOL:
        raise StressError(f"first hold edge at {edges[0] * 1e9:.1f} ns, expected {FIRST_HOLD * 1e9:.0f} ns")
    if edges.size < HOLDS:
        raise StressError(f"{edges.size} hold edges, expected {HOLDS} or more")
    return edges


def worst(devices, t, vectors, window):
    """The largest magnitude of every quantity of every device within WINDOW, with its time."""
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 100:
        raise StressError(f"fewer than 100 points from {window[0]:g} to {window[1]:g} s")
    rows = []
    for device in devices:
        for quantity, (a, b) in QUANTITIES[device["kind"]].items():
            try:
                va, vb = vectors[device["nodes"][a]], vectors[device["nodes"][b]]
            except KeyError as err:
                raise StressError(f"{device['name']}: node {err.args[0]} not in the output") from err
            across = np.abs(va[inside] - vb[inside])
            k = int(np.argmax(across))
            rows.append({"device": device["name"], "kind": device["kind"], "quantity": quantity,
                         "volts": float(across[k]), "time": float(t[inside][k])})
    return rows


def top(rows, kind, quantities):
    """The row of the largest voltage among QUANTITIES of devices of KIND."""
    found = [r for r in rows if r["kind"] == kind and r["quantity"] in quantities]
    if not found:
        raise StressError(f"no {kind} device")
    return max(found, key=lambda r: r["volts"])


def name_of(device, labels):
    return f"{device} ({labels[device]})" if device in labels else device


def worst_lines(rows, labels):
    lines = [f"  {'kind':<4} {'quantity':<8} {'worst (V)':>9} {'at (ns)':>8}  device"]
    for kind, quantities in QUANTITIES.items():
        for quantity in quantities:
            r = top(rows, kind, (quantity,))
            lines.append(f"  {kind:<4} |{quantity}|{'':<{6 - len(quantity)}} {r['volts']:9.3f} "
                         f"{r['time'] * 1e9:8.1f}  {name_of(r['device'], labels)}")
    return lines


def device_lines(rows, names, labels, instance="xdut"):
    """Every quantity of each device that one of NAMES names.

    A name without a dot is a device's last name, and one with dots a pattern
    (fnmatch) of its schematic path below the bench's instance, as xsw*.xmt.
    """
    def named(device, name):
        path = schematic_path(device, labels, instance)
        if "." in name:
            return fnmatch.fnmatchcase(path, name)
        return name in (device.rsplit(".", 1)[-1], path.rsplit(".", 1)[-1])

    lines = []
    chosen = sorted({r["device"] for r in rows if any(named(r["device"], n) for n in names)})
    missing = [n for n in names if not any(named(d, n) for d in chosen)]
    if missing:
        raise StressError(f"no device named {', '.join(sorted(missing))}")
    for device in chosen:
        values = "  ".join(f"|{r['quantity']}| {r['volts']:.3f}" for r in rows if r["device"] == device)
        lines.append(f"    {name_of(device, labels)}: {values}")
    return lines


def five_worst(rows, labels):
    per_device = {}
    for r in rows:
        if r["kind"] == "mos" and r["quantity"] in JUDGED:
            if r["device"] not in per_device or r["volts"] > per_device[r["device"]]["volts"]:
                per_device[r["device"]] = r
    return [f"    {r['volts']:6.3f} V  |{r['quantity']}|  {name_of(r['device'], labels)}"
            for r in sorted(per_device.values(), key=lambda r: -r["volts"])[:5]]


def judge(folder, vdd, show=()):
    """Report lines and figures of one stress run."""
    try:
        text = (folder / "run.sp").read_text() + "\n" + (folder / "cells.spice").read_text()
    except OSError as err:
        raise StressError(f"cannot read the bench ({err})") from err
    cells, top_lines = subcircuits(text, "bench")
    instance = bench_instance(top_lines)
    devices, loads = flatten(cells, instance)
    counts = {kind: sum(d["kind"] == kind for d in devices) for kind in TERMINALS}
    if not all(counts.values()):
        raise StressError(f"device counts {counts}, a kind is missing")
    labels = drawn_labels(cells, instance)
    vectors = read_raw(folder / "stress.raw")
    t = vectors.pop("time", None)
    if t is None:
        raise StressError("no time vector")
    vectors["0"] = np.zeros_like(t)
    edges = check_run(t, vectors, vdd)
    start = worst(devices, t, vectors, (RAMP_END, START))
    steady = worst(devices, t, vectors, (START, STOP))
    # the two windows cover the whole run, and worst() lists the same quantities in the same order
    everything = [max(a, b, key=lambda r: r["volts"]) for a, b in zip(start, steady)]
    lines = [f"{counts['mos']} MOS, {counts['cap']} MIM capacitors, {counts['res']} resistors, "
             f"{len(loads)} wire loads not judged; {t.size} points from {t[0] * 1e9:.0f} to "
             f"{t[-1] * 1e9:.0f} ns, {edges.size} hold edges from {edges[0] * 1e9:.1f} ns"]
    lines.append(f"from the end of the ramp to {STOP * 1e9:.0f} ns")
    lines += worst_lines(everything, labels)
    lines.append("five worst MOS devices")
    lines += five_worst(everything, labels)
    if show:
        lines.append("named devices")
        lines += device_lines(everything, show, labels, instance[0])
    figures = {"vmax_v": top(everything, "mos", JUDGED)["volts"],
               "vmax_start_v": top(start, "mos", JUDGED)["volts"],
               "vmax_steady_v": top(steady, "mos", JUDGED)["volts"],
               "vgb_max_v": top(everything, "mos", ("vgb",))["volts"],
               "vbs_max_v": top(everything, "mos", ("vbs", "vbd"))["volts"]}
    lines.append(f"start, {RAMP_END * 1e9:.0f} to {START * 1e9:.0f} ns: worst MOS "
                 f"{figures['vmax_start_v']:.3f} V, {name_of(top(start, 'mos', JUDGED)['device'], labels)}")
    lines.append(f"steady, {START * 1e9:.0f} to {STOP * 1e9:.0f} ns: worst MOS "
                 f"{figures['vmax_steady_v']:.3f} V, {name_of(top(steady, 'mos', JUDGED)['device'], labels)}")
    return lines, figures


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m measure.stress", description=__doc__.splitlines()[0])
    ap.add_argument("--show", default="", help="comma-separated device names reported in full")
    args = ap.parse_args(argv)
    show = tuple(n for n in args.show.lower().split(",") if n)
    try:
        lines, figures = judge(run_dir(), run_vdd(), show)
    except (StressError, ValueError) as err:
        print(f"stress: {err}", file=sys.stderr)
        return 1
    print_report(lines, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
