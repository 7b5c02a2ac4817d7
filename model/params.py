"""The model's parameters: read from the block benches' tables, written to and
read from one JSON file.

Every parameter comes from a model bench (benches/model_*.sp) run at the
whole regulator's operating point (the psr bench's run 1, same corner, 10 mA):
the block's ports are held there by sources and AC-driven one at a time, and
transconductances, conductances and capacitances are read from the port
currents (the port admittances), with the block's internal node voltage
(n1d, d5, gp, d3) where the model keeps that node. Nothing is read from a
device's @m[gm] (the drawn cells are extracted netlists, renumbered).

Reading points: conductances and transconductances at the lowest frequency
(10 Hz); capacitances as Im(Y)/w at 100 kHz, where the model is judged;
the capacitance of an internal node at 10 MHz, where its susceptance is
no longer small against its conductance (1 MHz for C_o).

An internal node's impedance level cannot be seen at the ports (scaling every
admittance at the node and the transconductance out of it together leaves
the ports unchanged), so each is fixed by a ratio of the circuit as drawn:
  d5 (ea2's PMOS mirror): M7 is two of M6's fingers, G_6 = g_m7/2;
  gp (FFC sense diode): Mp3 is four of Mp1's fingers, G_p1 = g_mf3/4;
  n1d (ea1's mirror): the pair gives n1d half of g_m1 (the tail node is
    common to two equal devices), which fixes g_m3.
The FFC's C_f then reads 2.0 pF at tt, its drawn value: a check of the ratio.

Sign convention of the tables: a port current is the current out of the
block into the node (ngspice's i(V) of the holding source), per volt of the
driven port; a block's admittance is minus that.
"""
import json
import math
import os
import re

import numpy as np

from meas.wrdata import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_LO = 10.0       # conductances and transconductances
F_C = 1e5         # capacitances between ports
F_HI = 1e7        # capacitances of internal nodes
F_CO = 1e6        # the FFC's C_o (its far plate d3 swings most there)


class ParamError(ValueError):
    """A parameter file or bench table that is missing, garbled or implausible."""


# ------------------------------------------------------------------ tables
def read_complex(path, names):
    """Return (freq, {name: complex array}) from a table of name_re, name_im columns."""
    cols = [f"{n}_{p}" for n in names for p in ("re", "im")]
    try:
        t = read_table(path, cols)
    except ValueError as exc:
        raise ParamError(str(exc)) from exc
    f = np.array(t["frequency"])
    return f, {n: np.array(t[f"{n}_re"]) + 1j * np.array(t[f"{n}_im"]) for n in names}


def read_real(path, name):
    try:
        t = read_table(path, [name])
    except ValueError as exc:
        raise ParamError(str(exc)) from exc
    keys = [k for k in t if k != name]
    return np.array(t[keys[0]]), np.array(t[name])


def _at(f, x, f0):
    """x at the grid frequency f0 (it must be on the grid, within 0.1 %)."""
    i = int(np.argmin(abs(np.log(f / f0))))
    if abs(f[i] / f0 - 1) > 1e-3:
        raise ParamError(f"{f0:g} Hz is not on the bench's frequency grid")
    return x[i]


class Drives:
    """A block's AC tables: drives[source][port] = complex array over freq."""

    def __init__(self, folder, block, sources, ports):
        self.d = {}
        self.f = None
        for src in sources:
            f, y = read_complex(os.path.join(folder, f"{block}_ac_{src}"), ports)
            if self.f is not None and (len(f) != len(self.f) or np.any(abs(f / self.f - 1) > 1e-9)):
                raise ParamError(f"{block}_ac_{src}: another frequency grid")
            self.f = f
            self.d[src] = y
        self.w = 2 * np.pi * self.f
        self.s = 1j * self.w

    def __call__(self, src, port):
        return self.d[src][port]

    def lo(self, x):
        return _at(self.f, x, F_LO)

    def c(self, x, f0=F_C):
        """Im(x)/w at f0: a capacitance."""
        return _at(self.f, x.imag / self.w, f0)


