#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plots.py: the datasheet's plots from the last sign-off
# ----------------------------------------------------------------------------------------------
"""The datasheet's plots, from the last sign-off run of signoff/pasq.toml."""
import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import response  # noqa: E402
import transfer  # noqa: E402
from post import Fail  # noqa: E402

CONFIG = "signoff/pasq.toml"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")   # the specification's corners
SAMPLES = 30                     # the offset_mismatch row's seeded samples at tt
OFFSET_LIMIT = 3.0               # offset_mismatch: -+3 % FS
BW_LIMIT_GHZ = 8.0               # bw: >= 8 GHz at Y = +-1
XTOP = 1.25                      # the dc bench sweeps each input to +-1.25 FS
EXTRACTED = "pasq_core, extracted"   # how a run's cells.spice names the extracted core
# sources that make the run stale (layout/core.py: the GDS)
SOURCES = ("circuit/*.sp", "benches/*.sp", "layout/core.py", "signoff/pasq*.toml")
PX = (7.0, 4.5)                  # 700 x 450 px at 100 dpi
DPI = 100


# ---- the data ------------------------------------------------------------------------

def need(path):
    """path, which must be a file of the last sign-off run."""
    if not path.is_file():
        raise Fail(f"{path} is missing")
    return path


def extracted(run):
    """Fail unless the run folder's netlist holds the extracted core."""
    with open(need(run / "cells.spice")) as f:
        head = f.read(4000)
    if EXTRACTED not in head:
        raise Fail(f"{run / 'cells.spice'}: the core is not the extracted layout")


def slopes(x, z):
    """dZ/dX of one curve sorted by x (central differences)."""
    if x.size < 3 or np.any(np.diff(x) <= 0):
        raise Fail("a curve with fewer than 3 points or X not increasing")
    return np.gradient(z, x)


def spread(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma); sigma with n - 1."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise Fail("fewer than 2 finite values for a mean and sigma")
    m, s = float(np.mean(v)), float(np.std(v, ddof=1))
    return m, s, m - 3 * s, m + 3 * s


def x_curves(path):
    """The seven X sweeps of one transfer.dat: [(held Y, X, Z)]."""
    header, data = transfer.read_blocks(str(path))
    col, _, _ = transfer.columns(header, data)
    out = []
    for h, idx in zip(transfer.HELD, transfer.curves(col, 0, XTOP)):
        out.append((h, col["xin"][idx], col["vod"][idx] / transfer.Z1_V))
    return out


def x_gain(path):
    """{Y: (f, dB relative to 10 MHz, bw in Hz)} at Y = +1 and -1 of one xgain.dat."""
    names, yvalues, ftop = response.FILES["xgain.dat"]
    sweeps = response.read_sweeps(str(path), names, yvalues, ftop)
    out = {}
    for y in response.Y_LARGE:
        col = sweeps[y]
        mag = response.gain_mag(col, y)
        what = f"{path}: Y = {y:+g}: gain"
        lf, rel = response.from_ref(col["f"], mag, what)
        out[y] = (10 ** lf, rel, response.first_fall(col["f"], mag, what))
    f1, fm = out[1.0][0], out[-1.0][0]
    if f1.shape != fm.shape or not np.allclose(f1, fm):
        raise Fail(f"{path}: Y = +1 and -1 on different frequency grids")
    return out


def stale(spec, sources):
    """The first source file newer than the run's data, or None."""
    data = min(p.stat().st_mtime for p in spec.rglob("*.dat"))
    for pattern in sources:
        for p in sorted(ROOT.glob(pattern)):
            if p.stat().st_mtime > data:
                return p.relative_to(ROOT)
    return None


def run_name(spec):
    """'run of <date>, commit <hash>' of the data."""
    when = datetime.datetime.fromtimestamp((spec / "dc" / "tt" / "transfer.dat").stat().st_mtime)
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "circuit",
                                "benches", "layout", "signoff"],
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += " + uncommitted sources" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    return f"run of {when:%Y-%m-%d %H:%M}, commit {commit}"


