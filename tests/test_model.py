"""Tests of napreg's model (model/): the nodal solver, the parameter reading,
the closed form against the nodal model, and the parameter file's checks.

No ngspice is needed. The parameter set P below is typed in from the model
bench's run at tt (rounded); the block benches' tables are made here by
solving each block's own named elements with the nodal solver and writing
them in the layout of ngspice's wrdata, so that reading them back must give
the elements that made them.
"""
import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import closed_form, params, regulator  # noqa: E402
from model.nodal import Nodal  # noqa: E402

FREQ = np.logspace(1, 7, 121)  # the benches' grid: 20 points a decade, 10 Hz to 10 MHz


# typed in from the model bench at tt (10 mA), rounded
P = {
    "pass": {"g_mp": 87.2e-3, "C_mp": 3.71e-12, "C_gd": 1.01e-12, "g_ds": 0.875e-3,
             "C_ds": 5.99e-12, "C_gs": 7.70e-12, "g_gs": 1.4e-14, "C_gg": 0.0, "g_og": 2.47e-6,
             "C_og": 12.7e-15, "g_mbl": 0.421e-3, "C_nb": 0.182e-12},
    "ea2": {"g_m7": 93.8e-6, "G_6": 46.9e-6, "g_ds5": 0.699e-6, "g_m5": 138e-6,
            "C_gd5": 11.2e-15, "C_d5": 88.3e-15, "g_o2v": 0.317e-6, "g_o2g": 26.6e-9, "C_c": 16.04e-12,
            "C_g2v": 7.1e-15, "C_g2g": 25.5e-15, "g_msk": 115e-6, "g_mnc": 1.56e-6,
            "C_n1": 0.219e-12, "C_nb": 84e-15, "C_nc": 14.8e-15},
    "ea1": {"g_m3": 141.6e-6, "g_m4": 140.1e-6, "g_m1": 136.3e-6, "g_mT": 92.4e-6,
            "g_oT": 0.178e-6, "g_ds2": 0.391e-6, "g_o1v": 6.5e-12, "g_o1": 0.775e-6,
            "C_n1d": 0.529e-12, "C_m": 16.04e-12, "C_n1": 0.134e-12, "C_fb": 0.268e-12,
            "tau_fb": 1.78e-9,
            "C_ref": 0.255e-12, "C_pb": 0.113e-12},
    "ffc": {"C_o": 0.403e-12, "G_d3": 16.5257e-6, "C_d3": 35.0e-15, "g_mf3": 68.4e-6,
            "g_of": 85.7e-9, "G_f4": 16.44e-6, "G_p1": 17.1e-6, "C_gd3": 4.5e-15,
            "g_ob1": 0.104e-6, "C_gpv": 55.5e-15, "C_f": 2.03e-12, "g_b1": 9.27e-6,
            "g_b3": 27.4e-6, "C_fb": 2.9e-15, "C_nb": 17.4e-15},
    "div": {"R_t": 3153.0, "R_u": 56754.0, "R_f1": 59907.0, "R_f2": 59907.0,
            "g_vout_pgtap": 1 / 56754.0, "C_vout_pgtap": -8.43e-15,
            "g_vout_fb": 5.6e-12, "C_vout_fb": 0.79e-15,
            "g_pgtap_fb": 1 / 3153.0, "C_pgtap_fb": 1.71e-15,
            "g_vout": -3.5e-12, "C_vout": 24.7e-15, "g_pgtap": 2.9e-11, "C_pgtap": 25.4e-15,
            "g_fb": 1 / 59907.0, "C_fb": 16.9e-15},
    # the bias cell's lines against VIN (the low-frequency fractions are small
    # differences: pb's row holds five digits)
    "bias": {"g_pb_vin": -10.39658e-6, "C_pb_vin": -0.3749e-12, "g_pb_pb": 10.40283e-6,
             "C_pb_pb": 0.3916e-12, "g_pb_nb": 0.5309e-6, "C_pb_nb": 55.4e-15,
             "g_pb_nc": 0.0, "C_pb_nc": -0.25e-15,
             "g_nb_vin": -23.24970e-6, "C_nb_vin": 17.2e-15, "g_nb_pb": 23.23083e-6,
             "C_nb_pb": -47.1e-15, "g_nb_nb": 30.06e-6, "C_nb_nb": 84.6e-15,
             "g_nb_nc": 0.0, "C_nb_nc": 0.0,
             "g_nc_vin": -6.12938e-6, "C_nc_vin": 1.77e-15, "g_nc_pb": 6.05188e-6,
             "C_nc_pb": -2.35e-15, "g_nc_nb": 0.0, "C_nc_nb": 0.0, "g_nc_nc": 3.581e-6,
             "C_nc_nc": 14.6e-15},
    # the PG comparator's inputs (its tail follows pb at tt, so its VIN and pb
    # columns nearly cancel)
    "pgc": {"g_pgtap_vin": 0.0, "C_pgtap_vin": -44.4e-15, "g_pgtap_pb": 0.0,
            "C_pgtap_pb": 44.3e-15, "g_pgtap_pgtap": 2e-12, "C_pgtap_pgtap": 0.139e-12,
            "g_pgtap_vref": 0.0, "C_pgtap_vref": -0.125e-12,
            "g_vref_vin": 0.0, "C_vref_vin": -49.6e-15, "g_vref_pb": 0.0, "C_vref_pb": 49.4e-15,
            "g_vref_pgtap": 0.0, "C_vref_pgtap": -79.7e-15, "g_vref_vref": 2e-12,
            "C_vref_vref": 93.7e-15,
            "g_pb_vin": 0.0, "C_pb_vin": -31.3e-15, "g_pb_pb": 3e-12, "C_pb_pb": 32.0e-15,
            "g_pb_pgtap": 0.0, "C_pb_pgtap": -0.27e-15, "g_pb_vref": 0.0, "C_pb_vref": -0.48e-15},
    "bench": {"C_L": 50e-12, "R_ref": 1e3, "C_ref": 10e-12, "i_load": 10e-3, "temp": 27.0},
    "wire": {"vout": 100e-15, "fb": 10e-15, "pgtap": 10e-15, "pb": 30e-15, "nb": 30e-15,
             "nc": 20e-15, "gate": 40e-15},
    "dc": {"beta": 0.499999, "vref": 0.6, "fb_10m": 0.599973, "fb_0m1": 0.599979,
           "gate_10m": 1.0148, "gate_0m1": 1.29, "n1_10m": 0.6646, "n1_0m1": 0.6660,
           "i_div": 10.0e-6},
    "noise": {"freq": [10.0, 1e6], "ea1_n1": [2e-11, 2e-12], "ea2_gate": [1e-11, 1e-12],
              "pass_vout": [1e-10, 1e-10], "ffc_fb": [1e-13, 1e-13], "div_fb": [7e-13, 7e-13],
              "bias_pb": [1e-8, 1e-9], "bias_nb": [1e-7, 1e-8], "bias_nc": [1e-7, 1e-8]},
}


