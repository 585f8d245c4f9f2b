import numpy as np
import pytest

from measure.figures import interleave, order_margin
from test_post import ROOT, VDD, assert_fails, assert_garbled_fails, run, wrdata

PERIOD = 50e-9
STEP = 5e-12
RAMP = 100e-12
COLUMNS = ["clk", "run", "ph1e", "ph1", "bph1e", "bph1", "cha"]


def test_interleave_known_skew():
    a = np.array([0.0, 100.0, 200.0]) * 1e-9
    b = a[:2] + 50e-9 + 10e-12
    first, skew, ab, ba = interleave(a, b, PERIOD)
    assert first == 0
    assert skew == pytest.approx(10e-12, rel=1e-6)
    assert ab == pytest.approx(10e-12, rel=1e-6)
    assert ba == pytest.approx(-10e-12, rel=1e-6)
    first, skew, ab, ba = interleave(b, a, PERIOD)
    assert first == 1
    assert ab == pytest.approx(-10e-12, rel=1e-6) and ba == pytest.approx(10e-12, rel=1e-6)


@pytest.mark.parametrize("devs", [(5e-12, -12e-12), (-12e-12, 5e-12)])
def test_interleave_worst_in_either_order(devs):
    a = np.array([0.0, 100e-9 + devs[0] + devs[1]])
    b = np.array([50e-9 + devs[0]])
    assert interleave(a, b, PERIOD)[1] == pytest.approx(12e-12, rel=1e-6)


def test_interleave_missing_instant():
    a = np.array([0.0, 100e-9, 200e-9])
    b = np.array([50e-9])
    first, skew, ab, ba = interleave(a, b, PERIOD)
    assert skew == pytest.approx(PERIOD, rel=1e-9)
    assert ab == pytest.approx(0.0, abs=1e-15)
    # a channel that never samples
    first, skew, ab, ba = interleave(a, [], PERIOD)
    assert skew == pytest.approx(PERIOD, rel=1e-9) and np.isnan(ab) and np.isnan(ba)


def test_interleave_refuses():
    with pytest.raises(ValueError, match="fewer than two"):
        interleave([1e-9], [], PERIOD)
    with pytest.raises(ValueError, match="not numeric"):
        interleave([1e-9, "x"], [], PERIOD)
    with pytest.raises(ValueError, match="not increasing"):
        interleave([2e-9, 1e-9], [3e-9], PERIOD)
    with pytest.raises(ValueError, match="positive"):
        interleave([1e-9], [2e-9], 0.0)


@pytest.mark.parametrize("gaps", [(1.5e-9, 0.8e-9), (0.8e-9, 1.5e-9)])
def test_order_margin_least(gaps):
    off = np.array([10e-9, 60e-9])
    assert order_margin(off, off + np.array(gaps), 25e-9) == pytest.approx(0.8e-9, rel=1e-6)


def test_order_margin_negative_when_the_other_comes_first():
    off = np.array([10e-9, 60e-9])
    assert order_margin(off, off - 0.3e-9, 25e-9) == pytest.approx(-0.3e-9, rel=1e-6)


def test_order_margin_lost_edge():
    with pytest.raises(ValueError, match="instant 1"):
        order_margin([10e-9, 60e-9], [11e-9], 25e-9)


def edges(t, rises, falls, start_high=False):
    """Linear RAMP edges through the given mid times."""
    knots, levels = [t[0]], [VDD if start_high else 0.0]
    events = sorted([(r, VDD) for r in rises] + [(f, 0.0) for f in falls])
    for when, level in events:
        knots += [when - RAMP / 2, when + RAMP / 2]
        levels += [levels[-1], level]
    knots.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, knots, levels)