# ------------------------------------------------------------------ blocks
def pass_params(folder):
    """Pass PMOS (gate, source VIN, drain VOUT, well VIN) with the bleeder."""
    ports = ["vin", "gate", "vout", "nb"]
    d = Drives(folder, "pass", ["vvin", "vg", "vout", "vnb"], ports)
    p = {}
    p["g_mp"] = -d.lo(d("vg", "vout")).real                     # drain current per V_SG
    p["C_gd"] = d.c(d("vout", "gate"))                           # gate-drain (gate's row)
    # the drain's share of the channel charge follows V_SG: a transcapacitance
    # beside g_mp, so that VOUT's row is not the gate's row transposed
    p["C_mp"] = p["C_gd"] - d.c(d("vg", "vout"))
    p["g_ds"] = d.lo(d("vvin", "vout")).real - p["g_mp"]        # r_ds = 1/g_ds, VOUT to VIN
    p["C_ds"] = d.c(d("vvin", "vout")) - p["C_mp"]               # drain junction in the VIN well
    p["C_gs"] = d.c(d("vvin", "gate"))                           # gate-source, to VIN
    p["g_gs"] = d.lo(d("vvin", "gate")).real                     # gate pull-up's leakage, to VIN
    p["C_gg"] = -d.c(d("vg", "gate")) - p["C_gs"] - p["C_gd"]    # rest of the gate, to ground
    p["g_og"] = -d.lo(d("vout", "vout")).real - p["g_ds"]        # bleeder and discharge, to ground
    p["C_og"] = -d.c(d("vout", "vout")) - p["C_ds"] - p["C_gd"]  # VOUT's rest, to ground
    p["g_mbl"] = -d.lo(d("vnb", "vout")).real                    # bleeder current per volt of nb
    p["C_nb"] = -d.c(d("vnb", "nb"))                             # bleeder's gate on nb
    return p, d


