"""Tests of the sizing tables' pure code (sizing/ngrun.py, gmid.py, delay.py).

No ngspice is needed: sweeps and waveforms are synthetic with known answers,
and the runner is driven by a fake ngspice script.
"""

import math
import os
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sizing"))

import delay  # noqa: E402
import gmid  # noqa: E402
import ngrun  # noqa: E402
from ngrun import SizingError  # noqa: E402

# ---------------------------------------------------------------- EKV device
# I_D = IS ln^2(1 + e^x), x = (V_GS - VT) / (2 n U_T): exponential in weak
# inversion, square law in strong inversion, gm/ID = sigmoid(x) / (n U_T ln(1 + e^x)).
N_UT = 1.3 * 0.025852
VT = 0.5
IS = 2e-6
W_M = 10e-6
LAMBDA = 0.05     # gds = LAMBDA * ids   -> gm/gds = (gm/ID) / LAMBDA
CGG = 20e-15      # constant gate capacitance -> ft = gm / (2 pi CGG)


def ekv_x(v):
    return (np.asarray(v, float) - VT) / (2 * N_UT)


def ekv_ids(v):
    return IS * np.log1p(np.exp(ekv_x(v))) ** 2


def ekv_gm(v):
    x = ekv_x(v)
    return IS * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / (2 * N_UT)


def ekv_gmid(v):
    return ekv_gm(v) / ekv_ids(v)


def ekv_vdsat(v):
    return 0.1 + 0.5 * np.log1p(np.exp(ekv_x(v))) * 2 * N_UT


def ekv_sweep(v0=0.0, v1=1.5, step=0.005, leak=0.0):
    v = np.round(np.arange(v0, v1 + step / 2, step), 9)
    ids = ekv_ids(v) + leak   # leak: a constant current that does not follow V_GS
    gm = ekv_gm(v)
    return v, ids, gm, LAMBDA * ids, np.full_like(v, CGG), ekv_vdsat(v)


def solve_vgs(target, lo=0.0, hi=3.0):
    """V_GS where the EKV gm/ID equals target (bisection; without leakage gm/ID falls with V_GS)."""
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if ekv_gmid(mid) > target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def test_gmid_rows_match_closed_form():
    rows = gmid.gmid_rows(*ekv_sweep(), width_m=W_M)
    assert [r["gm_id"] for r in rows] == list(gmid.GMID_GRID)
    for r in rows:
        g = r["gm_id"]
        # the row's V_GS has the target gm/ID on the closed-form curve
        assert ekv_gmid(r["vgs_v"]) == pytest.approx(g, rel=2e-3)
        assert r["vgs_v"] == pytest.approx(solve_vgs(g), abs=1e-3)
        assert r["id_w"] == pytest.approx(float(ekv_ids(r["vgs_v"])) / W_M, rel=3e-3)
        assert r["gm_gds"] == pytest.approx(g / LAMBDA, rel=3e-3)
        assert r["ft_hz"] == pytest.approx(g * r["id_w"] * W_M / (2 * math.pi * CGG), rel=5e-3)
        assert r["vdsat_v"] == pytest.approx(float(ekv_vdsat(r["vgs_v"])), rel=2e-3)


def test_gmid_square_law_limit_catches_factor_two():
    # deep in strong inversion gm/ID -> 2 / V_ov: at gm/ID = 5, V_ov is close to 0.4 V
    rows = {r["gm_id"]: r for r in gmid.gmid_rows(*ekv_sweep(), width_m=W_M)}
    vov = rows[5.0]["vgs_v"] - VT
    assert 0.36 < vov < 0.42
    assert rows[5.0]["id_w"] == pytest.approx(IS * (vov / (2 * N_UT)) ** 2 / W_M, rel=0.05)
    # and id_w is per metre of width: halving W doubles it
    half = {r["gm_id"]: r for r in gmid.gmid_rows(*ekv_sweep(), width_m=W_M / 2)}
    assert half[10.0]["id_w"] == pytest.approx(2 * rows[10.0]["id_w"], rel=1e-12)


