import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


def test_copy_keeps_the_set_up_and_spans_the_crossings(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "stress.toml"
    assert crossings.main([str(out), "stress,settle", "--vdd", "1.98", "--temps", "0,100"]) == 0
    copy = tomllib.loads(out.read_text())
    config = tomllib.loads((ROOT / "signoff" / "sampler.toml").read_text())
    assert copy["kind"] == "models" and copy["kit"] == "sky130"
    assert copy["library"] == config["library"] and copy["cell"] == config["cell"]
    assert copy["spice"] == config["spice"]
    assert [b["name"] for b in copy["bench"]] == ["settle", "stress"]
    assert "spec" not in copy and "fault" not in copy
    corners = {c["name"]: c for c in copy["corner"]}
    assert len(corners) == 20
    assert corners["fs_rchigh_0c"] == {"name": "fs_rchigh_0c", "process": "fs", "vdd": 1.98, "temp": 0,
                                       "res": "high", "cap": "high"}
    assert corners["sf_rclow_100c"]["res"] == corners["sf_rclow_100c"]["cap"] == "low"
    assert {c["process"] for c in corners.values()} == {"tt", "ss", "sf", "fs", "ff"}


def test_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert crossings.main([str(tmp_path / "a.toml"), "stress,nobench", "--vdd", "1.98", "--temps", "0"]) == 1
    assert "nobench" in capsys.readouterr().err
    assert not (tmp_path / "a.toml").exists()


@pytest.mark.parametrize("v,text", [(1.98, "1.98"), (0, "0"), ("a\"b", '"a\\"b"'), (["x", 1], '["x", 1]'),
                                    ({"vdd": 1.98, "temp": [0, 100]}, "{vdd = 1.98, temp = [0, 100]}")])
def test_values(v, text):
    assert crossings.value(v) == text


def test_named_crossings_of_an_analog_configuration(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "net.toml"
    assert crossings.main([str(out), "function", "--config", "signoff/sampling_network.toml", "--named"]) == 0
    copy = tomllib.loads(out.read_text())
    assert copy["kind"] == "analog" and "models" not in copy
    assert [c["name"] for c in copy["corner"]] == ["ff_hot_low", "ss_cold_rclow", "ff_cold_rchigh"]
    assert copy["corner"][2] == {"name": "ff_cold_rchigh", "process": "ff", "vdd": 1.98, "temp": 0,
                                 "res": "high", "cap": "high"}


@pytest.mark.parametrize("args", [["--named", "--vdd", "1.98"], [], ["--vdd", "1.98"], ["--temps", "0"]])
def test_set_of_corners_must_be_one(tmp_path, monkeypatch, args):
    monkeypatch.chdir(ROOT)
    assert crossings.main([str(tmp_path / "a.toml"), "stress"] + args) == 2
    assert not (tmp_path / "a.toml").exists()


def test_named_crossings_of_a_configuration_with_its_own_kind(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "ilv.toml"
    assert crossings.main([str(out), "clkgen", "--config", "signoff/sampler_ilv.toml", "--named"]) == 0
    copy = tomllib.loads(out.read_text())
    config = tomllib.loads((ROOT / "signoff" / "sampler_ilv.toml").read_text())
    assert copy["kind"] == "models" and copy["models"] == config["models"]
    assert [b["name"] for b in copy["bench"]] == ["clkgen"]
    assert "spec" not in copy and "fault" not in copy
    assert [c["name"] for c in copy["corner"]] == ["ff_hot_low", "ss_cold_rclow", "ff_cold_rchigh"]