def gather(spec):
    """Everything the four plots draw, checked before any is drawn."""
    if not spec.is_dir():
        raise Fail(f"{spec} is missing")
    runs = [spec / "dc" / "tt"] + [spec / "ac" / c for c in CORNERS]
    runs += [spec / "dc" / f"tt_sample_{n}" for n in range(1, SAMPLES + 1)]
    for run in runs:
        extracted(run)
        need(run / ("xgain.dat" if run.parent.name == "ac" else "transfer.dat"))
    newer = stale(spec, SOURCES)
    if newer:
        raise Fail(f"{newer} is newer than the run's data in {spec}")
    offsets = [dict(transfer.measure(str(r / "transfer.dat")))["offset_pct"] for r in runs[5:]]
    return {
        "run": run_name(spec),
        "curves": x_curves(spec / "dc" / "tt" / "transfer.dat"),
        "gain": {c: x_gain(spec / "ac" / c / "xgain.dat") for c in CORNERS},
        "offsets": np.array(offsets),
    }


# ---- the plots -----------------------------------------------------------------------

def figure(plt, title, note):
    fig, ax = plt.subplots(figsize=PX, dpi=DPI)
    ax.set_title(title, fontsize=11)
    fig.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
    ax.grid(True, color="0.88", linewidth=0.6)
    return fig, ax


def held_colours(plt):
    """Blue for Y < 0, red for Y > 0, dark grey for Y = 0."""
    cmap = plt.get_cmap("coolwarm")
    return [cmap(0.05 + 0.9 * i / 6) if i != 3 else "0.35" for i in range(7)]


def draw_transfer(plt, d, note):
    fig, ax = figure(plt, "Transfer: Z against X at seven held Y", note)
    for colour, (h, x, z) in zip(held_colours(plt), d["curves"]):
        ax.plot(x, h * x, color="0.6", linewidth=0.7, linestyle=":")
        ax.plot(x, z, color=colour, linewidth=1.6, label=f"Y = {h:+.2f}")
    ax.plot([], [], color="0.6", linewidth=0.7, linestyle=":", label="ideal X·Y")
    ax.axvspan(-XTOP, -1, color="0.95", zorder=0)
    ax.axvspan(1, XTOP, color="0.95", zorder=0)
    ax.set_xlim(-XTOP, XTOP)
    ax.set_xlabel("X (FS; 1 FS = 0.70 V differential)")
    ax.set_ylabel("Z = vod / 0.2 V")
    ax.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    fig.subplots_adjust(left=0.1, right=0.8, bottom=0.16, top=0.92)
    return fig


# Gilbert's derivative display (JSSC 1968, section III): area error tilts, ohmic error bows
def draw_slope(plt, d, note):
    fig, ax = figure(plt, "Derivative display: dZ/dX at seven held Y", note)
    for colour, (h, x, z) in zip(held_colours(plt), d["curves"]):
        ax.axhline(h, color="0.6", linewidth=0.7, linestyle=":")
        ax.plot(x, slopes(x, z), color=colour, linewidth=1.6, label=f"Y = {h:+.2f}")
    ax.plot([], [], color="0.6", linewidth=0.7, linestyle=":", label="ideal dZ/dX = Y")
    ax.axvspan(-XTOP, -1, color="0.95", zorder=0)
    ax.axvspan(1, XTOP, color="0.95", zorder=0)
    ax.set_xlim(-XTOP, XTOP)
    ax.set_ylim(-1.0, 1.0)
    ax.set_xlabel("X (FS)")
    ax.set_ylabel("dZ/dX (1/FS)")
    ax.text(0.0, -0.97, "ideal: flat lines at Y; an area error tilts a line, "
            "an ohmic error bows it", ha="center", va="bottom", fontsize=8, color="0.3")
    ax.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    fig.subplots_adjust(left=0.1, right=0.8, bottom=0.16, top=0.92)
    return fig


