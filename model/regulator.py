"""napreg's linear model: each block's named elements stamped on the circuit's
real nodes, solved per frequency (model/nodal.py).

Nodes: vin (driven: the supply ripple), vref, the bias lines pb, nb, nc,
ea1's mirror diode n1d and output n1, ea2's mirror diode d5, the pass gate
`gate`, vout, fb, and the FFC's sense node gp and second diode d3. Every
element sits on the rail it has in the circuit: the pass C_gs to VIN, C_gd
and Cc to VOUT, Cm from VOUT to n1, ea2's conductances to VIN and to ground
apart, the bias lines' ripple injected where each line's gates are (the
bias cell as a three-port of its lines with VIN, so that a line's load moves
the lines it feeds: pb's wire load changes VIN - pb, and m4 copies that into
nb).

The PG comparator's pair hangs on the divider's tap and on VREF; its inputs
are stamped too (its common source follows VIN at VIN 1.5 V and couples VIN
into the tap: 1 dB of PSR at 100 kHz at ss_cold).

Parameters (model/params.py) come from block benches at the same corner; the
PSR bench's load (50 pF, 10 mA as a current source) and VREF's source
network (1 kohm, 10 pF) are the bench's. What the model leaves out, and
why: the VREF detector and the level shifter (gates on pb and VREF: VREF's
ripple stays under -95 dB), ea1's tail node cs (eliminated: what it carries
is written on the nodes around it, the tail's split into n1d and n1 and
M1's C_gs into fb), and each block's noise at more than one port (each is a
Norton current at the port where it acts).

FFC variants, as on the datasheet: "on" (as built), "gmf3_0" (the FFC's
transconductance Mp3 set to zero, its output conductance and C_o kept) and
"off" (the FFC's output tied to AC ground instead of fb, as the psr bench's
second run does).
"""
import numpy as np

from model.nodal import Nodal
from model.params import BIAS_COLS, DIV_NODES, LINES, PGC_COLS, PGC_ROWS

NODES = ["vref", "pb", "nb", "nc", "n1d", "n1", "d5", "gate", "vout", "pgtap", "fb", "gp", "d3"]
# ea2's sink and Cc, three forms: "s8" (the sink as drawn: XM8 under the
# cascode XM9, whose source s8 is a node with g_m9, g_mb9, g_ds9, C_gs9, C_gd9,
# XM8's g_ds8 and C_s8; Cc read at both places, C_c from the gate to VOUT and C_c8 from
# VOUT to s8, whose current XM9 carries into the gate: a current buffer);
# "gate" (the sink lumped at the gate, g_o2g, g_msk, g_mnc; Cc from the gate
# to VOUT: the parameter files before s8 was read); "ideal" (the lumped sink,
# and Cc through an ideal current buffer: Cc loads VOUT to ground and its
# current s Cc v_out enters the gate; a lever, model/levers.py).
CC_FORMS = ("gate", "s8", "ideal")


def cc_form(p):
    return p["ea2"].get("cc_form", "s8" if "g_m9" in p["ea2"] else "gate")


def nodes(p):
    return NODES + (["s8"] if cc_form(p) == "s8" else [])
FFC_VARIANTS = ("on", "gmf3_0", "off")
BOLTZ = 1.380649e-23


def stamp(c, p, f, ffc="on", fb_ctrl="fb"):
    """Stamp every named element of napreg into the Nodal c at frequency f.
    fb_ctrl: the node whose voltage ea1's pair senses (fb; a driven test node
    to open the loop at the pair's gate, loop_gain())."""
    stamp_bench(c, p)
    stamp_bias(c, p, f)
    stamp_ea1(c, p, fb_ctrl)
    stamp_ea2(c, p)
    stamp_pass(c, p)
    stamp_ffc(c, p, ffc)
    stamp_div(c, p)
    stamp_pgc(c, p)


def stamp_bench(c, p):
    """The bench: 50 pF load (the 10 mA load is a current source: open), VREF
    from its source through 1 kohm with 10 pF at the pin; the top level's
    estimated wire loads (spice/napreg.sp)."""
    b = p["bench"]
    c.capacitor("vout", "gnd", b["C_L"])
    c.conductance("vref", "gnd", 1 / b["R_ref"])
    c.capacitor("vref", "gnd", b["C_ref"])

    for net, cw in p["wire"].items():
        c.capacitor(net, "gnd", cw)


