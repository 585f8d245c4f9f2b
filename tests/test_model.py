import json
from pathlib import Path

import numpy as np
import pytest

from measure import sfdr_db, sndr_db
from model import (check, curves, hold_dynamic, hold_static, load, noise, record, sample, save,
                   settle_error, track)

CASES = Path(__file__).resolve().parent / "cases"
FS = 10e6
EDGES = np.arange(64) / FS


def ideal(**over):
    """Constant Ron, no injection, vsum = 0, instant settling."""
    p = {
        "corner": "tt", "vdd": 1.8, "temp": 27, "source_ohm": 50.0,
        # track lag below 1e-14 V
        "track_cap_f": 1e-24,
        "sample_delay_s": 0.6e-9,
        "switch": {"level_v": [0.5, 0.7, 0.9, 1.1, 1.3], "ron_ohm": [100.0] * 5},
        "injection": {"level_v": list(np.linspace(-0.6, 0.6, 5)), "offset_v": [0.0] * 5},
        "beta": 0.72,
        "charge_gain": 1.0,
        "ota": {"vout_v": list(np.linspace(-0.6, 0.6, 13)), "vsum_v": [0.0] * 13},
        "settling": {"slew_v_per_s": 1e15, "tau_s": 1e-15, "delay_s": 1.5e-9},
        "noise_rms_v": 220e-6,
    }
    p.update(over)
    return p


def spectrum(x):
    amp = np.abs(np.fft.rfft(x)) * 2 / x.size
    amp[-1] /= 2
    return amp


# whole record

def test_ideal_sampler_holds_the_input():
    f = 31 / 64 * FS
    held = record(ideal(), 0.9, 0.275, f, EDGES)
    want = 0.55 * np.sin(2 * np.pi * f * (EDGES + 0.6e-9))
    assert np.max(np.abs(held - want)) <= 1e-12
    amp = spectrum(held)
    assert amp[31] == pytest.approx(0.55, rel=1e-12)
    spur = np.max(np.delete(amp[1:], 30))
    assert 20 * np.log10(spur / amp[31]) < -250
    with pytest.raises(ValueError, match="numerical floor"):
        sfdr_db(held)


def test_charge_gain_scales_the_hold():
    f = 31 / 64 * FS
    held = record(ideal(charge_gain=0.998), 0.9, 0.275, f, EDGES)
    want = 0.998 * 0.55 * np.sin(2 * np.pi * f * (EDGES + 0.6e-9))
    assert np.max(np.abs(held - want)) <= 1e-12


@pytest.mark.parametrize("k,k3", [(7, 21), (31, 29)])
def test_cubic_transfer_third_harmonic(k, k3):
    beta, g, c = 0.72, 1e-3, 2e-3
    vout = np.linspace(-0.6, 0.6, 13)
    # vout - vsum/beta = (1 + g) vout + c vout^3
    vsum = -beta * (g * vout + c * vout ** 3)
    p = ideal(ota={"vout_v": list(vout), "vsum_v": list(vsum)})
    f = k / 64 * FS
    held = record(p, 0.9, 0.275, f, EDGES)
    q = 0.55 * np.sin(2 * np.pi * f * (EDGES + 0.6e-9))
    a = 1 + g
    series = q / a - c * q ** 3 / a ** 4 + 3 * c ** 2 * q ** 5 / a ** 7
    assert np.max(np.abs(held - series)) < 1e-8
    hd3 = 20 * np.log10(c * 0.55 ** 2 / (4 * a ** 3))
    amp = spectrum(held)
    assert 20 * np.log10(amp[k3] / amp[k]) == pytest.approx(hd3, abs=0.1)
    assert sfdr_db(held) == pytest.approx(-hd3, abs=0.1)


def test_finite_gain_shrinks_the_hold():
    gain, beta = 1000.0, 0.72
    vout = np.linspace(-0.6, 0.6, 13)
    q = np.array([-0.55, -0.1, 0.2, 0.55])
    _, _, vsum = curves(check(ideal(ota={"vout_v": list(vout), "vsum_v": list(-vout / gain)})))
    held = hold_static(q, vsum, beta)
    assert np.allclose(held, q * gain * beta / (1 + gain * beta), rtol=0, atol=1e-12)
    assert np.all(np.abs(held) < np.abs(q))
    # an OTA that gives vsum = +vout/A would grow it
    _, _, vsum = curves(check(ideal(ota={"vout_v": list(vout), "vsum_v": list(vout / gain)})))
    held = hold_static(q, vsum, beta)
    assert np.allclose(held, q * gain * beta / (gain * beta - 1), rtol=0, atol=1e-12)


