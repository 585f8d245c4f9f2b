import numpy as np
import pytest

from model import fit, sampler
from model.bench import record_stimulus, spice_number
from model.run import SimulationError, adapt


def test_settling_fit_recovers_slew_and_tau():
    vf = np.array([0.6, -0.6, 0.5, -0.5, 0.4, -0.4, 0.3, -0.3, 0.2, -0.2, 0.1, -0.1])
    t = 38.8e-9
    err = sampler.settle_error(vf, t, 65e6, 3.2e-9)
    slew, tau, rms = fit.fit_settling(vf, err, t)
    assert slew == pytest.approx(65e6, rel=0.01)
    assert tau == pytest.approx(3.2e-9, rel=0.002)
    assert rms < 1e-3 * np.max(np.abs(err))


def test_settling_fit_sign():
    vf = np.linspace(-0.6, 0.6, 13)
    t = 38.8e-9
    err = sampler.settle_error(vf, t, 65e6, 3.2e-9)
    # a plate that overshoots instead of lagging is not the same fit
    _, _, rms = fit.fit_settling(vf, -err, t)
    assert rms > 0.5 * np.sqrt(np.mean(err ** 2))


def test_settling_fit_linear_only():
    # no level slews: tau alone sets the error, and a slow slew rate is not needed
    vf = np.linspace(-0.01, 0.01, 9)
    err = sampler.settle_error(vf, 30e-9, 1e10, 2e-9)
    slew, tau, _ = fit.fit_settling(vf, err, 30e-9)
    assert tau == pytest.approx(2e-9, rel=0.002)
    assert slew * tau >= 0.01


