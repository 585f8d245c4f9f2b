import os
import sys
from pathlib import Path

import numpy as np

from .checks import positive
from .loop import gain_at_level, loop_gain, phase_margin_deg
from .figures import (NotReady, first_crossing, gain_offset, held_samples, hold_edges, interleave, order_margin,
                      ready_time, settle_error_pct, sfdr_db, worst_error_pct)
from .post_sfdr import sfdr_from_file
from .wrdata import read_wrdata

FULL_SCALE = 1.2
READ_DELAY = 40e-9
GAIN_READ_DELAY = 440e-9
GAIN_WARMUP = 1200e-9
CM_LIMIT_MV = 20.0
OFFSET_HOLDS = 4
# a settled hold moves by under 4 uV at ss 1.62 V 0 C, an unsettled one by mV;
# 0.05 mV is a sixtieth of the 3 mV limit
OFFSET_SETTLED_MV = 0.05
SWING = 0.6
LEVEL_TOL = 5e-3
FLAT_DEG = 3.0
SETTLE_COLUMNS = ["clk", "outp", "outn", "ph2", "flip_vgs"]
SWITCH_SAMPLES = 64
# clock_gen's ph1 falls 0.31 to 0.68 ns after ph1e
SWITCH_LEAD_MAX = 5e-9
CLKGEN_COLUMNS = ["clk", "run", "ph1e", "ph1", "bph1e", "bph1", "cha"]
CLKGEN_SAMPLES = 6
# a top-plate switch is off once its enable is below 10 % of vdd, an input switch
# starts to conduct once its enable is above it
CLKGEN_EDGE = 0.1
CLKGEN_ONE_COLUMNS = ["clk", "ph1e", "bph1e", "bph1", "bph2", "cha"]
# channel a's ph1e falls about 0.3 ns after clk in the sampler
CLKGEN_ONE_LEAD = 2e-9
CLKGEN_ONE_SETTLE = 10e-9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def run_vdd():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise ValueError("SIGNOFF_VDD is not set")
    return positive("SIGNOFF_VDD", text)


def print_report(lines, figures):
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def _record(folder, name, columns, complex_values=False):
    return read_wrdata(folder / name, columns, single_scale=True,
                       complex_values=complex_values, header=True)


def _cm_check(cm_mv):
    if cm_mv > CM_LIMIT_MV:
        raise ValueError(f"output common mode {cm_mv:.1f} mV from vocm, more than {CM_LIMIT_MV:g} mV")


def function(folder, vdd):
    """Worst held error over the dc levels, 40 ns after each hold edge.

    The offset and gain error are those of the least-squares line
    held = (1 + g) sampled + offset.
    """
    t, v = _record(folder, "function.txt", ["clk", "outp", "outn", "inps", "inns"])
    edges = hold_edges(t, v["clk"], vdd / 2)
    edges = edges[edges > 200e-9]
    if edges.size != 18:
        raise ValueError(f"{edges.size} hold edges after warm-up, expected 18")
    expected = held_samples(t, v["inps"] - v["inns"], edges, 0.0)
    if not (np.min(expected) < -0.5 and np.max(expected) > 0.5):
        raise ValueError(f"input levels {np.min(expected):.3f} to {np.max(expected):.3f} V "
                         "do not reach both ends of the range")
    held = held_samples(t, v["outp"] - v["outn"], edges, READ_DELAY)
    lines = [f"held {h * 1e3:9.3f} mV for {e * 1e3:9.3f} mV" for h, e in zip(held, expected)]
    error, _ = worst_error_pct(held, expected, FULL_SCALE)
    g, offset = gain_offset(held, expected)
    return lines, {"error_pct": error, "offset_mv": offset * 1e3, "gain_error_pct": g * 100.0}


