* napreg_ea: the error amplifier as drawn: ea1 + ea2, outer Miller Cm
* (VOUT -> n1), inner Miller Cc (gate -> VOUT), and the soft start.
* Included by spice/napreg.sp (a parent cell, so not listed to signoff).
* n1 is ea1's output; n1e2 is ea2's input. napreg ties them together; they
* are two ports so that the stability bench can break the loop there.
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_ea vin vss en_hv enb_hv pb nb nc fb vref vout gate n1 n1e2
X1 vin vss en_hv enb_hv pb fb vref ss n1 n1d napreg_ea1
X2 vin vss en_hv enb_hv pb nb nc n1e2 gate napreg_ea2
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
XCM4 n1 vout cap_cmim w=51.6u l=51.6u
* Inner Miller Cc = 16 pF (4 x 51.6 um squares, like Cm): Cc sets the pass
* stage's second pole p2 = g_mp Cc/(C_L C_g + Cc (C_L + C_g)) (up ~12 % from
* 12 pF) and the loop at ea2's input crosses near g_m2/(2 pi Cc) (~2.5 MHz),
* between f_u and p2; it also couples an output drop straight into the gate
* on a load step.
XCC1 gate vout cap_cmim w=51.6u l=51.6u
XCC2 gate vout cap_cmim w=51.6u l=51.6u
XCC3 gate vout cap_cmim w=51.6u l=51.6u
XCC4 gate vout cap_cmim w=51.6u l=51.6u
* Soft start: ss ramps from 0 at EN rising; ea1 follows the lower of ss and
* VREF, so VOUT = 2 ss rises with ss and not with a step (DR-6). A pb-biased
* PMOS of 1/8 the unit's width (0.73 uA at the tt op) charges 3 pF (44.7 um
* square): ~0.24 V/us, slow enough for the loop to track it in its linear
* range (the gate's pull-down is its 20 uA sink), so ss passes VREF ~2.5 us
* after EN (tt run). Reset to VSS while EN is low by a small NMOS (gate enb_hv); an EN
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
XMSR ss enb_hv vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* clamp: sized for its clamp voltage, no gm/ID row (op: 0.73 uA, V_SG = ss = 0.95 V)
XMCL vss vss ss ss sg13_hv_pmos w=1u l=2u ng=1
* Estimated wire loads: gate is a long route to the pass array (~200 um),
* n1 to the Cm array (~60 um).
XCWG gate vss cparasitic c=40f
XCWN n1 vss cparasitic c=10f
.ends napreg_ea