def ea2_params(folder):
    """ea2: M5 (n1 -> d5), PMOS mirror M6:M7 = 1:2 into the gate, the sink
    XM8 (nb) under its cascode XM9 (nc), whose source is s8; Cc.

    The sink is read as drawn, s8 with its elements: XM9's drain current
    g_m9 (v_nc - v_s8) - g_mb9 v_s8 + g_ds9 (v_gate - v_s8) from the gate to
    s8, XM8's g_msk v_nb and g_ds8 from s8 to ground, s8's capacitance C_s8.
    Cc is read at both places it can be: C_c from the gate to VOUT (as drawn
    in 405c563) and C_c8 from VOUT to s8 (Cc through XM9 as a current buffer);
    the netlist decides which one is 16 pF and which one is its parasitic."""
    ports = ["vin", "nb", "nc", "n1", "vout", "gate", "d5", "s8"]
    d = Drives(folder, "ea2", ["vvin", "vnb", "vnc", "vn1", "vout", "vg"], ports)
    p = {}
    h_n1 = d("vn1", "d5")    # d5 per volt of n1
    h_vin = d("vvin", "d5")  # d5 per volt of VIN
    p["g_m7"] = d.lo(d("vn1", "gate") / -h_n1).real              # M7: gate current per V_SG7
    p["G_6"] = p["g_m7"] / 2                                     # M6 diode (M7 = 2 x M6)
    p["g_ds5"] = d.lo(p["G_6"] * (1 - h_vin) / h_vin).real       # M5 drain, d5 to ground
    p["g_m5"] = -d.lo(h_n1).real * (p["G_6"] + p["g_ds5"])       # M5: d5 sink per volt of n1
    # M5's C_gd: d5 follows VIN, so VIN drives n1 through it
    p["C_gd5"] = d.c(d("vvin", "n1") / h_vin)
    # d5: (G_6 + g_ds5 + s (C_d5 + C_gd5)) v_d5 = -(g_m5 - s C_gd5) v_n1
    p["C_d5"] = d.c(-(p["g_m5"] - d.s * p["C_gd5"]) / h_n1, F_HI) - p["C_gd5"]  # M6, M7 gates: d5 to VIN
    # s8. With the gate held, XM9 draws i9 = g_m9 v_nc - G9 v_s8 from the gate
    # (G9 = g_m9 + g_mb9 + g_ds9); XM9's C_gs9 (nc - s8) and C_gd9 (nc - gate)
    # are elements too. s8's KCL: i9 + s C_c8 (v_out - v_s8) + s C_gs9 (v_nc -
    # v_s8) = (g_ds8 + s C_s8) v_s8 + g_msk v_nb. Each drive's gate current is
    # -i9 plus what reaches the gate directly.
    s8 = {k: d(k, "s8") for k in ("vvin", "vnb", "vnc", "vout", "vg")}
    # nb drive: -i9 = G9 v_s8 is the gate's current (nothing else of nb's
    # reaches the gate), and s C_gs9 v_s8 nc's
    p["G_9"] = d.lo(d("vnb", "gate") / s8["vnb"]).real
    p["C_gs9"] = d.c(d("vnb", "nc") / s8["vnb"])                 # XM9's gate-source
    # gate drive: nc takes s C_gd9 v_gate + s C_gs9 v_s8
    p["C_gd9"] = d.c(d("vg", "nc") - d.s * p["C_gs9"] * s8["vg"])  # XM9's gate-drain
    # nc drive: i9 = -(gate's current - s C_gd9); s8's admittance with its
    # neighbours held, less G9: y8 = g_ds8 + s (C_s8 + C_c8 + C_gs9)
    i9_nc = -(d("vnc", "gate") - d.s * p["C_gd9"])
    y8 = (i9_nc + d.s * p["C_gs9"]) / s8["vnc"]
    p["g_ds8"] = d.lo(y8).real                                   # XM8's drain, s8 to ground
    p["g_m9"] = d.lo(i9_nc + p["G_9"] * s8["vnc"]).real          # XM9: per volt of nc
    # gate drive: i9 = g_ds9 - G9 v_s8 = y8 v_s8
    p["g_ds9"] = d.lo((p["G_9"] + y8) * s8["vg"]).real           # XM9's drain, gate to s8
    p["g_mb9"] = p["G_9"] - p["g_m9"] - p["g_ds9"]               # XM9's body (source above VSS)
    # VOUT drive: s C_c8 = (G9 + y8) v_s8; the gate takes s C_c v_out + G9 v_s8
    p["C_c8"] = d.c((p["G_9"] + y8) * s8["vout"])                # Cc through XM9: VOUT to s8
    p["C_c"] = d.c(d("vout", "gate") - p["G_9"] * s8["vout"])    # gate to VOUT
    p["C_s8"] = d.c(y8, F_HI) - p["C_c8"] - p["C_gs9"]           # s8 to ground
    p["g_msk"] = -d.lo((p["G_9"] + y8) * s8["vnb"]).real         # XM8: s8 sink per volt of nb
    via_d5 = p["g_m7"] * (1 - h_vin)                             # VIN -> gate through M7's V_SG
    via_s8 = p["G_9"] * s8["vvin"]                               # VIN -> gate through s8 (~0)
    p["g_o2v"] = d.lo(d("vvin", "gate") - via_d5 - via_s8).real  # gate to VIN (M7, boost r_ds)
    i9_g = p["g_ds9"] - p["G_9"] * s8["vg"]                      # XM9's current per volt of the gate
    p["g_o2g"] = -d.lo(d("vg", "gate") + i9_g).real - p["g_o2v"]  # gate to ground besides XM9
    p["C_g2v"] = d.c(d("vvin", "gate") - via_d5 - via_s8)        # gate to VIN (M7 drain in its well)
    p["C_g2g"] = (-d.c(d("vg", "gate") + i9_g) - p["C_c"] - p["C_g2v"]
                  - p["C_gd9"])                                  # gate to ground
    p["g_mnc"] = -d.lo(d("vnc", "gate")).real                    # the sink's current per volt of nc
    p["C_n1"] = -d.c(d("vn1", "n1") + d.s * p["C_gd5"] * (1 - h_n1))  # M5's C_gs: n1 to ground
    p["C_nb"] = -d.c(d("vnb", "nb"))                             # sink gates on nb
    # cascode gates on nc, less XM9's C_gs9 and C_gd9 (elements of their own)
    p["C_nc"] = -d.c(d("vnc", "nc") + d.s * p["C_gs9"] * (1 - s8["vnc"])) - p["C_gd9"]
    return p, d


