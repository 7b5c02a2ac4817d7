"""The FFC paper's closed forms (its equations 1, 5 and 8), re-derived for napreg.

The paper (Ding, Zhang, Liu, Yuan, Chang, "A Novel PSR Enhancement Technique
for Full on-Chip Low-Dropout Regulator", sections 2.1-2.2) writes

  (1) PSR = (a2 s^2 + a1 s + a0) / (b2 s^2 + b1 s + b0 beta)
  (5) beta = beta0 + (R_f1 || R_f2) [FFC current per volt of VDD] v_dd/v_out
  (8) PSR = (numerator of (1) with the FFC's terms) / (denominator of (1) at beta0)

for a circuit whose ea2 output conductance returns to the supply (the gate
follows VDD exactly at DC), with no load capacitor and a flat FFC
transconductance. Solving KCL at n1, the gate and VOUT of napreg, with fb =
beta0 v_out + R_p i_ffc (R_p = R_f1 || R_f2), and keeping the dominant terms
(g_mp >> g_m2 >> the conductances), gives

  PSR(s) = (a3 s^3 + a2 s^2 + a1 s + a0 - b0 R_p y_f(s))
           / (b3 s^3 + b2 s^2 + b1 s + b0 beta0)

  a0 = G_1 [g_mp (G_2 - y_2v) + G_2 g_ds] - g_m2 g_mp g_1v
  a1 = g_mp [C_x G_1 + C_m (G_2 - y_2v)]
  a2 = C_m [g_mp C_x + g_ds (C_gs + C_x)] (the paper's a2 = g_mp C_gd C_m;
                                         the pass's r_ds with the gate held
                                         to VIN by C_gs: 8 % of a2 once C_x
                                         is C_gd alone)
  a3 = C_m [C_gs C_x + C_ds (C_gs + C_x)]
  b0 = g_m1 g_m2 g_mp,  b1 = g_m2 g_mp C_m,  b2 = g_mp C_m (C_x + C_b)
  b3 = C_m [C_Lt (C_gs + C_x) + C_gs (C_x + C_b)]

with C_x all of the capacitance from the gate to VOUT (the pass's C_gd, and
Cc where it is drawn from the gate), C_b the inner Miller Cc where it runs
from VOUT to s8 (the source of the sink's cascode XM9, which carries its
current into the gate: a current buffer, taken as ideal here),
C_gs the gate's capacitance to VIN, C_ds the pass drain's to VIN, C_Lt all
of VOUT's capacitance to the rails but C_x and C_m, G_1 = 1/r_o1 and
G_2 = 1/r_o2 (all of n1's and the gate's conductance), y_2v the current VIN
drives into the held gate per volt (ea2's conductance to VIN plus M7's V_SG,
which VIN moves through d5, less the sink's nb ripple) and g_1v the current
VIN drives into the held n1 (the tail's ripple that the mirror does not
return, and n1's conductance to VIN).

Where it differs from the paper's circuit, and why:
- The inner Miller capacitor. The paper's a2 = g_mp C_gd C_m holds
  because its gate-to-output capacitance is the pass's C_gd alone. In
  405c563 Cc (16 pF) ran from the gate to VOUT, so C_x = Cc + C_gd and the
  native s^2 term was g_mp C_m (Cc + C_gd), 17 times the pass's own: above
  the crossover VOUT followed the gate, which follows VIN (review R4-3).
  With Cc through XM9 (C_b) no capacitor but C_gd ties the gate to VOUT:
  the numerator has no C_b at all (a2 and a1 shrink back to the paper's
  C_gd), and C_b stays in the denominator's b2 and b3 only, where it sets
  the loop's poles as Cc did. The FFC's -w^2 k, tuned against the old a2,
  then stands against a native term 15 dB smaller and of another phase
  (a1's and a0's, not a2's): model/levers.py and model/README.md "Levers".
  The buffer's own pole (g_m9 over s8's capacitance, tens of MHz) and s8
  following XM9's gate nc (the nc line's ripple through C_b into VOUT) are
  left to the nodal model.
- y_2v != G_2. In napreg the gate's conductance splits between VIN (M7,
  the boost's PMOS) and ground (the cascoded sink), and VIN also moves M7's
  V_SG through d5 (M5's drain conductance against the M6 diode): y_2v is
  about five times G_2 at tt. So a0 and a1 carry g_mp (G_2 - y_2v), which
  is zero in the paper (its r_o2 returns to the supply), and a0 is
  negative: VOUT/VIN is -78 dB at 180 degrees at low frequency.
- The load capacitor (50 pF) and C_ds add the s^3 terms: b3/b2 is the pass
  stage's second pole, p = g_mp C_x / (C_Lt (C_gs + C_x) + C_gs C_x).
- Cm runs from VOUT to n1 (outer Miller), so Cm appears in a1, b1, b2 as
  in the paper, but C_x = Cc + C_gd, not C_gd alone.
- The FFC as built has no DC path: its current into fb is y_f(s) v_in,
    y_f(s) = s C_o / (G_d3 + s C_d3o)
             * [g_mf3 (g_ob1 + s C_f) / (G_p1 + g_ob1 + s C_gp) + g_of]
  (C_f into the sense diode Mp1, Mp3's g_mf3 into R_d3 at d3, C_o
  into fb; g_of = 1/r_of is Mp3's output conductance and g_ob1 that of
  Mp1's sink, through which VIN reaches Mp1's V_SG at DC; C_d3o and C_gp are
  d3's and gp's whole capacitance). This is equation 5's bracket for this
  FFC: the paper's flat g_mf3 (r_of1 - r_of2) term (its alpha, which cost
  low-frequency rejection) is gone, and the injection rises as s^2, so
  -b0 R_p y_f(s) ~ +b0 R_p K w^2 stands against the native a2 s^2 = -a2 w^2:
  the zero pair moves up and the low-frequency PSR stays native. The
  paper's (c1 s + c0)/(d1 s + d0) is R_p y_f(s) here.
- fb has a second injection the paper's circuit lacks: the PG comparator's
  input pair sits on the divider's tap, one unit above fb, and its common
  source follows VIN (most at VIN 1.5 V, where its tail is near triode), so
  VIN drives the tap through the pair's gate capacitance: y_pg(s) = g_pg +
  s C_pg, referred to fb by R_u / R_f1. It stands in the numerator beside
  the FFC's term (1 dB of PSR at 100 kHz at ss_cold, against the FFC).

The assumptions: the internal nodes n1d (ea1's mirror), d5 (ea2's mirror)
and the bias lines are fast against the band (their poles are above
10 MHz) and the bias lines' ripple is its low-frequency fraction; fb moves
little against d3 (C_o's far plate is the FFC's, fb the divider's); the
dominant terms hold (g_mp >> g_m2, the conductances small against the
transconductances). The test checks it against the nodal model where they
hold, from 1 kHz to 1 MHz.
"""
import numpy as np

