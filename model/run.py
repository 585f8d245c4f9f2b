import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)|\berror:|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class SimulationError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def sampler_top(folder):
    """The sampler's own subcircuit without its includes; the cells come from signoff's netlist."""
    lines = [line for line in (ROOT / "circuits/sampler.spice").read_text().splitlines()
             if not INCLUDE.match(line)]
    path = folder / "sampler_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def adapt(deck, folder, header, netlist, options=None):
    """The deck with its circuit includes replaced by the corner's header and cells."""
    out = []
    cells = False
    for line in Path(deck).read_text().splitlines():
        m = INCLUDE.match(line)
        if m and Path(m.group(1)).parent.name == "circuits":
            if not cells:
                out += [f".include {header}", f".include {netlist}"]
                if options:
                    # a later .options line overrides the header's
                    out.append(f".options {options}")
                cells = True
            if Path(m.group(1)).name == "sampler.spice":
                out.append(f".include {sampler_top(folder)}")
            continue
        out.append(line)
    if not cells:
        raise SimulationError(f"{deck}: no include of circuits/")
    return "\n".join(out) + "\n"


def run(deck, name, folder, header, netlist, options=None, outputs=()):
    """Run one deck in its own folder; returns (folder, log text)."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(adapt(ROOT / deck, work, header, netlist, options))
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (work / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {proc.returncode}")
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}")
    for out in outputs:
        if not (work / out).is_file():
            raise SimulationError(f"{name}: no {out}")
    return work, log