def draw_xresponse(plt, d, note):
    fig, ax = figure(plt, "X response at Y = +1 (solid) and Y = -1 (dashed)", note)
    colours = dict(zip(CORNERS, ("black", "tab:red", "tab:blue", "tab:green")))
    split = 0.0  # largest Y = +-1 gap to 8 GHz
    for c in CORNERS:
        g = d["gain"][c]
        bw = min(g[y][2] for y in response.Y_LARGE)
        f, rel, _ = g[1.0]
        fm, rm, _ = g[-1.0]
        ax.semilogx(f, rel, color=colours[c], linewidth=1.5, label=f"{c}: bw {bw / 1e9:.1f} GHz")
        ax.semilogx(fm, rm, color=colours[c], linewidth=1.0, linestyle="--")
        inside = f <= BW_LIMIT_GHZ * 1e9 * (1 + response.F_TOL)
        split = max(split, float(np.max(np.abs(rel - rm)[inside])))
    ax.plot([], [], color="0.4", linewidth=1.0, linestyle="--",
            label=f"Y = -1 (within {split:.2f} dB of Y = +1 to 8 GHz)")
    ax.axhline(response.DROP_DB, color="0.4", linewidth=0.8, linestyle="-.")
    ax.axvline(BW_LIMIT_GHZ * 1e9, color="tab:purple", linewidth=1.0, linestyle="-.")
    ax.text(BW_LIMIT_GHZ * 1e9 * 0.93, -11.6, "bw row: 8 GHz", rotation=90, ha="right",
            va="bottom", fontsize=8, color="tab:purple")
    ax.text(1.3e7, response.DROP_DB - 0.25, "-3 dB", va="top", fontsize=8, color="0.3")
    ax.set_xlim(response.F_REF, response.F_ZIN)
    ax.set_ylim(-12, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|vod / vx| relative to 10 MHz (dB)")
    ax.legend(loc="lower left", fontsize=8, title="bw: lower of Y = +-1", title_fontsize=8)
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.16, top=0.92)
    return fig


def draw_offset(plt, d, note):
    v = d["offsets"]
    m, s, lo, hi = spread(v)
    fig, ax = figure(plt, f"Offset at X = Y = 0 under mismatch, {v.size} seeded samples, tt", note)
    edges = np.arange(-3.5, 3.5 + 1e-9, 0.25)
    ax.hist(v, bins=edges, color="tab:blue", alpha=0.75, edgecolor="white", label="samples")
    ax.axvline(m, color="black", linewidth=1.4, label=f"mean {m:+.2f} % FS")
    ax.axvline(lo, color="black", linewidth=1.0, linestyle="--",
               label=f"mean -+ 3 sigma: {lo:+.2f} / {hi:+.2f} % FS")
    ax.axvline(hi, color="black", linewidth=1.0, linestyle="--")
    for side in (-1, 1):
        ax.axvline(side * OFFSET_LIMIT, color="tab:red", linewidth=1.6, linestyle="-.",
                   label="row offset_mismatch: -+3 % FS" if side < 0 else None)
    ax.plot([], [], " ", label=f"sigma {s:.2f} % FS (n - 1)")
    ax.set_xlim(-3.6, 3.6)
    ax.set_xlabel("offset (% FS; 1 % FS = 4 mV differential)")
    ax.set_ylabel("samples per 0.25 % FS")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.legend(loc="upper left", fontsize=8, framealpha=0.9)
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.16, top=0.92)
    return fig


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--spec", default=str(ROOT / "build/signoff/pasq/spec"),
                   help="the sign-off run's spec folder (default: build/signoff/pasq/spec)")
    p.add_argument("--out", default=str(ROOT / "doc/plots"), help="where the PNGs go")
    args = p.parse_args(argv)
    # no PNG unless every file reads whole
    try:
        d = gather(Path(args.spec))
    except Fail as e:
        print(f"plots: {e}: run make signoff first", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "savefig.dpi": DPI})
    source = f"make plots; signoff run {CONFIG}, extracted core"
    plots = (("transfer.png", draw_transfer, "tt"), ("slope.png", draw_slope, "tt"),
             ("xresponse.png", draw_xresponse, "tt, slow_hot, slow_cold, fast_cold"),
             ("offset.png", draw_offset, f"{SAMPLES} seeded samples, tt"))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, where in plots:
        fig = draw(plt, d, f"{source}; {where}; {d['run']}")
        fig.savefig(out / name, dpi=DPI)
        plt.close(fig)
        print(f"plots: wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