def db(x):
    return 20 * np.log10(np.abs(x))


# ------------------------------------------------------------------ the solver
def test_one_pole_one_zero():
    """R1 || C1 from the driven input to out, R2 to ground:
    H = R2 (1 + s R1 C1) / (R1 + R2 + s R1 R2 C1): zero at 1/(R1 C1), pole at
    (R1 + R2)/(R1 R2 C1); unequal values so that a swapped R or C shows."""
    r1, r2, c1 = 30e3, 10e3, 53e-12
    for f in (1e3, 1e5, 3e5, 1e6, 1e7):
        n = Nodal(["out"], f, fixed={"in": 1.0})
        n.conductance("in", "out", 1 / r1)
        n.capacitor("in", "out", c1)
        n.conductance("out", "gnd", 1 / r2)
        h = n.solve()["out"]
        s = 2j * math.pi * f
        want = r2 * (1 + s * r1 * c1) / (r1 + r2 + s * r1 * r2 * c1)
        assert abs(h - want) < 1e-12 * abs(want)
    # the zero sits below the pole: the gain rises from r2/(r1+r2) to 1
    lo = Nodal(["out"], 1e-3, fixed={"in": 1.0})
    lo.conductance("in", "out", 1 / r1)
    lo.capacitor("in", "out", c1)
    lo.conductance("out", "gnd", 1 / r2)
    assert abs(lo.solve()["out"] - 0.25) < 1e-6


def test_vccs_sign_and_port_current():
    """A transconductor that sinks g v_in from its load R inverts: v = -g R."""
    g, r = 2e-3, 5e3
    n = Nodal(["out"], 1e3, fixed={"in": 0.1})
    n.vccs("gnd", "out", "in", "gnd", g)
    n.conductance("out", "gnd", 1 / r)
    v = n.solve()
    assert abs(v["out"] - (-g * r * 0.1)) < 1e-12
    # a resistor from a driven node: the source gives it v/R, i.e. i(V) = -v/R
    m = Nodal(["x"], 1e3, fixed={"a": 2.0})
    m.conductance("a", "x", 1 / 1e3)
    m.conductance("x", "gnd", 1 / 3e3)
    m.solve()
    assert abs(m.port_current("a") - (-2.0 / 4e3)) < 1e-15


