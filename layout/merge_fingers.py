"""Magic's extracted netlist with each device's parallel fingers merged into one instance.

Fingers with the same model, gate, bulk, source/drain pair, length and width become one
instance of nf fingers, w the sum of their widths and the sum of their junction areas and
perimeters on each side. Every capacitor and every other line is kept as it is. A device
whose four terminals are one net (a dummy on its own rail) carries no current and is dropped.
"""

import sys

MOS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    text = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SCALE[suffix]
    return float(text)


def device(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS:
        return None
    params = {}
    for tok in tokens[6:]:
        key, sep, value = tok.partition("=")
        if not sep:
            raise ValueError(f"unreadable parameter {tok!r} in: {line.strip()}")
        params[key.lower()] = number(value)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"no {key} in: {line.strip()}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise ValueError(f"already a multi-finger device: {line.strip()}")
    name, d, g, s, b, model = tokens[:6]
    return dict(name=name, d=d, g=g, s=s, b=b, model=model, **params)


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not read")
        dev = device(line) if line[:1] in "xX" else None
        if dev is None:
            out.append(line)
            continue
        if dev["d"] == dev["g"] == dev["s"] == dev["b"]:
            continue
        a, c = sorted((dev["d"], dev["s"]))
        key = (dev["model"], dev["g"], dev["b"], a, c, dev["l"], dev["w"])
        if key not in groups:
            groups[key] = dict(name=dev["name"], n=0, area={a: 0.0, c: 0.0}, perim={a: 0.0, c: 0.0})
            order.append(key)
            out.append(key)
        grp = groups[key]
        grp["n"] += 1
        for node, area, perim in ((dev["d"], dev["ad"], dev["pd"]), (dev["s"], dev["as"], dev["ps"])):
            grp["area"][node] += area
            grp["perim"][node] += perim
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, g, b, a, c, l, w = item
        grp = groups[item]
        n = grp["n"]
        share = 0.5 if a == c else 1.0  # source and drain on one net hold its junction between them
        ad, as_ = grp["area"][a] * share, grp["area"][c] * share
        pd, ps = grp["perim"][a] * share, grp["perim"][c] * share
        text.append(
            f"{grp['name']} {a} {g} {c} {b} {model} w={w * n:.6g} l={l:.6g} nf={n} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}\n"
        )
    return text


def main(src, dst):
    with open(src) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{src}: no subcircuit")
    merged = merge(lines)
    with open(dst, "w") as f:
        f.writelines(merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
