import numpy as np
from numpy.polynomial import Polynomial

from measure.checks import vector

from .params import check


class Curve:
    """Least-squares polynomial through measured points, refused outside their range."""

    def __init__(self, name, x, y, degree):
        self.name = name
        self.lo, self.hi = float(x[0]), float(x[-1])
        self.poly = Polynomial.fit(x, y, degree)

    def inside(self, v):
        v = np.asarray(v, dtype=float)
        out = (v < self.lo) | (v > self.hi) | ~np.isfinite(v)
        if np.any(out):
            bad = float(v[out].flat[0])
            raise ValueError(
                f"{self.name}: level {bad:.6g} V outside the measured {self.lo:.6g} to {self.hi:.6g} V")
        return v

    def __call__(self, v):
        return self.poly(self.inside(v))


def ron_curve(switch):
    return Curve("switch", switch["level_v"], switch["ron_ohm"], min(4, len(switch["level_v"]) - 1))


def injection_curve(injection):
    return Curve("injection", injection["level_v"], injection["offset_v"],
                 min(5, len(injection["level_v"]) - 2))


def curves(p):
    ota = p["ota"]
    ron = ron_curve(p["switch"])
    dq = injection_curve(p["injection"])
    vsum = Curve("ota", ota["vout_v"], ota["vsum_v"], min(5, len(ota["vout_v"]) - 2))
    return ron, dq, vsum


def track(vin, slope, rs, ron, c):
    """Bottom plate at the sampling instant, per side: vb = vin(ts - tau(vin))."""
    tau = (rs + ron(vin)) * c
    # first order in tau
    return vin - tau * slope


def sample(vb_d, inj):
    """Sampled charge over Cs: q/Cs = vb_d + inj(vb_d)."""
    return vb_d + inj(vb_d)


def hold_static(q, vsum, beta, gain=1.0, tol=1e-12, limit=50):
    """Settled output of the flip-around stage: vout - vsum(vout)/beta = gain * q/Cs.

    gain is Cs / (Cs + Cc), with Cc the coupling of each summing node to its own output.
    """
    q = gain * np.asarray(q, dtype=float)
    f = vsum.poly
    df = f.deriv()
    v = q.copy()
    for _ in range(limit):
        slope = 1.0 - df(v) / beta
        if np.any(slope <= 0):
            raise ValueError("ota: vout - vsum(vout)/beta not increasing; no unique hold level")
        step = (v - f(v) / beta - q) / slope
        v = v - step
        if np.max(np.abs(step)) <= tol:
            return vsum.inside(v)
    raise ValueError(f"ota: hold level not within {tol:g} V after {limit} Newton steps")


def hold_dynamic(vf, t, slew, tau):
    """Output at t after the start of the hold, from 0 V toward vf.

    Slewing at slew until the remaining step is slew*tau, then linear settling with tau.
    """
    if not t > 0:
        raise ValueError(f"read at {t:g} s, before the hold starts")
    vf = np.asarray(vf, dtype=float)
    knee = slew * tau
    t_slew = np.maximum(np.abs(vf) - knee, 0.0) / slew
    linear = -vf * np.expm1(-t / tau)
    slewing = np.sign(vf) * slew * t
    settling = vf - np.sign(vf) * knee * np.exp(-(t - t_slew) / tau)
    return np.where(np.abs(vf) <= knee, linear, np.where(t_slew >= t, slewing, settling))


def settle_error(vf, t, slew, tau):
    """Held minus settled output."""
    return hold_dynamic(vf, t, slew, tau) - np.asarray(vf, dtype=float)


def noise(n, rms, seed):
    return np.random.default_rng(seed).normal(0.0, rms, n)


def record(params, offset, amplitude, freq, edges, read_time=40e-9, seed=None):
    """Held differential samples of offset +- amplitude*sin(2 pi freq t), read read_time after each edge.

    Noise is added only when a seed is given.
    """
    p = check(params)
    ron, inj, vsum = curves(p)
    ts = vector("edges", edges) + p["sample_delay_s"]
    w = 2 * np.pi * float(freq)
    vin = float(amplitude) * np.sin(w * ts)
    dvin = float(amplitude) * w * np.cos(w * ts)
    rs, c = p["source_ohm"], p["track_cap_f"]
    vb_d = track(offset + vin, dvin, rs, ron, c) - track(offset - vin, -dvin, rs, ron, c)
    q = sample(vb_d, inj)
    vf = hold_static(q, vsum, p["beta"], p["charge_gain"])
    s = p["settling"]
    held = hold_dynamic(vf, read_time - s["delay_s"], s["slew_v_per_s"], s["tau_s"])
    if seed is not None:
        held = held + noise(held.size, p["noise_rms_v"], seed)
    return held
