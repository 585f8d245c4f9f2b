import numpy as np

from measure.checks import positive
from measure.figures import held_samples, hold_edges
from measure.wrdata import read_wrdata

from .sampler import settle_error

CM_LIMIT_V = 20e-3
SWITCH_LEVELS = 15
# the boost capacitor charges over the first cycles
SWITCH_WARMUP = 3
# the on phase of each cycle runs from 50 to 100 ns; Ron is read 45 ns into it
SWITCH_READ = 95e-9
STEP_V = 0.02
NETWORK_READ = 45e-9
NETWORK_WARMUP = 800e-9
HOLD_WARMUP = 1210e-9
HOLD_LEVELS = 13
READ = 40e-9
STATIC_READ = 240e-9
# the split check's stretched record
SPLIT_READ = 440e-9


def _record(path, columns):
    return read_wrdata(path, columns, single_scale=True, header=True)


def _cm_check(name, cm):
    worst = float(np.max(np.abs(cm)))
    if worst > CM_LIMIT_V:
        raise ValueError(f"{name}: output common mode {worst * 1e3:.1f} mV from vocm, "
                         f"more than {CM_LIMIT_V * 1e3:g} mV")
    return worst


def _delays(edges, t, v, threshold, rising):
    """Time from each edge to the next crossing of v."""
    crossings = hold_edges(t, v, threshold, falling=not rising)
    out = []
    for e in edges:
        later = crossings[crossings > e]
        if later.size == 0:
            raise ValueError(f"no crossing after the edge at {e:.6g} s")
        out.append(later[0] - e)
    return np.array(out)


def switch(path):
    """Ron of the clocked bootstrap switch at each input level: 10 mV over the current."""
    t, v = _record(path, ["lev", "vin", "vout", "eout"])
    at = (np.arange(SWITCH_LEVELS) + SWITCH_WARMUP) * 100e-9 + SWITCH_READ
    level = held_samples(t, v["lev"], at, 0.0)
    drop = held_samples(t, v["vin"] - v["vout"], at, 0.0)
    current = held_samples(t, v["eout"], at, 0.0)
    if np.any(current <= 0):
        raise ValueError("switch: no forward current at some level")
    return {"level_v": level.tolist(), "ron_ohm": (drop / current).tolist()}


def network(path, qp, qn, vdd):
    """Bottom-plate capacitance, sampling instant and sampled offset against level with an ideal OTA.

    The last sample is taken on a ramp through its hold edge: its held value over the slope is the
    time from the edge to the instant that the plates sampled.
    """
    t, v = _record(path, ["clk", "outp", "outn", "inps", "inns"])
    cap = [positive("qp", qp) / STEP_V, positive("qn", qn) / STEP_V]
    if abs(cap[0] - cap[1]) > 0.01 * max(cap):
        raise ValueError(f"network: bottom plates differ, {cap[0]:.4g} and {cap[1]:.4g} F")
    edges = hold_edges(t, v["clk"], vdd / 2)
    edges = edges[edges > NETWORK_WARMUP]
    if edges.size != HOLD_LEVELS + 1:
        raise ValueError(f"network: {edges.size} hold edges after warm-up, expected {HOLD_LEVELS + 1}")
    edges, ramp = edges[:-1], edges[-1:]
    dif = v["inps"] - v["inns"]
    level = held_samples(t, dif, edges, 0.0)
    held = held_samples(t, v["outp"] - v["outn"], edges, NETWORK_READ)
    cm = held_samples(t, (v["outp"] + v["outn"]) / 2, edges, NETWORK_READ) - vdd / 2
    cm_error = _cm_check("network", cm)
    slope = float(np.diff(held_samples(t, dif, np.array([ramp[0] - 5e-9, ramp[0] + 5e-9]), 0.0))[0] / 10e-9)
    if abs(slope) < 1e6:
        raise ValueError("network: no ramp through the last hold edge")
    offset = np.interp(0.0, level[np.argsort(level)], (held - level)[np.argsort(level)])
    sampled = float(held_samples(t, v["outp"] - v["outn"], ramp, NETWORK_READ)[0]) - offset
    instant = (sampled - float(held_samples(t, dif, ramp, 0.0)[0])) / slope
    order = np.argsort(level)
    return {
        "track_cap_f": float(np.mean(cap)),
        "sampling_instant_s": instant,
        "injection": {"level_v": level[order].tolist(), "offset_v": (held - level)[order].tolist()},
    }, cm_error