def settle(folder, vdd):
    """Error 30 ns and 40 ns after each stretched hold edge, against the value after 1 us.

    At the first stretched hold, the delays from the hold edge (clk falling
    through vdd/2) to ph2 rising and to the flip switch's gate drive
    flip_vgs = v(g) - v(outp) rising, both through vdd/2.
    """
    t, v = _record(folder, "settle.txt", SETTLE_COLUMNS)
    edges = hold_edges(t, v["clk"], vdd / 2)
    rises = hold_edges(t, v["clk"], vdd / 2, falling=False)
    long_holds = [e for e in edges if not np.any((rises > e) & (rises < e + 500e-9))]
    if len(long_holds) != 2:
        raise ValueError(f"{len(long_holds)} stretched holds, expected 2")
    diff = v["outp"] - v["outn"]
    final = held_samples(t, diff, long_holds, 990e-9)
    if not (final[0] > 0.5 and final[1] < -0.5):
        raise ValueError(f"final values {final} are not full-scale steps of both signs")
    figures = {}
    lines = []
    for delay, name in ((40e-9, "error_40ns_pct"), (30e-9, "error_30ns_pct")):
        at = held_samples(t, diff, long_holds, delay)
        error, i = settle_error_pct(at, final)
        figures[name] = error
        lines.append(f"{delay * 1e9:.0f} ns: {at[0] * 1e3:.3f} and {at[1] * 1e3:.3f} mV, "
                     f"finals {final[0] * 1e3:.3f} and {final[1] * 1e3:.3f} mV")
    edge = long_holds[0]
    end = rises[rises > edge][0]
    ph2 = first_crossing(t, v["ph2"], vdd / 2, edge, end) - edge
    flip = first_crossing(t, v["flip_vgs"], vdd / 2, edge, end) - edge
    figures["ph2_delay_ns"] = ph2 * 1e9
    figures["flip_on_ns"] = flip * 1e9
    lines.append(f"hold edge at {edge * 1e9:.3f} ns: ph2 rises after {ph2 * 1e9:.3f} ns, "
                 f"flip switches on after {flip * 1e9:.3f} ns")
    return lines, figures


def offset(folder, vdd):
    """Differential output with zero input 40 ns into the last of OFFSET_HOLDS holds.

    The bench starts from .ic, so the early holds carry the start-up
    transient. The last two holds must agree within OFFSET_SETTLED_MV.
    """
    t, v = _record(folder, "offset.txt", ["clk", "outp", "outn"])
    edges = hold_edges(t, v["clk"], vdd / 2)
    if edges.size != OFFSET_HOLDS:
        raise ValueError(f"{edges.size} hold edges, expected {OFFSET_HOLDS}")
    held = held_samples(t, v["outp"] - v["outn"], edges, READ_DELAY) * 1e3
    moved = abs(held[-1] - held[-2])
    if moved > OFFSET_SETTLED_MV:
        raise ValueError(f"last two holds differ by {moved:.4f} mV, more than "
                         f"{OFFSET_SETTLED_MV:g} mV; not settled (held "
                         f"{', '.join(f'{h:.4f}' for h in held)} mV)")
    lines = [f"held {h:.4f} mV" for h in held] + [f"last two holds differ by {moved:.4f} mV"]
    return lines, {"offset_mv": float(held[-1])}


def startup(folder, vdd):
    """Time from the end of the supply ramp after which every held sample stays within 1 %."""
    t, v = _record(folder, "startup.txt", ["clk", "outp", "outn", "inps", "inns"])
    ramp_end = 1e-6
    edges = hold_edges(t, v["clk"], vdd / 2)
    edges = edges[edges + READ_DELAY <= t[-1]]
    if edges.size < 10:
        raise ValueError(f"{edges.size} hold edges, expected 10 or more")
    expected = held_samples(t, v["inps"] - v["inns"], edges, 0.0)
    held = held_samples(t, v["outp"] - v["outn"], edges, READ_DELAY)
    if not (np.min(expected) < -0.5 and np.max(expected) > 0.5):
        raise ValueError("input does not alternate at full scale")
    try:
        ready = ready_time(edges + READ_DELAY, held, expected, FULL_SCALE, 1.0, t0=ramp_end)
    except NotReady as err:
        return [f"never ready: {err}"], {}
    return [], {"ready_ns": max(ready, 0.0) * 1e9}