def stamp_bias(c, p, f):
    """Bias cell: the lines pb, nb, nc as the cell's three-port with VIN. Each
    entry y = g + s C draws y v_col from the line: a line's own output
    admittance, the copy of pb's V_SG into nb and nc, each line's ripple
    current from VIN. The blocks' gates on the lines are stamped by the blocks."""
    s = c.s
    bi = p["bias"]
    for line in LINES:
        for col in BIAS_COLS:
            y = bi[f"g_{line}_{col}"] + s * bi[f"C_{line}_{col}"]
            c.vccs("gnd", line, col, "gnd", y)


def stamp_ea1(c, p, fb_ctrl="fb"):
    """ea1: PMOS pair (fb on the mirror's diode side), tail from VIN, NMOS mirror."""
    e = p["ea1"]
    c.vccs("n1", "n1d", fb_ctrl, "vref", e["g_m1"] / 2)   # the pair steers g_m1/2 (v_fb - v_ref) from n1d to n1
    for side in ("n1d", "n1"):                          # the tail's ripple splits equally:
        c.vccs(side, "vin", "vin", "pb", e["g_mT"] / 2)   # g_mT per volt of V_SG (VIN - pb)
        c.vccs(side, "vin", "vin", "gnd", e["g_oT"] / 2)  # and its own VIN dependence
    c.conductance("n1d", "gnd", e["g_m3"])              # mirror diode M3
    c.capacitor("n1d", "gnd", e["C_n1d"])
    c.vccs("gnd", "n1", "n1d", "gnd", e["g_m4"])        # M4 sinks g_m4 v_n1d from n1
    c.vccs("n1d", "n1", "n1", "gnd", e["g_ds2"])        # M2's drain conductance, returned by M1 into n1d
    c.conductance("n1", "gnd", e["g_o1"])               # r_o1 to ground (M4)
    c.conductance("n1", "vin", e["g_o1v"])              # r_o1 to VIN
    c.capacitor("n1", "gnd", e["C_n1"])
    c.capacitor("n1", "vout", e["C_m"])                 # outer Miller Cm, VOUT to n1
    c.capacitor("fb", "gnd", e["C_fb"])
    # the tail's ripple moves the pair's common source; M1's C_gs carries it into fb
    c.vccs("fb", "vin", "vin", "pb", c.s * e["tau_fb"] * e["g_mT"])
    c.vccs("fb", "vin", "vin", "gnd", c.s * e["tau_fb"] * e["g_oT"])
    c.capacitor("vref", "gnd", e["C_ref"])
    c.capacitor("pb", "vin", e["C_pb"])



