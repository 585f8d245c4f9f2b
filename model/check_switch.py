import os
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from measure.figures import sfdr_db

from . import fit, sampler
from .bench import RECORD_DECK, RECORD_SAMPLES, record_stimulus
from .run import ROOT, SimulationError, run

LIMITS = "signoff/sampler.limits.toml"
# the drawn switch, as the sampler benches simulate it
EXTRACTED = "build/extracted/bootstrap_switch_merged.spice"
# the plan's share of the sfdr budget for the switch's Ron variation
BOUND_DB = 72.0


def header(corner, pdk_root):
    """The kit's continuous models at one corner of the sampler's limits."""
    lib = Path(pdk_root) / "sky130A/libs.tech/combined"
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    if (res == "nom") != (cap == "nom"):
        raise SimulationError(f"{corner['name']}: the kit pairs res and cap corners, got {res} and {cap}")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{corner['process']}.spice",
             f"continuous/parameters_res_{res}.spice", f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner['process']}.spice", f"corners/{corner['process']}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [f".param {p}=0" for p in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    for f in files:
        if not (lib / f).is_file():
            raise SimulationError(f"kit file {lib / f} is missing")
        lines.append(f".include {lib / f}")
    lines += [".option reltol=1e-5 vntol=1e-7", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def switch_only(corner, switch, rs, cap, delay):
    """Model parameters with every step ideal but the track."""
    return {
        "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"],
        "source_ohm": rs, "track_cap_f": cap, "sample_delay_s": delay, "switch": switch,
        "injection": {"level_v": [-1.0, -0.5, 0.0, 0.5, 1.0], "offset_v": [0.0] * 5},
        "beta": 1.0, "charge_gain": 1.0,
        "ota": {"vout_v": list(np.linspace(-1, 1, 9)), "vsum_v": [0.0] * 9},
        "settling": {"slew_v_per_s": 1e15, "tau_s": 1e-15, "delay_s": 0.0},
        "noise_rms_v": 0.0,
    }


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("check_switch: PDK_ROOT is not set", file=sys.stderr)
        return 1
    corners = tomllib.loads((ROOT / LIMITS).read_text())["corner"]
    stimulus, rs, period = record_stimulus(RECORD_DECK)
    edges = np.arange(RECORD_SAMPLES) * period
    worst = None
    with tempfile.TemporaryDirectory(prefix="check_switch.") as tmp:
        folder = Path(tmp)
        netlist = ROOT / EXTRACTED
        if not netlist.is_file():
            print(f"check_switch: {EXTRACTED} is missing; make extract writes it", file=sys.stderr)
            return 1
        for corner in corners:
            h = folder / f"{corner['name']}.spice"
            h.write_text(header(corner, pdk))
            try:
                work, _ = run("model/decks/switch.sp", f"switch_{corner['name']}", folder, h, netlist,
                              outputs=["switch.txt"])
                switch = fit.switch(work / "switch.txt")
            except (SimulationError, ValueError) as err:
                print(f"check_switch: {corner['name']}: {err}", file=sys.stderr)
                return 1
            # 1 pF of sampling capacitor with its plate loads; the bench measures the real one
            p = switch_only(corner, switch, rs, 1.05e-12, 0.0)
            held = sampler.record(p, stimulus["offset"], stimulus["amplitude"], stimulus["frequency"],
                                  edges, fit.READ)
            value = sfdr_db(held)
            ron = switch["ron_ohm"]
            print(f"{corner['name']}: ron {min(ron):.1f} to {max(ron):.1f} ohm, "
                  f"switch step sfdr {value:.1f} dB")
            worst = value if worst is None else min(worst, value)
    if worst < BOUND_DB:
        print(f"check_switch: switch step sfdr {worst:.1f} dB, below {BOUND_DB:g} dB")
        return 1
    print(f"check_switch: switch step sfdr {worst:.1f} dB at worst, bound {BOUND_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