def cm_overshoot_pct(t, cm, kick_time, window, sign):
    """Overshoot of a common-mode kick's recovery beyond its final value, in % of the kick."""
    inside = (t >= kick_time) & (t <= kick_time + window)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 points after the kick at {kick_time:.4g} s")
    before = float(np.interp(kick_time - 1e-9, t, cm))
    seg = cm[inside] - before
    final = seg[-1]
    kick = np.max(sign * seg) - sign * final
    if kick <= 0:
        raise ValueError(f"no kick seen at {kick_time:.4g} s")
    peak = int(np.argmax(sign * seg))
    beyond = np.max(sign * final - sign * seg[peak:])
    return max(float(beyond), 0.0) / kick * 100.0, kick


def cmfb(folder, vdd):
    """Worst overshoot of the output common mode after kicks in hold and in track."""
    t, v = _record(folder, "cmfb.txt", ["clk", "outp", "outn"])
    cm = (v["outp"] + v["outn"]) / 2
    lines = []
    worst = None
    for kick_time, sign, phase in ((265.1e-9, 1.0, "hold"), (315.1e-9, -1.0, "track")):
        clk = float(np.interp(kick_time, t, v["clk"]))
        if (clk > vdd / 2) != (phase == "track"):
            raise ValueError(f"clk is {clk:.2f} V at the {phase} kick at {kick_time:.4g} s")
        pct, kick = cm_overshoot_pct(t, cm, kick_time, 33e-9, sign)
        lines.append(f"{phase}: kick {kick * 1e3:.1f} mV, overshoot {pct:.2f} %")
        if kick < 0.05:
            raise ValueError(f"{phase} kick of {kick * 1e3:.1f} mV is below 50 mV")
        worst = pct if worst is None else max(worst, pct)
    return lines, {"overshoot_pct": worst}


def ota(folder, vdd):
    """Least incremental gain over level pairs centred on -0.6, 0 and +0.6 V.

    The gain is static, so each of the six holds is stretched and read
    GAIN_READ_DELAY after its edge, where the loop has settled; read at
    40 ns the summing nodes still carry the settling error.
    """
    columns = ["clk", "outp", "outn", "sump", "sumn", "vocm"]
    t, v = _record(folder, "ota.txt", columns)
    edges = hold_edges(t, v["clk"], vdd / 2)
    edges = edges[edges > GAIN_WARMUP]
    if edges.size != 6:
        raise ValueError(f"{edges.size} hold edges after warm-up, expected 6")
    if np.any(held_samples(t, v["clk"], edges, GAIN_READ_DELAY) > vdd / 2):
        raise ValueError(f"a hold ends before {GAIN_READ_DELAY * 1e9:.0f} ns after its edge")
    out = held_samples(t, v["outp"] - v["outn"], edges, GAIN_READ_DELAY)
    summing = held_samples(t, v["sump"] - v["sumn"], edges, GAIN_READ_DELAY)
    cm = held_samples(t, (v["outp"] + v["outn"]) / 2 - v["vocm"], edges, GAIN_READ_DELAY)
    lines = []
    gains = []
    for i, name in ((0, "-0.6 V"), (2, "0 V"), (4, "+0.6 V")):
        gain = gain_at_level(out[i:i + 2], summing[i:i + 2])
        gains.append(gain)
        lines.append(f"gain at {name}: {gain:.2f} dB")
    cm_error = float(np.max(np.abs(cm)) * 1e3)
    lines.append(f"output common mode off vocm by {cm_error:.2f} mV at most")
    _cm_check(cm_error)
    return lines, {"gain_min_db": min(gains), "cm_error_mv": cm_error}