def test_gmid_rows_reject_wrong_signs_and_order():
    v, ids, gm, gds, cgg, vds = ekv_sweep()
    with pytest.raises(SizingError, match="ids"):
        gmid.gmid_rows(v, -ids, gm, gds, cgg, vds, W_M)          # PMOS current not flipped
    with pytest.raises(SizingError, match="gm"):
        gmid.gmid_rows(v, ids, -gm, gds, cgg, vds, W_M)
    with pytest.raises(SizingError, match="gds"):
        gmid.gmid_rows(v, ids, gm, -gds, cgg, vds, W_M)
    with pytest.raises(SizingError, match="increase"):           # sweep given in the other order
        gmid.gmid_rows(v[::-1], ids[::-1], gm[::-1], gds[::-1], cgg[::-1], vds[::-1], W_M)
    with pytest.raises(SizingError, match="increase"):           # PMOS V_GS left negative
        gmid.gmid_rows(-v, ids, gm, gds, cgg, vds, W_M)


def test_gmid_rows_catch_gm_off_by_two():
    v, ids, gm, gds, cgg, vds = ekv_sweep()
    with pytest.raises(SizingError, match="disagrees"):
        gmid.gmid_rows(v, ids, 2 * gm, gds, cgg, vds, W_M)
    with pytest.raises(SizingError, match="disagrees"):
        gmid.gmid_rows(v, ids, 0.5 * gm, gds, cgg, vds, W_M)


def test_gmid_rows_check_gds_against_twins():
    v, ids, gm, gds, cgg, vds = ekv_sweep()
    dv = 0.01
    lo, hi = ids - gds * dv, ids + gds * dv
    rows = gmid.gmid_rows(v, ids, gm, gds, cgg, vds, W_M, ids_dlo=lo, ids_dhi=hi, dvds=dv)
    assert rows[2]["gm_gds"] == pytest.approx(10.0 / LAMBDA, rel=3e-3)
    with pytest.raises(SizingError, match="disagrees"):
        gmid.gmid_rows(v, ids, gm, 2 * gds, cgg, vds, W_M, ids_dlo=lo, ids_dhi=hi, dvds=dv)
    with pytest.raises(SizingError, match="disagrees"):          # twins swapped: gds sign
        gmid.gmid_rows(v, ids, gm, gds, cgg, vds, W_M, ids_dlo=hi, ids_dhi=lo, dvds=dv)
    with pytest.raises(SizingError, match="together"):
        gmid.gmid_rows(v, ids, gm, gds, cgg, vds, W_M, ids_dlo=lo, dvds=dv)


def test_gmid_rows_pick_the_strong_inversion_crossing():
    # a leakage floor makes gm/ID rise, peak and fall: each target is crossed
    # twice, and the row must come from the falling (strong-inversion) side
    leak = 1e-11
    v, ids, gm, gds, cgg, vds = ekv_sweep(leak=leak)
    g_all = gm / ids
    k = int(np.argmax(g_all))
    assert 0 < k < v.size - 1 and g_all[0] < 15.0          # the hump is there
    rows = gmid.gmid_rows(v, ids, gm, gds, cgg, vds, W_M, grid=(15.0, 20.0))
    for r in rows:
        assert r["vgs_v"] > v[k]
        vv = r["vgs_v"]
        got = float(ekv_gm(vv) / (ekv_ids(vv) + leak))
        assert got == pytest.approx(r["gm_id"], rel=3e-3)


def test_gmid_rows_unreachable_is_nan_not_missing():
    # a device whose weak-inversion limit is about 1/(n U_T) = 29.75: ask for 35
    rows = gmid.gmid_rows(*ekv_sweep(), width_m=W_M, grid=(10.0, 35.0))
    assert len(rows) == 2
    assert math.isfinite(rows[0]["id_w"])
    for key in ("id_w", "gm_gds", "ft_hz", "vdsat_v", "vgs_v"):
        assert math.isnan(rows[1][key])


def test_gmid_rows_raise_when_sweep_misses_weak_inversion_or_strong_end():
    # starts in strong inversion: a high target is not known to be unreachable
    with pytest.raises(SizingError, match="weak inversion"):
        gmid.gmid_rows(*ekv_sweep(v0=0.7), width_m=W_M, grid=(20.0,))
    # ends too early: gm/ID = 5 lies beyond the sweep
    with pytest.raises(SizingError, match="not reached"):
        gmid.gmid_rows(*ekv_sweep(v1=0.6), width_m=W_M, grid=(5.0,))


