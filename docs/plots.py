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


def read_csv(path, need):
    """Columns of a CSV with a header row; fails on a missing column."""
    try:
        with open(path) as fh:
            rows = [ln.strip().split(",") for ln in fh if ln.strip()]
    except OSError as exc:
        sys.exit(f"ERROR: {path}: {exc}")
    head = rows[0]
    missing = [n for n in need if n not in head]
    if missing or len(rows) < 10:
        sys.exit(f"ERROR: {path}: no column {missing} or too few rows")
    return {n: [float(r[head.index(n)]) for r in rows[1:]] for n in need}


def plot_psr(spec, run, commit):
    c = read_csv(os.path.join(spec, "model", "tt", "psr_curves.csv"),
                 ["freq_hz", "tran_ffc_db", "tran_ffc_off_db", "model_ffc_db",
                  "model_gmf3_0_db", "model_ffc_off_db"])
    f = c["freq_hz"]
    fig, ax = plt.subplots(figsize=(5.2, 3.6))
    ax.semilogx(f, c["tran_ffc_db"], lw=1.6, label="transistors, 10 mA (extracted core)")
    # the psr bench's own curves at the light loads: columns f, FFC, f, FFC off
    for load, style in (("1m", "-."), ("100u", "--")):
        fl, on, _, _ = columns(os.path.join(spec, "psr", "tt_iload_%s" % load, "psr_curve.txt"), 4)
        ax.semilogx(fl, on, style, lw=1.0, label="transistors, %s (extracted core)"
                    % ("1 mA" if load == "1m" else "0.1 mA"))
    ax.semilogx(f, c["tran_ffc_off_db"], lw=0.8, color="0.5", label="transistors, 10 mA, FFC disconnected")
    ax.semilogx(f, c["model_gmf3_0_db"], ":", lw=1.4, label="model, 10 mA, g_mf3 = 0")
    ax.axhline(-36, color="k", lw=0.6)
    ax.annotate("limit -36 dB at 100 kHz", (20, -34), fontsize=6)
    ax.set_xlim(10, 1e7)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VOUT/VIN (dB), 50 pF")
    ax.legend(fontsize=6)
    stamp(ax, run, commit, "PSR, tt (model and psr benches' curves)")
    save(fig, "ds_psr.png")


def plot_model(spec, run, commit):
    c = read_csv(os.path.join(spec, "model", "tt", "psr_curves.csv"),
                 ["freq_hz", "tran_ffc_db", "model_ffc_db", "tran_ffc_off_db", "model_ffc_off_db"])
    n = read_csv(os.path.join(spec, "model", "tt", "noise_curves.csv"),
                 ["freq_hz", "model_nv_rthz", "tran_nv_rthz"])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.2, 4.6))
    a1.semilogx(c["freq_hz"], c["tran_ffc_db"], lw=1.6, label="transistors, FFC")
    a1.semilogx(c["freq_hz"], c["model_ffc_db"], "--", label="model, FFC")
    a1.semilogx(c["freq_hz"], c["tran_ffc_off_db"], lw=1.0, label="transistors, FFC disconnected")
    a1.semilogx(c["freq_hz"], c["model_ffc_off_db"], ":", label="model, FFC disconnected")
    a1.set_ylabel("VOUT/VIN (dB)")
    a1.legend(fontsize=6)
    stamp(a1, run, commit, "model against transistors, tt")
    a2.loglog(n["freq_hz"], n["tran_nv_rthz"], lw=1.6, label=".noise (transistors)")
    a2.loglog(n["freq_hz"], n["model_nv_rthz"], "--", label="model")
    a2.set_xlabel("frequency (Hz)")
    a2.set_ylabel("output noise (nV/rtHz), 10 mA")
    a2.legend(fontsize=6)
    a2.grid(True, which="both", lw=0.3)
    save(fig, "ds_model.png")


def plot_tran(spec, run, commit):
    t, v = columns(os.path.join(spec, "tran", "tt", "tran_wave.txt"), 2)
    us = [x * 1e6 for x in t]
    mv = [(y - 1.2) * 1e3 for y in v]
    fig, axes = plt.subplots(2, 2, figsize=(5.2, 4.6), sharey=True)
    # 1 us edges: the step over 30-31 us, the release over 50-51 us;
    # 100 ns edges: the step over 75-75.1 us, the release over 90-90.1 us
    edges = ((axes[0][0], 30, 1.0, "0.1 -> 10 mA, 1 us"), (axes[0][1], 50, 1.0, "10 -> 0.1 mA, 1 us"),
             (axes[1][0], 75, 0.1, "0.1 -> 10 mA, 100 ns"), (axes[1][1], 90, 0.1, "10 -> 0.1 mA, 100 ns"))
    for ax, t0, te, what in edges:
        ax.plot(us, mv)
        ax.set_xlim(t0 - 1, t0 + 5)
        ax.axvspan(t0, t0 + te, color="0.9")
        ax.set_xlabel("time (us), %s" % what, fontsize=7)
        ax.grid(alpha=0.3)
    # the y range of what the windows show (the start-up from 0 V lies outside them)
    seen = [m for x, m in zip(us, mv) if any(t0 - 1 <= x <= t0 + 5 for _, t0, _, _ in edges)]
    axes[0][0].set_ylim(min(seen) - 10, max(seen) + 10)
    for row in axes:
        row[0].set_ylabel("VOUT - 1.2 V (mV), 50 pF")
    fig.suptitle("load steps, tt, extracted core; %s at %s" % (run, commit), fontsize=6)
    fig.tight_layout()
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
    n = read_csv(os.path.join(spec, "model", "tt", "noise_curves.csv"),
                 ["freq_hz", "tran_nv_rthz"])
    fig, ax = plt.subplots(figsize=(5.2, 3.0))
    ax.loglog(n["freq_hz"], n["tran_nv_rthz"])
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
    plot_model(spec, run, commit)


if __name__ == "__main__":
    main(sys.argv)