def gain(folder, vdd):
    """Least open-loop gain of ota_core alone over the differential output levels.

    gain.txt has one row for each level that the bench servo held: the
    level, the operating point (outp, outn, vocm) and the small-signal
    ratio (outp - outn) / (sump - sumn) from .ac at a low frequency, as
    real and imaginary parts. The ratio must be inverting and flat
    (within FLAT_DEG of 180 degrees), each level held within LEVEL_TOL,
    and the output common mode within CM_LIMIT_MV of vocm.
    """
    levels, v = _record(folder, "gain.txt", ["outp", "outn", "vocm", "gain_re", "gain_im"])
    if not (np.min(levels) <= -SWING + 1e-9 and np.max(levels) >= SWING - 1e-9
            and np.any(np.abs(levels) < 1e-9)):
        raise ValueError(f"levels {np.min(levels):.3f} to {np.max(levels):.3f} V do not span "
                         f"-{SWING:g}, 0 and +{SWING:g} V")
    vocm = v["vocm"]
    if np.any(np.abs(vocm - vdd / 2) > 0.05 * vdd):
        raise ValueError(f"vocm {np.min(vocm):.3f} to {np.max(vocm):.3f} V is not near vdd/2")
    out = v["outp"] - v["outn"]
    cm = (v["outp"] + v["outn"]) / 2 - vocm
    ratio = v["gain_re"] + 1j * v["gain_im"]
    lines = []
    gains = []
    for level, held, common, g in zip(levels, out, cm, ratio):
        if abs(held - level) > LEVEL_TOL:
            raise ValueError(f"output held at {held * 1e3:.1f} mV for the {level:+.2f} V level")
        if g == 0:
            raise ValueError(f"no small-signal gain at the {level:+.2f} V level")
        lag = 180.0 - abs(float(np.degrees(np.angle(g))))
        if lag > FLAT_DEG:
            raise ValueError(f"gain at the {level:+.2f} V level is {lag:.1f} deg from inverting; "
                             "read below the output pole")
        gains.append(float(20 * np.log10(abs(g))))
        lines.append(f"gain at {level:+.1f} V: {gains[-1]:.2f} dB, "
                     f"common mode {common * 1e3:+.2f} mV off vocm")
    cm_error = float(np.max(np.abs(cm)) * 1e3)
    _cm_check(cm_error)
    return lines, {"gain_min_db": min(gains), "cm_error_mv": cm_error}


def sfdr(folder, vdd):
    """SFDR of the last 64 held samples, 40 ns after each hold edge."""
    value = sfdr_from_file(folder / "sfdr.txt", vdd / 2, READ_DELAY, 64, single_scale=True, header=True)
    return [], {"sfdr_db": value}


def switch(folder, vdd):
    """SFDR of two bootstrap switches' differential sample, botp - botn.

    The samples are taken at the last SWITCH_SAMPLES falls of ph1e through
    vdd/2, the instant that bottom-plate sampling freezes the charge. The
    enable en must still be high there and fall through vdd/2 within
    SWITCH_LEAD_MAX after it, so that no sample holds the switch's own
    charge injection.
    """
    t, v = _record(folder, "switch.txt", ["ph1e", "en", "botp", "botn"])
    instants = hold_edges(t, v["ph1e"], vdd / 2)
    if instants.size < SWITCH_SAMPLES:
        raise ValueError(f"{instants.size} sampling instants, need {SWITCH_SAMPLES}")
    instants = instants[-SWITCH_SAMPLES:]
    falls = hold_edges(t, v["en"], vdd / 2)
    nearest = falls[np.argmin(np.abs(falls[None, :] - instants[:, None]), axis=1)]
    lead = nearest - instants
    wrong = (lead <= 0) | (lead > SWITCH_LEAD_MAX)
    if np.any(wrong):
        k = int(np.argmax(wrong))
        raise ValueError(f"en falls {lead[k] * 1e9:+.3f} ns from sampling instant {k}; it must fall "
                         f"after ph1e, within {SWITCH_LEAD_MAX * 1e9:g} ns")
    held = held_samples(t, v["botp"] - v["botn"], instants, 0.0)
    lines = [f"en falls {np.min(lead) * 1e9:.3f} to {np.max(lead) * 1e9:.3f} ns after the sampling instant"]
    return lines, {"sfdr_db": sfdr_db(held)}