def ea1_params(folder):
    """ea1: PMOS pair with tail (pb), NMOS mirror M3:M4 (n1d diode), Cm."""
    ports = ["vin", "pb", "fb", "vref", "vout", "n1", "n1d"]
    d = Drives(folder, "ea1", ["vvin", "vpb", "vfb", "vref", "vout", "vn1"], ports)
    h = {k: d.lo(d(k, "n1d")).real for k in ("vfb", "vpb", "vvin", "vn1")}
    y_f = d.lo(d("vfb", "n1")).real
    i_p = d.lo(d("vpb", "n1")).real
    i_v = d.lo(d("vvin", "n1")).real
    y_nn = -d.lo(d("vn1", "n1")).real
    p = {}
    # n1d: (g_m3 + s C_n1d) v_n1d = -g_m1/2 (v_fb - v_ref) + i_tail/2 + g_ds2 v_n1
    # n1 (held): i = g_m1/2 (v_fb - v_ref) + i_tail/2 - g_m4 v_n1d - g_ds2 v_n1 - ...
    # fb drive: y_f = -h_fb (g_m3 + g_m4); pb drive: i_p = (g_m3 - g_m4) h_pb
    p["g_m3"] = (y_f / -h["vfb"] + i_p / h["vpb"]) / 2           # mirror diode
    p["g_m4"] = p["g_m3"] - i_p / h["vpb"]                       # mirror output
    p["g_m1"] = -2 * p["g_m3"] * h["vfb"]                        # each pair device
    p["g_mT"] = -2 * p["g_m3"] * h["vpb"]                        # tail current per V_SG (VIN - pb)
    p["g_oT"] = 2 * p["g_m3"] * h["vvin"] - p["g_mT"]            # tail current per volt of VIN alone
    p["g_ds2"] = p["g_m3"] * h["vn1"]                            # M2's drain: n1 -> n1d via the pair
    p["g_o1v"] = i_v - (p["g_m3"] - p["g_m4"]) * h["vvin"]       # n1 to VIN
    p["g_o1"] = y_nn - p["g_o1v"] - p["g_ds2"] - p["g_m4"] * h["vn1"]  # n1 to ground (M4)
    p["C_n1d"] = d.c(-(p["g_m1"] / 2) / d("vfb", "n1d"), F_HI)   # mirror gates, n1d to ground
    p["C_m"] = d.c(d("vout", "n1"))                              # outer Miller, n1 to VOUT
    # n1 to ground (n1d's share, through M2's drain and the mirror, taken off)
    p["C_n1"] = -d.c(d("vn1", "n1") + p["g_m4"] * d("vn1", "n1d")) - p["C_m"]
    p["C_fb"] = -d.c(d("vfb", "fb"))                             # M1's gate on fb
    # the tail's ripple moves the pair's common source, and M1's C_gs carries
    # it into fb: i_fb = s tau_fb i_tail (tau_fb ~ C_gs1 / (2 g_m1))
    p["tau_fb"] = d.c(d("vpb", "fb")) / -p["g_mT"]
    p["C_ref"] = -d.c(d("vref", "vref"))                         # M2's gate on VREF
    p["C_pb"] = -d.c(d("vpb", "pb"))                             # tail and soft-start gates, pb to VIN
    return p, d


