"""The levers on napreg's supply rejection above the loop's crossover, in the model.

Above f_u (0.5 to 0.8 MHz) the loop no longer holds VOUT, and VIN reaches it
by the paths the loop used to cancel. The largest (design-review R4-3) is the
inner Miller Cc: the gate follows VIN (M7 and the pass's C_gs tie it there),
the pass turns V_SG into drain current, and Cc ties the gate to VOUT, so VOUT
is pulled along with the gate. Each lever below is the model at this corner
and 10 mA with one element changed; everything else is as the block benches
read it. Each gives VOUT/VIN at 100 kHz and 1 MHz, the peak over 10 Hz -
10 MHz (with its frequency), the loop gain's f_u and phase margin
(regulator.loop_gain: opened at ea1's pair gate), and the margin with every
loop opened at once (regulator.pass_return_ratio: the pass device's drain
current, the stab bench's break pd), the least over every crossing
(meas/stab.py) and the frequency of the crossing that sets it.

  built        the model as the block benches read it
  cbuf_ideal   Cc through an ideal current buffer into the gate: Cc from VOUT
               to a node held at ground, its current s Cc v_out into the gate
  cbuf_a, _b   Cc from VOUT to s8, the source of the sink's cascode XM9, whose
               drain is the gate (the form in transistors): s8 has XM9's
               g_m9 + g_mb9 and its capacitance C_s8 (XM9's source, XM8's
               drain); a: XM9 8u/1u ng=4, b: 32u/0.5u ng=8, both at the
               sink's 19.5 uA (BUFFERS: a scratch op of the XM8-XM9 stack at
               the regulator's nb, nc and gate, tt, schematic). g_ds9 is set
               so that the stack's output conductance is the g_o2g the ea2
               bench reads; g_ds8 from XM8's gm/gds (spice/napreg_ea2.sp op)
  cc_half      Cc x 0.5 (VOUT to s8 where Cc goes through XM9; gate to VOUT
               in a parameter file with Cc on the gate)
  cc_x0p75, cc_x1p33   Cc x 0.75, x 1.33 (as cc_half)
  cd_x0, cd_x1p5       ea2's gate-to-VOUT capacitance (Cd and the strays)
               x 0, x 1.5, in a parameter file where Cc goes through XM9
               (with Cc on the gate that capacitance is Cc: no change)
  cd_plus_1p   1 pF more from the gate to VOUT (a direct share of Cd)
  xm9_x1p3     XM9 4 x wider at the same current, towards weak inversion:
               g_m9 and g_mb9 x 1.3, C_s8 x 3 (where Cc goes through XM9)
  cn_3p        3 pF more from n1 to ground (ea2's C_n1)
  gm5_x0p8     ea2's M5 transconductance x 0.8 (g_m2 with it)
  cm_x0p7      the outer Miller Cm x 0.7 (f_u up), cm_x1p5 x 1.5 (f_u down)
  pass_gds     the pass's g_ds / 10 alone
  pass_long    g_ds / 10 as a device 3 x longer and 3 x wider would give it
               (same W/L, g_m kept): its gate area x 9 (C_gs and the drain's
               channel share C_mp x 9), its edges x 3 (C_gd, C_ds x 3)
  dec_50p      +50 pF MIM on VOUT inside the macro, dec_100p +100 pF
               (area at the kit's cap_cmim density, MIM_F_PER_M2)
  ffc_off      the FFC's output on AC ground (as the psr bench's second run)
  ffc_gmf3_0   the FFC's Mp3 transconductance at zero
  ffc_k_x0p5   the FFC's k = C_f g_mf3 C_o / (G_p1 G_d3) x 0.5, by C_o x 0.5;
  ffc_k_x2     x 2 (C_o x 2). C_o loads d3 and fb a little: kept in.
  cbuf_b_ffc_off, cbuf_ideal_ffc_off   the buffered forms without the FFC
  cbuf_b_ffc_k, cbuf_ideal_ffc_k       the buffered forms with the FFC's k
               (by C_o) that brings VOUT/VIN at 100 kHz to its smallest:
               the FFC was tuned against the native term of the built
               circuit, and the buffer shrinks that term
"""
import copy

import numpy as np

from meas import stab
from model import regulator

# XM9 as the current buffer: (name, size, g_m9 + g_mb9 (S), C_s8 (F)) from a
# scratch op of XM8 (8u/2u ng=4 at nb) under XM9 (at nc, drain at the
# gate's level), tt, 27 C, schematic: s8's admittance, real and Im/w.
BUFFERS = {
    "cbuf_a": ("XM9 8u/1u ng=4", 214e-6, 21.2e-15),
    "cbuf_b": ("XM9 32u/0.5u ng=8", 473e-6, 33.4e-15),
}
# XM8 (spice/napreg_ea2.sp op): gm/ID 6.1 at 19.5 uA, gm/gds 59.3
G_DS8 = 6.1 * 19.5e-6 / 59.3
# cap_cmim density: 16.04 pF (Cc as read) on 4 x 51.6 um squares
MIM_F_PER_M2 = 16.04e-12 / (4 * 51.6e-6 ** 2)
F_LO, F_HI, N_DEC = 10.0, 1e7, 100          # the lever grid: 100 points a decade
F_LOOP = (1e3, 1e8)                          # the loop gain's grid
F_PD = (1e3, 1e9)                            # the pass drain's return ratio: 50 a decade
K_SCALES = np.round(np.arange(0.0, 2.0001, 0.01), 2)