def clkgen(folder, vdd):
    """Sampling instants of both channels after run rises, each a fall of ph1e or bph1e through vdd/2.

    skew is the worst |interval - master period| between consecutive
    instants; the master period is the median interval of clk's falls. The
    phase-order margin is the least time from a sampling channel's
    top-plate enable falling through 10 % of vdd to the other channel's input
    enable rising through it. cha must be high half a period after each
    channel a instant and low after each channel b instant.
    """
    t, v = _record(folder, "clkgen.txt", CLKGEN_COLUMNS)
    falls = hold_edges(t, v["clk"], vdd / 2)
    if falls.size < 3:
        raise ValueError(f"{falls.size} falling edges of clk, need 3")
    period = float(np.median(np.diff(falls)))
    start = float(hold_edges(t, v["run"], vdd / 2, falling=False)[0])

    def after(name, level, falling=True):
        """crossings after run; a channel that never crosses has none"""
        edges = hold_edges(t, v[name], level, falling, missing_ok=True)
        return edges[edges > start]

    inst = {ch: after(ch, vdd / 2) for ch in ("ph1e", "bph1e")}
    if inst["ph1e"].size + inst["bph1e"].size < CLKGEN_SAMPLES:
        raise ValueError(f"{inst['ph1e'].size + inst['bph1e'].size} sampling instants after run, "
                         f"need {CLKGEN_SAMPLES}")
    first, skew, ab, ba = interleave(inst["ph1e"], inst["bph1e"], period)
    low = CLKGEN_EDGE * vdd
    margins = {}
    for own, other in (("ph1e", "bph1"), ("bph1e", "ph1")):
        off, on = after(own, low), after(other, low, falling=False)
        if off.size and on.size:
            margins[own] = order_margin(off, on, period / 2)
    if not margins:
        raise ValueError("neither channel's input enable rises after run")
    wrong = {"ph1e": lambda x: x < vdd / 2, "bph1e": lambda x: x > vdd / 2}
    cha = [int(np.sum(wrong[ch](held_samples(t, v["cha"], inst[ch], period / 2)))) for ch in inst if inst[ch].size]
    lines = [f"master period {period * 1e9:.4f} ns; {inst['ph1e'].size} channel a and "
             f"{inst['bph1e'].size} channel b instants after run",
             "phase order: " + ", ".join(f"channel {'b' if own == 'ph1e' else 'a'}'s input enable {m * 1e9:.3f} ns "
                                        f"after channel {'a' if own == 'ph1e' else 'b'}'s top plate"
                                        for own, m in margins.items())]
    return lines, {"skew_ps": skew * 1e12, "skew_ab_ps": ab * 1e12, "skew_ba_ps": ba * 1e12,
                   "order_margin_ns": min(margins.values()) * 1e9, "first_b": first, "cha_errors": sum(cha)}