from model.params import bias_line_ripple


def lump(p):
    """The closed form's parameters from the model's named elements."""
    e, a, q, x, r, g = p["ea1"], p["ea2"], p["pass"], p["ffc"], p["div"], p["pgc"]
    m = e["g_m4"] / e["g_m3"]                      # ea1's mirror ratio
    ripple = bias_line_ripple(p)                   # low-frequency line ripple
    k_pb, k_nb = ripple["pb"].real, ripple["nb"].real
    i_tail = e["g_mT"] * (1 - k_pb) + e["g_oT"]   # tail current per volt of VIN
    d5 = a["g_ds5"] / (a["G_6"] + a["g_ds5"])     # M7's V_SG per volt of VIN through d5
    w = p["wire"]
    return {
        "g_m1": e["g_m1"] / 2 * (1 + m),
        "G_1": e["g_o1"] + e["g_o1v"] + e["g_ds2"] * (1 + m),
        "g_1v": i_tail / 2 * (1 - m) + e["g_o1v"],
        "C_m": e["C_m"],
        "g_m2": a["g_m7"] * a["g_m5"] / (a["G_6"] + a["g_ds5"]),
        "G_2": a["g_o2v"] + a["g_o2g"] + q["g_gs"],
        "y_2v": a["g_o2v"] + a["g_m7"] * d5 + q["g_gs"] - a["g_msk"] * k_nb,
        "C_x": a["C_c"] + q["C_gd"],                # gate to VOUT
        "C_b": a.get("C_c8", 0.0),                  # Cc through XM9 (a current buffer)
        "C_gs": q["C_gs"] + a["C_g2v"],
        "g_mp": q["g_mp"],
        "g_ds": q["g_ds"],
        "C_ds": q["C_ds"],
        "C_Lt": p["bench"]["C_L"] + w["vout"] + q["C_og"] + r["C_vout"],
        "beta0": r["R_f2"] / (r["R_f1"] + r["R_f2"]),
        "R_p": r["R_f1"] * r["R_f2"] / (r["R_f1"] + r["R_f2"]),
        "C_o": x["C_o"], "G_d3": x["G_d3"], "C_d3o": x["C_d3"] + x["C_o"],
        "g_mf3": x["g_mf3"], "C_f": x["C_f"], "G_p1": x["G_p1"],
        "C_gp": x["C_f"] + x["C_gpv"], "g_of": x["g_of"], "g_ob1": x["g_ob1"],
        # the PG comparator's VIN coupling into the tap (pb follows VIN with k_pb),
        # as a current into fb: a current into the tap reaches fb's Norton
        # equivalent by R_u / R_f1
        "g_pg": -(g["g_pgtap_vin"] + g["g_pgtap_pb"] * k_pb) * r["R_u"] / r["R_f1"],
        "C_pg": -(g["C_pgtap_vin"] + g["C_pgtap_pb"] * k_pb) * r["R_u"] / r["R_f1"],
    }


