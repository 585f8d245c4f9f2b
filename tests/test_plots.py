import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("doc_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
PlotError = plots.PlotError


def test_imports_without_matplotlib():
    code = ("import importlib.util, sys\n"
            "sys.modules['matplotlib'] = None\n"
            "spec = importlib.util.spec_from_file_location('p', sys.argv[1])\n"
            "m = importlib.util.module_from_spec(spec)\n"
            "spec.loader.exec_module(m)\n"
            "print(m.dbfs(m.np.sin(m.np.arange(64)))[1])\n")
    proc = subprocess.run([sys.executable, "-c", code, str(SCRIPT)], capture_output=True, text=True,
                          cwd=ROOT)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == "10"


# spectrum

N = np.arange(64)


def tone(amplitude, k, n=N):
    return amplitude * np.sin(2 * np.pi * k * n / n.size + 0.3)


def test_dbfs_harmonic_dc_and_nyquist():
    x = tone(0.5, 5) + tone(0.005, 15) + 0.05 + 0.0005 * (-1.0) ** N
    db, k = plots.dbfs(x)
    assert k == 5 and db.size == 33
    assert db[5] == pytest.approx(0.0, abs=1e-9)
    assert db[15] == pytest.approx(-40.0, abs=1e-6)
    assert db[0] == pytest.approx(-20.0, abs=1e-6)
    # nyquist counted once
    assert db[32] == pytest.approx(-60.0, abs=1e-6)
    assert np.all(db[[1, 2, 3, 4, 6, 14, 16, 31]] == plots.FLOOR_DB)


def test_dbfs_signal_is_the_larger_tone_in_both_orders():
    db, k = plots.dbfs(tone(0.5, 5) + tone(0.3, 11))
    assert k == 5 and db[11] == pytest.approx(20 * np.log10(0.6), abs=1e-9)
    db, k = plots.dbfs(tone(0.3, 5) + tone(0.5, 11))
    assert k == 11 and db[5] == pytest.approx(20 * np.log10(0.6), abs=1e-9)


def test_dbfs_dc_is_never_the_signal():
    db, k = plots.dbfs(2.0 + tone(0.5, 5))
    assert k == 5 and db[0] == pytest.approx(20 * np.log10(4.0), abs=1e-9)


def test_dbfs_signal_at_nyquist_counted_once():
    db, k = plots.dbfs(0.5 * (-1.0) ** N + tone(0.05, 3))
    assert k == 32 and db[3] == pytest.approx(-20.0, abs=1e-9)


def test_dbfs_odd_length_last_bin_is_not_nyquist():
    n = np.arange(63)
    db, k = plots.dbfs(tone(0.5, 31, n) + tone(0.05, 7, n))
    assert (k, db.size) == (31, 32)
    assert db[7] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("x", [np.zeros(64), np.full(64, 0.7), np.r_[tone(0.5, 5)[:-1], np.nan]],
                         ids=["zero", "dc", "nan"])
def test_dbfs_refuses(x):
    with pytest.raises(PlotError):
        plots.dbfs(x)


def write_record(path, rows, header="edge_s transistor_v model_v"):
    lines = [] if header is None else [header]
    lines += [" ".join(str(x) for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows():
    edges = np.arange(64) * 1e-7
    return [[e, 0.1 + k, -0.2 - k] for k, e in enumerate(edges)]


def test_read_record(tmp_path):
    transistors, model = plots.read_record(write_record(tmp_path / "record.txt", good_rows()))
    assert transistors.size == model.size == 64
    assert (transistors[0], transistors[63]) == (pytest.approx(0.1), pytest.approx(63.1))
    assert (model[0], model[63]) == (pytest.approx(-0.2), pytest.approx(-63.2))


def garbled(rows, k, row):
    rows = list(rows)
    rows[k] = row
    return rows


@pytest.mark.parametrize("rows,header,message", [
    (good_rows(), None, "header"),
    (good_rows(), "edge_s model_v transistor_v", "header"),
    (good_rows()[:63], "edge_s transistor_v model_v", "63 rows"),
    (good_rows() + [[7e-6, 0, 0]], "edge_s transistor_v model_v", "65 rows"),
    ([r[:2] for r in good_rows()], "edge_s transistor_v model_v", "rows are not 3"),
    ([r + [0] for r in good_rows()], "edge_s transistor_v model_v", "rows are not 3"),
    (garbled(good_rows(), 10, [1e-6, 0.1]), "edge_s transistor_v model_v", "not a number"),
    (garbled(good_rows(), 10, [1e-6, "0.x1", 0.2]), "edge_s transistor_v model_v", "not a number"),
    (garbled(good_rows(), 10, [1e-6, "nan", 0.2]), "edge_s transistor_v model_v", "finite"),
    (garbled(good_rows(), 10, [0.9e-6, 0.1, 0.2]), "edge_s transistor_v model_v", "do not rise"),
])
def test_read_record_refuses(tmp_path, rows, header, message):
    with pytest.raises(PlotError, match=message):
        plots.read_record(write_record(tmp_path / "record.txt", rows, header))


def test_read_record_missing(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        plots.read_record(tmp_path / "record.txt")


# settling

TAU = 4e-9
T = np.linspace(0, 220e-9, 22001)


def two_steps():
    """From -0.6 to +0.6 V at 10 ns, then to -0.3 V at 110 ns, both first order."""
    diff = np.full(T.size, -0.6)
    up = (T >= 10e-9) & (T < 110e-9)
    diff[up] = 0.6 - 1.2 * np.exp(-(T[up] - 10e-9) / TAU)
    down = T >= 110e-9
    diff[down] = -0.3 + 0.9 * np.exp(-(T[down] - 110e-9) / TAU)
    return diff


def test_settle_curves_known_exponential_both_signs():
    curves = plots.settle_curves(T, two_steps(), [10e-9, 110e-9], [0.6, -0.3], 60e-9)
    (dt_up, up), (dt_down, down) = curves
    assert dt_up[0] == pytest.approx(0.0, abs=1e-15) and dt_up[-1] == pytest.approx(60e-9, abs=1e-11)
    # 1.2 V over 0.6 V and 0.9 V over 0.3 V, at five time constants
    assert np.interp(20e-9, dt_up, up) == pytest.approx(200 * np.exp(-5), rel=1e-6)
    assert np.interp(20e-9, dt_down, down) == pytest.approx(300 * np.exp(-5), rel=1e-6)
    assert up[0] == pytest.approx(200.0) and down[0] == pytest.approx(300.0)


def test_settle_curves_refuse():
    with pytest.raises(PlotError, match="fewer than 10 points"):
        plots.settle_curves(T, two_steps(), [219.95e-9], [0.6], 60e-9)
    with pytest.raises(PlotError, match="final value"):
        plots.settle_curves(T, two_steps(), [10e-9], [0.0], 60e-9)


# run folders

def test_run_folder_picks_the_corner(tmp_path):
    folder = tmp_path / "spec" / "settle" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "settle.txt").write_text("")
    assert plots.run_folder(tmp_path, "settle", "ss_hot", "settle.txt") == folder
    with pytest.raises(PlotError, match="0 files match"):
        plots.run_folder(tmp_path, "settle", "tt", "settle.txt")
    with pytest.raises(PlotError, match="0 files match"):
        plots.run_folder(tmp_path, "settle", "ss_hot", "gain.txt")
    other = tmp_path / "spec" / "settle" / "ss_hot_1v7"
    other.mkdir()
    (other / "settle.txt").write_text("")
    with pytest.raises(PlotError, match="2 files match"):
        plots.run_folder(tmp_path, "settle", "ss_hot", "settle.txt")
    folder.joinpath("settle.txt").unlink()
    assert plots.run_folder(tmp_path, "settle", "ss_hot", "settle.txt") == other


def test_run_folder_refuses_a_longer_corner_name(tmp_path):
    folder = tmp_path / "spec" / "gain" / "ss_hotter"
    folder.mkdir(parents=True)
    (folder / "gain.txt").write_text("")
    with pytest.raises(PlotError, match="not a run at ss_hot"):
        plots.run_folder(tmp_path, "gain", "ss_hot", "gain.txt")


def test_deck_setting(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.TEMP 0\n.temp 100\n.param vdd=1.62\n.param vdd=1.8\n")
    assert plots.deck_setting(tmp_path, "vdd") == 1.62
    assert plots.deck_setting(tmp_path, "temp") == 0.0
    (tmp_path / "run.sp").write_text("* run\n.param vdd = 1.62\n")
    with pytest.raises(PlotError, match="no '.param vdd=' line"):
        plots.deck_setting(tmp_path, "vdd")
    with pytest.raises(PlotError, match="cannot read"):
        plots.deck_setting(tmp_path / "none", "temp")


def test_core_view(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    with pytest.raises(PlotError, match="no netlist of ota_core"):
        plots.core_view(tmp_path)
    (netlists / "ota_core.schematic.spice").write_text(".subckt ota_core\n")
    assert plots.core_view(tmp_path) == "schematic ota_core"
    (netlists / "ota_core.spice").write_text("* ota_core, extracted by Magic\n")
    assert plots.core_view(tmp_path) == "extracted ota_core"
    (netlists / "sampling_network.schematic.spice").write_text(".subckt sampling_network\n")
    assert plots.core_view(tmp_path) == "extracted ota_core, schematic sampling_network"
    for cell in ("bootstrap_switch", "sampling_network"):
        (netlists / f"{cell}.spice").write_text(f"* {cell}, extracted by the project\n")
    assert plots.core_view(tmp_path) == "drawn cells extracted"
    (netlists / "ota_core.spice").write_text("* ota_core\n")
    with pytest.raises(PlotError, match="does not say it is extracted"):
        plots.core_view(tmp_path)


def test_checked_turns_a_refused_run_into_a_plot_error(tmp_path):
    def refuses(folder, vdd):
        raise ValueError(f"settled late at {vdd} V")

    assert plots.checked(lambda folder, vdd: vdd * 2, tmp_path, 0.9) == 1.8
    with pytest.raises(PlotError, match="settled late at 1.62 V"):
        plots.checked(refuses, tmp_path, 1.62)


# command line, up to the drawing

def record_run(tmp_path, corner, rows):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    write_record(folder / "record.txt", rows)
    return tmp_path


def test_main_usage_and_missing_folder(tmp_path, capsys):
    assert plots.main([]) == 2
    assert plots.main(["bode"]) == 2
    assert plots.main(["gain", "a", "b", "c"]) == 2
    assert plots.main(["gain", str(tmp_path / "none")]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_main_spectrum_refuses_before_drawing(tmp_path, capsys):
    edges = np.arange(64) * 1e-7
    png = tmp_path / "spectrum.png"
    shifted = [[e, a, b] for e, a, b in zip(edges, tone(0.5, 31), tone(0.5, 30))]
    out = record_run(tmp_path / "shifted", "ss_hot", shifted)
    assert plots.main(["spectrum", str(out), str(png)]) == 1
    assert "signal in bin 31 for the transistors, 30 for the model" in capsys.readouterr().err
    same = [[e, a, a] for e, a in zip(edges, tone(0.5, 31))]
    out = record_run(tmp_path / "tt", "tt", same)
    assert plots.main(["spectrum", str(out), str(png)]) == 1
    assert "is not a run at ss_hot" in capsys.readouterr().err
    out = record_run(tmp_path / "short", "ss_hot", same[:40])
    assert plots.main(["spectrum", str(out), str(png)]) == 1
    assert "40 rows, expected 64" in capsys.readouterr().err
    assert not png.exists()
