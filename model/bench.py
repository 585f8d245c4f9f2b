import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.figures import held_samples, hold_edges, sfdr_db, sndr_db
from measure.wrdata import read_wrdata

from . import fit, params as params_file, sampler
from .run import ROOT, SimulationError, env, run

RECORD_DECK = "benches/sfdr.sp"
SPLIT_DECK = "model/decks/split.sp"
NOISE_DECK = "benches/noise.sp"
RECORD_OPTIONS = "reltol=1e-6"
BLOCK_OPTIONS = "reltol=1e-6"
RECORD_SAMPLES = 64
LONG_SAMPLES = 4096
# odd, so that the 4096 samples fall on 4096 phases; 4.851 MHz at 10 MS/s
LONG_BIN = 1987
LONG_SEED = 1
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: '{text}'")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def record_stimulus(deck):
    """Per-side sine, source resistance and clock period of the record deck."""
    text = (ROOT / deck).read_text().lower()

    def line(name):
        m = re.search(rf"^{name}\s+\S+\s+\S+\s+(.*)$", text, re.MULTILINE)
        if not m:
            raise ValueError(f"{deck}: no {name} line")
        return m.group(1)

    def sine(name):
        m = re.fullmatch(r"sin\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)", line(name).strip())
        if not m:
            raise ValueError(f"{deck}: {name} is not a plain sin() source")
        return [spice_number(x) for x in m.groups()]

    p, n = sine("vinp"), sine("vinn")
    if p[0] != n[0] or p[1] != -n[1] or p[2] != n[2]:
        raise ValueError(f"{deck}: vinp and vinn are not a differential pair")
    rp, rn = spice_number(line("rinp")), spice_number(line("rinn"))
    if rp != rn:
        raise ValueError(f"{deck}: rinp and rinn differ")
    clock = re.fullmatch(r"pulse\((.*)\)", line("vclk").strip())
    if not clock:
        raise ValueError(f"{deck}: vclk is not a pulse")
    period = spice_number(clock.group(1).split()[-1])
    return {"offset": p[0], "amplitude": p[1], "frequency": p[2]}, rp, period


def echoed(log, name):
    m = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(m) != 1:
        raise SimulationError(f"'{name} = ' printed {len(m)} times")
    return float(m[0])


def blocks(folder, header, netlist, vdd):
    """Every model parameter from the block runs at this corner."""
    lines = []
    started = time.time()
    work, _ = run("model/decks/switch.sp", "switch", folder, header, netlist, outputs=["switch.txt"])
    switch = fit.switch(work / "switch.txt")
    work, log = run("model/decks/network.sp", "network", folder, header, netlist, BLOCK_OPTIONS,
                    ["network.txt"])
    net, net_cm = fit.network(work / "network.txt", echoed(log, "qp"), echoed(log, "qn"), vdd)
    work, _ = run("model/decks/hold.sp", "hold", folder, header, netlist, BLOCK_OPTIONS, ["hold.txt"])
    hold, seen = fit.hold(work / "hold.txt", vdd)
    _, log = run(NOISE_DECK, "noise", folder, header, netlist)
    beta = echoed(log, "beta")
    noise_cm = echoed(log, "cm_error_mv")
    if noise_cm > fit.CM_LIMIT_V * 1e3:
        raise SimulationError(f"noise: output common mode {noise_cm:.1f} mV from vocm")
    stimulus, rs, _ = record_stimulus(RECORD_DECK)
    ron = sampler.ron_curve(switch)
    inj = sampler.injection_curve(net["injection"])
    # the ramp sampled at the input's common mode; the model adds the lag at each level itself
    delay = net["sampling_instant_s"] + (rs + float(ron(stimulus["offset"]))) * net["track_cap_f"]
    q = sampler.sample(seen["level"], inj)
    gain, offset, static_rms = fit.charge_gain(q, seen["final"], seen["vsum"], beta)
    p = {
        "corner": env("SIGNOFF_CORNER"),
        "vdd": vdd,
        "temp": float(env("SIGNOFF_TEMP")),
        "source_ohm": rs,
        "track_cap_f": net["track_cap_f"],
        "sample_delay_s": delay,
        "switch": switch,
        "injection": net["injection"],
        "beta": beta,
        "charge_gain": gain,
        "ota": hold["ota"],
        "settling": hold["settling"],
        "noise_rms_v": echoed(log, "total_uv") * 1e-6,
    }
    ron = switch["ron_ohm"]
    s = hold["settling"]
    lines += [
        f"ron {min(ron):.2f} to {max(ron):.2f} ohm, bottom plate {p['track_cap_f'] * 1e12:.4f} pF",
        f"sampling instant {net['sampling_instant_s'] * 1e9:.3f} ns after the hold edge, "
        f"ph2 delay {s['delay_s'] * 1e9:.3f} ns",
        f"charge gain {gain:.6f}, static offset {offset * 1e6:.2f} uV (not modelled), "
        f"static rest {static_rms * 1e6:.2f} uV rms",
        f"slew rate {s['slew_v_per_s'] * 1e-6:.1f} V/us, tau {s['tau_s'] * 1e9:.3f} ns, "
        f"fit rms {seen['fit_rms'] * 1e6:.2f} uV",
        f"beta {beta:.4f}, noise {p['noise_rms_v'] * 1e6:.1f} uV",
        f"output common mode within {max(net_cm, seen['cm_error']) * 1e3:.2f} mV of vocm "
        f"(noise bench {noise_cm:.2f} mV)",
        f"block runs {time.time() - started:.0f} s",
    ]
    return p, lines


