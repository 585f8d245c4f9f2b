import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import post
from measure.figures import hold_edges, held_samples
from measure.stress import DRAWN
from measure.wrdata import read_wrdata

RUNS = ROOT / "build" / "plots"
GAIN_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (4.8, 3.2)
DPI = 100
SETTLE_LIMIT_PCT = 0.1
SETTLE_READS_NS = (30, 40)
SETTLE_WINDOW = 60e-9
GAIN_LIMIT_DB = 60
RECORD_HEADER = ["edge_s", "transistor_v", "model_v"]
RECORD_LENGTH = 64
# bins further below the signal are drawn at this floor
FLOOR_DB = -160


class PlotError(Exception):
    pass


def only(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise PlotError(f"{len(found)} files match {folder}/{pattern}, expected one")
    return found[0]


def run_folder(out, bench, corner, name):
    """The run folder of BENCH at CORNER under a signoff sim --out, checked for NAME."""
    path = only(out / "spec" / bench, f"{corner}*/{name}")
    if path.parent.name != corner and not path.parent.name.startswith(corner + "_"):
        raise PlotError(f"{path} is not a run at {corner}")
    return path.parent


def deck_setting(folder, key):
    """vdd or temp as signoff set it in the run's deck."""
    prefix = {"vdd": ".param vdd=", "temp": ".temp "}[key]
    try:
        lines = (folder / "run.sp").read_text().splitlines()
    except OSError as err:
        raise PlotError(f"{folder / 'run.sp'}: cannot read ({err.strerror})") from err
    for line in lines:
        if line.lower().startswith(prefix):
            return float(line[len(prefix):])
    raise PlotError(f"{folder / 'run.sp'}: no '{prefix}' line")


def core_view(out):
    """Which drawn cells the run simulated extracted and which from their schematics."""
    netlists = out / "netlists"
    views = []
    for cell in DRAWN:
        extracted = netlists / f"{cell}.spice"
        if extracted.is_file():
            if "extracted" not in extracted.read_text()[:200]:
                raise PlotError(f"{extracted} does not say it is extracted")
            views.append(("extracted", cell))
        elif (netlists / f"{cell}.schematic.spice").is_file():
            views.append(("schematic", cell))
    if not views:
        raise PlotError(f"no netlist of {', '.join(DRAWN)} under {netlists}")
    if len(views) == len(DRAWN) and all(v == "extracted" for v, _ in views):
        return "drawn cells extracted"
    return ", ".join(f"{v} {cell}" for v, cell in views)


def checked(bench, folder, vdd):
    """The project's own post of the bench, so that a plot never shows a run that it refuses."""
    try:
        return bench(folder, vdd)
    except ValueError as err:
        raise PlotError(f"{folder}: {err}") from err


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_axes():
    fig, ax = pyplot().subplots(figsize=SIZE, dpi=DPI)
    ax.grid(True, which="major", linewidth=0.4, color="0.85")
    return fig, ax


def save(fig, ax, title, png):
    ax.set_title(title, fontsize=9)
    ax.tick_params(labelsize=8)
    ax.xaxis.label.set_size(8)
    ax.yaxis.label.set_size(8)
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    pyplot().close(fig)


def settle_curves(t, diff, edges, final, window):
    """Time after each edge and |error| in % of that hold's final value."""
    curves = []
    for edge, end in zip(edges, final):
        inside = (t >= edge) & (t <= edge + window)
        if np.count_nonzero(inside) < 10:
            raise PlotError(f"fewer than 10 points within {window * 1e9:g} ns of the edge at {edge:.4g} s")
        if end == 0 or not np.isfinite(end):
            raise PlotError(f"final value {end} after the edge at {edge:.4g} s")
        curves.append((t[inside] - edge, np.abs(diff[inside] - end) / abs(end) * 100.0))
    return curves


def settle(out, png, corner="ss_hot"):
    folder = run_folder(out, "settle", corner, "settle.txt")
    vdd = deck_setting(folder, "vdd")
    checked(post.settle, folder, vdd)
    t, v = read_wrdata(folder / "settle.txt", post.SETTLE_COLUMNS, single_scale=True, header=True)
    edges = hold_edges(t, v["clk"], vdd / 2)
    rises = hold_edges(t, v["clk"], vdd / 2, falling=False)
    long_holds = [e for e in edges if not np.any((rises > e) & (rises < e + 500e-9))]
    diff = v["outp"] - v["outn"]
    final = held_samples(t, diff, long_holds, 990e-9)
    fig, ax = new_axes()
    curves = settle_curves(t, diff, long_holds, final, SETTLE_WINDOW)
    for (dt, err), end, style in zip(curves, final, ("-", "--")):
        ax.semilogy(dt * 1e9, err, style, linewidth=1, label=f"step to {end:+.2f} V")
    ax.axhline(SETTLE_LIMIT_PCT, color="k", linestyle="-.", linewidth=0.8, label="limit")
    for ns in SETTLE_READS_NS:
        ax.axvline(ns, color="0.4", linestyle=":", linewidth=0.8)
        ax.text(ns, 150, f" {ns} ns", fontsize=7, va="top")
    ax.set_xlim(0, SETTLE_WINDOW * 1e9)
    ax.set_ylim(1e-4, 300)
    ax.set_xlabel("time after the hold edge (ns)")
    ax.set_ylabel("|error| (% of final value)")
    ax.legend(fontsize=7, loc="lower left")
    save(fig, ax, f"full-scale step settling, {corner}, {core_view(out)}", png)


def gain(out, png, corners=GAIN_CORNERS):
    fig, ax = new_axes()
    for corner in corners:
        folder = run_folder(out, "gain", corner, "gain.txt")
        checked(post.gain, folder, deck_setting(folder, "vdd"))
        levels, v = read_wrdata(folder / "gain.txt", ["outp", "outn", "vocm", "gain_re", "gain_im"],
                                single_scale=True, header=True)
        ratio = v["gain_re"] + 1j * v["gain_im"]
        ax.plot(levels, 20 * np.log10(np.abs(ratio)), marker="o", markersize=3, linewidth=1,
                label=corner)
    ax.axhline(GAIN_LIMIT_DB, color="k", linestyle="--", linewidth=0.8, label="limit")
    ax.set_xlabel("differential output level (V)")
    ax.set_ylabel("open-loop gain (dB)")
    ax.set_ylim(GAIN_LIMIT_DB - 2, None)
    ax.legend(fontsize=7, ncol=3, loc="center")
    save(fig, ax, f"OTA open-loop gain, four corners, {core_view(out)}", png)


def noise(out, png, corner="tt"):
    folder = run_folder(out, "noise", corner, "noise_hold.txt")
    temp = deck_setting(folder, "temp")
    f, v = read_wrdata(folder / "noise_hold.txt", ["onoise_spectrum"])
    density = v["onoise_spectrum"]
    if np.any(density <= 0) or np.any(np.diff(f) <= 0):
        raise PlotError(f"{folder / 'noise_hold.txt'}: density not positive or frequency not rising")
    fig, ax = new_axes()
    ax.loglog(f, density, linewidth=1)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential output noise (V/\u221aHz)")
    save(fig, ax, f"hold output noise density, {corner} at {temp:g} C, {core_view(out)}", png)


def read_record(path):
    """edge_s, transistor_v, model_v of the held record, RECORD_LENGTH rows under a header."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as err:
        raise PlotError(f"{path}: cannot read ({err.strerror})") from err
    if not lines or lines[0] != RECORD_HEADER:
        raise PlotError(f"{path}: header is not '{' '.join(RECORD_HEADER)}'")
    rows = lines[1:]
    if len(rows) != RECORD_LENGTH:
        raise PlotError(f"{path}: {len(rows)} rows, expected {RECORD_LENGTH}")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as err:
        raise PlotError(f"{path}: not a number ({err})") from err
    if data.shape[1] != len(RECORD_HEADER) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: rows are not {len(RECORD_HEADER)} finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: edge times do not rise")
    return data[:, 1], data[:, 2]


def dbfs(samples):
    """One-sided spectrum of an unwindowed record in dB of its largest bin above DC, and that bin."""
    if not np.all(np.isfinite(samples)):
        raise PlotError("record has values that are not finite")
    amp = np.abs(np.fft.rfft(samples)) * 2.0 / samples.size
    amp[0] /= 2.0
    if samples.size % 2 == 0:
        amp[-1] /= 2.0
    k = int(np.argmax(amp[1:])) + 1
    if amp[k] <= 1e-12 * np.max(np.abs(samples)):
        raise PlotError("record has no signal above DC")
    return 20 * np.log10(np.maximum(amp / amp[k], 10 ** (FLOOR_DB / 20))), k


def spectrum(out, png, corner="ss_hot"):
    path = only(out, "**/record.txt")
    if not any(p == corner or p.startswith(corner + "_") for p in path.relative_to(out).parts[:-1]):
        raise PlotError(f"{path} is not a run at {corner}")
    transistors, model = read_record(path)
    t_db, t_bin = dbfs(transistors)
    m_db, m_bin = dbfs(model)
    if t_bin != m_bin:
        raise PlotError(f"{path}: signal in bin {t_bin} for the transistors, {m_bin} for the model")
    bins = np.arange(t_db.size)
    fig, ax = new_axes()
    ax.vlines(bins, FLOOR_DB, t_db, color="C0", linewidth=2, label="transistors")
    ax.plot(bins, m_db, "x", color="C3", markersize=5, label="model")
    ax.set_xlim(-0.5, bins[-1] + 0.5)
    ax.set_ylim(FLOOR_DB, 10)
    ax.set_xlabel(f"bin of {transistors.size} (signal in bin {t_bin})")
    ax.set_ylabel("dBFS")
    ax.legend(fontsize=7, loc="upper center")
    save(fig, ax, f"held output spectrum, {corner}, {core_view(out)} and model", png)


PLOTS = {"settle": settle, "gain": gain, "noise": noise, "spectrum": spectrum}
RUN_OF = {"settle": "settle", "gain": "gain", "noise": "noise", "spectrum": "model"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 3 or argv[0] not in PLOTS:
        print(f"usage: plots.py {{{','.join(PLOTS)}}} [RUN_FOLDER [PNG]]", file=sys.stderr)
        return 2
    name = argv[0]
    out = Path(argv[1]) if len(argv) > 1 else RUNS / RUN_OF[name]
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / f"{name}.png"
    if not out.is_dir():
        print(f"plots {name}: no run folder {out}", file=sys.stderr)
        return 1
    try:
        PLOTS[name](out, png)
    except (PlotError, ValueError) as err:
        print(f"plots {name}: {err}", file=sys.stderr)
        return 1
    print(f"wrote {png} ({png.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