def clkgen_record(folder, skew=0.0, margin=1.5e-9, first_b=False, cha_wrong=False, cycles=10, b_silent=False):
    """Master clock at 40 % duty, run rising at 120 ns and channel a sampling first at 170 ns,
    0.3 ns after each master fall; channel b's instants are skew late. Each channel's input
    enable rises margin after the other channel's top-plate enable is through 10 % of vdd."""
    stop = 120e-9 + cycles * PERIOD
    t = np.arange(0.0, stop, STEP)
    falls = 20e-9 + np.arange(int(stop / PERIOD) + 1) * PERIOD
    clk = edges(t, falls[:-1] + 30e-9, falls, start_high=True)
    inst = 170e-9 + 0.3e-9 + np.arange(cycles - 1) * PERIOD
    inst = inst[inst < stop - 10e-9]
    a, b = inst[0::2], inst[1::2] + skew
    if first_b:
        a, b = b - skew, a + skew
    # a fall through vdd/2 passes 10 % of vdd 0.4 RAMP later
    to10 = 0.4 * RAMP

    def channel(own, other, tracking):
        """the channel that samples first tracks until run; the other holds"""
        ph1e_rises = other + margin + to10 + 0.1e-9
        ph1_rises = other + to10 + margin + 0.4 * RAMP
        ph1_falls = own + 0.5e-9
        return (edges(t, ph1e_rises, own, start_high=tracking),
                edges(t, ph1_rises, ph1_falls, start_high=tracking))

    ph1e, ph1 = channel(a, b, not first_b)
    bph1e, bph1 = channel(b, a, first_b)
    if b_silent:
        bph1e, bph1 = np.zeros_like(t), np.zeros_like(t)
    cha = edges(t, a + 0.5e-9, b + 0.5e-9)
    if cha_wrong:
        cha = VDD - cha
    vectors = {f"v({c})": v for c, v in zip(COLUMNS, [clk, edges(t, [120e-9], []), ph1e, ph1, bph1e, bph1, cha])}
    return wrdata(folder / "clkgen.txt", "time", t, vectors)