def fit_settling(vf, err, t):
    """SR and tau that best give the measured errors (held minus settled) at t.

    Least squares over a logarithmic grid, then on grids that shrink about the best point.
    """
    vf = np.asarray(vf, dtype=float)
    err = np.asarray(err, dtype=float)

    def search(taus, slews, best):
        for tau in taus:
            for slew in slews:
                r = float(np.sum((settle_error(vf, t, slew, tau) - err) ** 2))
                if best is None or r < best[0]:
                    best = (r, slew, tau)
        return best

    best = search(np.geomspace(0.2e-9, 20e-9, 121), np.geomspace(1e7, 1e10, 121), None)
    span_tau, span_slew = 1.04, 1.06
    for _ in range(12):
        _, slew, tau = best
        best = search(np.geomspace(tau / span_tau, tau * span_tau, 21),
                      np.geomspace(slew / span_slew, slew * span_slew, 21), best)
        span_tau, span_slew = span_tau ** 0.5, span_slew ** 0.5
    r, slew, tau = best
    return slew, tau, float(np.sqrt(r / vf.size))


def hold(path, vdd):
    """Static open-loop transfer, settling and ph2 delay from the stretched holds."""
    columns = ["clk", "outp", "outn", "sump", "sumn", "vocm", "ph2", "inps", "inns"]
    t, v = _record(path, columns)
    edges = hold_edges(t, v["clk"], vdd / 2)
    edges = edges[edges > HOLD_WARMUP]
    if edges.size != HOLD_LEVELS:
        raise ValueError(f"hold: {edges.size} hold edges after warm-up, expected {HOLD_LEVELS}")
    if np.any(held_samples(t, v["clk"], edges, STATIC_READ) > vdd / 2):
        raise ValueError(f"hold: a hold ends before {STATIC_READ * 1e9:.0f} ns")
    out = v["outp"] - v["outn"]
    level = held_samples(t, v["inps"] - v["inns"], edges, 0.0)
    early = held_samples(t, out, edges, READ)
    final = held_samples(t, out, edges, STATIC_READ)
    vsum = held_samples(t, v["sump"] - v["sumn"], edges, STATIC_READ)
    cm = held_samples(t, (v["outp"] + v["outn"]) / 2 - v["vocm"], edges, STATIC_READ)
    cm_error = _cm_check("hold", cm)
    delay = float(np.median(_delays(edges, t, v["ph2"], vdd / 2, rising=True)))
    slew, tau, rms = fit_settling(final, early - final, READ - delay)
    order = np.argsort(final)
    return {
        "ota": {"vout_v": final[order].tolist(), "vsum_v": vsum[order].tolist()},
        "settling": {"slew_v_per_s": slew, "tau_s": tau, "delay_s": delay},
    }, {"level": level, "early": early, "final": final, "vsum": vsum, "fit_rms": rms, "cm_error": cm_error}


def charge_gain(q, vout, vsum, beta):
    """Least-squares gain and offset in vout - vsum/beta = gain * q/Cs + offset over the held levels.

    Returns the gain, the offset and the rms rest. The model leaves the offset out: it sets no spur.
    """
    q = np.asarray(q, dtype=float)
    y = np.asarray(vout, dtype=float) - np.asarray(vsum, dtype=float) / positive("beta", beta)
    a = np.column_stack([q, np.ones_like(q)])
    (gain, offset), *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(gain), float(offset), float(np.sqrt(np.mean((y - a @ (gain, offset)) ** 2)))