def stamp_ea2(c, p):
    """ea2: M5 (n1) into the PMOS mirror M6 (d5) : M7 (into the gate), cascoded sink, Cc."""
    a = p["ea2"]
    form = cc_form(p)
    if form not in CC_FORMS:
        raise ValueError(f"Cc form {form!r}")
    c.vccs("gnd", "d5", "n1", "gnd", a["g_m5"])         # M5 sinks g_m5 v_n1 from d5
    c.conductance("d5", "vin", a["G_6"])                # M6 diode, to VIN
    c.conductance("d5", "gnd", a["g_ds5"])              # M5's drain, to ground
    c.capacitor("d5", "vin", a["C_d5"])                 # M6, M7 gates
    c.capacitor("n1", "d5", a["C_gd5"])                 # M5's C_gd
    c.vccs("gate", "vin", "vin", "d5", a["g_m7"])       # M7: g_m7 V_SG7 from VIN into the gate
    c.conductance("gate", "vin", a["g_o2v"])            # r_o2 to VIN (M7, boost)
    c.capacitor("gate", "vin", a["C_g2v"])
    c.capacitor("gate", "gnd", a["C_g2g"])
    if form == "s8":
        # the sink drawn out: XM8 (gate nb) from s8 to ground, XM9 (gate nc)
        # from the gate to s8. XM9's drain current
        # g_m9 (v_nc - v_s8) - g_mb9 v_s8 + g_ds9 (v_gate - v_s8) runs gate -> s8.
        c.vccs("s8", "gate", "nc", "s8", a["g_m9"])
        c.vccs("gate", "s8", "s8", "gnd", a["g_mb9"])
        c.conductance("gate", "s8", a["g_ds9"])
        c.conductance("s8", "gnd", a["g_ds8"])          # XM8's drain
        c.vccs("gnd", "s8", "nb", "gnd", a["g_msk"])    # XM8's current follows nb
        c.capacitor("s8", "gnd", a["C_s8"])             # XM9's source, XM8's drain, Cc's plate
        c.capacitor("s8", "vout", a["C_c8"])            # Cc through XM9: VOUT to s8
        c.capacitor("nc", "s8", a["C_gs9"])             # XM9's C_gs: s8 follows nc
        c.capacitor("nc", "gate", a["C_gd9"])           # XM9's C_gd
        c.capacitor("gate", "vout", a["C_c"])           # gate to VOUT (Cc where drawn so)
        c.conductance("gate", "gnd", a["g_o2g"])        # the gate's rest to ground
    else:
        c.conductance("gate", "gnd", a["g_o2g"])        # r_o2 to ground (cascoded sink)
        c.vccs("gnd", "gate", "nb", "gnd", a["g_msk"])  # sink current follows nb
        c.vccs("gnd", "gate", "nc", "gnd", a["g_mnc"])  # and, weakly, its cascode gate nc
        if form == "gate":
            c.capacitor("gate", "vout", a["C_c"])       # inner Miller Cc, gate to VOUT
        else:
            c.capacitor("vout", "gnd", a["C_c"])        # ideal buffer: Cc's node at ground,
            c.vccs("gate", "gnd", "vout", "gnd", c.s * a["C_c"])  # its current into the gate
    c.capacitor("n1", "gnd", a["C_n1"])                 # M5's C_gs
    c.capacitor("nb", "gnd", a["C_nb"])
    c.capacitor("nc", "gnd", a["C_nc"])



def stamp_pass(c, p):
    """Pass device and bleeder."""
    s = c.s
    q = p["pass"]
    c.vccs("vout", "vin", "vin", "gate", q["g_mp"] + s * q["C_mp"])  # drain current per V_SG
    c.conductance("vout", "vin", q["g_ds"])             # r_ds, VOUT to VIN
    c.capacitor("vout", "vin", q["C_ds"])               # drain junction in the VIN well
    c.capacitor("gate", "vin", q["C_gs"])               # C_gs to VIN
    c.conductance("gate", "vin", q["g_gs"])
    c.capacitor("gate", "vout", q["C_gd"])              # C_gd to VOUT
    c.capacitor("gate", "gnd", q["C_gg"])
    c.conductance("vout", "gnd", q["g_og"])
    c.capacitor("vout", "gnd", q["C_og"])
    c.vccs("gnd", "vout", "nb", "gnd", q["g_mbl"])      # bleeder current follows nb
    c.capacitor("nb", "gnd", q["C_nb"])



def stamp_ffc(c, p, ffc="on"):
    """FFC: C_f on the sense diode Mp1 (gp); Mp3 (g_mf3) into R_d3 || C_d3 (d3); C_o into fb."""
    if ffc not in FFC_VARIANTS:
        raise ValueError(f"ffc variant {ffc!r}")
    x = p["ffc"]
    out = "fb" if ffc != "off" else "gnd"
    g_mf3 = 0.0 if ffc == "gmf3_0" else x["g_mf3"]
    c.conductance("gp", "vin", x["G_p1"])               # Mp1 diode, to VIN
    c.capacitor("gp", "vin", x["C_gpv"])                # Mp1, Mp3 gates
    c.capacitor("gp", "gnd", x["C_f"])                  # C_f holds gp back: V_SG = s C_f v_in / G_p1
    c.conductance("gp", "gnd", x["g_ob1"])
    c.vccs("gnd", "gp", "nb", "gnd", x["g_b1"])         # Mp1's sink follows nb
    c.vccs("d3", "vin", "vin", "gp", g_mf3)             # Mp3: g_mf3 V_SG into d3
    c.conductance("d3", "vin", x["g_of"])               # Mp3's drain, to VIN (r_of)
    c.conductance("d3", "gnd", x["G_f4"])               # R_d3 (the first cut: the diode Mf4)
    c.capacitor("gp", "d3", x["C_gd3"])                 # Mp3's C_gd and wiring
    c.capacitor("d3", "gnd", x["C_d3"])
    c.vccs("gnd", "d3", "nb", "gnd", x["g_b3"])         # d3's sink follows nb
    c.capacitor("d3", out, x["C_o"])                    # C_o: s C_o v_d3 into fb
    c.capacitor(out, "gnd", x["C_fb"])
    c.capacitor("nb", "gnd", x["C_nb"])