# ------------------------------------------------------------------ reading the benches
def write_table(path, freq, cols):
    """cols: {name: complex array} -> name_re, name_im columns, as wrdata writes them."""
    names = []
    for k in cols:
        names += [f"{k}_re", f"{k}_im"]
    with open(path, "w") as fh:
        fh.write(" frequency " + " ".join(names) + "\n")
        for i, f in enumerate(freq):
            vals = []
            for k in cols:
                vals += [cols[k][i].real, cols[k][i].imag]
            fh.write(" " + " ".join(f"{v: .16e}" for v in [f] + vals) + "\n")


def make_tables(folder, block, stamp, ports, probes, op_ports):
    """Drive each port of the block's own elements in turn, as its model bench does."""
    for drive in ports:
        cols = {n: np.zeros(len(FREQ), complex) for n in list(ports) + list(probes)}
        for i, f in enumerate(FREQ):
            c = Nodal(probes, f, fixed={n: (1.0 if n == drive else 0.0) for n in ports})
            stamp(c)
            v = c.solve()
            for n in ports:
                cols[n][i] = c.port_current(n)
            for n in probes:
                cols[n][i] = v[n]
        write_table(os.path.join(folder, f"{block}_ac_{op_ports[drive]}"), FREQ,
                    {(n if n not in probes else n): cols[n] for n in cols})


def check_same(got, want, names, rel=1e-6):
    for n in names:
        assert got[n] == pytest.approx(want[n], rel=rel, abs=1e-22), n


def test_read_pass(tmp_path):
    p = copy.deepcopy(P)
    make_tables(tmp_path, "pass", lambda c: regulator.stamp_pass(c, p),
                ["vin", "gate", "vout", "nb"], [],
                {"vin": "vvin", "gate": "vg", "vout": "vout", "nb": "vnb"})
    got, _ = params.pass_params(str(tmp_path))
    # g_og and C_og are read as what is left: compare with their own tolerance
    check_same(got, p["pass"], ["g_mp", "C_mp", "C_gd", "g_ds", "C_ds", "C_gs", "g_mbl", "C_nb"])
    assert got["g_og"] == pytest.approx(p["pass"]["g_og"], rel=1e-4)
    assert got["C_og"] == pytest.approx(p["pass"]["C_og"], rel=1e-3)


def ea2_s8(cc_on_s8):
    """P's ea2 with the sink drawn out (s8), Cc on s8 or on the gate."""
    a = dict(P["ea2"], g_m9=300e-6, g_mb9=55e-6, g_ds9=3.1e-6, g_ds8=2.2e-6, C_s8=61e-15,
             g_o2g=1.3e-9, C_gs9=47e-15, C_gd9=6.5e-15)
    a["C_c8"], a["C_c"] = (16.04e-12, 0.07e-12) if cc_on_s8 else (0.0, 16.04e-12)
    return a      # g_mnc stays in the file; the s8 form has XM9's g_m9 v_nc instead


@pytest.mark.parametrize("cc_on_s8", [False, True])
def test_read_ea2(tmp_path, cc_on_s8):
    """ea2 with s8 read: Cc from the gate to VOUT (as drawn in 405c563) or from
    VOUT to s8 (through XM9): the same reading gives either back."""
    p = copy.deepcopy(P)
    p["ea2"] = ea2_s8(cc_on_s8)
    make_tables(tmp_path, "ea2", lambda c: regulator.stamp_ea2(c, p),
                ["vin", "nb", "nc", "n1", "vout", "gate"], ["d5", "s8"],
                {"vin": "vvin", "nb": "vnb", "nc": "vnc", "n1": "vn1", "vout": "vout",
                 "gate": "vg"})
    got, _ = params.ea2_params(str(tmp_path))
    check_same(got, p["ea2"], ["g_m7", "G_6", "g_ds5", "g_m5", "C_gd5", "C_d5", "g_o2v",
                               "g_m9", "g_ds9", "g_ds8", "g_msk", "C_n1", "C_nb", "C_nc"],
               rel=1e-5)
    for k in ("g_mb9", "C_s8", "g_o2g", "C_gs9", "C_gd9", "C_g2g"):
        assert got[k] == pytest.approx(p["ea2"][k], rel=1e-3), k
    for k in ("C_c", "C_c8"):
        assert got[k] == pytest.approx(p["ea2"][k], rel=1e-4, abs=1e-17), k


def test_s8_form_is_the_lumped_sink_with_cc_on_the_gate():
    """Cc on the gate and a stiff cascode: the s8 form gives the lumped form's PSR."""
    a = ea2_s8(False)
    lumped = dict(a, g_mnc=0.0, g_o2g=a["g_o2g"] + a["g_ds9"] * a["g_ds8"] / (
        a["g_m9"] + a["g_mb9"] + a["g_ds9"] + a["g_ds8"]))
    lumped["C_g2g"] += a["C_gd9"]
    for k in ("g_m9", "g_mb9", "g_ds9", "g_ds8", "C_s8", "C_c8", "C_gs9", "C_gd9"):
        del lumped[k]
    p1, p2 = copy.deepcopy(P), copy.deepcopy(P)
    p1["ea2"], p2["ea2"] = a, lumped
    f = [1e3, 1e5, 1e6]
    assert np.all(abs(db(regulator.psr(p1, f)) - db(regulator.psr(p2, f))) < 0.3)


