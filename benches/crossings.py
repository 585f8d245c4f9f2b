"""Write a copy of the sampler's simulation set-up at the crossings of its ranges.

The copy keeps the cells, layouts, spice options and the named benches of
signoff/sampler.toml (or of --config), drops the rows, and spans the
processes tt, ss, sf, fs and ff at one supply, with res and cap low and with
them high, at each temperature given; with --named it holds the three
crossings of doc/crossings.md instead. signoff sim runs its benches outside CI.
"""
import argparse
import sys
import tomllib
from pathlib import Path

PROCESSES = ["tt", "ss", "sf", "fs", "ff"]
NAMED = [
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.62, "temp": 100, "res": "low", "cap": "low"},
    {"name": "ss_cold_rclow", "process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"},
    {"name": "ff_cold_rchigh", "process": "ff", "vdd": 1.98, "temp": 0, "res": "high", "cap": "high"},
]


def value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, list):
        return "[" + ", ".join(value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {value(x)}" for k, x in v.items()) + "}"
    raise ValueError(f"cannot write {v!r}")


def table(name, entries, array=False):
    head = f"[[{name}]]" if array else f"[{name}]"
    return [head] + [f"{k} = {value(v)}" for k, v in entries.items()] + [""]


def crossing_corners(vdd, temps):
    return [{"name": f"{p}_rc{rc}_{t}c", "process": p, "vdd": vdd, "temp": t, "res": rc, "cap": rc}
            for p in PROCESSES for rc in ("low", "high") for t in temps]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("benches", help="bench names, with commas between them")
    ap.add_argument("--config", default="signoff/sampler.toml")
    ap.add_argument("--named", action="store_true", help="the three crossings of doc/crossings.md")
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--temps", help="degrees C, with commas between them")
    args = ap.parse_args(argv)
    if args.named == (args.vdd is not None or args.temps is not None) or \
            (not args.named and (args.vdd is None or args.temps is None)):
        print("crossings: give --named, or --vdd and --temps", file=sys.stderr)
        return 2
    config = tomllib.loads(Path(args.config).read_text())
    # a configuration of the project's own rows holds its kind and kit itself
    limits = tomllib.loads(Path(config["include"]).read_text()) if "include" in config else config
    benches = args.benches.split(",")
    found = [b for b in config["bench"] if b["name"] in benches]
    if len(found) != len(benches):
        print(f"crossings: benches {benches}, found {[b['name'] for b in found]}", file=sys.stderr)
        return 1
    if args.named:
        corners = NAMED
    else:
        corners = crossing_corners(args.vdd, [int(t) for t in args.temps.split(",")])
    lines = ["# written by benches/crossings.py from " + args.config, ""]
    lines += [f"kind = {value(limits['kind'])}", f"kit = {value(limits['kit'])}", ""]
    models = {**limits.get("models", {}), **config.get("models", {})}
    if models:
        lines += table("models", models)
    lines += table("library", config["library"])
    for cell in config.get("cell", []):
        lines += table("cell", cell, array=True)
    lines += table("spice", config["spice"])
    for bench in found:
        lines += table("bench", bench, array=True)
    for corner in corners:
        lines += table("corner", corner, array=True)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