@pytest.mark.parametrize("skew", [12e-12, -12e-12, 40e-12])
def test_clkgen_known_record(tmp_path, capsys, monkeypatch, skew):
    clkgen_record(tmp_path, skew=skew)
    rc, figures, captured = run("clkgen", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["skew_ps"] == pytest.approx(abs(skew) * 1e12, abs=0.2)
    assert figures["skew_ab_ps"] == pytest.approx(skew * 1e12, abs=0.2)
    assert figures["skew_ba_ps"] == pytest.approx(-skew * 1e12, abs=0.2)
    assert figures["order_margin_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["first_b"] == 0 and figures["cha_errors"] == 0
    assert "master period 50.0000 ns; 5 channel a and 4 channel b instants after run" in captured.out


def test_clkgen_order_margin(tmp_path, capsys, monkeypatch):
    clkgen_record(tmp_path, margin=0.7e-9)
    rc, figures, _ = run("clkgen", tmp_path, capsys, monkeypatch)
    assert rc == 0
    assert figures["order_margin_ns"] == pytest.approx(0.7, abs=0.01)


def test_clkgen_channel_b_first(tmp_path, capsys, monkeypatch):
    clkgen_record(tmp_path, first_b=True)
    rc, figures, _ = run("clkgen", tmp_path, capsys, monkeypatch)
    assert rc == 0
    assert figures["first_b"] == 1
    # cha follows channel a, which now samples second
    assert figures["cha_errors"] == 0


def test_clkgen_cha_inverted(tmp_path, capsys, monkeypatch):
    clkgen_record(tmp_path, cha_wrong=True)
    rc, figures, _ = run("clkgen", tmp_path, capsys, monkeypatch)
    assert rc == 0
    assert figures["cha_errors"] == 9


def test_clkgen_one_ph1e_only_rises(tmp_path, capsys, monkeypatch):
    # a ph1e that rises once and never falls misses every clk fall
    path = clkgen_one_record(tmp_path)
    text = path.read_text().splitlines()
    head, rows = text[0], [r.split() for r in text[1:]]
    for r in rows:
        r[2] = "0" if float(r[0]) < 10e-9 else str(VDD)
    path.write_text("\n".join([head] + [" ".join(r) for r in rows]) + "\n")
    rc, figures, captured = run("clkgen_one", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"one_errors": 5}


def test_clkgen_channel_b_never_samples(tmp_path, capsys, monkeypatch):
    clkgen_record(tmp_path, b_silent=True, cycles=14)
    assert_fails("clkgen", tmp_path, capsys, monkeypatch, "neither channel's input enable rises after run")


def test_clkgen_failures(tmp_path, capsys, monkeypatch):
    assert_fails("clkgen", tmp_path, capsys, monkeypatch, "cannot read")

    clkgen_record(tmp_path, cycles=5)
    assert_fails("clkgen", tmp_path, capsys, monkeypatch, "4 sampling instants after run, need 6")

    assert_garbled_fails("clkgen", clkgen_record(tmp_path), ["v(ph1e)", "v(ph1)"], 5000, capsys, monkeypatch)


def test_clkgen_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches/clkgen.sp").read_text().splitlines()
    written = [line.split()[1:] for line in deck if line.startswith("wrdata ")]
    assert len(written) == 1 and written[0][0] == "clkgen.txt"
    assert written[0][1:] == [f"v({c})" for c in COLUMNS]


ONE_COLUMNS = ["clk", "ph1e", "bph1e", "bph1", "bph2", "cha"]


def clkgen_one_record(folder, delay=0.3e-9, drop=None, extra=None, moved=()):
    """10 MHz clk high first; ph1e falls delay after each clk fall and rises 1 ns after each
    clk rise; drop leaves out one fall, extra adds a 5 ns pulse of ph1e at that time."""
    t = np.arange(0.0, 520e-9, STEP)
    falls = 50e-9 + np.arange(5) * 100e-9
    clk = edges(t, falls[:-1] + 50e-9, falls, start_high=True)
    ph1e_falls = [f + delay for k, f in enumerate(falls) if k != drop]
    ph1e_rises = [f + 51e-9 for k, f in enumerate(falls) if k != drop and f + 51e-9 < t[-1]]
    if drop is not None and drop + 1 < len(falls):
        ph1e_rises = [r for r in ph1e_rises if abs(r - (falls[drop] + 51e-9)) > 1e-9]
    if extra is not None:
        ph1e_rises.append(extra)
        ph1e_falls.append(extra + 5e-9)
    ph1e = edges(t, ph1e_rises, ph1e_falls, start_high=True)
    low, high = np.zeros_like(t), np.full_like(t, VDD)
    held = {"bph1e": low, "bph1": low, "bph2": high, "cha": low}
    for name in moved:
        held[name] = np.where((t > 200e-9) & (t < 210e-9), VDD - held[name], held[name])
    vectors = {"v(clk)": clk, "v(ph1e)": ph1e}
    vectors.update({f"v({k})": held[k] for k in ONE_COLUMNS[2:]})
    return wrdata(folder / "clkgen_one.txt", "time", t, vectors)


def test_clkgen_one_known_record(tmp_path, capsys, monkeypatch):
    clkgen_one_record(tmp_path)
    rc, figures, captured = run("clkgen_one", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"one_errors": 0, "ph1e_delay_ns": pytest.approx(0.3, abs=0.01)}
    assert "5 falls of clk, 5 of ph1e; 0 missed, 0 stray" in captured.out


@pytest.mark.parametrize("kwargs,errors", [({"drop": 2}, 1), ({"extra": 70e-9}, 1), ({"delay": 3e-9}, 10),
                                           ({"moved": ["bph2"]}, 1), ({"moved": ["cha", "bph1e"]}, 2)])
def test_clkgen_one_errors(tmp_path, capsys, monkeypatch, kwargs, errors):
    clkgen_one_record(tmp_path, **kwargs)
    rc, figures, _ = run("clkgen_one", tmp_path, capsys, monkeypatch)
    assert rc == 0
    assert figures["one_errors"] == errors


def test_clkgen_one_failures(tmp_path, capsys, monkeypatch):
    assert_fails("clkgen_one", tmp_path, capsys, monkeypatch, "cannot read")
    assert_garbled_fails("clkgen_one", clkgen_one_record(tmp_path), ["v(bph1)", "v(bph2)"], 5000, capsys,
                         monkeypatch)