def stamp_div(c, p):
    """Divider: rppd string VOUT - tap (R_u) - fb (R_t) - ground (R_f2), as
    conductances and capacitances between its three nodes and to ground."""
    r = p["div"]
    for i, a in enumerate(DIV_NODES):
        for b in DIV_NODES[i + 1:]:
            c.conductance(a, b, r[f"g_{a}_{b}"])
            c.capacitor(a, b, r[f"C_{a}_{b}"])
        c.conductance(a, "gnd", r[f"g_{a}"])
        c.capacitor(a, "gnd", r[f"C_{a}"])


def stamp_pgc(c, p):
    """PG comparator's inputs: its pair's gates on the tap and VREF, its tail's
    on pb. Its common source follows VIN, so VIN drives the tap through the
    pair's gate capacitance (one rppd unit from fb). Each entry draws
    (g + s C) v_col from its row's node."""
    g = p["pgc"]
    for row in PGC_ROWS:
        for col in PGC_COLS:
            c.vccs("gnd", row, col, "gnd", g[f"g_{row}_{col}"] + c.s * g[f"C_{row}_{col}"])


def circuit(p, f, ffc="on", vin=1.0):
    c = Nodal(nodes(p), f, fixed={"vin": vin})
    stamp(c, p, f, ffc)
    return c


def loop_gain(p, freq):
    """The loop gain T (complex) at each frequency, opened at ea1's pair gate:
    the pair senses a driven test node (1 V) in place of fb, fb keeps every
    element it has (the pair's C_fb among them), VIN is quiet, and
    T = -v_fb. A gate input: opening it there changes no load."""
    out = []
    for f in np.atleast_1d(freq):
        c = Nodal(nodes(p), f, fixed={"vin": 0.0, "fbx": 1.0})
        stamp(c, p, f, "on", fb_ctrl="fbx")
        out.append(-c.solve()["fb"])
    return np.array(out)


def pass_return_ratio(p, freq, ffc="on"):
    """The return ratio T (complex) of the pass device's drain current at each
    frequency: (g_mp + s C_mp)(v_in - v_gate) is replaced by a unit current
    into VOUT, VIN is quiet, and T = (g_mp + s C_mp) v_gate is what comes back.
    Every loop of the regulator passes that current (the outer loop, Cm's loop
    through n1 and ea2, Cc's through s8 and XM9, Cd's straight to the gate):
    the model's counterpart of the stab bench's break at the pass device's
    drain, which leaves the drain's own C_gd, C_ds and g_ds on the pass side."""
    q = {k: dict(v) if isinstance(v, dict) else v for k, v in p.items()}
    q["pass"]["g_mp"], q["pass"]["C_mp"] = 0.0, 0.0
    out = []
    for f in np.atleast_1d(freq):
        c = Nodal(nodes(q), f, fixed={"vin": 0.0})
        stamp(c, q, f, ffc)
        c.inject("vout", 1.0)
        y = p["pass"]["g_mp"] + c.s * p["pass"]["C_mp"]
        out.append(y * c.solve()["gate"])
    return np.array(out)