def coefficients(c):
    """a0..a3, b0..b3 of the re-derived equation 1 (see the module's text)."""
    return {
        "a0": c["G_1"] * (c["g_mp"] * (c["G_2"] - c["y_2v"]) + c["G_2"] * c["g_ds"])
              - c["g_m2"] * c["g_mp"] * c["g_1v"],
        "a1": c["g_mp"] * (c["C_x"] * c["G_1"] + c["C_m"] * (c["G_2"] - c["y_2v"])),
        "a2": c["C_m"] * (c["g_mp"] * c["C_x"] + c["g_ds"] * (c["C_gs"] + c["C_x"])),
        "a3": c["C_m"] * (c["C_gs"] * c["C_x"] + c["C_ds"] * (c["C_gs"] + c["C_x"])),
        "b0": c["g_m1"] * c["g_m2"] * c["g_mp"],
        "b1": c["g_m2"] * c["g_mp"] * c["C_m"],
        "b2": c["g_mp"] * c["C_m"] * (c["C_x"] + c["C_b"]),
        "b3": c["C_m"] * (c["C_Lt"] * (c["C_gs"] + c["C_x"]) + c["C_gs"] * (c["C_x"] + c["C_b"])),
    }


def y_ffc(c, s, g_mf3=None):
    """The FFC's current into fb per volt of VIN (equation 5's bracket for this FFC)."""
    g = c["g_mf3"] if g_mf3 is None else g_mf3
    return (s * c["C_o"] / (c["G_d3"] + s * c["C_d3o"])
            * (g * (c["g_ob1"] + s * c["C_f"]) / (c["G_p1"] + c["g_ob1"] + s * c["C_gp"])
               + c["g_of"]))


def y_pgc(c, s):
    """The PG comparator's current into fb per volt of VIN (through the tap)."""
    return c["g_pg"] + s * c["C_pg"]


def beta(c, s, psr_value):
    """Equation 5 for napreg: fb/VOUT with the FFC (and the comparator's
    coupling through the tap), given VOUT/VIN."""
    return c["beta0"] + c["R_p"] * (y_ffc(c, s) + y_pgc(c, s)) / psr_value


def psr(c, freq, ffc=True):
    """Equation 8 for napreg: VOUT/VIN with (ffc=True) or without the FFC's
    injection (the comparator's coupling through the tap is there in both)."""
    s = 2j * np.pi * np.asarray(freq, float)
    k = coefficients(c)
    num = (k["a3"] * s**3 + k["a2"] * s**2 + k["a1"] * s + k["a0"]
           - k["b0"] * c["R_p"] * y_pgc(c, s))
    if ffc:
        num = num - k["b0"] * c["R_p"] * y_ffc(c, s)
    den = k["b3"] * s**3 + k["b2"] * s**2 + k["b1"] * s + k["b0"] * c["beta0"]
    return num / den