def test_read_ea1(tmp_path):
    p = copy.deepcopy(P)
    make_tables(tmp_path, "ea1", lambda c: regulator.stamp_ea1(c, p),
                ["vin", "pb", "fb", "vref", "vout", "n1"], ["n1d"],
                {"vin": "vvin", "pb": "vpb", "fb": "vfb", "vref": "vref", "vout": "vout",
                 "n1": "vn1"})
    got, _ = params.ea1_params(str(tmp_path))
    check_same(got, p["ea1"], ["g_m3", "g_m4", "g_m1", "g_mT", "g_oT", "g_ds2", "g_o1",
                               "C_n1d", "C_m", "C_n1", "C_fb", "tau_fb", "C_ref", "C_pb"],
               rel=1e-5)


def test_read_ffc(tmp_path):
    p = copy.deepcopy(P)
    make_tables(tmp_path, "ffc", lambda c: regulator.stamp_ffc(c, p),
                ["vin", "nb", "fb"], ["gp", "d3"],
                {"vin": "vvin", "nb": "vnb", "fb": "vfb"})
    got, _ = params.ffc_params(str(tmp_path))
    check_same(got, p["ffc"], ["C_o", "G_d3", "C_d3", "g_mf3", "g_of", "G_f4", "G_p1",
                               "C_gd3", "g_ob1", "C_gpv", "C_f", "g_b1", "g_b3", "C_fb", "C_nb"],
               rel=1e-4)


def test_read_div(tmp_path):
    p = copy.deepcopy(P)
    make_tables(tmp_path, "div", lambda c: regulator.stamp_div(c, p), ["vout", "pgtap", "fb"],
                [], {"vout": "vout", "pgtap": "vtap", "fb": "vfb"})
    got, _ = params.div_params(str(tmp_path))
    check_same(got, p["div"], ["R_t", "R_u", "R_f1", "R_f2", "C_vout_pgtap", "C_pgtap_fb",
                               "C_vout", "C_pgtap", "C_fb"])


def test_read_bias(tmp_path):
    p = copy.deepcopy(P)
    make_tables(tmp_path, "bias", lambda c: regulator.stamp_bias(c, p, 1.0),
                ["vin", "pb", "nb", "nc"], [],
                {"vin": "vvin", "pb": "vpb", "nb": "vnb", "nc": "vnc"})
    got = params.bias_params(str(tmp_path))
    check_same(got, p["bias"], [k for k in p["bias"] if abs(p["bias"][k]) > 0])
    # pb follows VIN to 0.07 %, nb takes 0.11 % of it: the low-frequency fractions
    k = params.bias_line_ripple(p)
    assert 1 - k["pb"].real == pytest.approx(6.6e-4, rel=0.05)
    assert k["nb"].real == pytest.approx(1.14e-3, rel=0.05)


def test_read_pgc(tmp_path):
    p = copy.deepcopy(P)
    make_tables(tmp_path, "pgc", lambda c: regulator.stamp_pgc(c, p),
                ["vin", "pb", "pgtap", "vref"], [],
                {"vin": "vvin", "pb": "vpb", "pgtap": "vtap", "vref": "vref"})
    got = params.pgc_params(str(tmp_path))
    check_same(got, p["pgc"], [k for k in p["pgc"] if abs(p["pgc"][k]) > 0])


def test_zero_crossing():
    x = np.linspace(0.59, 0.61, 201)
    assert params.zero_crossing(x, 3e-4 * (x - 0.6012), "line") == pytest.approx(0.6012, abs=1e-9)
    assert params.zero_crossing(x, -2e-4 * (x - 0.5931), "falling") == pytest.approx(0.5931, abs=1e-9)
    with pytest.raises(params.ParamError):
        params.zero_crossing(x, (x - 0.595) * (x - 0.605), "two zeros")
    with pytest.raises(params.ParamError):
        params.zero_crossing(x, x + 1, "none")


def test_output_error():
    p = copy.deepcopy(P)
    p["dc"].update(beta=0.4980, fb_10m=0.6003, fb_0m1=0.6009, vref=0.6)
    oe = regulator.output_error(p)
    assert oe["vout_10m_v"] == pytest.approx(0.6003 / 0.4980)
    assert oe["vout_0m1_v"] == pytest.approx(0.6009 / 0.4980)
    assert oe["ratio_err_pct"] == pytest.approx(-0.4)
    assert oe["offset_10m_mv"] == pytest.approx(0.3)
    assert oe["loadreg_mv"] == pytest.approx(0.6e-3 / 0.4980 * 1e3)