def crossover(freq, t):
    """Unity-gain frequency and phase margin of the loop gain t (from low
    frequency, phase unwrapped): (f_u, 180 + arg T at f_u in degrees)."""
    mag = np.abs(t)
    ph = np.unwrap(np.angle(t)) * 180 / np.pi
    i = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(i) == 0:
        raise ValueError("the loop gain does not cross unity in the band")
    i = i[0]
    x = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))   # log-interpolated
    fu = float(np.exp(np.log(freq[i]) + x * (np.log(freq[i + 1]) - np.log(freq[i]))))
    pm = float(180 + ph[i] + x * (ph[i + 1] - ph[i]))
    return fu, pm


def psr(p, freq, ffc="on"):
    """VOUT/VIN (complex) at each frequency."""
    return np.array([circuit(p, f, ffc).solve()["vout"] for f in np.atleast_1d(freq)])


def db(x):
    return 20 * np.log10(np.abs(x))


def noise_sources(p, f):
    """{node: noise current density (A/rtHz)} at frequency f, and the line
    admittances that turn the bias lines' noise voltages into currents."""
    nz = p["noise"]
    lf = np.log(nz["freq"])

    def dens(key):
        return float(np.interp(np.log(f), lf, nz[key]))

    src = {
        "ea1": ("n1", dens("ea1_n1")),        # pair, mirror, tail: n1's short-circuit current
        "ea2": ("gate", dens("ea2_gate")),    # M5, mirror, sink: the gate's
        "pass": ("vout", dens("pass_vout")),  # pass device and bleeder: VOUT's
        "ffc": ("fb", dens("ffc_fb")),        # the FFC's current into fb
        "div": ("fb", dens("div_fb")),        # the divider's rppd, at fb
        # the bench's VREF source resistance (1 kohm): thermal, 4kT/R
        "vref": ("vref", np.sqrt(4 * BOLTZ * (p["bench"]["temp"] + 273.15) / p["bench"]["R_ref"])),
    }
    for line in LINES:                       # bias lines: short-circuit current
        src[f"bias_{line}"] = (line, dens(f"bias_{line}"))
    return src


def output_noise(p, freq, ffc="on"):
    """Output noise density (V/rtHz) at each frequency, and each source's part.

    Each source is a Norton current at its node; the transfer to VOUT is the
    model's impedance from that node (VIN quiet). Sources are uncorrelated.
    """
    total = np.zeros(len(freq))
    parts = {}
    for i, f in enumerate(freq):
        c = circuit(p, f, ffc, vin=0.0)
        zinv = np.linalg.inv(c.Y)
        out = c.idx["vout"]
        for name, (node, dens) in noise_sources(p, f).items():
            z = zinv[out, c.idx[node]]
            v2 = abs(z * dens) ** 2
            total[i] += v2
            parts.setdefault(name, np.zeros(len(freq)))[i] = v2
    return np.sqrt(total), {k: np.sqrt(v) for k, v in parts.items()}


def rms(freq, dens):
    """sqrt of the density squared integrated over freq (trapezoids)."""
    freq, dens = np.asarray(freq), np.asarray(dens)
    return float(np.sqrt(np.sum(np.diff(freq) * (dens[1:] ** 2 + dens[:-1] ** 2) / 2)))


def output_error(p):
    """VOUT at 10 mA and 0.1 mA from the DC chain of the block benches.

    The pass block gives the gate voltage each load needs (with the divider's
    current), ea2 the n1 level that holds that gate, ea1 the fb level that
    holds that n1, and the divider's unloaded ratio turns fb into VOUT:
        VOUT = fb / beta,  fb = VREF + (ea1's offset at that n1)
    so the error splits into the divider ratio (beta - 1/2), the offset at
    10 mA, and the load regulation (fb's move between the loads: finite gain).
    """
    d = p["dc"]
    v10, v01 = d["fb_10m"] / d["beta"], d["fb_0m1"] / d["beta"]
    return {
        "vout_10m_v": v10,
        "vout_0m1_v": v01,
        "ratio_err_pct": (d["beta"] / 0.5 - 1) * 100,
        "offset_10m_mv": (d["fb_10m"] - d["vref"]) * 1e3,
        "loadreg_mv": (v01 - v10) * 1e3,
    }
