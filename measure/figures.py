import numpy as np

from .checks import increasing, positive, same_length, vector


class NotReady(Exception):
    """The record ends on a sample outside tolerance."""

    def __init__(self, message, last_fail_time, error_pct):
        super().__init__(message)
        self.last_fail_time = last_fail_time
        self.error_pct = error_pct


def hold_edges(t, clk, threshold, falling=True, missing_ok=False):
    """Times where clk crosses threshold in one direction, linearly interpolated.

    With none, an empty array where missing_ok, else an error.
    """
    t = vector("t", t, 2)
    clk = vector("clk", clk, 2)
    same_length(t=t, clk=clk)
    increasing("t", t)
    threshold = float(threshold)
    above = clk >= threshold
    if falling:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    if idx.size == 0:
        if missing_ok:
            return np.empty(0)
        kind = "falling" if falling else "rising"
        raise ValueError(f"no {kind} crossing of {threshold} V")
    v0, v1 = clk[idx], clk[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, threshold, start, stop, falling=False):
    """First crossing of threshold in one direction between start and stop."""
    crossings = hold_edges(t, v, threshold, falling)
    inside = crossings[(crossings > start) & (crossings < stop)]
    if inside.size == 0:
        kind = "falling" if falling else "rising"
        raise ValueError(f"no {kind} crossing of {threshold} V between {start:.6g} and {stop:.6g} s")
    return float(inside[0])


