import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import (NotReady, combine_injections, first_crossing, gain_at_level, gain_offset,
                     held_samples, hold_edges, loop_gain, min_gain_db, phase_margin_deg,
                     read_wrdata, ready_time, settle_error_pct, sfdr_db, sndr_db, worst_error_pct)
from measure.post_sfdr import main as post_sfdr_main
from measure.wrdata import vector_name

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def write(path, rows, header=None):
    lines = [] if header is None else [" ".join(header)]
    lines += [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# wrdata

def test_wrdata_repeated_scale(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    p = write(tmp_path / "a.txt", np.column_stack([t, 2 * t, t, -t]))
    x, v = read_wrdata(p, ["a", "b"])
    assert np.allclose(x, t)
    assert np.allclose(v["a"], 2 * t)
    assert np.allclose(v["b"], -t)


def test_wrdata_single_scale_detected_and_forced(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    p = write(tmp_path / "a.txt", np.column_stack([t, 2 * t, -t]))
    for single in (None, True):
        x, v = read_wrdata(p, ["a", "b"], single_scale=single)
        assert np.allclose(v["b"], -t)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(p, ["a", "b"], single_scale=False)


def test_wrdata_wrong_vector_count(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    p = write(tmp_path / "a.txt", np.column_stack([t] * 5))
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(p, ["a", "b", "c"])


def test_wrdata_scale_columns_disagree(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    p = write(tmp_path / "a.txt", np.column_stack([t, t, t + 1e-12, t]))
    with pytest.raises(ValueError, match="scale column"):
        read_wrdata(p, ["a", "b"])


def test_wrdata_ngspice_tran_with_names():
    # ngspice 45, 1k and 1p driven by pulse(0 1 0 1n 1n 3n 8n), wr_vecnames
    t, v = read_wrdata(CASES / "wrdata_tran.txt", ["a", "b"])
    assert t[0] == 0 and t[-1] == pytest.approx(1e-8)
    got = np.interp([0.5e-9, 2e-9, 4.5e-9, 7e-9], t, v["a"])
    assert np.allclose(got, [0.5, 1.0, 0.5, 0.0], atol=1e-9)
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_tran.txt", ["a", "b"], single_scale=True)


def test_wrdata_ngspice_ac_complex():
    f, v = read_wrdata(CASES / "wrdata_ac.txt", ["a", "b"], complex_values=True)
    assert np.allclose(f, [1e6, 10 ** 6.5, 1e7, 10 ** 7.5, 1e8])
    assert np.allclose(v["a"], 1.0)
    assert np.allclose(v["b"], 1 / (1 + 2j * np.pi * f * 1e-9), atol=1e-6)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "wrdata_ac.txt", ["a", "b"])


def test_wrdata_blank_lines_between_sweeps(tmp_path):
    p = tmp_path / "a.txt"
    p.write_text("0 1 2\n1 3 4\n\n0 5 6\n")
    x, v = read_wrdata(p, ["a", "b"])
    assert list(v["b"]) == [2, 4, 6]


@pytest.mark.parametrize("token,name", [("v(xdut.sump)", "sump"), ("V(OUTP)", "outp"), ("i(vm)", "vm"),
                                        ("vm#branch", "vm"), ("vx", "vx"), ("frequency", "frequency")])
def test_vector_name(token, name):
    assert vector_name(token) == name


def test_wrdata_header_names_checked(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    p = write(tmp_path / "a.txt", np.column_stack([t, 2 * t, -t]), ["time", "v(x1.a)", "v(b)"])
    x, v = read_wrdata(p, ["a", "b"], header=True)
    assert np.allclose(v["a"], 2 * t)
    with pytest.raises(ValueError, match="'v\\(x1.a\\)' in the header, expected 'b'"):
        read_wrdata(p, ["b", "a"])
    x, v = read_wrdata(p, ["b", "a"], header=False)
    assert np.allclose(v["b"], 2 * t)
    bare = write(tmp_path / "b.txt", np.column_stack([t, 2 * t, -t]))
    read_wrdata(bare, ["a", "b"])
    with pytest.raises(ValueError, match="no wr_vecnames"):
        read_wrdata(bare, ["a", "b"], header=True)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", ["a"])


@pytest.mark.parametrize("text", ["", "\n\n", " time v(a) time v(b)\n"])
def test_wrdata_empty(tmp_path, text):
    p = tmp_path / "a.txt"
    p.write_text(text)
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(p, ["a", "b"])


@pytest.mark.parametrize("bad", ["1e-9 0.5 1e-9 0.x2", "1e-9 0.5 1e-9", "1e-9 nan 1e-9 0.1",
                                 "1e-9 0.5 1e-9 0.1 7"])
def test_wrdata_garbled_line(tmp_path, bad):
    p = tmp_path / "a.txt"
    p.write_text(f"0 0 0 0\n{bad}\n2e-9 1 2e-9 1\n")
    with pytest.raises(ValueError, match=":2:"):
        read_wrdata(p, ["a", "b"])


# edges and held samples

def clock(period=100e-9, n=5, vdd=1.8, edge=0.2e-9):
    # high first half of each period, linear edges centred on k*T and k*T + T/2
    t, v = [-1e-9], [0.0]
    for k in range(n):
        for tc, lo_to_hi in ((k * period, True), (k * period + period / 2, False)):
            a, b = (0.0, vdd) if lo_to_hi else (vdd, 0.0)
            if tc - edge / 2 > t[-1]:
                t.append(tc - edge / 2)
                v.append(a)
            t.append(tc + edge / 2)
            v.append(b)
    t.append(n * period)
    v.append(0.0)
    return np.array(t), np.array(v)


def test_hold_edges_falling_and_rising():
    t, clk = clock()
    fall = hold_edges(t, clk, 0.9)
    rise = hold_edges(t, clk, 0.9, falling=False)
    assert np.allclose(fall, 50e-9 + 100e-9 * np.arange(5), rtol=0, atol=1e-15)
    assert np.allclose(rise, 100e-9 * np.arange(5), rtol=0, atol=1e-15)


def test_hold_edges_threshold_off_centre():
    t, clk = clock()
    fall = hold_edges(t, clk, 1.35)
    # 1.35 V is a quarter down the 0.2 ns falling ramp
    assert fall[0] == pytest.approx(50e-9 - 0.05e-9, abs=1e-15)


def test_hold_edges_missing_ok():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    step = np.array([0.0, 0.0, 1.8, 1.8])
    assert hold_edges(t, step, 0.9, missing_ok=True).size == 0
    with pytest.raises(ValueError, match="no falling"):
        hold_edges(t, step, 0.9)
    assert hold_edges(t, step, 0.9, falling=False, missing_ok=True) == pytest.approx([1.5])
    # missing_ok still refuses a garbled record
    with pytest.raises(ValueError, match="length"):
        hold_edges(t[:-1], step, 0.9, missing_ok=True)


def test_hold_edges_errors():
    t, clk = clock()
    with pytest.raises(ValueError, match="no falling"):
        hold_edges(t, clk, 2.0)
    with pytest.raises(ValueError, match="length"):
        hold_edges(t[:-1], clk, 0.9)
    with pytest.raises(ValueError, match="increasing"):
        hold_edges(t[::-1], clk, 0.9)
    with pytest.raises(ValueError, match="non-finite"):
        hold_edges(t, np.where(t > 1e-7, np.nan, clk), 0.9)


def test_first_crossing_in_window():
    t, clk = clock()
    assert first_crossing(t, clk, 0.9, 60e-9, 250e-9) == pytest.approx(100e-9, abs=1e-15)
    assert first_crossing(t, clk, 0.9, 60e-9, 250e-9, falling=True) == pytest.approx(150e-9, abs=1e-15)
    with pytest.raises(ValueError, match="no rising crossing of 0.9 V between"):
        first_crossing(t, clk, 0.9, 110e-9, 190e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        first_crossing(t, -clk, 0.9, 0.0, 500e-9)


def test_held_samples_interpolates():
    t = np.linspace(0, 1e-6, 11)
    v = 2e6 * t + 1
    got = held_samples(t, v, [50e-9, 250e-9], 40e-9)
    assert np.allclose(got, [1.18, 1.58])


def test_held_samples_outside_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="outside"):
        held_samples(t, t, [0.5e-6, 0.97e-6], 40e-9)
    with pytest.raises(ValueError, match="outside"):
        held_samples(t, t, [-50e-9], 40e-9)
    with pytest.raises(ValueError):
        held_samples(t, t, [], 40e-9)


# sfdr

def tone(n, k, amp, phase=0.3):
    i = np.arange(n)
    return amp * np.sin(2 * np.pi * k * i / n + phase)


def test_sfdr_known_spur():
    x = 0.2 + tone(64, 31, 0.55) + tone(64, 29, 0.55 * 10 ** (-63 / 20), 1.1)
    assert sfdr_db(x) == pytest.approx(63.0, abs=0.01)


@pytest.mark.parametrize("big,small", [(3, 29), (29, 3)])
def test_sfdr_picks_largest_spur(big, small):
    x = (tone(64, 31, 0.55) + tone(64, big, 0.55 * 10 ** (-63 / 20))
         + tone(64, small, 0.55 * 10 ** (-70 / 20)))
    assert sfdr_db(x) == pytest.approx(63.0, abs=0.01)


def test_sfdr_nyquist_spur_counts_once():
    n = np.arange(64)
    x = tone(64, 31, 0.55) + 0.55 * 10 ** (-63 / 20) * np.cos(np.pi * n)
    assert sfdr_db(x) == pytest.approx(63.0, abs=0.01)


def test_sfdr_errors():
    with pytest.raises(ValueError, match="at least 8"):
        sfdr_db(tone(7, 3, 1.0))
    with pytest.raises(ValueError, match="non-finite"):
        sfdr_db(np.r_[tone(63, 31, 1.0), np.inf])
    with pytest.raises(ValueError, match="no signal"):
        sfdr_db(np.full(64, 0.3))


# sndr

def test_sndr_white_noise():
    n = 16384
    x = tone(n, 1001, 0.55) + np.random.default_rng(5).normal(0.0, 1e-3, n)
    assert sndr_db(x) == pytest.approx(20 * np.log10(0.55 / np.sqrt(2) / 1e-3), abs=0.2)


def test_sndr_known_harmonic():
    x = 0.2 + tone(64, 31, 0.55) + tone(64, 29, 0.55 * 10 ** (-63 / 20), 1.1)
    assert sndr_db(x) == pytest.approx(63.0, abs=1e-9)


def test_sndr_adds_powers():
    x = tone(64, 31, 0.55) + tone(64, 29, 0.55 * 10 ** (-63 / 20)) + tone(64, 3, 0.55 * 10 ** (-63 / 20))
    assert sndr_db(x) == pytest.approx(63.0 - 10 * np.log10(2), abs=1e-9)


def test_sndr_nyquist_counts_once():
    n = np.arange(64)
    x = tone(64, 31, 0.55) + 0.55 * 10 ** (-63 / 20) * np.cos(np.pi * n)
    # a sine against a full-power alternating sequence
    assert sndr_db(x) == pytest.approx(63.0 - 10 * np.log10(2), abs=1e-9)


def test_sndr_errors():
    with pytest.raises(ValueError, match="at least 8"):
        sndr_db(tone(7, 3, 1.0))
    with pytest.raises(ValueError, match="non-finite"):
        sndr_db(np.r_[tone(63, 31, 1.0), np.nan])
    with pytest.raises(ValueError, match="not numeric"):
        sndr_db(["0.1", "zz"] * 8)
    with pytest.raises(ValueError, match="no signal"):
        sndr_db(np.full(64, 0.3))
    with pytest.raises(ValueError, match="numerical floor"):
        sndr_db(0.1 + tone(64, 31, 0.55))


# settling, worst error, ready time

def test_settle_error_exponential():
    tau, t = 5e-9, 40e-9
    final = np.array([0.6, -0.6])
    values = final * (1 - np.exp(-t / tau))
    err, i = settle_error_pct(values, final)
    assert err == pytest.approx(100 * np.exp(-8), rel=1e-9)
    err_fs, _ = settle_error_pct(values, final, full_scale=1.2)
    assert err_fs == pytest.approx(50 * np.exp(-8), rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_settle_error_worst_first_and_last(order):
    values = np.array([0.5994, -0.5997])
    final = np.array([0.6, -0.6])
    if order:
        values, final = values[::-1], final[::-1]
    err, i = settle_error_pct(values, final)
    assert err == pytest.approx(0.1, rel=1e-6)
    assert i == (1 if order else 0)


def test_settle_error_zero_final():
    with pytest.raises(ValueError, match="final value"):
        settle_error_pct([0.001], [0.0])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_first_and_last(order):
    held = np.array([-0.018, 0.3, 0.6])
    expected = np.array([0.0, 0.3, 0.594])
    if order:
        held, expected = held[::-1], expected[::-1]
    err, i = worst_error_pct(held, expected, 1.2)
    assert err == pytest.approx(1.5)
    assert held[i] == -0.018 and i == (2 if order else 0)
    with pytest.raises(ValueError, match="length"):
        worst_error_pct(held[:2], expected, 1.2)
    with pytest.raises(ValueError, match="full_scale"):
        worst_error_pct(held, expected, 0)


@pytest.mark.parametrize("g,offset", [(2e-3, 1.5e-3), (-2e-3, -1.5e-3)])
def test_gain_offset_known_line(g, offset):
    sampled = np.array([-0.6, -0.3, 0.0, 0.3, 0.6, 0.45])
    held = (1 + g) * sampled + offset
    assert gain_offset(held, sampled) == pytest.approx((g, offset), abs=1e-12)
    # a 3 mV bow at zero of three levels lifts the line by a third of it
    assert gain_offset([-0.6, 3e-3, 0.6], [-0.6, 0.0, 0.6]) == pytest.approx((0.0, 1e-3), abs=1e-12)


def test_gain_offset_errors():
    with pytest.raises(ValueError, match="all equal"):
        gain_offset([0.3, 0.31], [0.3, 0.3])
    with pytest.raises(ValueError, match="length"):
        gain_offset([0.3, 0.31, 0.0], [0.3, 0.3])
    with pytest.raises(ValueError, match="non-finite"):
        gain_offset([0.3, np.nan], [0.3, -0.3])
    with pytest.raises(ValueError, match="at least 2"):
        gain_offset([0.3], [0.3])


def test_ready_time():
    ts = 1e-6 + 100e-9 * np.arange(8)
    expected = np.array([0.6, -0.6] * 4)
    held = expected.copy()
    held[[0, 1, 4]] += [0.3, 0.05, 0.013]
    # sample 4 fails at 1.08 %, so ready at sample 5
    assert ready_time(ts, held, expected, 1.2, t0=1e-6) == pytest.approx(500e-9)
    held[4] = expected[4] + 0.011
    assert ready_time(ts, held, expected, 1.2, t0=1e-6) == pytest.approx(200e-9)
    assert ready_time(ts, expected, expected, 1.2, t0=1e-6) == pytest.approx(0.0)


def test_ready_time_never():
    ts = 100e-9 * np.arange(4)
    expected = np.array([0.6, -0.6, 0.6, -0.6])
    held = expected + [0.0, 0.0, 0.0, -0.02]
    with pytest.raises(NotReady) as info:
        ready_time(ts, held, expected, 1.2)
    assert info.value.last_fail_time == pytest.approx(300e-9)
    assert info.value.error_pct == pytest.approx(100 * 0.02 / 1.2)


# loop gain

WC = 2 * np.pi * 100e6
POLE = WC / np.tan(np.radians(40))
WU = WC / np.cos(np.radians(40))


def true_loop(s):
    return WU / s / (1 + s / POLE)


def injections(f, zs_ohm=1e3, cl=0.5e-12):
    """Solve the broken loop for both runs: amplifier e = -A v_load behind Zs,
    loop closed through a capacitive load Zl."""
    s = 2j * np.pi * f
    zs = np.full_like(s, zs_ohm)
    zl = 1 / (s * cl)
    a = true_loop(s) * (zs + zl) / zl
    # voltage run, 1 V in series, vx on the load side
    vx = 1 / (1 + a + zs / zl)
    vy = vx - 1
    # current run, 1 A into the break node
    v = 1 / (1 / zl + (1 + a) / zs)
    iy = (-a * v - v) / zs
    ix = v / zl
    return vx, vy, ix, iy


def test_phase_margin_of_known_loop():
    f = np.logspace(5, 11, 601)
    pm, fc = phase_margin_deg(f, true_loop(2j * np.pi * f))
    assert pm == pytest.approx(50.0, abs=0.05)
    assert fc == pytest.approx(100e6, rel=1e-3)


def test_double_injection_recovers_loop():
    f = np.logspace(5, 11, 601)
    vx, vy, ix, iy = injections(f)
    t = loop_gain(vx, vy, ix, iy)
    assert np.allclose(t, true_loop(2j * np.pi * f), rtol=1e-9)
    pm, fc = phase_margin_deg(f, t)
    assert pm == pytest.approx(50.0, abs=0.05)
    pm_v, _ = phase_margin_deg(f, -vy / vx)
    assert abs(pm_v - 50.0) > 5.0


def test_injection_ratios_match_closed_forms():
    f = np.logspace(6, 10, 41)
    s = 2j * np.pi * f
    vx, vy, ix, iy = injections(f)
    zs, zl = 1e3, 1 / (s * 0.5e-12)
    t = true_loop(s)
    assert np.allclose(-vy / vx, t * (1 + zs / zl) + zs / zl, rtol=1e-9)
    assert np.allclose(-iy / ix, t * (1 + zl / zs) + zl / zs, rtol=1e-9)
    assert np.allclose(combine_injections(-vy / vx, -iy / ix), t, rtol=1e-9)


@pytest.mark.parametrize("slope", [-20.0, 20.0])
def test_phase_margin_least_over_crossings(slope):
    f = np.logspace(6, 10, 4001)
    x = np.log10(f) - 6
    mag = np.exp(0.5 * np.cos(np.pi * x))
    phase = -100.0 + slope * x
    pm, fc = phase_margin_deg(f, mag * np.exp(1j * np.radians(phase)))
    # |T| = 1 at x = 0.5, 1.5, 2.5 and 3.5
    xc = 3.5 if slope < 0 else 0.5
    assert pm == pytest.approx(80.0 + slope * xc, abs=0.01)
    assert fc == pytest.approx(10 ** (6 + xc), rel=1e-3)


def test_phase_margin_no_crossing():
    f = np.logspace(6, 9, 31)
    with pytest.raises(ValueError, match="cross"):
        phase_margin_deg(f, 0.5 / (1 + 1j * f / 1e7))
    with pytest.raises(ValueError, match="cross"):
        phase_margin_deg(f, np.full(31, 2.0 + 0j))
    with pytest.raises(ValueError):
        phase_margin_deg(f[::-1], 1e8 / (1j * f))


# gain

def test_gain_at_level():
    assert gain_at_level([0.1, 0.2], [1e-4, 2e-4]) == pytest.approx(60.0)
    assert gain_at_level([0.2, 0.1], [-1e-4, -2e-4]) == pytest.approx(60.0)
    assert gain_at_level([0.1, 0.3], [0.0, 1e-4]) == pytest.approx(20 * np.log10(2000))


def test_gain_at_level_unresolved():
    with pytest.raises(ValueError, match="summing node"):
        gain_at_level([0.1, 0.2], [1e-4, 1e-4])
    with pytest.raises(ValueError, match="output"):
        gain_at_level([0.1, 0.1], [1e-4, 2e-4])
    with pytest.raises(ValueError):
        gain_at_level([0.1, 0.2, 0.3], [1e-4, 2e-4, 3e-4])


@pytest.mark.parametrize("order", [0, 1])
def test_min_gain_at_either_end(order):
    vout = np.array([-0.6, -0.3, 0.0, 0.3, 0.6])
    vsum = np.array([-6e-4, -3e-4, 0.0, 3e-4, 6e-4])
    vsum[0] -= 3e-4
    if order:
        vout, vsum = -vout[::-1], -vsum[::-1]
    g, i = min_gain_db(vout, vsum)
    assert g == pytest.approx(20 * np.log10(500))
    assert i == (3 if order else 0)


# post_sfdr

def sampler_record(path, n_edges=70, spur_db=-63.0, garbage=6, layout="repeated"):
    """Differential output held in hold and reset in track, as the sampler does."""
    period, step = 100e-9, 1e-9
    t = np.arange(0, n_edges * period + 0.5 * step, step)
    phase = np.mod(np.round(t / step).astype(int), 100)
    clk = np.interp(phase, [0, 1, 49, 51, 99, 100], [0.0, 1.8, 1.8, 0.0, 0.0, 0.0])
    k = np.floor(t / period + 1e-9)
    ts = k * period + 90e-9
    w = 2 * np.pi * 31 / 64 / period
    x = 0.55 * np.sin(w * ts) + 0.55 * 10 ** (spur_db / 20) * np.sin(3 * w * ts + 0.4)
    x = np.where(k < garbage, x + 0.5 * np.sin(2 * np.pi * k / 3), x)
    env = np.interp(phase, [0, 50, 51, 99, 100], [0.0, 0.0, 1.0, 1.0, 0.0])
    d = x * env
    outp, outn = 0.9 + d / 2, 0.9 - d / 2
    if layout == "repeated":
        rows = np.column_stack([t, clk, t, outp, t, outn])
    else:
        rows = np.column_stack([t, clk, outp, outn])
    return write(path, rows)


@pytest.mark.parametrize("layout", ["repeated", "single"])
def test_post_sfdr(tmp_path, capsys, layout):
    p = sampler_record(tmp_path / "sfdr.txt", layout=layout)
    assert post_sfdr_main([str(p), "--threshold", "0.9"]) == 0
    out = capsys.readouterr().out.strip()
    assert out.startswith("sfdr_db = ")
    assert float(out.split("=")[1]) == pytest.approx(63.0, abs=0.01)


def test_post_sfdr_uses_last_64_edges(tmp_path, capsys):
    p = sampler_record(tmp_path / "sfdr.txt")
    assert post_sfdr_main([str(p), "--threshold", "0.9", "--count", "70"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("=")[1]) < 40


def test_post_sfdr_failures(tmp_path, capsys):
    assert post_sfdr_main([str(tmp_path / "none.txt"), "--threshold", "0.9"]) == 1
    assert "cannot read" in capsys.readouterr().err
    short = sampler_record(tmp_path / "short.txt", n_edges=40, garbage=0)
    assert post_sfdr_main([str(short), "--threshold", "0.9"]) == 1
    assert "hold edges" in capsys.readouterr().err
    late = sampler_record(tmp_path / "late.txt")
    assert post_sfdr_main([str(late), "--threshold", "0.9", "--delay", "60e-9"]) == 1
    assert "outside" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        post_sfdr_main([str(late)])


def test_post_sfdr_command(tmp_path):
    p = sampler_record(tmp_path / "sfdr.txt")
    run = subprocess.run([sys.executable, "-m", "measure.post_sfdr", str(p), "--threshold", "0.9"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split("=")[1]) == pytest.approx(63.0, abs=0.01)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0 0 0\n1e-9 1.8 1e-9 zz 1e-9 0.9\n")
    run = subprocess.run([sys.executable, "-m", "measure.post_sfdr", str(bad), "--threshold", "0.9"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a number" in run.stderr