def test_rms():
    f = np.logspace(1, 6, 101)
    assert regulator.rms(f, np.full(len(f), 100e-9)) == pytest.approx(100e-9 * math.sqrt(1e6 - 10))
    # 1/f: the power is ln(f2/f1) per unit of f d^2; 20 points a decade keep the
    # trapezoids within 1 %
    d = np.sqrt(1e-12 / f)
    assert regulator.rms(f, d) == pytest.approx(math.sqrt(1e-12 * math.log(1e5)), rel=0.01)


# ------------------------------------------------------------------ the model itself
def test_psr_signs_and_ffc():
    """The native rejection is -78 dB at 180 degrees at low frequency (a0 < 0);
    the FFC's injection stands against the native term at 100 kHz (it gains),
    gives nothing at 1 kHz (no DC path), and g_mf3 = 0 is close to disconnected."""
    f = [1e3, 1e5]
    on, g0, off = (regulator.psr(P, f, v) for v in ("on", "gmf3_0", "off"))
    assert -80 < db(on[0]) < -76 and abs(np.angle(on[0], deg=True)) > 170
    assert abs(db(on[0]) - db(off[0])) < 0.2
    assert db(off[1]) - db(on[1]) > 6            # about 10 dB at tt
    assert abs(db(g0[1]) - db(off[1])) < 1
    # a swapped sign of the FFC's transconductance loses rejection instead
    p = copy.deepcopy(P)
    p["ffc"]["g_mf3"] = -P["ffc"]["g_mf3"]
    assert db(regulator.psr(p, [1e5], "on")[0]) > db(off[1])


def test_closed_form_exact_circuit():
    """Where its assumptions hold exactly (the three-node circuit of n1, the
    gate and VOUT, fb = beta0 v_out + R_p y_f v_in), the closed form's
    dominant terms match the nodal solution within 0.5 dB and 3 degrees; with
    Cc on the gate (C_x) and with Cc through an ideal current buffer (C_b)."""
    for buffered in (False, True):
        c = closed_form.lump(P)
        if buffered:
            c["C_b"], c["C_x"] = c["C_x"] - P["pass"]["C_gd"], P["pass"]["C_gd"]
        exact_circuit_check(c)


def exact_circuit_check(c):
    r1 = c["R_p"] / c["beta0"]
    r2 = c["R_p"] / (1 - c["beta0"])
    f = np.logspace(2, 6, 17)
    for ffc in (True, False):
        hc = closed_form.psr(c, f, ffc)
        for i, fi in enumerate(f):
            n = Nodal(["n1", "gate", "vout", "fb"], fi, fixed={"vin": 1.0})
            n.vccs("n1", "gnd", "fb", "gnd", c["g_m1"])
            n.conductance("n1", "gnd", c["G_1"])
            n.vccs("n1", "vin", "vin", "gnd", c["g_1v"])
            n.capacitor("n1", "vout", c["C_m"])
            n.vccs("gate", "gnd", "n1", "gnd", c["g_m2"])
            n.conductance("gate", "gnd", c["G_2"])
            n.vccs("gate", "vin", "vin", "gnd", c["y_2v"])
            n.capacitor("gate", "vin", c["C_gs"])
            n.capacitor("gate", "vout", c["C_x"])
            n.capacitor("vout", "gnd", c["C_b"])            # an ideal buffer's Cc
            n.vccs("gate", "gnd", "vout", "gnd", n.s * c["C_b"])
            n.vccs("vout", "vin", "vin", "gate", c["g_mp"])
            n.conductance("vout", "vin", c["g_ds"])
            n.capacitor("vout", "vin", c["C_ds"])
            n.capacitor("vout", "gnd", c["C_Lt"] - c["C_ds"])
            n.conductance("vout", "fb", 1 / r1)
            n.conductance("fb", "gnd", 1 / r2)
            if ffc:
                n.vccs("fb", "gnd", "vin", "gnd", closed_form.y_ffc(c, n.s))
            h = n.solve()["vout"]
            assert abs(db(h) - db(hc[i])) < 0.5, (ffc, fi, c["C_b"])
            assert abs(np.angle(h / hc[i], deg=True)) < 3, (ffc, fi, c["C_b"])


