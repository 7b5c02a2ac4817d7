"""Loop margins from a loop-gain curve T(f), over every 0 dB crossing.

Usage as the stab bench's post script: python3 meas/stab.py
(reads stab_pd.txt, stab_main.txt and stab_ea2.txt in $SIGNOFF_DIR, prints
figures).
"""
import cmath
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.wrdata import read_table, run_post  # noqa: E402


def unwrapped_phase_deg(t_values):
    """Phase of T in degrees, continuous from the lowest frequency.

    The first point's phase is taken in (-270, 90], so a loop that is
    negative feedback at low frequency starts near 0 or -90 degrees, and one
    that is positive feedback (T < 0) starts at -180, which leaves no margin.
    """
    phases = []
    prev = None
    for t in t_values:
        p = math.degrees(cmath.phase(t))
        if prev is None:
            if p > 90.0:
                p -= 360.0
        else:
            while p - prev > 180.0:
                p -= 360.0
            while p - prev < -180.0:
                p += 360.0
        phases.append(p)
        prev = p
    return phases


def _interp_log(f0, f1, y0, y1, x0, x1, x):
    """Value at x between (x0, y0) and (x1, y1); returns (f, y) at log-f."""
    a = (x - x0) / (x1 - x0)
    f = math.exp(math.log(f0) + a * (math.log(f1) - math.log(f0)))
    return f, y0 + a * (y1 - y0)


def crossing_margin(phase_deg):
    """Phase margin at a 0 dB crossing whose unwrapped phase is phase_deg:
    180 + phase_deg, but never more than the same taken modulo 360 into
    (-180, 180]. Where the loop opened at a break has right-half-plane poles
    (a local loop closed through a capacitor from the gate to VOUT while the
    pass device's drain is off VOUT) the unwrapped phase climbs by 180 deg
    through their resonance, and 180 + phase would read 360 deg too much; the
    locus's distance from -1 at the crossing is the value modulo 360. Lag past
    -540 deg still reads as the (negative) unwrapped value."""
    pm = 180.0 + phase_deg
    wrapped = pm - 360.0 * math.floor((pm + 180.0) / 360.0)
    if wrapped == -180.0:
        wrapped = 180.0
    return min(pm, wrapped)


def margins(freq, t_values):
    """Return dict with pm_deg (least over every 0 dB crossing, each by
    crossing_margin), the crossing
    frequencies, and gm_db (least over every -180 degree crossing; None if the
    phase never reaches -180 degrees while the curve is defined).

    Raises ValueError when the data cannot give a margin: fewer than two
    points, frequencies not rising, |T| below 1 at the lowest frequency (no
    loop gain), or no 0 dB crossing at all.
    """
    if len(freq) != len(t_values) or len(freq) < 2:
        raise ValueError("need at least two points of equal length")
    if any(f1 <= f0 for f0, f1 in zip(freq, freq[1:])):
        raise ValueError("frequencies must rise")
    mag_db = [20.0 * math.log10(abs(t)) if abs(t) > 0 else -400.0 for t in t_values]
    if mag_db[0] <= 0.0:
        raise ValueError("loop gain below 0 dB at the lowest frequency")
    ph = unwrapped_phase_deg(t_values)
    crossings = []
    pms = []
    for i in range(len(freq) - 1):
        m0, m1 = mag_db[i], mag_db[i + 1]
        if (m0 > 0.0) != (m1 > 0.0):
            f, p = _interp_log(freq[i], freq[i + 1], ph[i], ph[i + 1], m0, m1, 0.0)
            crossings.append(f)
            pms.append(crossing_margin(p))
    if not crossings:
        raise ValueError("no 0 dB crossing in the sweep")
    gms = []
    for i in range(len(freq) - 1):
        p0, p1 = ph[i], ph[i + 1]
        # every crossing of -180 - 360 k
        lo, hi = min(p0, p1), max(p0, p1)
        k = math.ceil((lo + 180.0) / 360.0)
        while -180.0 + 360.0 * k <= hi:
            target = -180.0 + 360.0 * k
            if p1 != p0:
                _, m = _interp_log(freq[i], freq[i + 1], mag_db[i], mag_db[i + 1], p0, p1, target)
                gms.append(-m)
            k += 1
    return {
        "pm_deg": min(pms),
        "pms": pms,
        "crossings_hz": crossings,
        "gm_db": min(gms) if gms else None,
    }


def load_curve(path):
    table = read_table(path, ["t_re", "t_im"])
    scale = next(iter(table))
    freq = table[scale]
    t = [complex(r, i) for r, i in zip(table["t_re"], table["t_im"])]
    return freq, t


# the stab bench's breaks (benches/stab.sp): the pass device's drain (every
# loop opened at once), the divider's input, ea2's input
BREAKS = ("pd", "main", "ea2")


def main(folder):
    results = {}
    for name in BREAKS:
        freq, t = load_curve(os.path.join(folder, f"stab_{name}.txt"))
        results[name] = margins(freq, t)
    for name in BREAKS:
        print(f"pm_{name}_deg = {results[name]['pm_deg']:.3f}")
    print(f"pm_deg = {min(r['pm_deg'] for r in results.values()):.3f}")
    for name in BREAKS:
        print(f"fu_{name}_hz = {results[name]['crossings_hz'][0]:.6g}")
    for name in BREAKS:
        # the crossing that sets the break's margin (the last one if several)
        r = results[name]
        print(f"fpm_{name}_hz = {r['crossings_hz'][r['pms'].index(r['pm_deg'])]:.6g}")
    for name in BREAKS:
        print(f"crossings_{name} = {len(results[name]['crossings_hz'])}")
    gms = [r["gm_db"] for r in results.values() if r["gm_db"] is not None]
    if gms:
        print(f"gm_db = {min(gms):.3f}")
    else:
        print("gm_phase_crossings = 0")


if __name__ == "__main__":
    run_post("stab", main)