def ffc_params(folder):
    """FFC: C_f on the sense diode Mp1 (gp), Mp3 (g_mf3) into R_d3 || C_d3 (d3), C_o into fb.
    Mp1 and Mp3 take their sources through limiters in triode (spice/napreg_ffc.sp);
    small-signal they only degenerate g_mf3 and G_p1 alike, which the fit takes in."""
    ports = ["vin", "nb", "fb", "gp", "d3"]
    d = Drives(folder, "ffc", ["vvin", "vnb", "vfb"], ports)
    p = {}
    p["C_o"] = _at(d.f, (d("vvin", "fb") / (d.s * d("vvin", "d3"))).real, F_CO)  # d3 -> fb
    h_gp, h_d3 = d("vvin", "gp"), d("vvin", "d3")
    a = 1 - h_gp                                 # V_SG of Mp1 and Mp3 per volt of VIN
    # d3 (fb driven through C_o): Mp3's C_gd and the wiring, gp to d3 (C_gd3),
    # move gp, and Mp3 feeds that back into d3 (a Miller capacitance that the
    # model makes itself from C_gd3 and g_mf3, so it is taken out here):
    #   s C_o / h_d3 = G_d3 + s (C_d3 + C_o + C_gd3) + (g_mf3 - s C_gd3) h_gp / h_d3
    # C_gd3 needs gp's admittance (G_p1 from g_mf3): a few passes settle it.
    hf_gp, hf_d3 = d("vfb", "gp"), d("vfb", "d3")
    p["C_gd3"] = p["g_mf3"] = 0.0
    for _ in range(4):
        y = d.s * p["C_o"] / hf_d3 - (p["g_mf3"] - d.s * p["C_gd3"]) * hf_gp / hf_d3
        p["G_d3"] = _at(d.f, y.real, F_C)
        c_d3 = _at(d.f, y.imag / d.w, F_C)                        # C_d3 + C_o + C_gd3
        y_d3 = p["G_d3"] + d.s * c_d3
        # current VIN pushes into d3: g_mf3 (v_in - v_gp) + g_of v_in
        i_d3 = y_d3 * h_d3 - d.s * p["C_gd3"] * h_gp
        p["g_mf3"] = _at(d.f, i_d3.imag / a.imag, F_C)           # Mp3: d3 current per V_SG
        p["G_p1"] = p["g_mf3"] / 4                               # Mp1 diode (Mp3 = 4 x Mp1)
        y_gp0 = p["G_p1"] + p["G_p1"] * a / h_gp                 # gp's admittance, near enough
        p["C_gd3"] = _at(d.f, (y_gp0 * hf_gp / (d.s * hf_d3)).real, F_C)
    p["C_d3"] = c_d3 - p["C_o"] - p["C_gd3"]                     # d3 to ground
    p["g_of"] = d.lo(i_d3 - p["g_mf3"] * a).real                 # Mp3's drain to VIN (1/r_of)
    p["G_f4"] = p["G_d3"] - p["g_of"]                            # R_d3, d3 to ground
    # gp: (G_p1 + s C_gpv)(v_in - v_gp) + s C_gd3 (v_d3 - v_gp) = (g_ob1 + s C_f) v_gp,
    # so with q = (1 - h_gp)/h_gp:  r = g_ob1 + s C_f - s C_gpv q
    q = a / h_gp
    r = p["G_p1"] * q + d.s * p["C_gd3"] * (h_d3 - h_gp) / h_gp
    p["g_ob1"] = d.lo(r).real                                    # Mp1's sink, gp to ground
    p["C_gpv"] = _at(d.f, (r.real - p["g_ob1"]) / (d.w * q.imag), F_HI)  # Mp1, Mp3 gates: gp to VIN
    p["C_f"] = _at(d.f, (r.imag + d.w * p["C_gpv"] * q.real) / d.w, F_C)  # gp to ground
    y_gp = p["G_p1"] + p["g_ob1"] + d.s * (p["C_f"] + p["C_gpv"] + p["C_gd3"])
    p["g_b1"] = -d.lo(y_gp * d("vnb", "gp")).real                # gp's sink per volt of nb
    p["g_b3"] = -d.lo(y_d3 * d("vnb", "d3")
                      + (p["g_mf3"] - d.s * p["C_gd3"]) * d("vnb", "gp")).real  # d3's sink
    p["C_fb"] = d.c(-d("vfb", "fb") - d.s * p["C_o"] * (1 - d("vfb", "d3")))    # fb to ground
    p["C_nb"] = -d.c(d("vnb", "nb"))                             # sink gates on nb
    return p, d


DIV_NODES = ("vout", "pgtap", "fb")