def test_closed_form_against_model():
    """The whole nodal model (internal nodes, bias lines, every parasitic)
    against the closed form from its lumped parameters: within 1 dB without
    the FFC and 2.5 dB with it (its doublet magnifies the small terms the
    closed form drops), 1 kHz to 300 kHz, where the loop gain is above 1."""
    c = closed_form.lump(P)
    f = np.logspace(3, 5.5, 11)
    for variant, ffc, tol in (("off", False, 1.0), ("on", True, 2.5)):
        hm = regulator.psr(P, f, variant)
        hc = closed_form.psr(c, f, ffc)
        assert np.max(np.abs(db(hm) - db(hc))) < tol, variant


def test_closed_form_sign_of_a0():
    """a0 = G_1 [g_mp (G_2 - y_2v) + G_2 g_ds] - g_m2 g_mp g_1v: negative here,
    where ea2 ties the gate to VIN harder than to itself (y_2v > G_2)."""
    k = closed_form.coefficients(closed_form.lump(P))
    assert k["a0"] < 0
    assert k["b0"] > 0 and k["b1"] > 0 and k["b2"] == pytest.approx(k["a2"])


def test_noise_density():
    """A block's Norton current reaches VOUT through the model's impedance:
    the divider's current at fb makes (R_f1 || R_f2)/beta x i at low frequency."""
    p = copy.deepcopy(P)
    for k in p["noise"]:
        if k != "freq":
            p["noise"][k] = [0.0, 0.0]
    p["bench"]["R_ref"] = 1e3
    p["noise"]["div_fb"] = [1e-12, 1e-12]
    p["bench"]["temp"] = -273.15  # VREF's resistor silent
    dens, parts = regulator.output_noise(p, [100.0])
    rp = P["div"]["R_f1"] * P["div"]["R_f2"] / (P["div"]["R_f1"] + P["div"]["R_f2"])  # noqa
    beta = P["div"]["R_f2"] / (P["div"]["R_f1"] + P["div"]["R_f2"])
    assert dens[0] == pytest.approx(1e-12 * rp / beta, rel=0.02)


# ------------------------------------------------------------------ the parameter file
def valid_params():
    p = copy.deepcopy(P)
    return p


def test_params_file_round_trip(tmp_path):
    path = tmp_path / "p.json"
    params.save(valid_params(), str(path))
    assert params.load(str(path))["pass"]["g_mp"] == P["pass"]["g_mp"]
    # with s8 read and Cc through XM9 (C_c a parasitic's reading, a hair under 0)
    p = valid_params()
    p["ea2"] = dict(ea2_s8(True), C_c=-1.1e-18)
    params.save(p, str(path))
    assert params.load(str(path))["ea2"]["C_c8"] == 16.04e-12


def test_params_file_missing(tmp_path):
    with pytest.raises(params.ParamError):
        params.load(str(tmp_path / "none.json"))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"pass": 3}', "nan"])
def test_params_file_garbled(tmp_path, text):
    path = tmp_path / "p.json"
    path.write_text(text)
    with pytest.raises(params.ParamError):
        params.load(str(path))


@pytest.mark.parametrize("edit", [
    lambda p: p["ea1"].pop("g_m1"),
    lambda p: p.pop("ffc"),
    lambda p: p["pass"].update(g_mp=float("nan")),
    lambda p: p["pass"].update(g_mp="87m"),
    lambda p: p["pass"].update(g_mp=-87e-3),
    lambda p: p["ea1"].update(C_m=0.0),
    lambda p: p["bias"].pop("g_nb_pb"),
    lambda p: p["noise"].update(div_fb=[1e-12]),
    lambda p: p["noise"].update(div_fb=[1e-12, -1e-12]),
    lambda p: p["ea2"].update(C_c=0.5e-12),                      # no Cc anywhere
    lambda p: p["ea2"].update(C_c=-16e-12),
    lambda p: p["ea2"].update(g_m9=300e-6),                      # s8 half there
    lambda p: p["ea2"].update(ea2_s8(True), C_c=-2e-15),         # below a parasitic's noise
    lambda p: p["ea2"].update(ea2_s8(True), g_m9=0.0),
])
def test_params_file_bad_value(tmp_path, edit):
    p = valid_params()
    edit(p)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(p))
    with pytest.raises(params.ParamError):
        params.load(str(path))


