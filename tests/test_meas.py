"""Tests of napreg's own measurements (meas/wrdata.py, stab.py, stress.py).

No ngspice is needed: tables are synthetic with known answers, written in
the layout of ngspice's wrdata with wr_singlescale and wr_vecnames. Loops
are either transfer functions with closed-form margins, or curves whose dB
gain and phase are piecewise linear in log f with corners on the grid, so
that the code's interpolation is exact and the answers are known exactly.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import stab, stress  # noqa: E402
from meas.wrdata import read_table  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ------------------------------------------------------------------ helpers
def write_table(path, header, rows):
    """Write rows the way ngspice's wrdata does (leading blank, %.8e)."""
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{h:<15s}" for h in header) + "\n")
        for row in rows:
            fh.write(" " + " ".join(f"{v: .15e}" if isinstance(v, float) else str(v)
                                    for v in row) + " \n")


def write_loop(path, freq, t):
    write_table(path, ["frequency", "t_re", "t_im"],
                [[float(f), float(v.real), float(v.imag)] for f, v in zip(freq, t)])


def run_script(script, folder=None, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    args = [sys.executable, script] + ([str(folder)] if folder is not None else [])
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(stdout):
    """{name: float} of the "name = number" lines; every line must be one."""
    out = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line.strip())
        assert m, f"stdout line is not 'name = number': {line!r}"
        out[m.group(1)] = float(m.group(2))
    return out


def log_grid(f0, f1, per_decade):
    n = int(round(per_decade * math.log10(f1 / f0)))
    return np.logspace(math.log10(f0), math.log10(f1), n + 1)


def two_pole(freq, a0, p1, p2):
    s = 1j * np.asarray(freq)
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_closed_form(a0, p1, p2):
    """Unity-gain frequency and phase margin of a0/((1+s/p1)(1+s/p2))."""
    # |T|^2 = 1:  x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0, x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180.0 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def piecewise_loop(db_knots, ph_knots, per_decade=40):
    """Loop whose dB gain and phase are linear in log10 f between knots.

    db_knots, ph_knots: ([log10 f], [dB or degrees]), both over the same
    span; knots lie on the grid (multiples of 1/per_decade), so stab's log-f
    interpolation is exact. Returns freq, T.
    """
    lf = np.round(np.arange(db_knots[0][0], db_knots[0][-1] + 1e-9, 1 / per_decade), 9)
    db = np.interp(lf, *db_knots)
    ph = np.interp(lf, *ph_knots)
    t = 10 ** (db / 20) * np.exp(1j * np.radians(ph))
    return 10 ** lf, t


# ------------------------------------------------------------------ wrdata
# A table as ngspice-45 writes it (wrdata, wr_singlescale, wr_vecnames).
NGSPICE_AC = """\
 frequency       t_re            t_im           
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02 
 1.00000000e+04  9.96067682e-01 -6.25847783e-02 
"""