def div_params(folder):
    """Divider: a passive RC network on VOUT, the PG tap and fb. Each pair of
    nodes gets the conductance and capacitance between them (-Y_ab), each node
    what is left to ground (the row's sum). The tap unit is R_t (fb to the
    tap), the other 18 units R_u (tap to VOUT): R_f1 = R_t + R_u; R_f2 is fb to
    ground. A uniform RC string lumps into capacitances to ground at its ends
    and a negative one between them (its current lags: Y21 = (1 - sRC/6)/R)."""
    src = {"vout": "vout", "pgtap": "vtap", "fb": "vfb"}
    d = Drives(folder, "div", list(src.values()), list(DIV_NODES))
    y = {(a, b): -d(src[b], a) for a in DIV_NODES for b in DIV_NODES}  # into the block
    p = {}
    for i, a in enumerate(DIV_NODES):
        for b in DIV_NODES[i + 1:]:
            p[f"g_{a}_{b}"] = -d.lo(y[(a, b)]).real
            p[f"C_{a}_{b}"] = -d.c(y[(a, b)])
        p[f"g_{a}"] = d.lo(sum(y[(a, b)] for b in DIV_NODES)).real
        p[f"C_{a}"] = d.c(sum(y[(a, b)] for b in DIV_NODES))
    p["R_t"] = 1 / p["g_pgtap_fb"]
    p["R_u"] = 1 / p["g_vout_pgtap"]
    p["R_f1"] = p["R_t"] + p["R_u"]
    p["R_f2"] = 1 / p["g_fb"]
    return p, d


PGC_ROWS = ("pgtap", "vref", "pb")
PGC_COLS = ("vin", "pb", "pgtap", "vref")


def pgc_params(folder):
    """PG comparator's inputs: the tap, VREF and pb rows against VIN, pb, the
    tap and VREF, each g + s C (names g_<row>_<column>)."""
    src = {"vin": "vvin", "pb": "vpb", "pgtap": "vtap", "vref": "vref"}
    d = Drives(folder, "pgc", [src[c] for c in PGC_COLS], list(PGC_ROWS))
    p = {}
    for r in PGC_ROWS:
        for c in PGC_COLS:
            y = -d(src[c], r)
            p[f"g_{r}_{c}"] = d.lo(y).real
            p[f"C_{r}_{c}"] = d.c(y)
    return p


LINES = ("pb", "nb", "nc")
BIAS_COLS = ("vin",) + LINES


def bias_params(folder):
    """Bias cell: the lines pb, nb, nc as a three-port with VIN, each entry
    g + s C: a line's own output admittance (pb: the m3 diode to VIN; nb: the
    m1 diode), the copies between lines (nb from pb's V_SG through m4), and
    each line's ripple current from VIN. Names: g_<line>_<column>."""
    d = Drives(folder, "bias", [f"v{c}" for c in BIAS_COLS], list(LINES))
    p = {}
    for line in LINES:
        for col in BIAS_COLS:
            y = -d(f"v{col}", line)  # current into the cell at `line` per volt of `col`
            p[f"g_{line}_{col}"] = d.lo(y).real
            p[f"C_{line}_{col}"] = d.c(y)
    return p


def bias_line_ripple(p, f=10.0):
    """Each line's ripple per volt of VIN with the lines unloaded: {line: complex}."""
    b, s = p["bias"], 2j * np.pi * f
    y = np.array([[b[f"g_{r}_{c}"] + s * b[f"C_{r}_{c}"] for c in LINES] for r in LINES])
    yv = np.array([b[f"g_{r}_vin"] + s * b[f"C_{r}_vin"] for r in LINES])
    v = np.linalg.solve(y, -yv)
    return dict(zip(LINES, v))


