* napreg_ea1: first stage of the error amplifier.
* PMOS differential pair (sg13_lv) with an NMOS mirror load (sg13_hv), PMOS
* tail from VIN, the soft-start input beside VREF and its ramp, the outer
* Miller capacitor Cm (VOUT -> n1), and the power-down clamps. A drawn leaf:
* every device of the first stage and its compensation lives here.
* Sign (architecture, DR-1): fb drives the device on the mirror's diode side,
* VREF the one on its output side, so fb -> n1 is non-inverting.
* Bias: pb is the bias cell's PMOS line; at gate pb the unit
* sg13_hv_pmos w=4u l=2u carries I_ref (~5 uA).
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_ea1 vin vss enb_hv ssr pb fb vref vout n1
* Tail: 4 pb units in one device (4 fingers of the unit's 4 um) -> 20 uA,
* so each side runs 10 uA; l=2u like the unit for mirror accuracy.
* table: gmid_sg13_hv_pmos.csv tt l=2u gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 20 uA / 16 um = 1.25 A/m, beyond the gm/ID 5 row, device gm/ID 4.6, gm/gds 511, V_DS 0.74 V, V_DSsat 0.29 V)
XMT cs pb vin vin sg13_hv_pmos w=16u l=2u ng=4
* Input pair, sg13_lv: the only lv devices of the macro. n-well on the common
* source cs, so gate-bulk and drain-bulk stay under ~0.6 V in every mode.
* 32u/2u (eight 4u/2u units) at 10 uA: the same W/L as the first cut's
* 16u/1u, so moderate inversion and g_m1 stay (gm/ID ~13.5, g_m1 ~0.135 mS;
* f_u = beta g_m1/(2 pi Cm) 0.52 to 0.79 MHz over the corners with Cm 16 pF,
* stab), at four times the area: the pair's flicker noise falls 6 dB (noise
* row: 97 uVrms at ss_hot against 120) and sigma(V_os) to about 0.5 mV.
* table: gmid_sg13_lv_pmos.csv tt l=2u, same current density as l=1u's gm/ID 12.5 row
*   (first cut at 16u/1u: 9.99 uA / 16 um = 0.625 A/m, gm/ID 13.5, gm/gds 103, V_DS 0.37 V; the
*   current per um halves at 32 um)
XM1 n1d fb cs cs sg13_lv_pmos w=32u l=2u ng=8
* table: as M1 (the pair's other half, the same units)
XM2 n1 vref cs cs sg13_lv_pmos w=32u l=2u ng=8
* Soft-start input in parallel with M2: the pair follows the lower of VREF
* and ss, so VOUT tracks 2 ss until ss passes VREF. The same sg13_lv device
* as M2, so the balance is fb = ss (an hv device here would balance at
* fb = ss + ~0.4 V, its higher threshold, and VOUT would jump to ~0.8 V at
* EN: docs/failures.md). Its gate is lv-safe because napreg_ea clamps ss to
* one PMOS V_SG (~0.86 to 0.99 V) and resets it with ea1's clamps at EN low.
* table: as M2 (same device); op: off once ss is clamped (ss 0.95 V), 0.84 nA
XMSS n1 ss cs cs sg13_lv_pmos w=32u l=2u ng=8
* Mirror load, sg13_hv: 40u/2u (eight 5u/2u units) at 10 uA: the first cut's
* W/L (20u/1u), so V_GS (~0.69 V at tt, n1's level and ea2's input) and
* gm/ID ~15 stay, at four times the area against its flicker noise (the
* mirror's share is g_m3/g_m1 of the pair's); l=2u also raises the output
* resistance (ea1_core: 38.3 to 39.0 dB of stage gain over the corners).
* table: gmid_sg13_hv_nmos.csv tt l=2u, same current density as l=1u's gm/ID 15 row (0.468 A/m)
XM3 n1d n1d vss vss sg13_hv_nmos w=40u l=2u ng=8
* table: as M3 (the mirror's other half, the same units)
XM4 n1 n1d vss vss sg13_hv_nmos w=40u l=2u ng=8
* Power-down clamps (enb_hv = VIN when EN is low): tail, n-well, n1 and n1d
* to VSS on EN's falling edge, before the VOUT discharge can kick n1 below
* ground through Cm (DR-7). 1u/0.45u each: ~100 uA of clamp at ss_cold, far
* above the 10 uA tail they kill; off-state leakage in the pA range.
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 39.5 fA)
XMC1 cs enb_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 32.6 fA)
XMC2 n1 enb_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 32.6 fA)
XMC3 n1d enb_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Outer Miller Cm = 16 pF (4 x 51.6 um squares of cap_cmim, 1.5 fF/um2):
* f_u = beta g_m1/(2 pi Cm) ~0.65 MHz (0.8 MHz at ff_hot). Not the plan's
* 10 pF / 1.5 MHz: the loop seen at ea2's input has two integrators (the Cc
* stage and the outer loop) and a zero at f_u, so its margin is about
* atan(f_c/f_u) - atan(f_c/p2), with p2 = g_mp Cc/(C_L C_g + Cc (C_L + C_g))
* the pass stage's second pole (~3.7 MHz at 0.1 mA); it needs p2/f_u >= ~6
* for 45 deg (docs/failures.md). Bottom plate (MINUS) on VOUT.
XCM1 n1 vout cap_cmim w=51.6u l=51.6u
XCM2 n1 vout cap_cmim w=51.6u l=51.6u
XCM3 n1 vout cap_cmim w=51.6u l=51.6u
* Soft start: ss ramps from 0 at EN rising; ea1 follows the lower of ss and
* VREF, so VOUT = 2 ss rises with ss and not with a step (DR-6). A pb-biased
* PMOS of 1/8 the unit's width (0.73 uA at the tt op) charges 3 pF (44.7 um
* square): ~0.24 V/us, slow enough for the loop to track it in its linear
* range (the gate's pull-down is its 20 uA sink), so ss passes VREF ~2.5 us
* after EN (tt run). Reset to VSS while ssr is high (EN low or VREF absent: napreg_vdet) by a small NMOS; an EN
* re-pulse starts the same ramp again; 4u/0.45u empties 3 pF in a few ns, as
* fast as ea1's clamps, so ss never stands high over a clamped cs (lv
* stress). One hv PMOS diode (1u/2u, source and well on ss) clamps ss at
* ~0.86 V (ff_hot) to ~0.99 V (ss_cold): 0.26 V or more above VREF turns the
* soft-start device off (<0.2 % of M2's current), and ss stays under 1.0 V,
* lv-safe against any ea1 node; it carries the 0.73 uA at the end and only
* leakage while ss ramps below ~0.6 V.
* table: gmid_sg13_hv_pmos.csv tt l=2u gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 0.73 uA / 0.5 um = 1.46 A/m, beyond the gm/ID 5 row, device gm/ID 4.5, gm/gds 634, V_DS 0.85 V, V_DSsat 0.29 V)
XMSI ss pb vin vin sg13_hv_pmos w=0.5u l=2u ng=1
XCSS ss vss cap_cmim w=44.7u l=44.7u
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 127 fA)
XMSR ss ssr vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* clamp: sized for its clamp voltage, no gm/ID row (op: 0.73 uA, V_SG = ss = 0.95 V)
XMCL vss vss ss ss sg13_hv_pmos w=1u l=2u ng=1
.ends napreg_ea1
