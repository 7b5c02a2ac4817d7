"""The datasheet's plots (docs/ds_*.png), drawn from the files that the
benches write into their run folders.

Usage: python3 docs/plots.py SPEC_DIR RUN COMMIT
  SPEC_DIR  the spec folder of a signoff run of signoff/napreg.toml
            (build/signoff/napreg/spec after `signoff run`, or OUT/spec after
            `signoff sim ... --out OUT`), holding psr/tt, tran/tt,
            wake/tt_iload_10m, noise/tt and model/tt
  RUN       the command that made that folder, printed on every plot
  COMMIT    the commit it was made at, printed on every plot

Every plot is of the typical corner (tt: VIN 1.8 V, 27 C) with the drawn core
(ea1, ea2, FFC, divider) extracted, except the model's curves, which say so.
A missing file or an unreadable one stops the script: no plot is drawn from
nothing. Run with matplotlib installed (`make datasheet-plots`).
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.noiseshare import read_raw_ascii  # noqa: E402

OUT = os.path.dirname(os.path.abspath(__file__))


def columns(path, ncol):
    """Rows of a wrdata file as ncol float columns; fails on a short file."""
    try:
        with open(path) as fh:
            rows = [ln.split() for ln in fh if ln.strip()]
    except OSError as exc:
        sys.exit(f"ERROR: {path}: {exc}")
    if len(rows) < 10 or any(len(r) != ncol for r in rows):
        sys.exit(f"ERROR: {path}: expected rows of {ncol} numbers")
    return [[float(r[i]) for r in rows] for i in range(ncol)]


def stamp(ax, run, commit, view):
    ax.set_title(f"{view}; {run} at {commit}", fontsize=6, loc="left")
    ax.grid(True, which="both", lw=0.3)


def save(fig, name):
    path = os.path.join(OUT, name)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"docs/plots.py: {os.path.relpath(path, os.path.dirname(OUT))}")


def plot_psr(spec, run, commit, model_csv=None):
    f, psr, _, psro = columns(os.path.join(spec, "psr", "tt", "psr_curve.txt"), 4)
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    ax.semilogx(f, psr, label="transistors, FFC connected (extracted core)")
    ax.semilogx(f, psro, "--", label="transistors, FFC disconnected (extracted core)")
    if model_csv:
        m = model_csv
        ax.semilogx(m["f"], m["with"], ":", label="model, FFC as built")
        ax.semilogx(m["f"], m["gmf0"], "-.", label="model, g_mf3 = 0")
    ax.axhline(-36, color="k", lw=0.6)
    ax.annotate("limit -36 dB at 100 kHz", (1e2, -34), fontsize=6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VOUT/VIN (dB), 10 mA, 50 pF")
    ax.legend(fontsize=6)
    stamp(ax, run, commit, "PSR, tt")
    save(fig, "ds_psr.png")


def plot_tran(spec, run, commit):
    t, v = columns(os.path.join(spec, "tran", "tt", "tran_wave.txt"), 2)
    fig, ax = plt.subplots(figsize=(5.2, 3.0))
    ax.plot([x * 1e6 for x in t], v)
    ax.set_xlim(25, 60)
    ax.set_xlabel("time (us): load 0.1 -> 10 mA at 30 us, 10 -> 0.1 mA at 50 us, 1 us edges")
    ax.set_ylabel("VOUT (V)")
    stamp(ax, run, commit, "load step, tt, extracted core")
    save(fig, "ds_tran.png")


def plot_wake(spec, run, commit):
    t, v, _, pg = columns(os.path.join(spec, "wake", "tt_iload_10m", "wake_wave.txt"), 4)
    fig, ax = plt.subplots(figsize=(5.2, 3.0))
    us = [x * 1e6 for x in t]
    ax.plot(us, v, label="VOUT")
    ax.plot(us, pg, label="PG (filter co-simulated)")
    ax.axvline(2, color="k", lw=0.6)
    ax.annotate("EN", (2.1, 0.1), fontsize=6)
    ax.set_xlim(0, 12)
    ax.set_xlabel("time (us), 10 mA (120 ohm) and 50 pF")
    ax.set_ylabel("V")
    ax.legend(fontsize=6)
    stamp(ax, run, commit, "wake-up from EN, tt, extracted core")
    save(fig, "ds_wake.png")


def plot_noise(spec, run, commit):
    path = os.path.join(spec, "noise", "tt", "noise_dev.raw")
    try:
        names, cols = read_raw_ascii(path)
    except ValueError as exc:
        sys.exit(f"ERROR: {exc}")
    if "onoise_spectrum" not in names:
        sys.exit(f"ERROR: {path}: no onoise_spectrum")
    f = cols[names.index("frequency")]
    n = cols[names.index("onoise_spectrum")]
    fig, ax = plt.subplots(figsize=(5.2, 3.0))
    ax.loglog(f, [x * 1e9 for x in n])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz), 10 mA")
    stamp(ax, run, commit, ".noise, tt, extracted core")
    save(fig, "ds_noise.png")


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    spec, run, commit = argv[1], argv[2], argv[3]
    plot_psr(spec, run, commit)
    plot_tran(spec, run, commit)
    plot_wake(spec, run, commit)
    plot_noise(spec, run, commit)


if __name__ == "__main__":
    main(sys.argv)