def transistor_record(folder, header, netlist, vdd, deck=RECORD_DECK, reads=(fit.READ,)):
    """A record deck at reltol 1e-6: the last hold edges and the held samples at each read time."""
    started = time.time()
    name = Path(deck).stem
    work, _ = run(deck, name, folder, header, netlist, RECORD_OPTIONS, ["sfdr.txt"])
    t, v = read_wrdata(work / "sfdr.txt", ["clk", "outp", "outn"], single_scale=True, header=True)
    edges = hold_edges(t, v["clk"], vdd / 2)
    if edges.size < RECORD_SAMPLES:
        raise ValueError(f"{name}: {edges.size} hold edges, need {RECORD_SAMPLES}")
    edges = edges[-RECORD_SAMPLES:]
    held = [held_samples(t, v["outp"] - v["outn"], edges, r) for r in reads]
    return edges, held, time.time() - started


def differences(held, predicted):
    """Rms of predicted - held, and of its bins other than DC and the signal's."""
    d = np.asarray(predicted, dtype=float) - np.asarray(held, dtype=float)
    spectrum = np.fft.rfft(d)
    spectrum[0] = 0.0
    spectrum[int(np.argmax(np.abs(np.fft.rfft(held))[1:])) + 1] = 0.0
    weight = np.full(spectrum.size, 2.0)
    weight[0] = 1.0
    if d.size % 2 == 0:
        weight[-1] = 1.0
    rest = np.sqrt(np.sum(weight * np.abs(spectrum) ** 2)) / d.size
    return float(np.sqrt(np.mean(d ** 2))), float(rest)


def modelled(folder, header, netlist, vdd):
    p, lines = blocks(folder, header, netlist, vdd)
    params_file.save(folder / "params.json", p)
    return params_file.load(folder / "params.json"), lines


def compared(folder, header, netlist, vdd, deck):
    """The model against a transistor record of the same deck, both read 40 ns after each edge."""
    # the record and the block runs are two ngspice runs of one thread each, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        record = pool.submit(transistor_record, folder, header, netlist, vdd, deck)
        p, lines = modelled(folder, header, netlist, vdd)
        edges, (held,), seconds = record.result()
    stimulus, _, _ = record_stimulus(deck)
    predicted = sampler.record(p, stimulus["offset"], stimulus["amplitude"], stimulus["frequency"],
                               edges, fit.READ)
    rows = ["edge_s transistor_v model_v"]
    rows += [f"{e:.12e} {a:.12e} {b:.12e}" for e, a, b in zip(edges, held, predicted)]
    (folder / "record.txt").write_text("\n".join(rows) + "\n")
    s_t = sfdr_db(held)
    s_m = sfdr_db(predicted)
    apart, rest = differences(held, predicted)
    lines.append(f"transistor record {seconds:.0f} s, model against it {apart * 1e6:.1f} uV rms, "
                 f"{rest * 1e6:.2f} uV rms without DC and the fundamental")
    return lines, {"sfdr_transistor_db": s_t, "sfdr_model_db": s_m, "sfdr_delta_db": abs(s_m - s_t)}


def model(folder, header, netlist, vdd):
    return compared(folder, header, netlist, vdd, RECORD_DECK)


def model_long(folder, header, netlist, vdd):
    p, lines = modelled(folder, header, netlist, vdd)
    stimulus, _, period = record_stimulus(RECORD_DECK)
    frequency = LONG_BIN / LONG_SAMPLES / period
    edges = np.arange(LONG_SAMPLES) * period
    held = sampler.record(p, stimulus["offset"], stimulus["amplitude"], frequency, edges, fit.READ,
                          seed=LONG_SEED)
    lines.append(f"{LONG_SAMPLES} samples at bin {LONG_BIN}, {frequency * 1e-6:.4f} MHz, "
                 f"noise seed {LONG_SEED}")
    return lines, {"sndr_db": sndr_db(held), "sfdr_db": sfdr_db(held)}


def split(folder, header, netlist, vdd):
    """The record with stretched holds, read at 40 ns (static and settling) and at 440 ns (static)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        record = pool.submit(transistor_record, folder, header, netlist, vdd, SPLIT_DECK,
                             (fit.READ, fit.SPLIT_READ))
        p, lines = modelled(folder, header, netlist, vdd)
        edges, (early, late), seconds = record.result()
    stimulus, _, _ = record_stimulus(SPLIT_DECK)
    args = (p, stimulus["offset"], stimulus["amplitude"], stimulus["frequency"], edges)
    m_early = sampler.record(*args, fit.READ)
    m_late = sampler.record(*args, fit.SPLIT_READ)
    lines.append(f"stretched record {seconds:.0f} s")
    return lines, {"sfdr_transistor_40ns_db": sfdr_db(early), "sfdr_model_40ns_db": sfdr_db(m_early),
                   "sfdr_transistor_440ns_db": sfdr_db(late), "sfdr_model_440ns_db": sfdr_db(m_late)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    jobs = {"model": model, "model_long": model_long, "split": split}
    usage = "usage: python3 -m model.bench {model|model_long|split|compare DECK}"
    if argv[:1] == ["compare"] and len(argv) == 2:
        deck = argv[1]
        job = lambda *a: compared(*a, deck)
    elif len(argv) == 1 and argv[0] in jobs:
        job = jobs[argv[0]]
    else:
        print(usage, file=sys.stderr)
        return 2
    try:
        folder = Path(env("SIGNOFF_DIR"))
        vdd = float(env("SIGNOFF_VDD"))
        lines, figures = job(folder, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), vdd)
    except (SimulationError, ValueError, OSError) as err:
        print(f"{argv[0]}: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
