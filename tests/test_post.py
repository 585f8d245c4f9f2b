import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import held_samples, hold_edges, phase_margin_deg, read_wrdata, sfdr_db
from measure.post import main
from measure.wrdata import vector_name

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
STEP = 0.1e-9
RAMP = 0.2e-9


def wrdata(path, scale, x, vectors, complex_values=False):
    """Single-scale wrdata with a wr_vecnames header, as ngspice writes it."""
    header = [scale]
    columns = [np.asarray(x, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if complex_values:
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, folder, capsys, monkeypatch, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    rc = main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return rc, figures, captured


def assert_fails(bench, folder, capsys, monkeypatch, match):
    rc, figures, captured = run(bench, folder, capsys, monkeypatch)
    assert rc != 0
    assert figures == {}
    assert match in captured.err + captured.out


def assert_garbled_fails(bench, path, columns, line, capsys, monkeypatch):
    """The record with two columns swapped in its header fails, and so does one with a garbled number."""
    text = path.read_text()
    path.write_text(text.replace(" ".join(columns), " ".join(reversed(columns)), 1))
    assert_fails(bench, path.parent, capsys, monkeypatch, "header")
    lines = text.splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(bench, path.parent, capsys, monkeypatch, f"{path.name}:{line + 1}")
    return lines


# sampler records: clk high in track, low in hold; the output is reset in
# track and settles towards its held value in hold

def hold_clock(t, holds, vdd=VDD):
    knots, levels = [t[0]], [vdd]
    for start, end in holds:
        knots += [start - RAMP / 2, start + RAMP / 2]
        levels += [vdd, 0.0]
        if end < t[-1]:
            knots += [end - RAMP / 2, end + RAMP / 2]
            levels += [0.0, vdd]
    knots.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, knots, levels)


def held_output(t, holds, values, tau=2e-9, tail=0.0, tail_tau=100e-9):
    """Settling with time constant tau, and a share tail of it with tail_tau."""
    d = np.zeros_like(t)
    for (start, end), value, tc in zip(holds, values, np.broadcast_to(tau, len(values))):
        inside = (t >= start) & (t < end)
        x = t[inside] - start
        d[inside] = value * (1 - (1 - tail) * np.exp(-x / tc) - tail * np.exp(-x / tail_tau))
    return d


def steps(t, times, levels):
    """Piecewise-constant signal, levels[k] from times[k - 1] on (1 ns ramps)."""
    knots, values = [t[0]], [levels[0]]
    for tk, before, after in zip(times, levels[:-1], levels[1:]):
        knots += [tk, tk + 1e-9]
        values += [before, after]
    knots.append(t[-1])
    values.append(levels[-1])
    return np.interp(t, knots, values)


def periodic_holds(first, count, stop):
    return [(first + k * 100e-9, min(first + k * 100e-9 + 50e-9, stop)) for k in range(count)]


def sampler_file(path, t, holds, held, din=None, cm=0.9, tau=2e-9, tail=0.0, extra=None,
                 vdd=VDD):
    clk = hold_clock(t, holds, vdd)
    d = held_output(t, holds, held, tau, tail)
    vectors = {"v(clk)": clk, "v(outp)": cm + d / 2, "v(outn)": cm - d / 2}
    if din is not None:
        vectors["v(inps)"] = 0.9 + din / 2
        vectors["v(inns)"] = 0.9 - din / 2
    vectors.update(extra or {})
    return wrdata(path, "time", t, vectors)


# function

FUNCTION_LEVELS = [-0.6, -0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45, 0.6,
                   0.6, 0.45, 0.3, 0.15, 0.0, -0.15, -0.3, -0.45, -0.6]


def function_record(folder, errors, levels=FUNCTION_LEVELS, stop=2.05e-6):
    t = np.arange(0, stop + STEP / 2, STEP)
    holds = periodic_holds(50e-9, 20, stop)
    holds = [h for h in holds if h[0] + RAMP < stop]
    # input levels change 10 ns after each hold edge from 250 ns on, warm-up holds see 0 V
    din = steps(t, [160e-9 + 100e-9 * k for k in range(len(levels))], [0.0] + list(levels))
    # warm-up holds are far off so that reading them would show
    held = [0.3, -0.3] + [lv + e for lv, e in zip(levels, errors)]
    return sampler_file(folder / "function.txt", t, holds, held[:len(holds)], din)


@pytest.mark.parametrize("order", [0, 1])
def test_function_worst_level(tmp_path, capsys, monkeypatch, order):
    errors = np.full(18, 1e-3)
    errors[[0, 17]] = [7e-3, -6e-3] if order == 0 else [6e-3, -7e-3]
    function_record(tmp_path, errors)
    rc, figures, captured = run("function", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert set(figures) == {"error_pct", "offset_mv", "gain_error_pct"}
    assert figures["error_pct"] == pytest.approx(7e-3 / 1.2 * 100, abs=2e-4)
    assert captured.out.count("held") == 18


# held = (1 + g) level + offset, with the signs of g and offset in each pairing
@pytest.mark.parametrize("g,offset", [(2e-3, 1.5e-3), (-2e-3, 1.5e-3), (2e-3, -1.5e-3)])
def test_function_offset_and_gain_error(tmp_path, capsys, monkeypatch, g, offset):
    function_record(tmp_path, g * np.array(FUNCTION_LEVELS) + offset)
    rc, figures, captured = run("function", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(g * 100, abs=1e-3)
    assert figures["error_pct"] == pytest.approx((0.6 * abs(g) + abs(offset)) / 1.2 * 100, abs=1e-4)


def test_function_reads_40ns_after_the_hold_edge(tmp_path, capsys, monkeypatch):
    # settling with tau 8 ns leaves exp(-5) of each level at 40 ns
    t = np.arange(0, 2.05e-6 + STEP / 2, STEP)
    holds = periodic_holds(50e-9, 20, 2.05e-6)[:20]
    din = steps(t, [160e-9 + 100e-9 * k for k in range(18)], [0.0] + FUNCTION_LEVELS)
    held = [0.0, 0.0] + FUNCTION_LEVELS
    sampler_file(tmp_path / "function.txt", t, holds, held, din, tau=8e-9)
    rc, figures, _ = run("function", tmp_path, capsys, monkeypatch)
    assert rc == 0
    assert figures["error_pct"] == pytest.approx(0.6 * np.exp(-5) / 1.2 * 100, rel=2e-3)


def test_function_failures(tmp_path, capsys, monkeypatch):
    assert_fails("function", tmp_path, capsys, monkeypatch, "cannot read")

    # one hold missing at the end of the record
    function_record(tmp_path, np.zeros(18), stop=1.95e-6)
    assert_fails("function", tmp_path, capsys, monkeypatch, "17 hold edges")

    # input never reaches the top of the range
    function_record(tmp_path, np.zeros(18), levels=[min(lv, 0.3) for lv in FUNCTION_LEVELS])
    assert_fails("function", tmp_path, capsys, monkeypatch, "both ends")

    path = function_record(tmp_path, np.zeros(18))
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("function", tmp_path, capsys, monkeypatch, "function.txt:901")

    # inns not written
    lines = [" ".join(line.split()[:5]) for line in lines]
    lines[900] = lines[901]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("function", tmp_path, capsys, monkeypatch, "columns")


def test_function_columns_checked_against_header(tmp_path, capsys, monkeypatch):
    path = function_record(tmp_path, np.zeros(18))
    text = path.read_text().replace("v(inps) v(inns)", "v(inns) v(inps)", 1)
    path.write_text(text)
    assert_fails("function", tmp_path, capsys, monkeypatch, "header")
    # without wr_vecnames the columns cannot be checked
    path.write_text(text.split("\n", 1)[1])
    assert_fails("function", tmp_path, capsys, monkeypatch, "no wr_vecnames")


def test_function_repeated_scale_is_refused(tmp_path, capsys, monkeypatch):
    # clk outp outn written without wr_singlescale has the 6 columns of 5 single-scale vectors
    t = np.arange(0, 2.05e-6 + STEP / 2, STEP)
    rows = np.column_stack([t, np.ones_like(t), t, np.ones_like(t), t, np.ones_like(t)])
    (tmp_path / "function.txt").write_text("\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows))
    assert_fails("function", tmp_path, capsys, monkeypatch, "no wr_vecnames")


# settle

SETTLE_HOLDS = [(50e-9, 100e-9), (150e-9, 200e-9), (250e-9, 1250e-9), (1300e-9, 2.3e-6)]


def phase(t, holds, rise, fall, low=0.0, high=VDD):
    """Rising through the midpoint rise after each hold edge, falling fall after each hold's end."""
    knots, levels = [t[0]], [low]
    for (start, end), r in zip(holds, np.broadcast_to(rise, len(holds))):
        for at, before, after in ((start + r, low, high), (end + fall, high, low)):
            if at + RAMP / 2 < t[-1]:
                knots += [at - RAMP / 2, at + RAMP / 2]
                levels += [before, after]
    knots.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, knots, levels)


# ph2 and the gate drive rise later at each hold, so that reading another hold shows
def settle_record(folder, held=(0.6, -0.6, 0.597, -0.603), tau=(2e-9, 2e-9, 5e-9, 4e-9),
                  holds=SETTLE_HOLDS, tail=0.0, ph2=(1.8e-9, 0.4e-9), flip=(2.2e-9, 0.6e-9)):
    t = np.arange(0, 2.3e-6 + STEP / 2, STEP)
    later = np.array([-0.6e-9, -0.3e-9, 0.0, 0.5e-9])[:len(holds)]
    extra = {"v(xdut.ph2)": phase(t, holds, ph2[0] + later, ph2[1]),
             "flip_vgs": phase(t, holds, flip[0] + later, flip[1], VDD / 2 - 1.6, VDD / 2 + 1.6)}
    return sampler_file(folder / "settle.txt", t, holds, list(held), tau=np.array(tau), tail=tail,
                        extra=extra)


@pytest.mark.parametrize("order", [0, 1])
def test_settle_worst_step(tmp_path, capsys, monkeypatch, order):
    # a 1e-4 tail of 100 ns is gone by the final value at 990 ns, not by 90 ns
    taus = (5e-9, 4e-9) if order == 0 else (4e-9, 5e-9)
    settle_record(tmp_path, tau=(1e-9, 1e-9) + taus, tail=1e-4)
    rc, figures, captured = run("settle", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    for name, at in (("error_40ns_pct", 40e-9), ("error_30ns_pct", 30e-9)):
        error = (1 - 1e-4) * np.exp(-at / 5e-9) + 1e-4 * np.exp(-at / 100e-9)
        assert figures[name] == pytest.approx(100 * error, rel=2e-3)


# rise and fall delays in both orders, so that a falling edge read for a rising one shows
@pytest.mark.parametrize("ph2,flip", [((1.8e-9, 0.4e-9), (2.2e-9, 0.6e-9)),
                                      ((0.4e-9, 1.8e-9), (0.6e-9, 2.2e-9))])
def test_settle_phase_delays(tmp_path, capsys, monkeypatch, ph2, flip):
    settle_record(tmp_path, ph2=ph2, flip=flip)
    rc, figures, captured = run("settle", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["ph2_delay_ns"] == pytest.approx(ph2[0] * 1e9, abs=2e-3)
    assert figures["flip_on_ns"] == pytest.approx(flip[0] * 1e9, abs=2e-3)
    assert "hold edge at 250.000 ns" in captured.out


def test_settle_phase_failures(tmp_path, capsys, monkeypatch):
    # ph2_b written for ph2: no rise within the hold
    path = settle_record(tmp_path)
    t, v = read_wrdata(path, ["clk", "outp", "outn", "ph2", "flip_vgs"])
    columns = {"v(clk)": v["clk"], "v(outp)": v["outp"], "v(outn)": v["outn"]}
    wrdata(path, "time", t, {**columns, "v(xdut.ph2)": VDD - v["ph2"], "flip_vgs": v["flip_vgs"]})
    assert_fails("settle", tmp_path, capsys, monkeypatch, "no rising crossing")
    # gate drive taken from outp to g
    wrdata(path, "time", t, {**columns, "v(xdut.ph2)": v["ph2"], "flip_vgs": -v["flip_vgs"]})
    assert_fails("settle", tmp_path, capsys, monkeypatch, "no rising crossing")

    wrdata(path, "time", t, {**columns, "v(xdut.ph2)": v["ph2"]})
    assert_fails("settle", tmp_path, capsys, monkeypatch, "columns")
    wrdata(path, "time", t, {**columns, "flip_vgs": v["flip_vgs"], "v(xdut.ph2)": v["ph2"]})
    assert_fails("settle", tmp_path, capsys, monkeypatch, "header")


def test_settle_failures(tmp_path, capsys, monkeypatch):
    assert_fails("settle", tmp_path, capsys, monkeypatch, "cannot read")

    settle_record(tmp_path, holds=SETTLE_HOLDS[:2] + [(250e-9, 1250e-9), (1300e-9, 1400e-9)])
    assert_fails("settle", tmp_path, capsys, monkeypatch, "1 stretched holds")

    settle_record(tmp_path, held=(0.6, -0.6, 0.6, 0.6))
    assert_fails("settle", tmp_path, capsys, monkeypatch, "both signs")

    path = settle_record(tmp_path)
    lines = path.read_text().splitlines()
    lines[5000] += " 0.5"
    path.write_text("\n".join(lines) + "\n")
    assert_fails("settle", tmp_path, capsys, monkeypatch, "settle.txt:5001")


# offset

def offset_record(folder, held, stop=400e-9):
    t = np.arange(0, stop + STEP / 2, STEP)
    holds = [h for h in periodic_holds(50e-9, len(held), stop) if h[0] + RAMP < stop]
    return sampler_file(folder / "offset.txt", t, holds, list(held))


# the early holds are far off, as after the start from .ic, so that reading them would show
@pytest.mark.parametrize("held,mv", [((12e-3, -3.7e-3, 1.50e-3, 1.47e-3), 1.47),
                                     ((-12e-3, 3.7e-3, -0.80e-3, -0.82e-3), -0.82)])
def test_offset_last_hold(tmp_path, capsys, monkeypatch, held, mv):
    offset_record(tmp_path, held)
    rc, figures, captured = run("offset", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"offset_mv": pytest.approx(mv, abs=1e-4)}
    assert captured.out.count("held") == 4


# third hold 0.045 mV from the fourth on either side, within the 0.05 mV bound
@pytest.mark.parametrize("third", [1.545e-3, 1.455e-3])
def test_offset_settled_within_bound(tmp_path, capsys, monkeypatch, third):
    offset_record(tmp_path, (12e-3, -3.7e-3, third, 1.5e-3))
    rc, figures, captured = run("offset", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"offset_mv": pytest.approx(1.5, abs=1e-4)}


# 0.055 mV on either side, and a flipped sign
@pytest.mark.parametrize("third", [1.555e-3, 1.445e-3, -1.5e-3])
def test_offset_unsettled(tmp_path, capsys, monkeypatch, third):
    offset_record(tmp_path, (12e-3, -3.7e-3, third, 1.5e-3))
    assert_fails("offset", tmp_path, capsys, monkeypatch, "not settled")


def test_offset_failures(tmp_path, capsys, monkeypatch):
    assert_fails("offset", tmp_path, capsys, monkeypatch, "cannot read")

    offset_record(tmp_path, [1e-3] * 5, stop=500e-9)
    assert_fails("offset", tmp_path, capsys, monkeypatch, "5 hold edges")
    offset_record(tmp_path, [1e-3] * 3, stop=300e-9)
    assert_fails("offset", tmp_path, capsys, monkeypatch, "3 hold edges")

    # record ends before the read of the last hold
    offset_record(tmp_path, [1e-3] * 4, stop=380e-9)
    assert_fails("offset", tmp_path, capsys, monkeypatch, "outside the record")

    path = offset_record(tmp_path, [1e-3] * 4)
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("offset", tmp_path, capsys, monkeypatch, "offset.txt:3001")

    lines[3000] = lines[3001].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    assert_fails("offset", tmp_path, capsys, monkeypatch, "non-finite")

    # outn not written
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    assert_fails("offset", tmp_path, capsys, monkeypatch, "columns")


# startup

def startup_record(folder, error_at, stop=2.55e-6, amplitude=0.6):
    """Alternating input held short by error_at(edge) of full scale, clk swing following a 1 us ramp."""
    t = np.arange(0, stop + STEP / 2, STEP)
    supply = np.clip(t / 1e-6, 0, 1) * VDD
    holds = [h for h in periodic_holds(50e-9, 26, stop) if h[0] + RAMP < stop]
    clk = hold_clock(t, holds, 1.0) * supply
    # input flips 10 ns after each hold edge, so each hold sees the opposite sign
    din = amplitude * np.where(np.mod(np.floor((t - 60e-9) / 100e-9), 2) == 0, -1.0, 1.0)
    din[t < 60e-9] = amplitude
    sampled = np.array([amplitude * (1 if k % 2 == 0 else -1) for k in range(len(holds))])
    held = sampled - np.sign(sampled) * 1.2 * np.array([error_at(start) for start, _ in holds])
    d = held_output(t, holds, held)
    vectors = {"v(clk)": clk, "v(outp)": 0.9 + d / 2, "v(outn)": 0.9 - d / 2,
               "v(inps)": 0.9 + din / 2, "v(inns)": 0.9 - din / 2}
    return wrdata(folder / "startup.txt", "time", t, vectors)


def errors_from(table):
    def error_at(edge):
        for (start, stop), err in table:
            if start <= edge < stop:
                return err
        return 0.002
    return error_at


@pytest.mark.parametrize("last_fail,ready_ns", [(1450e-9, 590.0), (2050e-9, 1190.0)])
def test_startup_after_last_failing_sample(tmp_path, capsys, monkeypatch, last_fail, ready_ns):
    # unbiased until 1.3 us, one good sample at 1.35 us, then a late 1.2 % miss
    table = [((0, 1.3e-6), 0.42), ((1.3e-6, 1.4e-6), 0.004), ((last_fail - 1e-9, last_fail + 1e-9), 0.012)]
    startup_record(tmp_path, errors_from(table))
    rc, figures, captured = run("startup", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"ready_ns": pytest.approx(ready_ns, abs=0.01)}


def test_startup_failures(tmp_path, capsys, monkeypatch):
    assert_fails("startup", tmp_path, capsys, monkeypatch, "cannot read")

    startup_record(tmp_path, errors_from([((2.4e-6, 3e-6), 0.02)]))
    assert_fails("startup", tmp_path, capsys, monkeypatch, "never ready")

    startup_record(tmp_path, errors_from([]), amplitude=0.3)
    assert_fails("startup", tmp_path, capsys, monkeypatch, "full scale")

    startup_record(tmp_path, errors_from([]), stop=1.2e-6)
    assert_fails("startup", tmp_path, capsys, monkeypatch, "hold edges")


# cmfb

def cmfb_record(folder, hold=(0.07, 0.0035), track=(0.07, 0.007), clk_holds=None):
    """Common-mode kicks up in hold at 265 ns and down in track at 315 ns: a jump of
    the kick, a linear fall through the final value to the overshoot and back."""
    t = np.arange(0, 350e-9 + STEP / 2, STEP)
    holds = clk_holds or periodic_holds(50e-9, 3, 350e-9)
    cm = np.full_like(t, 0.9)
    for t0, sign, (kick, over) in ((265e-9, 1.0, hold), (315e-9, -1.0, track)):
        knots = t0 + np.array([-1e-9, 0.2e-9, 10e-9, 20e-9, 40e-9])
        shape = np.interp(t, knots, [0.0, kick, -over, 0.0, 0.0], left=0.0, right=0.0)
        cm += sign * shape
    return sampler_file(folder / "cmfb.txt", t, holds, [0.3] * len(holds), cm=cm)


@pytest.mark.parametrize("hold,track,worst", [((0.07, 0.0035), (0.07, 0.007), 10.0),
                                              ((0.06, 0.006), (0.08, 0.004), 10.0),
                                              ((0.08, 0.004), (0.06, 0.0015), 5.0)])
def test_cmfb_worst_overshoot(tmp_path, capsys, monkeypatch, hold, track, worst):
    cmfb_record(tmp_path, hold, track)
    rc, figures, captured = run("cmfb", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"overshoot_pct": pytest.approx(worst, abs=0.01)}
    assert f"hold: kick {hold[0] * 1e3:.1f} mV" in captured.out
    assert f"track: kick {track[0] * 1e3:.1f} mV" in captured.out


def test_cmfb_failures(tmp_path, capsys, monkeypatch):
    assert_fails("cmfb", tmp_path, capsys, monkeypatch, "cannot read")

    cmfb_record(tmp_path, hold=(0.03, 0.001))
    assert_fails("cmfb", tmp_path, capsys, monkeypatch, "below 50 mV")

    # clock of the opposite phase puts the first kick in track
    cmfb_record(tmp_path, clk_holds=[(0.2e-9, 50e-9), (100e-9, 150e-9), (200e-9, 250e-9),
                                      (300e-9, 350e-9)])
    assert_fails("cmfb", tmp_path, capsys, monkeypatch, "hold kick")

    path = cmfb_record(tmp_path)
    lines = path.read_text().splitlines()
    lines[2700] = lines[2700].replace(" ", "  nan ", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("cmfb", tmp_path, capsys, monkeypatch, "cmfb.txt:2701")


# ota

OTA_LEVELS = [-0.65, -0.55, -0.05, 0.05, 0.55, 0.65]


def ota_holds(stop, length=450e-9):
    """Twelve 50 ns warm-up holds, then six holds stretched to length, 50 ns of track between."""
    holds = periodic_holds(50e-9, 12, stop)
    start = 1250e-9
    for _ in range(6):
        holds.append((start, min(start + length, stop)))
        start += length + 50e-9
    return [h for h in holds if h[0] + RAMP < stop]


def ota_record(folder, gains_db, cm_errors=(0.0,) * 6, stop=4.2e-6, length=450e-9):
    t = np.arange(0, stop + STEP / 2, STEP)
    holds = ota_holds(stop, length)
    out = [0.2, -0.2] * 6 + OTA_LEVELS
    # summing node inverted, 0.1 V / gain apart within each pair, 1 mV off centre
    gain = np.repeat(10 ** (np.asarray(gains_db) / 20), 2)
    mid = np.repeat([-0.6, 0.0, 0.6], 2)
    summing = [1e-3] * 12 + list(1e-3 - (np.array(OTA_LEVELS) - mid) / gain)
    clk = hold_clock(t, holds)
    d = held_output(t, holds, out[:len(holds)])
    s = held_output(t, holds, summing[:len(holds)])
    cm = 0.9 + held_output(t, holds, [0.0] * 12 + list(cm_errors))
    vocm = np.full_like(t, 0.9)
    vectors = {"v(clk)": clk, "v(outp)": cm + d / 2, "v(outn)": cm - d / 2,
               "v(xdut.sump)": 0.3 + s / 2, "v(xdut.sumn)": 0.3 - s / 2, "v(xdut.vocm)": vocm}
    return wrdata(folder / "ota.txt", "time", t, vectors)


@pytest.mark.parametrize("gains,least", [((62.0, 70.0, 65.0), 62.0), ((65.0, 70.0, 62.0), 62.0),
                                         ((66.0, 58.0, 64.0), 58.0)])
def test_ota_least_gain(tmp_path, capsys, monkeypatch, gains, least):
    ota_record(tmp_path, gains, cm_errors=(0.0, 3e-3, 0.0, 0.0, -4e-3, 0.0))
    rc, figures, captured = run("ota", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["gain_min_db"] == pytest.approx(least, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=0.01)
    for name, gain in zip(("-0.6 V", "0 V", "+0.6 V"), gains):
        assert f"gain at {name}: {gain:.2f} dB" in captured.out


def test_ota_failures(tmp_path, capsys, monkeypatch):
    assert_fails("ota", tmp_path, capsys, monkeypatch, "cannot read")

    ota_record(tmp_path, (62, 70, 65), cm_errors=(0, 0, 0, 0.025, 0, 0))
    assert_fails("ota", tmp_path, capsys, monkeypatch, "more than 20 mV")

    # the sixth hold edge falls at the very end of the record
    ota_record(tmp_path, (62, 70, 65), stop=3750e-9)
    assert_fails("ota", tmp_path, capsys, monkeypatch, "5 hold edges")

    # holds of 400 ns end before the read
    ota_record(tmp_path, (62, 70, 65), length=400e-9)
    assert_fails("ota", tmp_path, capsys, monkeypatch, "a hold ends before 440 ns")

    path = ota_record(tmp_path, (62, 70, 65))
    text = path.read_text().replace("v(xdut.sump) v(xdut.sumn)", "v(xdut.sumn) v(xdut.sump)", 1)
    path.write_text(text)
    assert_fails("ota", tmp_path, capsys, monkeypatch, "header")


# gain, ota_core open loop

GAIN_LEVELS = [-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6]


def gain_record(folder, gains_db, cm_errors=None, levels=GAIN_LEVELS, held=None, phase_deg=180.0,
                vocm=0.9):
    """One row a level as the bench writes it; the ratio is inverting unless phase_deg says not."""
    n = len(levels)
    cm = np.zeros(n) if cm_errors is None else np.asarray(cm_errors)
    out = np.asarray(levels if held is None else held) + 2e-4
    ratio = 10 ** (np.asarray(gains_db) / 20) * np.exp(1j * np.radians(phase_deg))
    vectors = {"outp": vocm + cm + out / 2, "outn": vocm + cm - out / 2, "vocm": np.full(n, vocm),
               "gain_re": ratio.real, "gain_im": ratio.imag}
    return wrdata(folder / "gain.txt", "level", levels, vectors)


@pytest.mark.parametrize("gains,least", [((64.0, 67, 68, 69, 68, 67, 66.5), 64.0),
                                         ((66.5, 67, 68, 69, 68, 67, 64.0), 64.0),
                                         ((68.0, 67, 68, 58.5, 68, 67, 66.5), 58.5)])
def test_gain_least_level(tmp_path, capsys, monkeypatch, gains, least):
    gain_record(tmp_path, gains, cm_errors=(0, 3e-3, 0, 0, -4e-3, 0, 0), phase_deg=179.0)
    rc, figures, captured = run("gain", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["gain_min_db"] == pytest.approx(least, abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(4.0, abs=1e-3)
    assert "gain at -0.6 V: " + f"{gains[0]:.2f} dB" in captured.out
    assert "gain at +0.6 V: " + f"{gains[-1]:.2f} dB" in captured.out
    assert "common mode -4.00 mV off vocm" in captured.out


def test_gain_failures(tmp_path, capsys, monkeypatch):
    gains = (64, 67, 68, 69, 68, 67, 66)
    assert_fails("gain", tmp_path, capsys, monkeypatch, "cannot read")

    gain_record(tmp_path, gains, cm_errors=(0, 0, 0, 0, 0, 0.021, 0))
    assert_fails("gain", tmp_path, capsys, monkeypatch, "more than 20 mV")
    gain_record(tmp_path, gains, cm_errors=(-0.021, 0, 0, 0, 0, 0, 0))
    assert_fails("gain", tmp_path, capsys, monkeypatch, "more than 20 mV")

    # the servo left one level 10 mV short
    held = list(GAIN_LEVELS)
    held[1] = -0.39
    gain_record(tmp_path, gains, held=held)
    assert_fails("gain", tmp_path, capsys, monkeypatch, "for the -0.40 V level")

    # a run that stopped with its recorded vectors at zero
    gain_record(tmp_path, gains, vocm=0.0)
    assert_fails("gain", tmp_path, capsys, monkeypatch, "not near vdd/2")

    gain_record(tmp_path, gains, phase_deg=0.0)
    assert_fails("gain", tmp_path, capsys, monkeypatch, "from inverting")
    gain_record(tmp_path, gains, phase_deg=170.0)
    assert_fails("gain", tmp_path, capsys, monkeypatch, "from inverting")

    gain_record(tmp_path, gains[:5], levels=GAIN_LEVELS[:5])
    assert_fails("gain", tmp_path, capsys, monkeypatch, "do not span")
    gain_record(tmp_path, gains[:6], levels=[-0.6, -0.4, -0.2, 0.2, 0.4, 0.6])
    assert_fails("gain", tmp_path, capsys, monkeypatch, "do not span")

    path = gain_record(tmp_path, gains)
    path.write_text(path.read_text().replace("vocm gain_re", "gain_re vocm", 1))
    assert_fails("gain", tmp_path, capsys, monkeypatch, "header")

    path = gain_record(tmp_path, gains)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("gain", tmp_path, capsys, monkeypatch, "gain.txt:4")

    path = gain_record(tmp_path, gains)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " 0.2.3 ", 1).rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("gain", tmp_path, capsys, monkeypatch, "gain.txt:6: not a number")


# sfdr

def sfdr_record(folder, spurs, edges=68, warmup=4):
    """Held samples k of a bin-31 tone, spurs as (harmonic, dBc), garbage before warmup."""
    stop = edges * 100e-9
    t = np.arange(0, stop + STEP / 2, STEP)
    holds = periodic_holds(50e-9, edges, stop)
    k = np.arange(edges) - warmup
    x = 0.55 * np.sin(2 * np.pi * 31 * k / 64 + 0.3)
    for harmonic, dbc in spurs:
        x += 0.55 * 10 ** (dbc / 20) * np.sin(2 * np.pi * 31 * harmonic * k / 64 + 1.1)
    x[:warmup] += 0.2
    return sampler_file(folder / "sfdr.txt", t, holds, list(x))


@pytest.mark.parametrize("spurs", [((3, -63.0), (2, -70.0)), ((3, -70.0), (2, -63.0))])
def test_sfdr_largest_spur(tmp_path, capsys, monkeypatch, spurs):
    sfdr_record(tmp_path, spurs)
    rc, figures, captured = run("sfdr", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"sfdr_db": pytest.approx(63.0, abs=0.01)}


def test_sfdr_failures(tmp_path, capsys, monkeypatch):
    assert_fails("sfdr", tmp_path, capsys, monkeypatch, "cannot read")
    sfdr_record(tmp_path, [(3, -63.0)], edges=60, warmup=0)
    assert_fails("sfdr", tmp_path, capsys, monkeypatch, "60 hold edges")
    path = sfdr_record(tmp_path, [(3, -63.0)])
    lines = path.read_text().splitlines()
    lines[300] = lines[300].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("sfdr", tmp_path, capsys, monkeypatch, "sfdr.txt:301")


# switch

SWITCH_F = 31 / 64 * 10e6
SWITCH_INSTANT = 50.381e-9
SWITCH_LEAD = 0.458e-9
SWITCH_COLUMNS = ["ph1e", "en", "botp", "botn"]


def pulses(t, rises, falls):
    """High from each rise to the next fall through vdd/2, RAMP edges, low before the first rise."""
    knots, levels = [t[0]], [0.0]
    for r, f in zip(rises, falls):
        knots += [r - RAMP / 2, r + RAMP / 2, f - RAMP / 2, f + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    knots.append(t[-1])
    levels.append(0.0)
    return np.interp(t, knots, levels)


def switch_record(folder, hd3_dbc, cycles=68, lead=SWITCH_LEAD, even=0.01, injection=0.13):
    """Bottom plates that track a bin-31 tone with a differential third harmonic of hd3_dbc and
    an even harmonic common to both sides, sampled at each fall of ph1e.

    At each fall of en the plates freeze until the next rise, and a step of -5 mV plus
    injection times the cube of the held difference, split between the sides, comes in
    as the switch's own charge injection would: a quarter at once, the rest in 150 ps.
    """
    stop = cycles * 100e-9
    t = np.arange(0, stop + STEP / 2, STEP)
    k = np.arange(cycles)
    instants = SWITCH_INSTANT + k * 100e-9
    en_rises, en_falls = 1.372e-9 + k * 100e-9, instants + lead
    ph1e = pulses(t, 1.066e-9 + k * 100e-9, instants)
    en = pulses(t, en_rises, en_falls)

    def tone(x):
        phase = 2 * np.pi * SWITCH_F * x + 0.3
        return (0.55 * np.sin(phase) + 0.55 * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1),
                even * np.sin(2 * phase + 0.7))

    d, cm = tone(t)
    last = np.searchsorted(en_falls, t, side="right") - 1
    held = (last >= 0) & (t < 1.372e-9 + (last + 1) * 100e-9)
    d_held, cm_held = tone(en_falls[last])
    d = np.where(held, d_held, d)
    cm = np.where(held, cm_held, cm)
    start = en_falls[np.maximum(last, 0)] - 50e-12
    share = np.clip((t - start) / 200e-12, 0, 1) * held
    step = share * injection * d_held ** 3
    botp = 0.9 + cm + d / 2 + share * -5e-3 + step / 2
    botn = 0.9 + cm - d / 2 + share * -5e-3 - step / 2
    vectors = {"v(ph1e)": ph1e, "v(en)": en, "v(botp)": botp, "v(botn)": botn}
    return wrdata(folder / "switch.txt", "time", t, vectors)


@pytest.mark.parametrize("hd3", [-70.0, -85.0])
def test_switch_known_sfdr(tmp_path, capsys, monkeypatch, hd3):
    switch_record(tmp_path, hd3)
    rc, figures, captured = run("switch", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures == {"sfdr_db": pytest.approx(-hd3, abs=0.1)}
    assert "en falls 0.458 to 0.458 ns after the sampling instant" in captured.out


def test_switch_reads_at_the_sampling_instant(tmp_path, capsys, monkeypatch):
    # the whole injection step is a -40 dBc third harmonic, and a quarter of it is in at the fall of en
    path = switch_record(tmp_path, -70.0)
    t, v = read_wrdata(path, SWITCH_COLUMNS)
    edges = hold_edges(t, v["en"], VDD / 2)[-64:]
    for delay, most in ((0.0, 55.0), (1e-9, 41.0)):
        assert sfdr_db(held_samples(t, v["botp"] - v["botn"], edges, delay)) < most
    # each side alone carries the -29 dBc even harmonic, and p plus n nothing but it
    at = hold_edges(t, v["ph1e"], VDD / 2)[-64:]
    assert sfdr_db(held_samples(t, v["botp"], at, 0.0)) < 30.0
    assert sfdr_db(held_samples(t, v["botp"] + v["botn"], at, 0.0)) > 90.0
    rc, figures, _ = run("switch", tmp_path, capsys, monkeypatch)
    assert rc == 0
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.1)


def test_switch_failures(tmp_path, capsys, monkeypatch):
    assert_fails("switch", tmp_path, capsys, monkeypatch, "cannot read")

    switch_record(tmp_path, -70.0, cycles=63)
    assert_fails("switch", tmp_path, capsys, monkeypatch, "63 sampling instants")

    # en falling before ph1e holds the injection in every sample
    switch_record(tmp_path, -70.0, lead=-SWITCH_LEAD)
    assert_fails("switch", tmp_path, capsys, monkeypatch, "must fall after ph1e")

    path = switch_record(tmp_path, -70.0)
    lines = assert_garbled_fails("switch", path, ["v(botp)", "v(botn)"], 20000, capsys, monkeypatch)

    lines[20000] = lines[20001].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("switch", tmp_path, capsys, monkeypatch, "switch.txt:20001")


def test_switch_deck_writes_what_the_post_reads():
    deck = (ROOT / "benches/switch.sp").read_text().splitlines()
    saved = [line.split()[1:] for line in deck if line.startswith("save ")]
    written = [line.split()[1:] for line in deck if line.startswith("wrdata ")]
    assert len(saved) == 1 and len(written) == 1
    assert written[0][0] == "switch.txt"
    assert [vector_name(x) for x in written[0][1:]] == SWITCH_COLUMNS
    assert saved[0] == written[0][1:]


# loop

def ideal_loop_values():
    """Element values of tests/cases/loop_ideal.sp, one half of the differential loop."""
    return dict(cs=1e-12, cin=0.39e-12, cl=1.4e-12, gm=2e-3, r1=1e3, c1=1.27939e-12,
                ro=1e9, rx=1e12)


def ideal_loop_gain(f, cs, cin, cl, gm, r1, c1, ro, rx):
    """Return ratio of the output transconductor, loop closed through cs into cin."""
    s = 2j * np.pi * f
    zx = 1 / (1 / rx + s * cin)
    zcs = 1 / (s * cs)
    zo = 1 / (1 / ro + s * cl + 1 / (zcs + zx))
    return gm * zo * zx / (zx + zcs) / (1 + s * r1 * c1)


def ideal_margin_deg(cs, cin, cl, gm, r1, c1, **_):
    # integrator gm beta / c_eff and the pole 1 / (r1 c1), with the 1e9 and 1e12 paths left out
    beta = cs / (cs + cin)
    wu = gm * beta / (cl + cs * cin / (cs + cin))
    wp = 1 / (r1 * c1)
    # |T| = 1 where w^2 (1 + w^2 / wp^2) = wu^2
    wc = np.sqrt((-1 + np.sqrt(1 + 4 * wu ** 2 / wp ** 2)) / 2) * wp
    return 90 - np.degrees(np.arctan(wc / wp)), wc / (2 * np.pi)


def test_ideal_loop_margin_is_50_degrees():
    values = ideal_loop_values()
    pm, fc = ideal_margin_deg(**values)
    assert pm == pytest.approx(50.0, abs=0.01)
    assert fc == pytest.approx(104.38e6, rel=1e-3)
    f = np.logspace(3, 10, 7001)
    pm_full, fc_full = phase_margin_deg(f, ideal_loop_gain(f, **values))
    assert pm_full == pytest.approx(pm, abs=0.01)
    assert fc_full == pytest.approx(fc, rel=1e-4)


def run_loop_deck(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "loop_ideal.sp")], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("loop_v.txt", "loop_i.txt", "loop_op.txt"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"


def test_loop_middlebrook_on_ideal_deck(tmp_path, capsys, monkeypatch):
    run_loop_deck(tmp_path)
    pm, fc = ideal_margin_deg(**ideal_loop_values())
    rc, figures, captured = run("loop", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["pm_deg"] == pytest.approx(pm, abs=1.0)
    assert figures["crossover_hz"] == pytest.approx(fc, rel=0.01)

    # a series injection alone reads (1 + k) T + k, k = cin (1/cs + 1/cl)
    f, v = read_wrdata(tmp_path / "loop_v.txt", ["vx", "vy"], complex_values=True)
    pm_series, _ = phase_margin_deg(f, -v["vy"] / v["vx"])
    assert abs(pm_series - pm) > 10.0
    k = 0.39 * (1 / 1.0 + 1 / 1.4)
    assert k == pytest.approx(0.67, abs=0.005)
    t = ideal_loop_gain(f, **ideal_loop_values())
    assert pm_series == pytest.approx(phase_margin_deg(f, (1 + k) * t + k)[0], abs=0.5)


def injected_loop(folder, t_of_s, f=np.logspace(3, 10, 701), cm_mv=0.0):
    """Both injection files of a loop t behind a 1 kohm source into 0.5 pF."""
    s = 2j * np.pi * f
    zs, zl = 1e3, 1 / (s * 0.5e-12)
    a = t_of_s(s) * (zs + zl) / zl
    vx = 1 / (1 + a + zs / zl)
    vy = vx - 1
    node = 1 / (1 / zl + (1 + a) / zs)
    ix, iy = node / zl, (-a * node - node) / zs
    wrdata(folder / "loop_v.txt", "frequency", f, {"vx": vx, "vy": vy}, complex_values=True)
    wrdata(folder / "loop_i.txt", "frequency", f, {"ix": ix, "iy": iy}, complex_values=True)
    wrdata(folder / "loop_op.txt", "v(vocm)", [0.0],
           {"v(outp)": [0.9 + cm_mv * 1e-3], "v(outn)": [0.9 + cm_mv * 1e-3], "v(vocm)": [0.9]})


def two_pole(pm_deg, fc=100e6):
    wc = 2 * np.pi * fc
    pole = wc / np.tan(np.radians(90 - pm_deg))
    wu = wc * np.sqrt(1 + (wc / pole) ** 2)
    return lambda s: wu / s / (1 + s / pole)


@pytest.mark.parametrize("pm", [40.0, 65.0])
def test_loop_known_margin_from_files(tmp_path, capsys, monkeypatch, pm):
    injected_loop(tmp_path, two_pole(pm))
    rc, figures, captured = run("loop", tmp_path, capsys, monkeypatch)
    assert rc == 0, captured.err
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert figures["crossover_hz"] == pytest.approx(100e6, rel=1e-3)


def test_loop_garbled_file(tmp_path, capsys, monkeypatch):
    run_loop_deck(tmp_path)
    path = tmp_path / "loop_i.txt"
    lines = path.read_text().splitlines()
    lines[350] = lines[350][:30]
    path.write_text("\n".join(lines) + "\n")
    assert_fails("loop", tmp_path, capsys, monkeypatch, "loop_i.txt:351")


def test_loop_failures(tmp_path, capsys, monkeypatch):
    assert_fails("loop", tmp_path, capsys, monkeypatch, "cannot read")

    # never reaches 0 dB
    injected_loop(tmp_path, lambda s: 0.5 / (1 + s / 1e7))
    assert_fails("loop", tmp_path, capsys, monkeypatch, "-6.0 dB")
    injected_loop(tmp_path, lambda s: 1e4 / (1 + s / 1e3), f=np.logspace(3, 6, 301))
    assert_fails("loop", tmp_path, capsys, monkeypatch, "does not cross")

    injected_loop(tmp_path, two_pole(50.0))
    (tmp_path / "loop_i.txt").unlink()
    assert_fails("loop", tmp_path, capsys, monkeypatch, "loop_i.txt: cannot read")

    # vx and vy swapped in the header
    injected_loop(tmp_path, two_pole(50.0))
    path = tmp_path / "loop_v.txt"
    path.write_text(path.read_text().replace("vx vx vy vy", "vy vy vx vx", 1))
    assert_fails("loop", tmp_path, capsys, monkeypatch, "header")

    # vy taken n minus p
    f = np.logspace(3, 10, 701)
    injected_loop(tmp_path, two_pole(50.0), f)
    _, v = read_wrdata(path, ["vx", "vy"], complex_values=True)
    wrdata(path, "frequency", f, {"vx": v["vx"], "vy": -v["vy"]}, complex_values=True)
    assert_fails("loop", tmp_path, capsys, monkeypatch, "negative feedback")

    injected_loop(tmp_path, two_pole(50.0), f)
    _, i = read_wrdata(tmp_path / "loop_i.txt", ["ix", "iy"], complex_values=True)
    wrdata(tmp_path / "loop_i.txt", "frequency", f * 1.01, i, complex_values=True)
    assert_fails("loop", tmp_path, capsys, monkeypatch, "same sweep")

    injected_loop(tmp_path, two_pole(50.0), cm_mv=25.0)
    assert_fails("loop", tmp_path, capsys, monkeypatch, "more than 20 mV")


# command

def test_post_command(tmp_path):
    sfdr_record(tmp_path, [(3, -63.0)])
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    ok = subprocess.run([sys.executable, "-m", "measure.post", "sfdr"], cwd=ROOT, env=env,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert float(ok.stdout.split("sfdr_db = ")[1]) == pytest.approx(63.0, abs=0.01)
    bad = subprocess.run([sys.executable, "-m", "measure.post", "offset"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == ""
    assert "cannot read" in bad.stderr


def test_post_environment(tmp_path, capsys, monkeypatch):
    assert main(["noise"]) == 2
    assert main([]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["offset"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for text in ("1.8V", "-1.8", "nan"):
        monkeypatch.setenv("SIGNOFF_VDD", text)
        assert main(["offset"]) == 1
        assert "SIGNOFF_VDD" in capsys.readouterr().err or text == "1.8V"
    monkeypatch.delenv("SIGNOFF_VDD")
    assert main(["offset"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