def test_gmid_rows_reject_bad_arrays():
    v, ids, gm, gds, cgg, vds = ekv_sweep()
    with pytest.raises(SizingError):
        gmid.gmid_rows(v[:-1], ids, gm, gds, cgg, vds, W_M)
    bad = ids.copy()
    bad[100] = np.nan
    with pytest.raises(SizingError, match="non-finite"):
        gmid.gmid_rows(v, bad, gm, gds, cgg, vds, W_M)
    bad = ids.copy()
    bad[100] = 0.0
    with pytest.raises(SizingError):
        gmid.gmid_rows(v, bad, gm, gds, cgg, vds, W_M)


# ------------------------------------------------------ deck and data names
def _fake_sweep_data(device):
    """Parsed-wrdata dict for a device deck, every length an EKV device."""
    d = gmid.DEVICES[device]
    _, save = gmid.build_deck(device, "tt", "/kit/models", "x.dat")
    npts = int(round(d["vgs_max"] / gmid.VGS_STEP)) + 1
    v = np.arange(npts) * gmid.VGS_STEP
    v, ids, gm, gds, cgg, vds = ekv_sweep(0.0, v[-1], gmid.VGS_STEP)
    data = {"__scale__": d["pol"] * v}
    cols = {"ids": ids, "gm": gm, "gds": gds, "cgg": cgg / 2, "cgsol": cgg / 4, "cgdol": cgg / 4,
            "vdss": vds}
    for name in save:
        inst, par = name[1:-1].split("[")
        k = int(inst.split(".")[1][1:])
        if k >= gmid.TWIN_HI:
            data[name] = ids + gds * gmid.DVDS
        elif k >= gmid.TWIN_LO:
            data[name] = ids - gds * gmid.DVDS
        else:
            data[name] = cols[par]
    return data, save


@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_sweep_to_rows_uses_deck_names(device):
    data, save = _fake_sweep_data(device)
    rows = gmid.sweep_to_rows(device, "tt", data)
    assert len(rows) == len(gmid.DEVICES[device]["lengths"]) * len(gmid.GMID_GRID)
    r10 = [r for r in rows if r["gm_id"] == 10.0][0]
    # the total gate capacitance is cgg + cgsol + cgdol
    assert r10["ft_hz"] == pytest.approx(10.0 * r10["id_w"] * W_M / (2 * math.pi * CGG), rel=5e-3)
    data["__scale__"] = data["__scale__"][:-1]
    with pytest.raises(SizingError, match="points"):
        gmid.sweep_to_rows(device, "tt", data)


def test_build_deck_gmid():
    text, save = gmid.build_deck("sg13_hv_pmos", "ss_cold", "/kit/models", "o.dat")
    assert "set num_threads=1" in text
    assert "/kit/models/cornerMOShv.lib' mos_ss" in text and ".temp -40" in text
    assert "x1 d g 0 0 sg13_hv_pmos w=10u l=0.4u ng=1" in text
    assert "vd d 0 -0.5" in text and "dc vg 0 -1.8 -0.005" in text
    assert "@n.x3.nsg13_hv_pmos[vdss]" in save and "@n.x203.nsg13_hv_pmos[ids]" in save
    assert "wrdata o.dat " + " ".join(save) in text


def test_build_deck_delay():
    text, vecs = delay.build_deck("ff_hot", "/kit/models", "o.dat")
    assert "set num_threads=1" in text and "mos_ff" in text and ".temp 105" in text
    assert len(vecs) == 2 * len(delay.case_list()) == 2 * 5 * 2 * 2
    assert "pulse(0 1.9 1n 100p 100p 10n" in text


# ------------------------------------------------------------ wrdata parsing
GOOD = (" v-sweep  a  b \n"
        " 0.0  1.0  2.0\n"
        " 0.1  1.5  2.5\n"
        " 0.2  2.0  3.0\n")


def test_parse_wrdata_good():
    d = ngrun.parse_wrdata(GOOD, ["a", "b"])
    assert list(d["__scale__"]) == [0.0, 0.1, 0.2]
    assert list(d["b"]) == [2.0, 2.5, 3.0]


