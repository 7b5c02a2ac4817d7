"""Shared helpers of the sizing scripts: kit paths, ngspice runs, wrdata parsing.

Pure functions (parse_wrdata, crossing) need no ngspice; run_decks is the only
part that starts processes. Every failure raises SizingError: a missing file, a
non-zero exit, an error line in the log, a short or garbled table, a NaN.
"""

import argparse
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# Process corners of the sizing tables: name -> (model section, temperature in C).
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ss_hot": ("mos_ss", 105.0),
    "ff_hot": ("mos_ff", 105.0),
}

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

MAX_JOBS = 2  # project rule: at most 2 cores at once


class SizingError(RuntimeError):
    """A simulation or its output cannot be turned into a table row."""


def kit_paths(pdk_root=None):
    """Return (model folder, osdi folder) of IHP SG13G2 under PDK_ROOT; raise if absent."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set and --pdk-root was not given")
    base = os.path.join(os.path.abspath(root), "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(base, "models")
    osdi = os.path.join(base, "osdi")
    for f in [os.path.join(models, "cornerMOSlv.lib"), os.path.join(models, "cornerMOShv.lib")] + [
        os.path.join(osdi, n) for n in OSDI_FILES
    ]:
        if not os.path.isfile(f):
            raise SizingError("kit file missing: %s" % f)
    return models, osdi


def write_spiceinit(folder, osdi_dir):
    """ngspice reads .spiceinit from its working folder: load the PSP OSDI models there."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("* written by sizing/ngrun.py: OSDI models of the kit, absolute paths\n")
        for n in OSDI_FILES:
            f.write("osdi '%s'\n" % os.path.join(osdi_dir, n))


def corner_header(models_dir, corner):
    """Model and temperature lines of a deck for one corner."""
    if corner not in CORNERS:
        raise SizingError("unknown corner %r" % corner)
    section, temp = CORNERS[corner]
    return (
        ".lib '%s' %s\n.lib '%s' %s\n.temp %g\n"
        % (os.path.join(models_dir, "cornerMOSlv.lib"), section,
           os.path.join(models_dir, "cornerMOShv.lib"), section, temp)
    )


_ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|"
                       r"no such vector|unknown (model|subckt)|could not find", re.I)
_TEMP_RE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def check_log(text, temp_c=None):
    """Raise on an ngspice error line; if temp_c is given, every analysis must run at it."""
    bad = [ln for ln in text.splitlines() if _ERROR_RE.search(ln)]
    if bad:
        raise SizingError("ngspice reported: " + " | ".join(bad[:5]))
    if temp_c is not None:
        temps = [float(x) for x in _TEMP_RE.findall(text)]
        if not temps:
            raise SizingError("ngspice log shows no analysis")
        if any(abs(t - temp_c) > 1e-6 for t in temps):
            raise SizingError("analysis temperature %s, expected %g" % (temps, temp_c))


def parse_wrdata(text, names, min_rows=2):
    """Parse an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: numpy array} for the scale (key '__scale__') and each name in
    names. Raises SizingError on an empty file, a missing or extra column, a
    ragged or non-numeric row, a non-finite value or fewer than min_rows rows.
    """
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise SizingError("empty wrdata output")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise SizingError("wrdata header has %d columns, expected %d: %s"
                          % (len(header), len(names) + 1, " ".join(header)))
    for got, want in zip(header[1:], names):
        if got.lower() != want.lower():
            raise SizingError("wrdata column %r where %r was expected" % (got, want))
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(header):
            raise SizingError("wrdata line %d has %d fields, expected %d" % (i, len(parts), len(header)))
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise SizingError("wrdata line %d is not numeric: %r" % (i, ln[:80]))
        if not all(math.isfinite(v) for v in vals):
            raise SizingError("wrdata line %d holds a non-finite value" % i)
        rows.append(vals)
    if len(rows) < min_rows:
        raise SizingError("wrdata holds %d rows, expected at least %d" % (len(rows), min_rows))
    a = np.array(rows)
    out = {"__scale__": a[:, 0]}
    for j, n in enumerate(names):
        out[n] = a[:, j + 1]
    return out


def crossing(t, v, level, direction, t_from=None, t_to=None):
    """First time in [t_from, t_to] where v crosses level going 'rise' or 'fall'.

    Linear interpolation between samples. Raises SizingError if there is none.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise SizingError("crossing: t and v must be equal 1-D arrays of 2 or more samples")
    if np.any(np.diff(t) <= 0):
        raise SizingError("crossing: time is not strictly increasing")
    if direction not in ("rise", "fall"):
        raise SizingError("crossing: direction must be 'rise' or 'fall'")
    lo = -np.inf if t_from is None else t_from
    hi = np.inf if t_to is None else t_to
    d = v - level
    if direction == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
        if tc < lo:
            continue
        if tc > hi:
            break
        return float(tc)
    raise SizingError("no %s crossing of %g between %s and %s" % (direction, level, t_from, t_to))


def _run_one(ngspice, folder, deck_name, out_name):
    deck = os.path.join(folder, deck_name)
    out = os.path.join(folder, out_name)
    log = os.path.join(folder, deck_name.rsplit(".", 1)[0] + ".log")
    if os.path.exists(out):
        os.remove(out)  # never read a stale result
    p = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = p.stdout.decode("utf-8", "replace")
    with open(log, "w") as f:
        f.write(text)
    if p.returncode != 0:
        raise SizingError("ngspice exit %d on %s (log %s)" % (p.returncode, deck, log))
    if not os.path.isfile(out):
        raise SizingError("ngspice wrote no %s for %s (log %s)" % (out, deck, log))
    with open(out) as f:
        return text, f.read()


def run_decks(jobs, folder, ngspice=None, workers=MAX_JOBS):
    """Run decks, one ngspice process each, at most `workers` (<= 2) at once.

    jobs: list of (deck file name, deck text, output file name), all in folder,
    whose .spiceinit the caller has written. Returns [(log text, output text)]
    in the order of jobs.
    """
    ngspice = ngspice or os.environ.get("NGSPICE", "ngspice")
    workers = max(1, min(int(workers), MAX_JOBS))
    names = [j[0] for j in jobs] + [j[2] for j in jobs]
    if len(set(names)) != len(names):
        raise SizingError("deck and output names must be unique")
    for deck_name, text, _ in jobs:
        with open(os.path.join(folder, deck_name), "w") as f:
            f.write(text)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(_run_one, ngspice, folder, d, o) for d, _, o in jobs]
        return [fu.result() for fu in futs]


def generated_header(script, command):
    return ("# GENERATED by %s (command: %s) from ngspice runs on the IHP SG13G2 kit; "
            "do not edit by hand, rerun the command.\n" % (script, command))


def setup_run(argv, description, sub):
    """Parse the table scripts' common options and prepare their folders.

    Returns (args, models_dir, work_folder): the kit's model folder, and the
    run folder work/<sub> with its .spiceinit written; args.out exists.
    """
    here = os.path.dirname(os.path.abspath(__file__))
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--work", default=os.path.join(here, "work"), help="ngspice run folder")
    ap.add_argument("--out", default=os.path.join(here, "tables"), help="table folder")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (1 or 2)")
    ap.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    a = ap.parse_args(argv)
    models, osdi = kit_paths(a.pdk_root)
    work = os.path.join(os.path.abspath(a.work), sub)
    write_spiceinit(work, osdi)
    os.makedirs(a.out, exist_ok=True)
    return a, models, work