def grid(f_lo=F_LO, f_hi=F_HI, n_dec=N_DEC):
    n = int(round(np.log10(f_hi / f_lo) * n_dec)) + 1
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def with_buffer(p, name):
    """p with Cc through XM9 as a current buffer (BUFFERS[name]: its g_m9 and
    C_s8), or through an ideal buffer ("cbuf_ideal"). From a parameter file
    with the sink lumped at the gate (form "gate"), the stack is built: g_ds9
    so that its output conductance is the g_o2g read, g_ds8 from XM8's gm/gds.
    From one with s8 read (form "s8"), XM9's g_ds9 and XM8's g_ds8 stay as read
    and Cc moves from the gate to s8 (where it is on the gate)."""
    q = copy.deepcopy(p)
    a = q["ea2"]
    form = regulator.cc_form(p)
    if name == "cbuf_ideal":
        if form == "s8":
            # lump the stack at the gate again: its output conductance, and all
            # of Cc (both places) through the ideal buffer
            a["g_o2g"] += a["g_ds9"] * a["g_ds8"] / (a["g_m9"] + a["g_mb9"] + a["g_ds9"] + a["g_ds8"])
            a["C_c"] += a["C_c8"]
            a["C_g2g"] += a["C_gd9"]
        a["cc_form"] = "ideal"
        return q
    _, g9, c8 = BUFFERS[name]
    if form == "gate":
        a["g_ds8"] = G_DS8
        # the stack's output conductance g_ds9 g_ds8 / (g_m9 + g_ds8 + g_ds9) = g_o2g
        a["g_ds9"] = a["g_o2g"] * (g9 + G_DS8) / (G_DS8 - a["g_o2g"])
        a["g_o2g"] = 0.0
        a["C_c8"] = 0.0
    a["cc_form"] = "s8"
    # the scratch op's C_s8 is all of s8's capacitance with nc held (C_gs9 in
    # it); XM9's C_gd9 stays as read (zero from a lumped file)
    a["g_m9"], a["g_mb9"], a["C_s8"], a["C_gs9"] = g9, 0.0, c8, 0.0
    a.setdefault("C_gd9", 0.0)
    a["C_c8"] += a["C_c"]
    a["C_c"] = 0.0
    return q


def cc_scaled(p, x):
    """Cc x x where it is: VOUT to s8 (C_c8) where Cc goes through XM9, where
    ea2's gate-to-VOUT C_c is Cd and the strays; gate to VOUT (C_c) in a
    parameter file with Cc on the gate."""
    q = copy.deepcopy(p)
    q["ea2"]["C_c8" if regulator.cc_form(p) == "s8" else "C_c"] *= x
    return q


def cd_scaled(p, x):
    """ea2's gate-to-VOUT capacitance (Cd and the strays) x x, in a parameter
    file where Cc goes through XM9 (elsewhere that capacitance is Cc: p as is)."""
    q = copy.deepcopy(p)
    if regulator.cc_form(p) == "s8":
        q["ea2"]["C_c"] *= x
    return q


def xm9_wider(p):
    """XM9 4 x wider at its 20 uA: g_m9, g_mb9 x 1.3 and C_s8 x 3 (p as is
    where Cc is not fed through XM9)."""
    if regulator.cc_form(p) != "s8":
        return copy.deepcopy(p)
    return scaled(p, "ea2", g_m9=1.3, g_mb9=1.3, C_s8=3.0)


def scaled(p, block, **factors):
    q = copy.deepcopy(p)
    for k, x in factors.items():
        q[block][k] *= x
    return q


def added(p, block, key, c):
    """p with c added to one element (a capacitance in F)."""
    q = copy.deepcopy(p)
    q[block][key] += c
    return q


def with_decoupling(p, c):
    return added(p, "bench", "C_L", c)