def test_bench_fails_outside_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    r = subprocess.run([sys.executable, "model/bench.py"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "ERROR: model" in r.stdout
    assert " = " not in r.stdout


def test_missing_bench_table(tmp_path):
    with pytest.raises(params.ParamError):
        params.pass_params(str(tmp_path))


# ------------------------------------------------------------------ the levers (model/levers.py)
from model import levers  # noqa: E402


def test_cc_form_gate_is_the_default():
    """Naming the drawn form (Cc gate to VOUT) changes nothing."""
    p = copy.deepcopy(P)
    p["ea2"]["cc_form"] = "gate"
    f = [1e4, 1e5, 1e6, 1e7]
    assert np.allclose(regulator.psr(p, f), regulator.psr(P, f), rtol=1e-12)


def test_buffer_stack_output_conductance():
    """The s8 stack that with_buffer builds (XM9 over XM8) has the output
    conductance the ea2 bench read as g_o2g, and a current into s8 reaches
    the gate (the buffer's gain g_m9 / (g_m9 + g_ds8 + s C_s8) at low frequency)."""
    a = levers.with_buffer(P, "cbuf_b")["ea2"]
    n = Nodal(["s8"], 10.0, fixed={"gate": 1.0, "nc": 0.0})
    n.vccs("s8", "gate", "nc", "s8", a["g_m9"])
    n.vccs("gate", "s8", "s8", "gnd", a["g_mb9"])
    n.conductance("gate", "s8", a["g_ds9"])
    n.conductance("s8", "gnd", a["g_ds8"])
    n.capacitor("s8", "gnd", a["C_s8"])
    n.solve()
    assert -n.port_current("gate") == pytest.approx(P["ea2"]["g_o2g"], rel=1e-6)


def test_finite_buffer_tends_to_the_ideal():
    """Cc on s8 with a very large g_m9 and no C_s8 is the ideal buffer, once
    XM9's gate nc is quiet (s8 follows nc, which carries VIN's ripple: the
    finite form keeps that path)."""
    q = copy.deepcopy(P)
    q["bias"]["g_nc_nc"] = 10.0                   # nc held at AC ground
    b = levers.with_buffer(q, "cbuf_b")
    b["ea2"].update(g_m9=10.0, C_s8=0.0, g_ds9=0.0, g_ds8=0.0)
    i = levers.with_buffer(q, "cbuf_ideal")
    i["ea2"].update(g_o2g=0.0, g_mnc=0.0)       # what the stack above has as well
    f = [1e3, 1e5, 1e6, 5e6]
    h_b, h_i = regulator.psr(b, f), regulator.psr(i, f)
    assert np.all(abs(db(h_b) - db(h_i)) < 0.05)
    assert np.all(abs(np.angle(h_b / h_i, deg=True)) < 0.5)


def test_buffer_takes_cc_off_the_gate():
    """Above the crossover the built circuit passes VIN through Cc; through a
    current buffer it does not: 1 MHz at least 3 dB lower, 10 kHz within 3 dB."""
    i = levers.with_buffer(P, "cbuf_ideal")
    built, buf = db(regulator.psr(P, [1e4, 1e6])), db(regulator.psr(i, [1e4, 1e6]))
    assert buf[1] < built[1] - 3
    assert abs(buf[0] - built[0]) < 3


def test_crossover_of_one_pole():
    """T = A / (1 + s/p) crosses at sqrt(A^2 - 1) p with 180 - atan(f_u/p) of margin."""
    a, fp = 1000.0, 1e3
    f = levers.grid(1e2, 1e8, 200)
    t = a / (1 + 1j * f / fp)
    fu, pm = regulator.crossover(f, t)
    want = math.sqrt(a * a - 1) * fp
    assert fu == pytest.approx(want, rel=1e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(want / fp)), abs=0.05)
    with pytest.raises(ValueError):
        regulator.crossover(f, 0.5 / (1 + 1j * f / fp))


def test_loop_gain_closes_to_the_regulator():
    """Opened at the pair's gate, the loop's return ratio T and the closed
    loop agree: fb's response to a test voltage at the pair's gate, with the
    loop closed through 1/(1 + T), is the regulator's (a check that the
    opening changes no load): v_fb(closed, test source in series) = T/(1+T)."""
    f = [1e3, 1e5, 6e5, 3e6]
    t = regulator.loop_gain(P, f)
    for fi, ti in zip(f, t):
        # series test source between fb and the pair's gate: v_fbx = v_fb + 1
        c = Nodal(regulator.nodes(P) + ["fbx"], fi, fixed={"vin": 0.0})
        regulator.stamp(c, P, fi, "on", fb_ctrl="fbx")
        c.vccs("gnd", "fbx", "fbx", "fb", 1e3)      # a stiff 1 V source from fb to fbx
        c.inject("fbx", 1e3)
        v = c.solve()
        assert v["fbx"] - v["fb"] == pytest.approx(1.0, rel=1e-6)
        assert -v["fb"] == pytest.approx(ti / (1 + ti), rel=1e-4)
    fl = levers.grid(1e3, 1e8, 50)
    fu, pm = regulator.crossover(fl, regulator.loop_gain(P, fl))
    assert 0.2e6 < fu < 2e6 and 45 < pm < 90


def test_k_of_is_the_low_frequency_injection():
    """The FFC's current into a held fb, well below its poles and without the
    first-order paths (g_of, g_ob1), is -w^2 k v_in."""
    f = 1e4
    p = copy.deepcopy(P)
    p["ffc"].update(g_of=0.0, g_ob1=0.0)
    c = Nodal(["gp", "d3"], f, fixed={"vin": 1.0, "fb": 0.0, "nb": 0.0})
    regulator.stamp_ffc(c, p, "on")
    c.solve()
    i_fb = -c.port_current("fb")          # into the fb source from the FFC
    w = 2 * math.pi * f
    assert abs(i_fb.real) == pytest.approx(w * w * levers.k_of(P), rel=0.02)
    assert abs(i_fb.imag) < 0.1 * abs(i_fb.real)


def test_best_k_is_a_minimum():
    b = levers.with_buffer(P, "cbuf_b")
    k = levers.best_k(b)
    h = lambda x: abs(regulator.psr(levers.scaled(b, "ffc", C_o=x), [1e5])[0])  # noqa: E731
    assert h(k) <= h(1.0) and h(k) <= h(k + 0.01) and h(k) <= h(max(k - 0.01, 0.0))


def test_lever_table_names_and_built_row():
    tab, ks = levers.table(P)
    lines = levers.printable(tab, ks, P)
    import re
    for k, v in lines.items():
        assert re.fullmatch(r"lever_[a-z0-9_]+", k) and math.isfinite(v), k
    built = db(regulator.psr(P, [1e5, 1e6]))
    assert lines["lever_built_100k_db"] == pytest.approx(built[0], abs=1e-9)
    assert lines["lever_built_1m_db"] == pytest.approx(built[1], abs=1e-9)
    off = db(regulator.psr(P, [1e5], "off")[0])
    assert lines["lever_ffc_off_100k_db"] == pytest.approx(off, abs=1e-9)
    # 50 pF of MIM at 1.5 fF/um2: about 0.033 mm2
    assert lines["lever_dec_50p_mim_mm2"] == pytest.approx(0.0333, rel=0.02)


# ------------------------------------------------------------------ the pass drain's return ratio
def _with_pass_gm(p, k):
    q = copy.deepcopy(p)
    q["pass"]["g_mp"] *= k
    q["pass"]["C_mp"] *= k
    return q


@pytest.mark.parametrize("f", [1e2, 1e5, 3e6, 4e7])
def test_pass_return_ratio_fits_the_asymptotic_gain_formula(f):
    # VOUT/VIN with the pass device's drain current scaled by k is
    # (H_inf k T + H_0) / (1 + k T) for the return ratio T of that current,
    # H_0 with it off and H_inf with it unbounded: the H_inf that each k gives
    # must be one number; a wrong sign or a wrong control voltage in T breaks it
    t = regulator.pass_return_ratio(P, [f])[0]
    h0 = regulator.psr(_with_pass_gm(P, 0.0), [f])[0]
    hinf = []
    for k in (0.1, 1.0, 10.0):
        h = regulator.psr(_with_pass_gm(P, k), [f])[0]
        hinf.append((h * (1 + k * t) - h0) / (k * t))
    assert abs(hinf[0] - hinf[2]) < 1e-6 * abs(hinf[1])
    assert abs(hinf[1] - hinf[2]) < 1e-6 * abs(hinf[1])
    # and the return ratio is the pass stage's: it scales with the drain current
    t2 = regulator.pass_return_ratio(_with_pass_gm(P, 2.0), [f])[0]
    assert t2 == pytest.approx(2 * t, rel=1e-9)


def test_pass_return_ratio_is_negative_feedback_with_a_late_crossing():
    f = levers.grid(1e2, 1e9, 50)
    t = regulator.pass_return_ratio(P, f)
    assert abs(t[0]) > 1e3 and t[0].real > 0
    from meas import stab
    r = stab.margins(list(f), list(t))
    # the pass stage's own loop crosses far above the outer loop's f_u
    fu, _ = regulator.crossover(levers.grid(1e3, 1e8, 50), regulator.loop_gain(P, levers.grid(1e3, 1e8, 50)))
    assert r["crossings_hz"][-1] > 10 * fu


def test_lever_table_has_the_pass_drain_margin():
    tab, _ = levers.table(P)
    for name in ("built", "cd_x0", "cd_x1p5", "cc_x0p75", "cn_3p", "gm5_x0p8"):
        assert math.isfinite(tab[name]["pd_pm_deg"]) and tab[name]["pd_fpm_mhz"] > 0
    # with Cc on the gate (this file), Cd's lever leaves the circuit as it is
    assert tab["cd_x0"]["pd_pm_deg"] == tab["built"]["pd_pm_deg"]
    assert tab["cc_x0p75"]["pd_pm_deg"] != tab["built"]["pd_pm_deg"]