def test_finite_gain_in_record():
    vout = np.linspace(-0.6, 0.6, 13)
    p = ideal(ota={"vout_v": list(vout), "vsum_v": list(-vout / 1000)})
    f = 7 / 64 * FS
    held = record(p, 0.9, 0.275, f, EDGES)
    clean = record(ideal(), 0.9, 0.275, f, EDGES)
    assert np.allclose(held, clean * 720 / 721, rtol=0, atol=1e-12)


def test_hold_level_outside_the_ota_curve():
    vout = np.linspace(-0.3, 0.3, 7)
    _, _, vsum = curves(check(ideal(ota={"vout_v": list(vout), "vsum_v": [0.0] * 7})))
    with pytest.raises(ValueError, match="ota"):
        hold_static(np.array([0.1, 0.4]), vsum, 0.72)


def test_hold_level_not_unique():
    vout = np.linspace(-0.6, 0.6, 13)
    # slope of vsum above beta: positive feedback
    _, _, vsum = curves(check(ideal(ota={"vout_v": list(vout), "vsum_v": list(vout)})))
    with pytest.raises(ValueError, match="not increasing"):
        hold_static(np.array([0.1]), vsum, 0.72)


# settling: knee 0.2 V

SR, TAU = 1e8, 2e-9


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("vf,err", [
    (0.15, -0.15 * np.exp(-5)),     # linear
    (0.5, -0.2 * np.exp(-3.5)),     # slews 3 ns, settles 7 ns
    (1.5, -0.5),                    # still slewing at 1 V
])
def test_slew_then_settle(vf, err, sign):
    assert settle_error(sign * vf, 10e-9, SR, TAU) == pytest.approx(sign * err, rel=1e-9)
    assert hold_dynamic(sign * vf, 10e-9, SR, TAU) == pytest.approx(sign * (vf + err), rel=1e-12)


def test_slew_then_settle_matches_integration():
    vf = np.array([-1.5, -0.5, -0.2, -0.15, 0.15, 0.2, 0.5, 1.5])
    dt, t = 1e-12, 10e-9

    def rate(v):
        return np.clip((vf - v) / TAU, -SR, SR)

    v = np.zeros_like(vf)
    for _ in range(round(t / dt)):
        k1 = rate(v)
        k2 = rate(v + dt / 2 * k1)
        k3 = rate(v + dt / 2 * k2)
        k4 = rate(v + dt * k3)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert np.allclose(settle_error(vf, t, SR, TAU), v - vf, rtol=1e-4, atol=0)


def test_settling_read_after_ph2():
    p = ideal(settling={"slew_v_per_s": 1e15, "tau_s": 5e-9, "delay_s": 1.5e-9})
    f = 7 / 64 * FS
    clean = record(ideal(), 0.9, 0.275, f, EDGES)
    for read in (40e-9, 440e-9):
        held = record(p, 0.9, 0.275, f, EDGES, read_time=read)
        assert np.allclose(held, clean * -np.expm1(-(read - 1.5e-9) / 5e-9), rtol=1e-12, atol=1e-15)
    with pytest.raises(ValueError, match="before the hold"):
        record(p, 0.9, 0.275, f, EDGES, read_time=1e-9)


# noise

def test_seeded_noise():
    edges = np.arange(10000) / FS
    f = 1001 / 10000 * FS
    clean = record(ideal(), 0.9, 0.275, f, edges)
    held = record(ideal(), 0.9, 0.275, f, edges, seed=3)
    assert np.var(held - clean) == pytest.approx(220e-6 ** 2, rel=0.05)
    assert np.array_equal(record(ideal(), 0.9, 0.275, f, edges, seed=3), held)
    other = record(ideal(), 0.9, 0.275, f, edges, seed=4)
    assert np.max(np.abs(other - held)) > 1e-4
    assert np.allclose(held - clean, noise(10000, 220e-6, 3), rtol=0, atol=1e-15)


# track and sample

def test_track_lag_constant_ron():
    ron, _, _ = curves(check(ideal()))
    vin = np.array([0.7, 0.9, 1.1])
    slope = np.array([1e7, 0.0, -1e7])
    vb = track(vin, slope, 50.0, ron, 1e-12)
    # tau = 150 ps; the plate lags a rising input
    assert np.allclose(vb, [0.7 - 1.5e-3, 0.9, 1.1 + 1.5e-3], rtol=0, atol=1e-15)


