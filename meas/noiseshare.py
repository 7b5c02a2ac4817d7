"""Each block's share of the output noise, from ngspice's per-device densities.

Usage as the noise bench's post script: python3 meas/noiseshare.py
(reads noise_dev.raw in $SIGNOFF_DIR: the noise1 plot written by `write` with
filetype ascii, after `noise ... 1`, which adds every device's own output
density, onoise_<device>, and its parts, onoise_<device>_<source>).

A device's density is the vector that no other vector extends with "_<part>";
its block is the instance under xdut (xea.x1 is ea1, xea.x2 is ea2, xbias is
bias, ...), so schematic and extracted cells group alike; the bench's own
resistors are "bench". A block's power is the sum of its devices' squared
densities integrated over the file's frequencies (trapezoids); it prints
vn_<block>_uvrms and pct_<block> (its part of the output noise power). The
blocks must add up to onoise_spectrum's power within 1 %, else the file was
misread.
"""
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.wrdata import run_post  # noqa: E402

BLOCKS = ["ea1", "ea2", "pass", "bias", "div", "ffc", "vdet", "pgc", "ls", "bench", "other"]
UNDER_XDUT = {"xbias": "bias", "xdiv": "div", "xffc": "ffc", "xpass": "pass",
              "xvdet": "vdet", "xpgc": "pgc", "xls": "ls"}


def read_raw_ascii(path):
    """Return (names, columns) of an ngspice ascii raw file of real vectors."""
    try:
        with open(path) as fh:
            lines = fh.read().split("\n")
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from exc
    try:
        nvars = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = next(i for i, ln in enumerate(lines) if ln.startswith("Values:"))
    except (StopIteration, ValueError, IndexError) as exc:
        raise ValueError(f"{path}: not an ngspice ascii raw file") from exc
    names = []
    for ln in lines[iv + 1:iv + 1 + nvars]:
        parts = ln.split("\t")
        if len(parts) < 4:
            raise ValueError(f"{path}: garbled variable line {ln!r}")
        names.append(parts[2])
    nums = []
    for ln in lines[ival + 1:]:
        fields = ln.split()
        if not fields:
            continue
        try:
            nums.append(float(fields[-1]))
        except ValueError as exc:
            raise ValueError(f"{path}: not a number in {ln!r}") from exc
    if npts < 2 or len(nums) != nvars * npts:
        raise ValueError(f"{path}: {len(nums)} values for {nvars} vectors x {npts} points")
    cols = {n: [] for n in names}
    for p in range(npts):
        for k, n in enumerate(names):
            cols[n].append(nums[p * nvars + k])
    if any(math.isnan(v) or math.isinf(v) for c in cols.values() for v in c):
        raise ValueError(f"{path}: nan or inf")
    return names, cols


def block_of(device):
    """Block of a device density vector's name (onoise_ stripped)."""
    segs = device.split(".")
    if len(segs) > 1 and len(segs[0]) == 1:     # OSDI devices: "n.<path>.<model>"
        segs = segs[1:]
    if segs[0] != "xdut":
        return "bench"
    if len(segs) > 2 and segs[1] == "xea":
        return {"x1": "ea1", "x2": "ea2"}.get(segs[2], "other")
    return UNDER_XDUT.get(segs[1], "other") if len(segs) > 1 else "other"


def power(freq, dens):
    """Integral of dens^2 over freq (trapezoids)."""
    return sum((freq[i + 1] - freq[i]) * (dens[i] ** 2 + dens[i + 1] ** 2) / 2
               for i in range(len(freq) - 1))


def shares(names, cols):
    """-> ({block: power}, total power)."""
    if "frequency" not in cols or "onoise_spectrum" not in cols:
        raise ValueError("no frequency or onoise_spectrum vector")
    noise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    nset = set(noise)
    devices = [n for n in noise if not any(m in nset for m in _prefixes(n))]
    if not devices:
        raise ValueError("no per-device noise vectors (noise analysis without its summary argument?)")
    freq = cols["frequency"]
    out = dict.fromkeys(BLOCKS, 0.0)
    for d in devices:
        out[block_of(d[len("onoise_"):])] += power(freq, cols[d])
    total = power(freq, cols["onoise_spectrum"])
    if total <= 0 or abs(sum(out.values()) - total) > 0.01 * total:
        raise ValueError(f"blocks add up to {sum(out.values()):.4g} V^2, the output to {total:.4g} V^2")
    return out, total


def _prefixes(name):
    """Names that would make `name` a part of another vector: each prefix
    ending just before an underscore."""
    return [name[:i] for i, ch in enumerate(name) if ch == "_" and i > len("onoise")]


def main(folder):
    names, cols = read_raw_ascii(os.path.join(folder, "noise_dev.raw"))
    out, total = shares(names, cols)
    for b in BLOCKS:
        print(f"vn_{b}_uvrms = {math.sqrt(out[b]) * 1e6:.4g}")
        print(f"pct_{b} = {100 * out[b] / total:.4g}")


if __name__ == "__main__":
    run_post("noiseshare", main)