@pytest.mark.parametrize("text,match", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" v-sweep  a \n 0 1\n 1 2\n", "columns"),                     # a vector missing
    (" v-sweep  a  c \n 0 1 2\n 1 2 3\n", "column"),                # wrong vector
    (" v-sweep  a  b \n 0 1 2\n 1 2\n", "fields"),                  # ragged row
    (" v-sweep  a  b \n 0 1 2\n 1 2 x3\n", "numeric"),              # garbled number
    (" v-sweep  a  b \n 0 1 2\n 1 nan 3\n", "non-finite"),
    (" v-sweep  a  b \n 0 1 2\n", "rows"),                          # too short
])
def test_parse_wrdata_bad(text, match):
    with pytest.raises(SizingError, match=match):
        ngrun.parse_wrdata(text, ["a", "b"])


def test_check_log():
    ok = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nNo. of Data Rows : 3\n"
    ngrun.check_log(ok, temp_c=-40.0)
    with pytest.raises(SizingError, match="temperature"):
        ngrun.check_log(ok, temp_c=27.0)
    with pytest.raises(SizingError, match="no analysis"):
        ngrun.check_log("nothing\n", temp_c=27.0)
    with pytest.raises(SizingError, match="reported"):
        ngrun.check_log(ok + "Error: no such vector @n.x1.foo[gm]\n")
    with pytest.raises(SizingError, match="reported"):
        ngrun.check_log(ok + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


# ------------------------------------------------------------- fake ngspice
def _fake_ngspice(tmp_path, body):
    p = tmp_path / "fake_ngspice"
    p.write_text("#!/bin/sh\n" + body + "\n")
    p.chmod(p.stat().st_mode | stat.S_IXUSR)
    return str(p)


def test_run_decks_missing_output_raises(tmp_path):
    fake = _fake_ngspice(tmp_path, "echo ran; exit 0")
    with pytest.raises(SizingError, match="wrote no"):
        ngrun.run_decks([("a.sp", "* deck\n", "a.dat")], str(tmp_path), ngspice=fake)


def test_run_decks_nonzero_exit_raises(tmp_path):
    fake = _fake_ngspice(tmp_path, "echo oops; exit 1")
    with pytest.raises(SizingError, match="exit 1"):
        ngrun.run_decks([("a.sp", "* deck\n", "a.dat")], str(tmp_path), ngspice=fake)


def test_run_decks_stale_output_is_not_read(tmp_path):
    (tmp_path / "a.dat").write_text(GOOD)          # left from an earlier run
    fake = _fake_ngspice(tmp_path, "exit 0")
    with pytest.raises(SizingError, match="wrote no"):
        ngrun.run_decks([("a.sp", "* deck\n", "a.dat")], str(tmp_path), ngspice=fake)


def test_run_decks_garbled_output_raises_in_parse(tmp_path):
    fake = _fake_ngspice(tmp_path, "printf ' v-sweep a b\\n 0 1 **\\n' > a.dat; exit 0")
    [(log, out)] = ngrun.run_decks([("a.sp", "* deck\n", "a.dat")], str(tmp_path), ngspice=fake)
    with pytest.raises(SizingError):
        ngrun.parse_wrdata(out, ["a", "b"])


def test_run_decks_keeps_order(tmp_path):
    fake = _fake_ngspice(tmp_path, 'n=$(basename "$2" .sp); echo "$n" > "$n.dat"')
    jobs = [("d%d.sp" % i, "*\n", "d%d.dat" % i) for i in range(5)]
    res = ngrun.run_decks(jobs, str(tmp_path), ngspice=fake, workers=7)
    assert [o.strip() for _, o in res] == ["d%d" % i for i in range(5)]


# ----------------------------------------------------------------- crossings
def test_crossing_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert ngrun.crossing(t, v, 0.25, "rise") == pytest.approx(1.25)
    assert ngrun.crossing(t, v, 0.25, "fall") == pytest.approx(3.75)
    assert ngrun.crossing(t, v, 0.25, "fall", t_from=1.0) == pytest.approx(3.75)
    with pytest.raises(SizingError):
        ngrun.crossing(t, v, 0.25, "rise", t_from=2.0)
    with pytest.raises(SizingError):
        ngrun.crossing(t, v, 0.25, "fall", t_to=3.5)
    with pytest.raises(SizingError):
        ngrun.crossing(t, v, 2.0, "rise")
    with pytest.raises(SizingError):
        ngrun.crossing(t[::-1], v, 0.5, "rise")


def test_crossing_picks_the_first_of_several():
    # two rising edges of unequal slope, in both orders: the first one counts
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    steep_first = np.array([0.0, 1.0, 1.0, 0.0, 0.25, 0.75, 1.0])
    slow_first = np.array([0.0, 0.25, 0.75, 1.0, 0.0, 1.0, 1.0])
    assert ngrun.crossing(t, steep_first, 0.5, "rise") == pytest.approx(0.5)
    assert ngrun.crossing(t, slow_first, 0.5, "rise") == pytest.approx(1.5)
    assert ngrun.crossing(t, steep_first, 0.5, "rise", t_from=1.0) == pytest.approx(4.5)
    assert ngrun.crossing(t, slow_first, 0.5, "rise", t_from=2.0) == pytest.approx(4.5)


def _ramp(t, t0, v0, v1, width):
    return v0 + (v1 - v0) * np.clip((t - t0) / width, 0.0, 1.0)


def _inverter_waves(vdd, d_fall, d_rise, first="rise"):
    """Input with one rising and one falling 100 ps edge, output after known delays."""
    t = np.linspace(0.0, 10e-9, 20001)
    e = 100e-12
    t1, t2 = 1e-9, 5e-9
    if first == "rise":
        vin = _ramp(t, t1, 0, vdd, e) - _ramp(t, t2, 0, vdd, e)
        # input 50 % at t1 + e/2; output 50 % d_fall later (its own 200 ps ramp)
        vout = vdd - _ramp(t, t1 + e / 2 + d_fall - 100e-12, 0, vdd, 200e-12) \
            + _ramp(t, t2 + e / 2 + d_rise - 100e-12, 0, vdd, 200e-12)
    else:
        vin = vdd - _ramp(t, t1, 0, vdd, e) + _ramp(t, t2, 0, vdd, e)
        vout = _ramp(t, t1 + e / 2 + d_rise - 100e-12, 0, vdd, 200e-12) \
            - _ramp(t, t2 + e / 2 + d_fall - 100e-12, 0, vdd, 200e-12)
    return t, vin, vout


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_inverter_delays_known_and_not_swapped(first):
    t, vin, vout = _inverter_waves(1.2, d_fall=150e-12, d_rise=420e-12, first=first)
    tr, tf = delay.inverter_delays(t, vin, vout, 1.2)
    assert tr == pytest.approx(420e-12, abs=1e-12)
    assert tf == pytest.approx(150e-12, abs=1e-12)
    t, vin, vout = _inverter_waves(1.2, d_fall=420e-12, d_rise=150e-12, first=first)
    tr, tf = delay.inverter_delays(t, vin, vout, 1.2)
    assert tr == pytest.approx(150e-12, abs=1e-12)
    assert tf == pytest.approx(420e-12, abs=1e-12)


def test_inverter_delays_raise_on_unsettled_or_missing_edge():
    t, vin, vout = _inverter_waves(1.2, 150e-12, 420e-12)
    with pytest.raises(SizingError, match="settled"):
        delay.inverter_delays(t, vin, 0.7 * vout + 0.1, 1.2)   # never reaches the rails
    with pytest.raises(SizingError):
        delay.inverter_delays(t, vin, np.full_like(t, 1.2), 1.2)  # output stuck high
    with pytest.raises(SizingError):
        delay.inverter_delays(t, np.zeros_like(t), vout, 1.2)    # no input edge
    # the output falls only after the input has already fallen again: too slow
    t, vin, vout = _inverter_waves(1.2, 4.5e-9, 420e-12)
    with pytest.raises(SizingError):
        delay.inverter_delays(t, vin, vout, 1.2)


def test_rows_from_data_raise_on_short_transient():
    t = np.linspace(0, 5e-9, 100)
    data = {"__scale__": t}
    with pytest.raises(SizingError, match="ended"):
        delay.rows_from_data("tt", data)


def test_write_tables_header(tmp_path):
    p = tmp_path / "g.csv"
    rows = gmid.gmid_rows(*ekv_sweep(), width_m=W_M, grid=(10.0, 35.0))
    for r in rows:
        r.update(corner="tt", l_um=1.0)
    gmid.write_table(str(p), rows, "python3 sizing/gmid.py")
    lines = p.read_text().splitlines()
    assert lines[0].startswith("# GENERATED by sizing/gmid.py") and "do not edit by hand" in lines[0]
    assert lines[2] == ",".join(gmid.COLUMNS)
    assert lines[4] == "tt,1,35,nan,nan,nan,nan,nan"