@pytest.mark.parametrize("text, value", [("50", 50.0), ("4.84375meg", 4.84375e6), ("100n", 1e-7),
                                         ("1.5k", 1500.0), ("2e-3", 2e-3), ("1p", 1e-12), ("3m", 3e-3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1..2", "e5", "--1"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_record_stimulus_of_the_sfdr_bench():
    stimulus, rs, period = record_stimulus("benches/sfdr.sp")
    assert stimulus == {"offset": 0.9, "amplitude": 0.275, "frequency": 4.84375e6}
    assert rs == 50.0
    assert period == pytest.approx(100e-9)


def deck(tmp_path, vinn="sin(0.9 -0.275 4.84375meg)", rinn="50"):
    text = f"""title
vclk clks 0 pulse(1.8 0 50n 0.2n 0.2n 49.8n 100n)
vinp inps 0 sin(0.9 0.275 4.84375meg)
vinn inns 0 {vinn}
rinp inps inp 50
rinn inns inn {rinn}
"""
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_record_stimulus_refuses_a_broken_deck(tmp_path):
    assert record_stimulus(deck(tmp_path))[1] == 50.0
    for kwargs in ({"vinn": "sin(0.9 0.275 4.84375meg)"}, {"vinn": "pwl(0 0.9 1n 1)"},
                   {"rinn": "51"}):
        with pytest.raises(ValueError):
            record_stimulus(deck(tmp_path, **kwargs))
    (tmp_path / "deck.sp").write_text("title\nvinp inps 0 0.9\n")
    with pytest.raises(ValueError):
        record_stimulus(tmp_path / "deck.sp")


def test_adapt_replaces_circuit_includes(tmp_path):
    src = tmp_path / "in.sp"
    src.write_text("t\n.include ../circuits/sampler.spice\nr1 a 0 1\n.end\n")
    text = adapt(src, tmp_path, "/h.spice", "/n.spice", "reltol=1e-6")
    lines = text.splitlines()
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", ".options reltol=1e-6"]
    assert lines[4].endswith("sampler_top.spice")
    top = (tmp_path / "sampler_top.spice").read_text()
    assert ".subckt sampler" in top and ".include" not in top
    src.write_text("t\nr1 a 0 1\n.end\n")
    with pytest.raises(SimulationError):
        adapt(src, tmp_path, "/h.spice", "/n.spice")


def wr(path, columns, data):
    lines = [" ".join(["time"] + columns)]
    lines += [" ".join(f"{x:.12e}" for x in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ron_of(level):
    return 20.0 + 10.0 * (level - 0.9) ** 2 + 3.0 * level


def test_switch_reads_ron_at_each_level(tmp_path):
    t = np.arange(0, 1.8e-6, 0.1e-9)
    cycle = np.floor(t / 100e-9 + 1e-9).astype(int)
    lev = 0.55 + 0.05 * np.clip(cycle - fit.SWITCH_WARMUP, 0, 14)
    i = 0.01 / ron_of(lev)
    path = wr(tmp_path / "switch.txt", ["lev", "vin", "vout", "eout"], [t, lev, lev + 5e-3, lev - 5e-3, i])
    s = fit.switch(path)
    assert np.allclose(s["level_v"], 0.55 + 0.05 * np.arange(15))
    assert np.allclose(s["ron_ohm"], ron_of(np.array(s["level_v"])), rtol=1e-9)
    wr(path, ["lev", "vin", "vout", "eout"], [t, lev, lev + 5e-3, lev - 5e-3, -i])
    with pytest.raises(ValueError, match="forward current"):
        fit.switch(path)


def test_charge_gain():
    q = np.linspace(-0.6, 0.6, 13)
    vsum = -q / 2000.0
    vout = 0.998 * q + vsum / 0.72 + 2e-6
    gain, offset, rest = fit.charge_gain(q, vout, vsum, 0.72)
    assert gain == pytest.approx(0.998, rel=1e-12)
    assert offset == pytest.approx(2e-6, rel=1e-6)
    assert rest < 1e-12
    # vsum taken with the other sign leaves a gain error
    gain, _, _ = fit.charge_gain(q, vout, -vsum, 0.72)
    assert abs(gain - 0.998) > 1e-3


def hold_record(path, slew, tau, delay, gain_ota=2000.0, cm=0.0, short=False):
    """Clock, outputs and summing nodes of the hold deck, each hold slewing then settling."""
    vdd = 1.8
    plain = [50e-9 + 100e-9 * k for k in range(12)]
    stretched = [1250e-9 + 300e-9 * k for k in range(13)]
    levels = [0.6, -0.6, 0.5, -0.5, 0.4, -0.4, 0.3, -0.3, 0.2, -0.2, 0.1, -0.1, 0.0]
    hold_len = 200e-9 if short else 250e-9
    t = np.arange(0, 5.1e-6, 0.1e-9)
    clk = np.full(t.size, vdd)
    out = np.zeros(t.size)
    ph2 = np.zeros(t.size)
    for e in plain:
        clk[(t > e) & (t < e + 50e-9)] = 0.0
    for e, lv in zip(stretched, levels):
        on = (t > e) & (t < e + hold_len)
        clk[on] = 0.0
        ph2[(t > e + delay) & (t < e + hold_len)] = vdd
        vf = lv * (1 - 1 / (gain_ota * 0.72))
        s = t[on] - e - delay
        out[on] = [vf + float(sampler.settle_error(vf, x, slew, tau)) if x > 0 else 0.0 for x in s]
    inp = 0.9 + np.interp(t, [0] + [e - 60e-9 for e in stretched], [0] + levels, left=0) / 2
    inn = 1.8 - inp
    vsum = -out / gain_ota
    outp, outn = 0.9 + cm + out / 2, 0.9 + cm - out / 2
    return wr(path, ["clk", "outp", "outn", "sump", "sumn", "vocm", "ph2", "inps", "inns"],
              [t, clk, outp, outn, 0.3 + vsum / 2, 0.3 - vsum / 2, np.full(t.size, 0.9), ph2, inp, inn])


def test_hold_fits_static_and_settling(tmp_path):
    path = hold_record(tmp_path / "hold.txt", 60e6, 3.3e-9, 1.2e-9)
    h, seen = fit.hold(path, 1.8)
    assert h["settling"]["delay_s"] == pytest.approx(1.2e-9, abs=0.1e-9)
    assert h["settling"]["tau_s"] == pytest.approx(3.3e-9, rel=0.01)
    assert h["settling"]["slew_v_per_s"] == pytest.approx(60e6, rel=0.05)
    vout, vsum = np.array(h["ota"]["vout_v"]), np.array(h["ota"]["vsum_v"])
    assert np.all(np.diff(vout) > 0)
    assert np.allclose(vsum, -vout / 2000.0, atol=1e-12)
    assert vout[-1] == pytest.approx(0.6 * (1 - 1 / 1440), rel=1e-9)


def test_hold_refuses_common_mode_and_short_holds(tmp_path):
    with pytest.raises(ValueError, match="common mode"):
        fit.hold(hold_record(tmp_path / "a.txt", 60e6, 3.3e-9, 1.2e-9, cm=0.03), 1.8)
    with pytest.raises(ValueError, match="ends before"):
        fit.hold(hold_record(tmp_path / "b.txt", 60e6, 3.3e-9, 1.2e-9, short=True), 1.8)


def test_differences_split_the_fundamental_from_the_rest():
    from model.bench import differences
    n = 64
    k = np.arange(n)
    held = 0.55 * np.sin(2 * np.pi * 31 * k / n)
    harmonic = 3e-6 * np.sin(2 * np.pi * 29 * k / n)
    predicted = 1.001 * held + 1e-3 + harmonic
    apart, rest = differences(held, predicted)
    assert apart == pytest.approx(np.sqrt(np.mean((predicted - held) ** 2)), rel=1e-12)
    assert rest == pytest.approx(3e-6 / np.sqrt(2), rel=1e-9)
    # a Nyquist-bin difference counts once
    _, rest = differences(held, held + 2e-6 * (-1.0) ** k)
    assert rest == pytest.approx(2e-6, rel=1e-9)


def test_comparison_case_is_a_new_coherent_record():
    # the outside comparison of doc/model.md, listed whether or not it meets model_sfdr
    case, rs, period = record_stimulus("tests/cases/model_compare.sp")
    bench, _, bench_period = record_stimulus("benches/sfdr.sp")
    assert (rs, period) == (50.0, bench_period)
    assert case["frequency"] != bench["frequency"] and case["amplitude"] != bench["amplitude"]
    cycles = case["frequency"] * period * 64
    assert cycles == pytest.approx(round(cycles), abs=1e-9) and round(cycles) == 13
    assert 2 * case["amplitude"] * 2 <= 1.2
