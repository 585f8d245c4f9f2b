from pathlib import Path

import pytest

from layout.merge_fingers import main, merge

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def instances(lines):
    out = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            params = dict(t.split("=") for t in tokens[6:] if "=" in t)
            out[tokens[0]] = (tokens[1:5], {k: float(v) for k, v in params.items()})
    return out


def merged():
    return instances(merge(CASE.read_text().splitlines(keepends=True)))


def test_parallel_fingers_become_one_device():
    nodes, p = merged()["X0"]
    assert nodes == ["a", "g", "b", "vdd"]
    assert (p["w"], p["l"], p["nf"]) == (30.0, 0.5, 3.0)
    # junctions summed on each side, whichever way each finger was turned
    assert p["ad"] == pytest.approx(1 + 7 + 0.5)
    assert p["as"] == pytest.approx(3 + 5 + 0)
    assert p["pd"] == pytest.approx(2 + 8 + 1000)
    assert p["ps"] == pytest.approx(4 + 6 + 0)


def test_dummy_on_its_rail_dropped_and_on_a_signal_kept():
    devices = merged()
    assert "X3" not in devices
    nodes, p = devices["X4"]
    assert nodes == ["b", "b", "b", "vdd"]
    assert p["ad"] + p["as"] == pytest.approx(2 + 6)
    assert p["pd"] + p["ps"] == pytest.approx(4 + 8)


def test_other_gate_stays_apart_and_other_lines_kept():
    lines = merge(CASE.read_text().splitlines(keepends=True))
    devices = instances(lines)
    assert devices["X5"][1]["nf"] == 2.0 and devices["X5"][0][1] == "h"
    assert set(devices) == {"X0", "X4", "X5", "X7"}
    assert "C0 a b 1.5e-15\n" in lines
    assert ".subckt cell a b g h vdd vss\n" in lines


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge(["X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=ten l=0.5\n"])
    with pytest.raises(ValueError):
        merge(["X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 w=10 l=0.5\n"])


def test_file_without_subcircuit_fails(tmp_path):
    src = tmp_path / "empty.spice"
    src.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        main(src, tmp_path / "out.spice")