def noise_params(folder):
    """Short-circuit noise current densities (A/rtHz) at each block's port
    (the bias lines' too), on one grid."""
    out = {}
    files = {"ea1_n1": "ea1_noise", "ea2_gate": "ea2_noise", "pass_vout": "pass_noise",
             "ffc_fb": "ffc_noise", "div_fb": "div_noise", "bias_pb": "bias_noise_pb",
             "bias_nb": "bias_noise_nb", "bias_nc": "bias_noise_nc"}
    freq = None
    for key, name in files.items():
        f, x = read_real(os.path.join(folder, name), "onoise_spectrum")
        if freq is None:
            freq = f
        elif len(f) != len(freq) or np.any(abs(f / freq - 1) > 1e-9):
            raise ParamError(f"{name}: another frequency grid")
        out[key] = [float(v) for v in x]
    out["freq"] = [float(v) for v in freq]
    return out


# ------------------------------------------------------------------ DC chain
def zero_crossing(x, y, what):
    """The x where y (sampled, monotonic near its zero) crosses zero, linearly."""
    x, y = np.asarray(x), np.asarray(y)
    sgn = np.sign(y)
    on = list(np.nonzero(sgn == 0)[0])                      # samples right on zero
    across = list(np.nonzero(sgn[:-1] * sgn[1:] < 0)[0])    # sign changes between samples
    if len(on) + len(across) != 1:
        raise ParamError(f"{what}: {len(on) + len(across)} zero crossings in the swept range "
                         "(need one)")
    if on:
        return float(x[on[0]])
    i = across[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def gate_for_load(folder, i_out):
    """Gate voltage at which the pass block gives i_out into VOUT (pass_dc)."""
    g, i = read_real(os.path.join(folder, "pass_dc"), "iout")
    return zero_crossing(g, i - i_out, f"pass_dc: gate for {i_out:g} A")


def zero_of(folder, name, col):
    x, y = read_real(os.path.join(folder, name), col)
    return zero_crossing(x, y, name)


# ------------------------------------------------------------------ wires
def wire_loads(path=os.path.join(ROOT, "spice", "napreg.sp")):
    """The top level's estimated wire loads: {net: farads} from its XCW lines."""
    out = {}
    pat = re.compile(r"^XCW\d+\s+(\S+)\s+vss\s+cparasitic\s+c=(\S+)", re.IGNORECASE)
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise ParamError(f"{path}: cannot read ({exc})") from exc
    for ln in lines:
        m = pat.match(ln.strip())
        if m:
            v = m.group(2).lower()
            out[m.group(1).lower()] = float(v[:-1]) * units[v[-1]] if v[-1] in units else float(v)
    if "vout" not in out or "fb" not in out:
        raise ParamError(f"{path}: no wire load on vout or fb")
    return out


# ------------------------------------------------------------------ file
# what every parameter file must hold: block -> names, each a finite number
SCHEMA = {
    "pass": ["g_mp", "C_mp", "C_gd", "g_ds", "C_ds", "C_gs", "g_gs", "C_gg", "g_og", "C_og",
             "g_mbl", "C_nb"],
    "ea2": ["g_m7", "G_6", "g_ds5", "g_m5", "C_gd5", "C_d5", "g_o2v", "g_o2g", "C_c", "C_g2v", "C_g2g",
            "g_msk", "g_mnc", "C_n1", "C_nb", "C_nc"],
    "ea1": ["g_m3", "g_m4", "g_m1", "g_mT", "g_oT", "g_ds2", "g_o1v", "g_o1", "C_n1d", "C_m",
            "C_n1", "C_fb", "tau_fb", "C_ref", "C_pb"],
    "ffc": ["C_o", "G_d3", "C_d3", "g_mf3", "g_of", "G_f4", "G_p1", "C_gd3", "g_ob1", "C_gpv",
            "C_f",
            "g_b1", "g_b3", "C_fb", "C_nb"],
    "div": ["R_t", "R_u", "R_f1", "R_f2"]
           + [f"{gc}_{a}_{b}" for a, b in (("vout", "pgtap"), ("vout", "fb"), ("pgtap", "fb"))
              for gc in ("g", "C")]
           + [f"{gc}_{a}" for a in ("vout", "pgtap", "fb") for gc in ("g", "C")],
    "pgc": [f"{gc}_{r}_{c}" for r in ("pgtap", "vref", "pb") for c in ("vin", "pb", "pgtap", "vref")
            for gc in ("g", "C")],
    "bias": [f"{gc}_{r}_{c}" for r in ("pb", "nb", "nc") for c in ("vin", "pb", "nb", "nc")
             for gc in ("g", "C")],
    "bench": ["C_L", "R_ref", "C_ref", "i_load", "temp"],
    "wire": ["vout", "fb", "pgtap", "pb", "nb", "nc", "gate"],
    "dc": ["beta", "vref", "fb_10m", "fb_0m1", "gate_10m", "gate_0m1", "n1_10m", "n1_0m1",
           "i_div"],
}
EA2_S8 = ["g_m9", "g_mb9", "g_ds9", "g_ds8", "C_s8", "C_c8", "C_gs9", "C_gd9"]
# parameters that a working circuit has positive (a sign slip or a dead block
# shows here first)
POSITIVE = ["pass.g_mp", "pass.C_gs", "pass.C_gd", "pass.g_ds", "ea2.g_m7", "ea2.g_m5",
            "ea1.g_m1", "ea1.g_m3", "ea1.C_m", "ffc.g_mf3", "ffc.C_f", "ffc.C_o",
            "ffc.G_p1", "ffc.G_f4", "div.R_f1", "div.R_f2", "bias.g_nb_nb", "bias.g_pb_pb",
            "bench.C_L", "dc.beta"]


def _finite(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamError(f"{where}: not a finite number ({x!r})")


def validate(p):
    """Raise ParamError unless p holds every parameter, each finite, the curves whole."""
    if not isinstance(p, dict):
        raise ParamError("parameters: not a JSON object")
    for block, names in SCHEMA.items():
        if not isinstance(p.get(block), dict):
            raise ParamError(f"parameters: no block {block!r}")
        for n in names:
            if n not in p[block]:
                raise ParamError(f"parameters: {block}.{n} missing")
            _finite(p[block][n], f"{block}.{n}")
    for key in POSITIVE:
        block, n = key.split(".")
        if p[block][n] <= 0:
            raise ParamError(f"parameters: {key} = {p[block][n]!r}, not positive")
    # ea2's sink as drawn (s8): all of its elements or none (files before it)
    a = p["ea2"]
    if any(k in a for k in EA2_S8):
        for k in EA2_S8:
            if k not in a:
                raise ParamError(f"parameters: ea2.{k} missing (ea2 has s8's other elements)")
            _finite(a[k], f"ea2.{k}")
        if a["g_m9"] <= 0:
            raise ParamError(f"parameters: ea2.g_m9 = {a['g_m9']!r}, not positive")
    # Cc is where the netlist has it: one place reads ~16 pF, the other its
    # parasitic (zero within the reading's noise, under 1 fF either way)
    places = [k for k in ("C_c", "C_c8") if k in a]
    for k in places:
        if a[k] < -1e-15:
            raise ParamError(f"parameters: ea2.{k} = {a[k]!r}, negative")
    if sum(a[k] for k in places) <= 1e-12:
        raise ParamError("parameters: ea2 has no Cc (C_c + C_c8 under 1 pF)")
    nz = p.get("noise")
    if not isinstance(nz, dict) or "freq" not in nz:
        raise ParamError("parameters: no noise densities")
    n = len(nz["freq"])
    for key in ["ea1_n1", "ea2_gate", "pass_vout", "ffc_fb", "div_fb", "bias_pb", "bias_nb",
                "bias_nc"]:
        if not isinstance(nz.get(key), list) or len(nz[key]) != n or n < 2:
            raise ParamError(f"parameters: noise.{key} missing or not on the noise grid")
        for x in nz[key]:
            _finite(x, f"noise.{key}")
            if x < 0:
                raise ParamError(f"parameters: noise.{key} has a negative density")
    return p


def save(p, path):
    validate(p)
    with open(path, "w") as fh:
        json.dump(p, fh, indent=1, sort_keys=True)


def load(path):
    """Read and check a parameter file; a missing or garbled one raises ParamError."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise ParamError(f"{path}: cannot read ({exc})") from exc
    try:
        p = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ParamError(f"{path}: not JSON ({exc})") from exc
    return validate(p)