def levers(p):
    """{name: (params, ffc variant)}: every lever of the module's text but the
    k searches (best_k)."""
    lv = {
        "built": (p, "on"),
        "cbuf_ideal": (with_buffer(p, "cbuf_ideal"), "on"),
        "cbuf_a": (with_buffer(p, "cbuf_a"), "on"),
        "cbuf_b": (with_buffer(p, "cbuf_b"), "on"),
        "cc_half": (cc_scaled(p, 0.5), "on"),
        "cc_x0p75": (cc_scaled(p, 0.75), "on"),
        "cc_x1p33": (cc_scaled(p, 4 / 3), "on"),
        "cd_x0": (cd_scaled(p, 0.0), "on"),
        "cd_x1p5": (cd_scaled(p, 1.5), "on"),
        "cd_plus_1p": (added(p, "ea2", "C_c", 1e-12), "on"),
        "xm9_x1p3": (xm9_wider(p), "on"),
        "cn_3p": (added(p, "ea2", "C_n1", 3e-12), "on"),
        "gm5_x0p8": (scaled(p, "ea2", g_m5=0.8), "on"),
        "cm_x0p7": (scaled(p, "ea1", C_m=0.7), "on"),
        "cm_x1p5": (scaled(p, "ea1", C_m=1.5), "on"),
        "pass_gds": (scaled(p, "pass", g_ds=0.1), "on"),
        "pass_long": (scaled(p, "pass", g_ds=0.1, C_gs=9, C_mp=9, C_gd=3, C_ds=3), "on"),
        "dec_50p": (with_decoupling(p, 50e-12), "on"),
        "dec_100p": (with_decoupling(p, 100e-12), "on"),
        "ffc_off": (p, "off"),
        "ffc_gmf3_0": (p, "gmf3_0"),
        "ffc_k_x0p5": (scaled(p, "ffc", C_o=0.5), "on"),
        "ffc_k_x2": (scaled(p, "ffc", C_o=2.0), "on"),
        "cbuf_ideal_ffc_off": (with_buffer(p, "cbuf_ideal"), "off"),
        "cbuf_b_ffc_off": (with_buffer(p, "cbuf_b"), "off"),
    }
    return lv


def best_k(p, f0=1e5):
    """The C_o scale (k's scale) in K_SCALES that makes |VOUT/VIN| at f0 smallest."""
    h = [abs(regulator.psr(scaled(p, "ffc", C_o=float(x)), [f0])[0]) for x in K_SCALES]
    return float(K_SCALES[int(np.argmin(h))])


def figures(q, ffc, freq):
    """VOUT/VIN at 100 kHz and 1 MHz, its peak and where, the loop's f_u and
    margin, and the margin at the pass device's drain with its crossing."""
    h = regulator.db(regulator.psr(q, freq, ffc))
    i = int(np.argmax(h))
    out = {"100k_db": float(h[np.argmin(abs(np.log(freq / 1e5)))]),
           "1m_db": float(h[np.argmin(abs(np.log(freq / 1e6)))]),
           "peak_db": float(h[i]), "peak_khz": float(freq[i] / 1e3)}
    fl = grid(*F_LOOP, 50)
    out["fu_mhz"], out["pm_deg"] = regulator.crossover(fl, regulator.loop_gain(q, fl))
    out["fu_mhz"] /= 1e6
    fp = grid(*F_PD, 50)
    r = stab.margins(list(fp), list(regulator.pass_return_ratio(q, fp, ffc)))
    out["pd_pm_deg"] = r["pm_deg"]
    out["pd_fpm_mhz"] = r["crossings_hz"][r["pms"].index(r["pm_deg"])] / 1e6
    return out


def table(p):
    """{lever: {figure: value}} at this corner, and the chosen k scales."""
    freq = grid()
    for f0 in (1e5, 1e6):
        if not np.any(abs(freq / f0 - 1) < 1e-9):
            raise ValueError(f"{f0:g} Hz is not on the lever grid")
    lv = levers(p)
    ks = {}
    for name in ("cbuf_ideal", "cbuf_b"):
        b = with_buffer(p, name)
        ks[name] = best_k(b)
        lv[f"{name}_ffc_k"] = (scaled(b, "ffc", C_o=ks[name]), "on")
    out = {name: figures(q, ffc, freq) for name, (q, ffc) in lv.items()}
    return out, ks


def printable(tab, ks, p):
    """"lever_<name>_<figure> = value" pairs, in the table's order."""
    lines = {}
    for name, figs in tab.items():
        for k, v in figs.items():
            lines[f"lever_{name}_{k}"] = v
    for name, x in ks.items():
        lines[f"lever_{name}_ffc_k_scale"] = x
    for name in ("dec_50p", "dec_100p"):
        c = 50e-12 if name == "dec_50p" else 100e-12
        lines[f"lever_{name}_mim_mm2"] = c / MIM_F_PER_M2 * 1e6
    lines["lever_ffc_k_as_built"] = k_of(p)
    return lines


def k_of(p):
    """The FFC's k (A s^2/V): the s^2 term of its injection into fb,
    -w^2 k v_in, k = C_f g_mf3 C_o / (G_p1 G_d3), below the sense diode's and
    d3's poles (its roll-off); Mp3's g_of and Mp1's sink g_ob1 add first-order
    terms that matter only near and below 10 kHz."""
    x = p["ffc"]
    return x["C_f"] * x["g_mf3"] * x["C_o"] / (x["G_p1"] * x["G_d3"])