def test_wrdata_reads_ngspice_layout(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(NGSPICE_AC)
    tab = read_table(str(p), ["t_im", "t_re"])
    assert list(tab)[0] == "frequency"
    assert set(tab) == {"frequency", "t_re", "t_im"}
    assert tab["frequency"] == [1e3, 3.16227766e3, 1e4]
    assert tab["t_re"] == [9.99960523e-01, 9.99605372e-01, 9.96067682e-01]
    assert tab["t_im"] == [-6.28293727e-03, -1.98613356e-02, -6.25847783e-02]


def test_wrdata_picks_columns_by_name_not_position(tmp_path):
    p = tmp_path / "t.txt"
    write_table(p, ["time", "b", "a", "c"], [[0.0, 2.0, 1.0, 3.0], [1.0, 5.0, 4.0, 6.0]])
    tab = read_table(str(p), ["a", "c"])
    assert tab == {"time": [0.0, 1.0], "a": [1.0, 4.0], "c": [3.0, 6.0]}


@pytest.mark.parametrize("text, why", [
    (" time a\n 0 1\n", "one data row"),
    (" time a\n", "header only"),
    ("", "empty file"),
    (" time b\n 0 1\n 1 2\n", "missing column"),
    (" time a\n 0 1\n 1\n", "short row"),
    (" time a\n 0 1\n 1 2 3\n", "long row"),
    (" time a\n 0 1\n 1 x\n", "non-number"),
    (" time a\n 0 1\n 1 nan\n", "nan"),
    (" time a\n 0 1\n 1 -inf\n", "inf"),
    (" 0 1\n 1 2\n 2 3\n", "no header (wr_vecnames unset)"),
    (" frequency a a\n 1 1 0\n 2 1 0\n", "complex vector: one name, two columns"),
])
def test_wrdata_rejects_garbled(tmp_path, text, why):
    p = tmp_path / "t.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        read_table(str(p), ["a"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_table(str(tmp_path / "absent.txt"), ["a"])


# ------------------------------------------------------------------ stab
A0, P1, P2 = 1e4, 100.0, 1e6      # GBW 1 MHz, second pole at 1 MHz: PM ~ 52 deg


def test_stab_two_pole_closed_form():
    freq = log_grid(1.0, 1e8, 40)
    fc, pm = two_pole_closed_form(A0, P1, P2)
    assert 40 < pm < 60
    r = stab.margins(list(freq), list(two_pole(freq, A0, P1, P2)))
    assert r["crossings_hz"] == [pytest.approx(fc, rel=2e-3)]
    assert r["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert r["gm_db"] is None        # phase only tends to -180


def test_stab_two_pole_sweep_above_dominant_pole():
    # The deck sweeps from 1 kHz, above the dominant pole: phase starts near -90.
    freq = log_grid(1e3, 1e8, 40)
    fc, pm = two_pole_closed_form(A0, P1, P2)
    r = stab.margins(list(freq), list(two_pole(freq, A0, P1, P2)))
    assert r["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert r["crossings_hz"][0] == pytest.approx(fc, rel=2e-3)


def test_stab_gain_margin_three_poles():
    # T = a0/(1+s/p)^3: -180 deg at f = p sqrt(3), where |T| = a0/8.
    a0, p = 4.0, 1e5
    freq = log_grid(1e2, 1e9, 40)
    t = a0 / (1 + 1j * freq / p) ** 3
    r = stab.margins(list(freq), list(t))
    assert r["gm_db"] == pytest.approx(-20 * math.log10(a0 / 8), abs=0.01)   # +6.02 dB
    x = math.sqrt(a0 ** (2 / 3) - 1)
    assert r["crossings_hz"] == [pytest.approx(p * x, rel=2e-3)]
    assert r["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)


def resonant(freq, a0, p1, f0, q):
    s = 1j * np.asarray(freq)
    return a0 / ((1 + s / p1) * (1 + s / (q * f0) + (s / f0) ** 2))


def test_stab_resonant_loop_three_crossings():
    # Loop crosses 0 dB near 10 kHz with ~90 deg, then a Q=50 peak at 100 kHz
    # lifts it above 0 dB again; past the peak the phase has lost 180 deg.
    a0, p1, f0, q = 1e3, 10.0, 1e5, 50.0
    freq = log_grid(1.0, 1e8, 200)
    r = stab.margins(list(freq), list(resonant(freq, a0, p1, f0, q)))
    # closed form: |T|^2 = 1 is a cubic in x = f^2
    poly = np.polymul([1 / p1 ** 2, 1],
                      np.polyadd(np.polymul([1 / f0 ** 2, -1], [1 / f0 ** 2, -1]),
                                 [1 / (q * f0) ** 2, 0]))
    poly = np.polyadd(poly, [-a0 ** 2])
    xs = sorted(x.real for x in np.roots(poly) if abs(x.imag) < 1e-6 * abs(x) and x.real > 0)
    fcs = [math.sqrt(x) for x in xs]
    assert len(fcs) == 3
    pms = [180 - math.degrees(math.atan(f / p1) + math.atan2(f / (q * f0), 1 - (f / f0) ** 2))
           for f in fcs]
    assert r["crossings_hz"] == [pytest.approx(f, rel=2e-3) for f in fcs]
    assert pms[0] > 80 and min(pms) < 0          # the first crossing looks fine
    assert r["pm_deg"] == pytest.approx(min(pms), abs=0.5)
    assert r["pm_deg"] < pms[0] - 90


# dB falls through 0 at 10^1.5, rises through it at 10^2.5 and falls again at
# 10^3.5; the phase is flat around each crossing, at the given values.
DB3 = ([0, 1, 2, 3, 4, 6], [60, 20, -20, 20, -20, -60])


def phase_plateaus(c1, c2, c3):
    return ([0, 1.3, 1.7, 2.3, 2.7, 3.3, 3.7, 6], [-90, c1, c1, c2, c2, c3, c3, -90])


@pytest.mark.parametrize("plateaus, pms", [
    ((-150, -120, -90), [30, 60, 90]),     # least at the first crossing
    ((-90, -120, -150), [90, 60, 30]),     # least at the last crossing
    ((-120, -155, -90), [60, 25, 90]),     # least in the middle
])
def test_stab_least_margin_over_three_crossings(plateaus, pms):
    freq, t = piecewise_loop(DB3, phase_plateaus(*plateaus))
    r = stab.margins(list(freq), list(t))
    assert r["crossings_hz"] == [pytest.approx(10 ** x, rel=1e-9) for x in (1.5, 2.5, 3.5)]
    assert r["pm_deg"] == pytest.approx(min(pms), abs=1e-9)


def test_stab_crossing_between_grid_points_is_log_interpolated():
    # Coarse grid (4 a decade); dB and phase linear in log f: 0 dB at
    # 10^1.05, between the points 10^1 and 10^1.25, where the phase is -135.
    freq, t = piecewise_loop(([0, 2], [21, -19]), ([0, 2], [-93, -173]), per_decade=4)
    r = stab.margins(list(freq), list(t))
    assert r["crossings_hz"] == [pytest.approx(10 ** 1.05, rel=1e-9)]
    assert r["pm_deg"] == pytest.approx(180 - 135, abs=1e-9)


@pytest.mark.parametrize("g1, g2", [(-6, -12), (-12, -6)])
def test_stab_least_gain_margin_either_order(g1, g2):
    # Phase falls from -90 to -200 at 10^2, then rises to -160 at 10^3: it
    # crosses -180 at 10^1.636 (gain g1) and again at 10^2.5 (gain g2).
    db = ([0, 1.4, 1.9, 2.3, 2.7, 4], [20, g1, g1, g2, g2, g2])
    ph = ([0, 2, 3, 4], [-90, -200, -160, -160])
    freq, t = piecewise_loop(db, ph)
    r = stab.margins(list(freq), list(t))
    assert r["gm_db"] == pytest.approx(-max(g1, g2), abs=1e-9)


def test_stab_gain_margin_counts_minus_540():
    # Phase falls steadily from -90 to -700: -180 at 10^0.59 (-20 dB) and
    # -540 at 10^2.95 (-4 dB): the least gain margin is at -540.
    db = ([0, 0.4, 0.8, 2.8, 3.2, 4], [20, -20, -20, -4, -4, -4])
    ph = ([0, 4], [-90, -700])
    freq, t = piecewise_loop(db, ph)
    r = stab.margins(list(freq), list(t))
    assert r["gm_db"] == pytest.approx(4.0, abs=1e-9)


def test_stab_positive_feedback_has_no_margin():
    freq = log_grid(1.0, 1e8, 40)
    t = -two_pole(freq, A0, P1, P2)
    fc, pm = two_pole_closed_form(A0, P1, P2)
    r = stab.margins(list(freq), list(t))
    assert r["pm_deg"] <= 0
    # phase is -180 - (the two poles' lag): margin is pm - 180
    assert r["pm_deg"] == pytest.approx(pm - 180, abs=0.1)


def rhp_pair_loop(freq, a0, f0, q, z, p2, rhp):
    """a0 (1 + s/z) / (complex pole pair at f0, Q q; in the right half plane if
    rhp) / (1 + s/p2)"""
    s = 1j * np.asarray(freq)
    sign = -1.0 if rhp else 1.0
    return a0 * (1 + s / z) / (((s / f0) ** 2 + sign * s / (q * f0) + 1) * (1 + s / p2))


@pytest.mark.parametrize("rhp", [True, False])
def test_stab_open_loop_rhp_pair_margin_is_modulo_360(rhp):
    # a resonance at 500 Hz, then |T| ~ a0 (f0/f)^2 (f/z) crossing 0 dB at fc
    # with the zero 3x below and the pole 3x above: margin atan(3) - atan(1/3)
    # = 53.13 deg either way; through a right-half-plane pair the unwrapped
    # phase climbs by 180, so 180 + phase alone would read 413 deg
    f0, q, fc = 500.0, 20.0, 1e7
    z, p2 = fc / 3, 3 * fc
    a0 = 1.0 / abs(rhp_pair_loop([fc], 1.0, f0, q, z, p2, rhp)[0])
    freq = log_grid(10.0, 1e9, 40)
    t = rhp_pair_loop(freq, a0, f0, q, z, p2, rhp)
    ph = stab.unwrapped_phase_deg(list(t))
    i = int(np.argmin(abs(np.log(freq / 1e5))))
    assert ph[i] == pytest.approx(180 if rhp else -180, abs=2)
    r = stab.margins(list(freq), list(t))
    expected = math.degrees(math.atan(3) - math.atan(1 / 3))
    assert r["crossings_hz"][-1] == pytest.approx(fc, rel=0.02)
    assert r["pm_deg"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("phase, pm", [(-135, 45), (225, 45), (-300, -120), (-400, -220),
                                       (60, -120), (-180, 0), (0, 180), (-360, -180)])
def test_stab_crossing_margin(phase, pm):
    assert stab.crossing_margin(phase) == pytest.approx(pm, abs=1e-9)


def test_stab_unwrap_keeps_lag_past_minus_180():
    # Four poles: phase runs to -360 without jumping back to 0 at -180.
    freq = log_grid(1e2, 1e9, 40)
    t = 100.0 / (1 + 1j * freq / 1e4) ** 4
    ph = stab.unwrapped_phase_deg(list(t))
    assert ph[0] == pytest.approx(-4 * math.degrees(math.atan(1e-2)), abs=1e-9)
    assert min(ph) < -350 and all(b <= a + 1e-9 for a, b in zip(ph, ph[1:]))
    fc = 1e4 * math.sqrt(100 ** 0.5 - 1)
    r = stab.margins(list(freq), list(t))
    assert r["pm_deg"] == pytest.approx(180 - 4 * math.degrees(math.atan(fc / 1e4)), abs=0.2)
    assert r["pm_deg"] < 0


@pytest.mark.parametrize("freq, t, match", [
    ([1.0], [10], "two points"),
    ([1.0, 2.0], [10], "two points"),
    ([1.0, 1.0, 3.0], [10, 5, 0.1], "rise"),
    ([1.0, 3.0, 2.0], [10, 5, 0.1], "rise"),
    ([1.0, 2.0, 3.0], [10, 5, 2], "no 0 dB crossing"),
    ([1.0, 2.0, 3.0], [0.5, 0.2, 0.1], "below 0 dB"),
    ([1.0, 2.0, 3.0], [1.0, 0.5, 0.1], "below 0 dB"),
    ([1.0, 2.0, 3.0], [0.0, 0.5, 0.1], "below 0 dB"),
])
def test_stab_rejects_unusable_curves(freq, t, match):
    with pytest.raises(ValueError, match=match):
        stab.margins(freq, [complex(v) for v in t])


def test_stab_load_curve_needs_both_columns(tmp_path):
    p = tmp_path / "stab_main.txt"
    write_table(p, ["frequency", "t_re"], [[1.0, 10.0], [2.0, 0.1]])
    with pytest.raises(ValueError, match="t_im"):
        stab.load_curve(str(p))


def test_stab_main_prints_figures(tmp_path):
    freq = log_grid(1e3, 1e8, 40)
    write_loop(tmp_path / "stab_pd.txt", freq, two_pole(freq, 1e3, 1e3, 2e6))
    write_loop(tmp_path / "stab_main.txt", freq, two_pole(freq, A0, P1, P2))
    write_loop(tmp_path / "stab_ea2.txt", freq, two_pole(freq, 1e3, 1e3, 3e6))
    fc_p, pm_p = two_pole_closed_form(1e3, 1e3, 2e6)
    fc_m, pm_m = two_pole_closed_form(A0, P1, P2)
    fc_e, pm_e = two_pole_closed_form(1e3, 1e3, 3e6)
    assert pm_e > pm_p + 3 and pm_p > pm_m + 3
    for res in (run_script("meas/stab.py", folder=tmp_path),
                run_script("meas/stab.py", env_dir=tmp_path)):
        assert res.returncode == 0, res.stdout + res.stderr
        fig = figures(res.stdout)
        assert set(fig) == {"pm_pd_deg", "pm_main_deg", "pm_ea2_deg", "pm_deg",
                            "fu_pd_hz", "fu_main_hz", "fu_ea2_hz",
                            "fpm_pd_hz", "fpm_main_hz", "fpm_ea2_hz",
                            "crossings_pd", "crossings_main", "crossings_ea2",
                            "gm_phase_crossings"}
        assert fig["pm_pd_deg"] == pytest.approx(pm_p, abs=0.1)
        assert fig["pm_main_deg"] == pytest.approx(pm_m, abs=0.1)
        assert fig["pm_ea2_deg"] == pytest.approx(pm_e, abs=0.1)
        assert fig["pm_deg"] == fig["pm_main_deg"]
        assert fig["fu_pd_hz"] == pytest.approx(fc_p, rel=2e-3)
        assert fig["fu_main_hz"] == pytest.approx(fc_m, rel=2e-3)
        assert fig["fu_ea2_hz"] == pytest.approx(fc_e, rel=2e-3)
        assert fig["fpm_pd_hz"] == fig["fu_pd_hz"]
        assert fig["crossings_pd"] == 1 and fig["crossings_main"] == 1
        assert fig["crossings_ea2"] == 1
        assert fig["gm_phase_crossings"] == 0


# three loops with margins 40, 60 and 80 deg (one pole at 10 kHz, the second
# placed for the margin), dealt to the breaks in every order
def _loop_with_margin(freq, pm):
    # T = a / ((1 + s/p1)(1 + s/p2)) with p1 = 10 Hz, crossing near 1 MHz
    p2 = 1e6 / math.tan(math.radians(90 - pm))
    a = 1e5 * math.sqrt(1 + (1e6 / p2) ** 2)
    return two_pole(freq, a, 10.0, p2)


@pytest.mark.parametrize("pms", [(40, 60, 80), (80, 40, 60), (60, 80, 40)])
def test_stab_least_margin_over_the_three_breaks(tmp_path, pms):
    freq = log_grid(1e2, 1e9, 40)
    for name, pm in zip(("pd", "main", "ea2"), pms):
        write_loop(tmp_path / f"stab_{name}.txt", freq, _loop_with_margin(freq, pm))
    res = run_script("meas/stab.py", folder=tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    fig = figures(res.stdout)
    for name, pm in zip(("pd", "main", "ea2"), pms):
        assert fig[f"pm_{name}_deg"] == pytest.approx(pm, abs=0.2)
    assert fig["pm_deg"] == pytest.approx(40, abs=0.2)


def test_stab_pd_break_with_a_late_crossing_sets_the_margin(tmp_path):
    # the pass drain's loop crosses near 10 kHz with ~90 deg, then a Q=50 peak
    # at 100 kHz crosses twice more with no margin; the last crossing decides
    a0, p1, f0, q = 1e3, 10.0, 1e5, 50.0
    freq = log_grid(1.0, 1e8, 200)
    write_loop(tmp_path / "stab_pd.txt", freq, resonant(freq, a0, p1, f0, q))
    write_loop(tmp_path / "stab_main.txt", freq, two_pole(freq, A0, P1, P2))
    write_loop(tmp_path / "stab_ea2.txt", freq, two_pole(freq, 1e3, 1e3, 3e6))
    res = run_script("meas/stab.py", folder=tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    fig = figures(res.stdout)
    assert fig["crossings_pd"] == 3
    assert fig["pm_deg"] == fig["pm_pd_deg"] and fig["pm_pd_deg"] < 0
    assert fig["fpm_pd_hz"] > fig["fu_pd_hz"] * 5


def test_stab_main_least_margin_from_ea2_and_gain_margin(tmp_path):
    freq = log_grid(1e2, 1e9, 40)
    write_loop(tmp_path / "stab_pd.txt", freq, two_pole(freq, A0, P1, P2))
    write_loop(tmp_path / "stab_main.txt", freq, two_pole(freq, A0, P1, P2))
    write_loop(tmp_path / "stab_ea2.txt", freq, 4.0 / (1 + 1j * freq / 1e5) ** 3)
    res = run_script("meas/stab.py", folder=tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    fig = figures(res.stdout)
    x = math.sqrt(4 ** (2 / 3) - 1)
    pm_e = 180 - 3 * math.degrees(math.atan(x))
    assert fig["pm_ea2_deg"] == pytest.approx(pm_e, abs=0.1)
    assert fig["pm_deg"] == fig["pm_ea2_deg"]
    assert fig["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert "gm_phase_crossings" not in fig


def _garble_last_row(p):
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:-1] + [lines[-1].replace("e", "x", 1)]) + "\n")


@pytest.mark.parametrize("which", ["pd", "ea2"])
@pytest.mark.parametrize("spoil", ["missing", "garbled", "no_crossing", "low_gain", "not_rising"])
def test_stab_main_fails_on_bad_input(tmp_path, spoil, which):
    freq = log_grid(1e3, 1e8, 40)
    for name in ("pd", "main", "ea2"):
        if name != which:
            write_loop(tmp_path / f"stab_{name}.txt", freq, two_pole(freq, A0, P1, P2))
    bad = tmp_path / f"stab_{which}.txt"
    if spoil == "missing":
        pass
    elif spoil == "garbled":
        write_loop(bad, freq, two_pole(freq, A0, P1, P2))
        _garble_last_row(bad)
    elif spoil == "no_crossing":
        write_loop(bad, freq, two_pole(freq, 1e9, P1, 1e12))
    elif spoil == "low_gain":
        write_loop(bad, freq, two_pole(freq, 0.5, P1, P2))
    elif spoil == "not_rising":
        write_loop(bad, freq[::-1], two_pole(freq[::-1], A0, P1, P2))
    res = run_script("meas/stab.py", folder=tmp_path)
    assert res.returncode != 0
    assert res.stdout.startswith("ERROR: stab:")
    assert "pm_deg =" not in res.stdout


# ------------------------------------------------------------------ stress
COLS = ["v_n1d", "v_fb", "v_cs", "v_n1", "v_vref", "v_ss"]


def quiet_waves(n=11, t_end=10e-6):
    """Steady regulation: every lv pair well below 1 V."""
    time = [t_end * k / (n - 1) for k in range(n)]
    w = {"v_n1d": 0.45, "v_fb": 0.60, "v_cs": 1.30, "v_n1": 0.50, "v_vref": 0.60, "v_ss": 1.00}
    return {"time": time, **{c: [w[c]] * n for c in COLS}}


def test_stress_device_table_matches_netlist():
    # Every sg13_lv instance in spice/ is in LV_DEVICES, with its nodes.
    found = {}
    for name in sorted(os.listdir(os.path.join(ROOT, "spice"))):
        if not name.endswith(".sp"):
            continue
        cell = None
        for line in open(os.path.join(ROOT, "spice", name)):
            f = line.split()
            if f and f[0].lower() == ".subckt":
                cell = f[1]
            if f and f[0][:1].lower() == "x" and "sg13_lv" in line.lower():
                found[f"{cell}.{f[0]}"] = {t: "v_" + f[1 + i].lower()
                                           for i, t in enumerate("dgsb")}
    assert found == dict(stress.LV_DEVICES)


def test_stress_quiet_case():
    r = stress.lv_max(quiet_waves(), stress.LV_DEVICES)
    # largest: XM1 d-s or XM2 g-s, 0.85 V (n1d - cs) first
    assert r.volts == pytest.approx(0.85)
    assert (r.device, stress.PAIRS[r.pair]) == (0, ("d", "s"))
    assert r.signed == pytest.approx(-0.85)
    assert r.time_s == 0.0


def test_stress_known_pair_late():
    # Power-down kick: n1 dips to -0.6 V at t = 7 us while cs is 1.2 V, so
    # XM2 d-s (n1 - cs) is -1.8 V; XM2 g-s (vref - cs) peaks at 0.9 V earlier.
    w = quiet_waves()
    w["v_cs"][7] = 1.2
    w["v_n1"][7] = -0.6
    w["v_vref"][3] = 0.6
    w["v_cs"][3] = -0.3
    r = stress.lv_max(w, stress.LV_DEVICES)
    assert r.volts == pytest.approx(1.8)
    assert stress.LV_DEVICES[r.device][0] == "napreg_ea1.XM2"
    assert stress.PAIRS[r.pair] == ("d", "s")
    assert r.signed == pytest.approx(-1.8)
    assert r.time_s == pytest.approx(7e-6)
    assert r.index == 6 + 1 + 1


def test_stress_known_pair_early_other_device():
    # XM1 gate (fb) pulled to 1.5 V over n1d at 0 V at t = 1 us: d-g = -1.5 V.
    w = quiet_waves()
    w["v_fb"][1] = 1.5
    w["v_n1d"][1] = 0.0
    w["v_n1"][9] = 1.45          # runner-up later on XM2: n1 - vref = 0.85
    r = stress.lv_max(w, stress.LV_DEVICES)
    assert r.volts == pytest.approx(1.5)
    assert stress.LV_DEVICES[r.device][0] == "napreg_ea1.XM1"
    assert stress.PAIRS[r.pair] == ("d", "g")
    assert r.time_s == pytest.approx(1e-6)
    assert r.index == 1


@pytest.mark.parametrize("k_big, k_small", [(2, 8), (8, 2)])
def test_stress_largest_early_or_late(k_big, k_small):
    w = quiet_waves()
    for k, v in ((k_big, 1.25), (k_small, 1.20)):
        for c in COLS:
            w[c][k] = 0.6
        w["v_vref"][k] = 0.6 + v / 2      # XM2 vref - cs = v, every other pair <= v/2
        w["v_cs"][k] = 0.6 - v / 2
    r = stress.lv_max(w, stress.LV_DEVICES)
    assert r.volts == pytest.approx(1.25)
    assert r.time_s == pytest.approx(w["time"][k_big])
    assert (r.device, stress.PAIRS[r.pair]) == (1, ("g", "s"))


@pytest.mark.parametrize("sign", [1, -1])
def test_stress_takes_magnitude_of_either_sign(sign):
    w = quiet_waves()
    w["v_cs"] = [0.0] * len(w["time"])
    for c in ("v_n1d", "v_fb", "v_n1", "v_vref"):
        w[c] = [0.0] * len(w["time"])
    w["v_fb"][4] = sign * 1.1
    w["v_fb"][6] = -sign * 1.0
    r = stress.lv_max(w, stress.LV_DEVICES)
    assert r.volts == pytest.approx(1.1)
    assert r.time_s == pytest.approx(w["time"][4])
    # fb is XM1's gate; d-g (n1d - fb) is the first pair that sees it
    assert (r.device, stress.PAIRS[r.pair]) == (0, ("d", "g"))
    assert r.signed == pytest.approx(-sign * 1.1)


@pytest.mark.parametrize("pair", range(6))
def test_stress_every_pair_is_seen(pair):
    # One device with four distinct nets: the largest pair is each in turn.
    dev = [("X", {"d": "v_d", "g": "v_g", "s": "v_s", "b": "v_b"})]
    a, b = stress.PAIRS[pair]
    n = 5
    w = {"time": [1e-6 * k for k in range(n)]}
    for t in "dgsb":
        w[f"v_{t}"] = [0.01 * "dgsb".index(t)] * n      # at most 30 mV apart
    w[f"v_{a}"][3] = 0.65                                # a - b = 1.3 V, others <= 0.68 V
    w[f"v_{b}"][3] = -0.65
    r = stress.lv_max(w, dev)
    assert (r.pair, r.volts, r.signed) == (pair, pytest.approx(1.3), pytest.approx(1.3))
    assert r.time_s == pytest.approx(3e-6)


@pytest.mark.parametrize("spoil, match", [
    ("missing_column", "v_vref"),
    ("short_column", "points"),
    ("not_time", "time"),
    ("backwards", "backwards"),
    ("one_point", "two"),
])
def test_stress_lv_max_rejects(spoil, match):
    w = quiet_waves()
    if spoil == "missing_column":
        del w["v_vref"]
    elif spoil == "short_column":
        w["v_fb"] = w["v_fb"][:-1]
    elif spoil == "not_time":
        w = {"frequency": w.pop("time"), **w}
    elif spoil == "backwards":
        w["time"][5], w["time"][6] = w["time"][6], w["time"][5]
    elif spoil == "one_point":
        w = {c: v[:1] for c, v in w.items()}
    with pytest.raises(ValueError, match=match):
        stress.lv_max(w, stress.LV_DEVICES)


def test_stress_lv_max_rejects_bad_device_table():
    with pytest.raises(ValueError):
        stress.lv_max(quiet_waves(), [("X", {"d": "v_n1", "g": "v_fb", "s": "v_cs"})])
    with pytest.raises(ValueError):
        stress.lv_max(quiet_waves(), [])


def write_stress(folder, w, cols=None, name="stress_lv.txt"):
    cols = cols or ["v_n1d", "v_fb", "v_cs", "v_n1", "v_vref", "v_ss"]
    write_table(folder / name, ["time"] + cols,
                [[w["time"][k]] + [w[c][k] for c in cols] for k in range(len(w["time"]))])


def test_stress_main_prints_figures(tmp_path):
    w = quiet_waves()
    w["v_cs"][7] = 1.2
    w["v_n1"][7] = -0.6
    write_stress(tmp_path, w, ["v_vref", "v_n1", "v_cs", "v_fb", "v_n1d", "v_ss"])
    # the short's window: XMSS g-s (ss - cs) largest, -1.3 V at 3 us
    s = quiet_waves()
    s["v_ss"][3] = 0.0
    write_stress(tmp_path, s, name="stress_short.txt")
    for res in (run_script("meas/stress.py", folder=tmp_path),
                run_script("meas/stress.py", env_dir=tmp_path)):
        assert res.returncode == 0, res.stdout + res.stderr
        fig = figures(res.stdout)
        assert fig == {"lv_max_v": pytest.approx(1.8), "lv_max_at_us": pytest.approx(7.0),
                       "lv_max_pair": 8,
                       "lv_short_max_v": pytest.approx(1.3), "lv_short_max_at_us": pytest.approx(3.0),
                       "lv_short_max_pair": 16}
        assert "napreg_ea1.XM2" in res.stderr and "napreg_ea1.XMSS" in res.stderr
        assert "=" not in res.stderr


@pytest.mark.parametrize("spoil", ["missing", "no_column", "short_row", "non_number", "nan",
                                   "one_row", "backwards"])
@pytest.mark.parametrize("name,good", [("stress_lv.txt", "stress_short.txt"),
                                       ("stress_short.txt", "stress_lv.txt")])
def test_stress_main_fails_on_bad_input(tmp_path, spoil, name, good):
    write_stress(tmp_path, quiet_waves(), name=good)
    w = quiet_waves()
    if spoil == "no_column":
        write_stress(tmp_path, w, ["v_n1d", "v_fb", "v_cs", "v_n1"], name=name)
    elif spoil == "one_row":
        write_stress(tmp_path, {c: v[:1] for c, v in w.items()}, name=name)
    elif spoil == "backwards":
        w["time"][5], w["time"][6] = w["time"][6], w["time"][5]
        write_stress(tmp_path, w, name=name)
    elif spoil != "missing":
        write_stress(tmp_path, w, name=name)
        p = tmp_path / name
        lines = p.read_text().splitlines()
        f = lines[4].split()
        if spoil == "short_row":
            f = f[:-1]
        elif spoil == "non_number":
            f[2] = "1.2.3"
        elif spoil == "nan":
            f[2] = "nan"
        lines[4] = " " + " ".join(f)
        p.write_text("\n".join(lines) + "\n")
    res = run_script("meas/stress.py", folder=tmp_path)
    assert res.returncode != 0
    assert res.stdout.startswith("ERROR: stress:")
    assert "lv_max" not in res.stdout


@pytest.mark.parametrize("script,name", [("meas/stab.py", "stab"), ("meas/stress.py", "stress")])
def test_main_without_folder(script, name):
    res = run_script(script)
    assert res.returncode != 0 and f"ERROR: {name}:" in res.stdout