def held_samples(t, v, edges, delay):
    """v at each edge + delay, linearly interpolated."""
    t = vector("t", t, 2)
    v = vector("v", v, 2)
    same_length(t=t, v=v)
    increasing("t", t)
    at = vector("edges", edges) + float(delay)
    outside = (at < t[0]) | (at > t[-1])
    if np.any(outside):
        i = int(np.argmax(outside))
        raise ValueError(
            f"sample time {at[i]:.6g} s (edge {i}) outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(at, t, v)


def sfdr_db(samples):
    """SFDR in dB of a coherent, unwindowed record.

    The signal is the largest bin above DC, the spur the largest other bin
    up to Nyquist. Amplitudes are compared, so the Nyquist bin counts once.
    """
    x = vector("samples", samples, 8)
    n = x.size
    amp = np.abs(np.fft.rfft(x)) * 2.0 / n
    if n % 2 == 0:
        amp[-1] /= 2.0
    amp = amp[1:]
    k = int(np.argmax(amp))
    signal = amp[k]
    spur = np.max(np.delete(amp, k))
    # rounding in the fft leaves about 1e-16 of the largest value in every bin
    if signal <= 1e-12 * np.max(np.abs(x)):
        raise ValueError("record has no signal above DC")
    if spur <= 1e-12 * signal:
        raise ValueError("spurs below the numerical floor; SFDR not resolved")
    return float(20.0 * np.log10(signal / spur))


def sndr_db(samples):
    """SNDR in dB of a coherent, unwindowed record.

    The signal is the largest bin above DC, noise and distortion the power
    of every other bin up to Nyquist. Powers are compared, so the Nyquist
    bin counts once.
    """
    x = vector("samples", samples, 8)
    n = x.size
    power = 2.0 * np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    if n % 2 == 0:
        power[-1] /= 2.0
    power = power[1:]
    k = int(np.argmax(power))
    signal = power[k]
    rest = np.sum(np.delete(power, k))
    # the floors of sfdr_db
    if np.sqrt(2.0 * signal) <= 1e-12 * np.max(np.abs(x)):
        raise ValueError("record has no signal above DC")
    if rest <= 1e-24 * signal:
        raise ValueError("noise and distortion below the numerical floor; SNDR not resolved")
    return float(10.0 * np.log10(signal / rest))


def _worst(err):
    i = int(np.argmax(np.abs(err)))
    return float(np.abs(err[i])), i


def settle_error_pct(values, final_values, full_scale=None):
    """Worst |value - final| in % of each |final|, or of full_scale if given.

    Returns (error_pct, index of the worst step).
    """
    v = vector("values", values)
    f = vector("final_values", final_values)
    same_length(values=v, final_values=f)
    if full_scale is None:
        if np.any(f == 0):
            raise ValueError("final value of 0 V; give full_scale")
        ref = np.abs(f)
    else:
        ref = positive("full_scale", full_scale)
    return _worst((v - f) / ref * 100.0)


def worst_error_pct(held, expected, full_scale):
    """Worst |held - expected| in % of full scale, and its index."""
    h = vector("held", held)
    e = vector("expected", expected)
    same_length(held=h, expected=e)
    fs = positive("full_scale", full_scale)
    return _worst((h - e) / fs * 100.0)


def gain_offset(held, sampled):
    """Gain error g and offset of the least-squares line held = (1 + g) sampled + offset."""
    h = vector("held", held, 2)
    s = vector("sampled", sampled, 2)
    same_length(held=h, sampled=s)
    if np.ptp(s) == 0:
        raise ValueError("sampled levels are all equal; no line to fit")
    slope, offset = np.polyfit(s, h, 1)
    return float(slope - 1.0), float(offset)


def ready_time(sample_times, held, expected, full_scale, tol_pct=1.0, t0=0.0):
    """Time from t0 after which every held sample stays within tol_pct of full scale.

    That is the time of the sample after the last failing one, or of the
    first sample if none fails. Raises NotReady if the last sample fails.
    """
    ts = vector("sample_times", sample_times)
    h = vector("held", held)
    e = vector("expected", expected)
    same_length(sample_times=ts, held=h, expected=e)
    increasing("sample_times", ts, strict=True)
    fs = positive("full_scale", full_scale)
    tol = positive("tol_pct", tol_pct)
    err = np.abs(h - e) / fs * 100.0
    fail = np.nonzero(err > tol)[0]
    if fail.size == 0:
        return float(ts[0] - t0)
    last = int(fail[-1])
    if last == ts.size - 1:
        raise NotReady(
            f"last sample at {ts[last]:.6g} s is {err[last]:.3g} % off (tolerance {tol:g} %)",
            float(ts[last]), float(err[last]))
    return float(ts[last + 1] - t0)


def interleave(a, b, period):
    """Two channels' sampling instants merged in time.

    Returns the first channel (0 for a, 1 for b), the worst |interval -
    period| over consecutive instants of either channel, and the mean
    interval - period from a to b and from b to a (nan where no such pair).
    """
    a = vector("a", a, 0)
    b = vector("b", b, 0)
    increasing("a", a, strict=True)
    increasing("b", b, strict=True)
    period = positive("period", period)
    t = np.concatenate([a, b])
    ch = np.concatenate([np.zeros(a.size, int), np.ones(b.size, int)])
    order = np.argsort(t, kind="stable")
    t, ch = t[order], ch[order]
    if t.size < 2:
        raise ValueError("fewer than two sampling instants")
    dev = np.diff(t) - period
    ab = dev[(ch[:-1] == 0) & (ch[1:] == 1)]
    ba = dev[(ch[:-1] == 1) & (ch[1:] == 0)]
    return (int(ch[0]), float(np.max(np.abs(dev))),
            float(np.mean(ab)) if ab.size else float("nan"),
            float(np.mean(ba)) if ba.size else float("nan"))


def order_margin(off, other_on, window):
    """Least time from each instant in off to the nearest instant of other_on.

    Negative where other_on comes first. Raises if an instant of off has
    none of other_on within window either side.
    """
    off = vector("off", off)
    on = vector("other_on", other_on)
    window = positive("window", window)
    gaps = on[None, :] - off[:, None]
    nearest = gaps[np.arange(off.size), np.argmin(np.abs(gaps), axis=1)]
    lost = np.abs(nearest) > window
    if np.any(lost):
        i = int(np.argmax(lost))
        raise ValueError(f"no edge of the other channel within {window:.6g} s of instant {i} at {off[i]:.6g} s")
    return float(np.min(nearest))