def clkgen_one(folder, vdd):
    """clock_gen with mode low: one fall of ph1e within CLKGEN_ONE_LEAD after each fall of clk
    and no other, while channel b holds (bph1e and bph1 low, bph2 high) and cha stays low.

    one_errors counts the falls of clk with no such ph1e fall, the other falls of ph1e,
    and each of the four held lines that leaves its level after CLKGEN_ONE_SETTLE.
    """
    t, v = _record(folder, "clkgen_one.txt", CLKGEN_ONE_COLUMNS)
    falls = hold_edges(t, v["clk"], vdd / 2)
    edges = hold_edges(t, v["ph1e"], vdd / 2, missing_ok=True)
    lead = edges[None, :] - falls[:, None]
    hit = (lead > 0) & (lead < CLKGEN_ONE_LEAD)
    missed = int(np.sum(~np.any(hit, axis=1)))
    stray = int(np.sum(~np.any(hit, axis=0)))
    late = t > CLKGEN_ONE_SETTLE
    moved = [name for name, high in (("bph1e", False), ("bph1", False), ("bph2", True), ("cha", False))
             if np.any((v[name][late] >= vdd / 2) != high)]
    delays = lead[hit]
    lines = [f"{falls.size} falls of clk, {edges.size} of ph1e; {missed} missed, {stray} stray",
             "held lines that moved: " + (", ".join(moved) if moved else "none")]
    figures = {"one_errors": missed + stray + len(moved)}
    if delays.size:
        figures["ph1e_delay_ns"] = float(np.max(delays)) * 1e9
    return lines, figures


def loop(folder, vdd):
    """Phase margin of the differential hold loop, from Middlebrook's two injections.

    The loop is cut at one point, between the node y on the driving side
    (the plate of the capacitor that drives the summing node) and the node
    x on the side that carries the signal on round the loop (the OTA input
    gate). Every file is ngspice wrdata with wr_singlescale and wr_vecnames,
    and every vector is the p minus n difference, made with let under the
    name given here (let vx = v(xp) - v(xn)), the injections being of
    opposite sign on the two halves.

    loop_v.txt, complex .ac, columns frequency vx vy: a voltage source in
    series between y and x, loop closed. Tv = -vy / vx.

    loop_i.txt, complex .ac on the same sweep, columns frequency ix iy: a
    current source into the node between a zero-volt source from y and one
    to x, loop closed. iy is the current from y into that node and ix the
    current from it into x, both taken from y towards x. Ti = -iy / ix.

    loop_op.txt, wrdata of the .op, vectors outp outn vocm after the scale
    column: the output common mode must lie within 20 mV of vocm.

    The sweep starts well below crossover, where |T| is above 1 and the
    phase of T lies between -180 and 0 degrees.
    """
    _, op = _record(folder, "loop_op.txt", ["outp", "outn", "vocm"])
    cm_error = float(np.max(np.abs((op["outp"] + op["outn"]) / 2 - op["vocm"])) * 1e3)
    _cm_check(cm_error)
    f, volt = _record(folder, "loop_v.txt", ["vx", "vy"], complex_values=True)
    f_i, cur = _record(folder, "loop_i.txt", ["ix", "iy"], complex_values=True)
    if f.size != f_i.size or not np.allclose(f, f_i, rtol=1e-6, atol=0):
        raise ValueError("loop_v.txt and loop_i.txt are not on the same sweep")
    t = loop_gain(volt["vx"], volt["vy"], cur["ix"], cur["iy"])
    low_db = 20 * np.log10(abs(t[0]))
    low_deg = float(np.degrees(np.angle(t[0])))
    if low_db <= 0 or not -180.0 <= low_deg <= 1.0:
        raise ValueError(f"T is {low_db:.1f} dB at {low_deg:.1f} deg at {f[0]:.4g} Hz; "
                         "the sweep must start below crossover with negative feedback")
    pm, fc = phase_margin_deg(f, t)
    lines = [f"output common mode off vocm by {cm_error:.2f} mV",
             f"T is {low_db:.1f} dB at {low_deg:.1f} deg at {f[0]:.4g} Hz"]
    return lines, {"pm_deg": pm, "crossover_hz": fc}


BENCHES = {"function": function, "settle": settle, "offset": offset, "startup": startup,
           "cmfb": cmfb, "ota": ota, "gain": gain, "sfdr": sfdr, "switch": switch, "loop": loop,
           "clkgen": clkgen, "clkgen_one": clkgen_one}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        lines, figures = BENCHES[argv[0]](run_dir(), run_vdd())
    except ValueError as err:
        print(f"post {argv[0]}: {err}", file=sys.stderr)
        return 1
    print_report(lines, figures)
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main())