def test_track_lag_follows_ron_at_the_level():
    level = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    ron, _, _ = curves(check(ideal(switch={"level_v": list(level), "ron_ohm": list(100 + 50 * (level - 0.9))})))
    vb = track(np.array([0.5, 1.1]), np.array([1e7, 1e7]), 50.0, ron, 1e-12)
    assert np.allclose(vb, [0.5 - 1.3e-3, 1.1 - 1.6e-3], rtol=0, atol=1e-15)
    with pytest.raises(ValueError, match="switch: level 1.4"):
        track(np.array([1.4]), np.array([0.0]), 50.0, ron, 1e-12)


def test_track_lag_in_record():
    f = 7 / 64 * FS
    w = 2 * np.pi * f
    ts = EDGES + 0.6e-9
    held = record(ideal(track_cap_f=1e-12), 0.9, 0.275, f, EDGES)
    assert np.allclose(held, 0.55 * (np.sin(w * ts) - 150e-12 * w * np.cos(w * ts)), rtol=0, atol=1e-12)


def test_sample_adds_injection():
    level = np.linspace(-0.6, 0.6, 5)
    _, inj, _ = curves(check(ideal(injection={"level_v": list(level), "offset_v": list(1e-3 + 2e-3 * level)})))
    assert np.allclose(sample(np.array([-0.5, 0.3]), inj), [-0.5 + 0.0, 0.3 + 1.6e-3], rtol=0, atol=1e-15)
    with pytest.raises(ValueError, match="injection"):
        sample(np.array([0.61]), inj)


# parameter file

def test_case_file():
    p = load(CASES / "model_params.json")
    assert p["beta"] == 0.72 and p["settling"]["tau_s"] == 2e-9
    assert p["ota"]["vout_v"].size == p["ota"]["vsum_v"].size == 13
    edges = np.arange(4096) / FS
    held = record(p, 0.9, 0.275, 1001 / 4096 * FS, edges, seed=1)
    # distortion far below the noise
    assert sndr_db(held) == pytest.approx(20 * np.log10(0.55 / np.sqrt(2) / 220e-6), abs=0.2)


def test_save_and_load(tmp_path):
    p = load(CASES / "model_params.json")
    q = load(save(tmp_path / "p.json", p))
    assert q["corner"] == "tt"
    for key in ("switch", "injection", "ota"):
        for name in p[key]:
            assert np.array_equal(p[key][name], q[key][name])


def write(tmp_path, change):
    p = json.loads((CASES / "model_params.json").read_text())
    change(p)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(p))
    return path


def drop(key):
    return lambda p: p.pop(key)


def put(value, *keys):
    def change(p):
        for k in keys[:-1]:
            p = p[k]
        p[keys[-1]] = value
    return change


@pytest.mark.parametrize("change,match", [
    (drop("beta"), "beta: missing"),
    (drop("charge_gain"), "charge_gain: missing"),
    (put(0.0, "charge_gain"), "charge_gain must be positive"),
    (lambda p: p["settling"].pop("tau_s"), "settling.tau_s: missing"),
    (put(-2e-9, "settling", "tau_s"), "settling.tau_s must be positive"),
    (put(0.0, "source_ohm"), "source_ohm must be positive"),
    (put(1.2, "beta"), "beta must be in"),
    (put(-1e-6, "noise_rms_v"), "noise_rms_v must be not negative"),
    (put(float("nan"), "track_cap_f"), "track_cap_f: not finite"),
    (put(True, "vdd"), "vdd: not a number"),
    (put("0.72", "beta"), "beta: not a number"),
    (put([0.5, 0.6, 0.7, 0.8, 0.9, 1.0], "switch", "level_v"), "switch: 6 level_v against 9 ron_ohm"),
    (put([0.5, 0.6, 0.7, 0.8], "switch", "level_v"), "switch.level_v: 4 points"),
    (put([0.5, 0.6, 0.7, 0.7, 0.9, 1.0, 1.1, 1.2, 1.3], "switch", "level_v"), "switch.level_v: not increasing"),
    (put([60.0] * 8 + [-1.0], "switch", "ron_ohm"), r"switch.ron_ohm\[8\] must be positive"),
    (put(list(np.linspace(-0.6, 0.6, 6)), "ota", "vout_v"), "ota.vout_v: 6 points"),
    (put(1.0, "spare"), "spare: unknown key"),
    (put("", "corner"), "corner"),
])
def test_bad_parameters(tmp_path, change, match):
    with pytest.raises(ValueError, match=match):
        load(write(tmp_path, change))


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(ValueError, match="not JSON"):
        load(bad)
    bad.write_text("[1, 2]")
    with pytest.raises(ValueError, match="not an object"):
        load(bad)
