"""Largest voltage across any terminal pair of the macro's sg13_lv devices.

The kit rates sg13_lv devices 1.32 V across any terminal pair. This is the
stress bench's post script: python3 meas/stress.py [FOLDER]
(FOLDER defaults to $SIGNOFF_DIR).

Input: FOLDER/stress_lv.txt (the run up to the short) and
FOLDER/stress_short.txt (the short's window), each written by ngspice's
wrdata with wr_singlescale and wr_vecnames after a transient. A file's scale
is `time` (seconds, rising); its other columns are node voltages named
v_<node>, where <node> is the net's name inside the subcircuit that holds the
lv devices (lower case), e.g. in the deck:
    let v_n1d = v(xdut.<path to napreg_ea1>.n1d)
    wrdata stress_lv.txt v_n1d v_fb v_cs v_n1 v_vref v_ss
Every column named in LV_DEVICES must be present in each file; others are
ignored.

Output (stdout), each "name = number":
    lv_max_v     = largest |v_a - v_b| over every pair of terminals of every
                   lv device over every time point [V]
    lv_max_at_us = time of that largest value [us]
    lv_max_pair  = which device and pair, as one 1-based index over
                   LV_DEVICES x PAIRS: 6 * device + pair + 1, with the device
                   and the pair 0-based (XM1: 1..6, XM2: 7..12, XMSS: 13..18; pairs in the
                   order d-g, d-s, d-b, g-s, g-b, s-b).
    lv_short_max_v, lv_short_max_at_us, lv_short_max_pair
                 = the same three from stress_short.txt.
A readable line naming the device and pair goes to stderr. Any unreadable
input prints "ERROR: stress: ..." and exits 1.
"""
import os
import sys
from typing import NamedTuple

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.wrdata import read_table, run_post  # noqa: E402

# (file, prefix of the printed names): the run up to the short, the short
FILES = (("stress_lv.txt", "lv_max"), ("stress_short.txt", "lv_short_max"))
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))

# Every sg13_lv device of the macro: (name, {terminal: column}).
# Today only napreg_ea1's input pair (n-well tied to the common source cs).
LV_DEVICES = (
    ("napreg_ea1.XM1", {"d": "v_n1d", "g": "v_fb", "s": "v_cs", "b": "v_cs"}),
    ("napreg_ea1.XM2", {"d": "v_n1", "g": "v_vref", "s": "v_cs", "b": "v_cs"}),
    ("napreg_ea1.XMSS", {"d": "v_n1", "g": "v_ss", "s": "v_cs", "b": "v_cs"}),
)


class LvMax(NamedTuple):
    volts: float      # largest |v_a - v_b|
    device: int       # 0-based index into the device table
    pair: int         # 0-based index into PAIRS
    time_s: float     # time of the largest value
    signed: float     # v_a - v_b at that point (a, b as in PAIRS)

    @property
    def index(self):
        """The printed lv_max_pair: 6 * device + pair + 1."""
        return len(PAIRS) * self.device + self.pair + 1


def columns_of(devices):
    """Every column the device table names, in first-use order."""
    out = []
    for _, terms in devices:
        for t in TERMINALS:
            if terms[t] not in out:
                out.append(terms[t])
    return out


def lv_max(table, devices):
    """Largest |v_a - v_b| over the six terminal pairs of every device.

    table: {name: [floats]} with the scale `time` first (as read_table gives);
    devices: [(name, {d, g, s, b: column})]. Ties keep the first device, pair
    and time. Raises ValueError on a missing column, columns of unequal
    length, fewer than two points or time running backwards.
    """
    if not devices:
        raise ValueError("no lv devices listed")
    scale = next(iter(table), None)
    if scale != "time":
        raise ValueError(f"scale is {scale!r}, not 'time' (a transient's wrdata)")
    time = table[scale]
    if len(time) < 2:
        raise ValueError("fewer than two time points")
    if any(t1 < t0 for t0, t1 in zip(time, time[1:])):
        raise ValueError("time runs backwards")
    for name, terms in devices:
        if sorted(terms) != sorted(TERMINALS):
            raise ValueError(f"{name}: terminals {sorted(terms)}, want d g s b")
        for col in terms.values():
            if col not in table:
                raise ValueError(f"{name}: no column {col!r}")
            if len(table[col]) != len(time):
                raise ValueError(f"column {col!r} has {len(table[col])} points, time {len(time)}")
    best = None
    for di, (_, terms) in enumerate(devices):
        for pi, (a, b) in enumerate(PAIRS):
            va, vb = table[terms[a]], table[terms[b]]
            for k, t in enumerate(time):
                diff = va[k] - vb[k]
                if best is None or abs(diff) > best.volts:
                    best = LvMax(abs(diff), di, pi, t, diff)
    return best


def main(folder, devices=LV_DEVICES):
    # both files are read and judged before anything is printed, so that a
    # bad second file leaves no figure from the first
    results = []
    for file_name, prefix in FILES:
        table = read_table(os.path.join(folder, file_name), columns_of(devices))
        results.append((file_name, prefix, lv_max(table, devices)))
    for file_name, prefix, r in results:
        a, b = PAIRS[r.pair]
        print(f"{prefix}_v = {r.volts:.6g}")
        print(f"{prefix}_at_us = {r.time_s * 1e6:.6g}")
        print(f"{prefix}_pair = {r.index}")
        print(f"stress: {file_name}: largest lv stress {r.volts:.4f} V on {devices[r.device][0]} "
              f"v({a}) - v({b}) {r.signed:+.4f} V at {r.time_s * 1e6:.4f} us", file=sys.stderr)


if __name__ == "__main__":
    run_post("stress", main)
