* napreg_ea1: first stage of the error amplifier.
* PMOS differential pair (sg13_lv) with an NMOS mirror load (sg13_hv), PMOS
* tail from VIN, the soft-start input beside VREF, and the power-down clamps.
* Sign (architecture, DR-1): fb drives the device on the mirror's diode side,
* VREF the one on its output side, so fb -> n1 is non-inverting.
* Bias: pb is the bias cell's PMOS line; at gate pb the unit
* sg13_hv_pmos w=4u l=2u carries I_ref (~5 uA).
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_ea1 vin vss en_hv enb_hv pb fb vref ss n1 n1d
* Tail: 4 pb units in one device (4 fingers of the unit's 4 um) -> 20 uA,
* so each side runs 10 uA; l=2u like the unit for mirror accuracy.
* table: gmid_sg13_hv_pmos.csv tt l=2u gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 20 uA / 16 um = 1.25 A/m, beyond the gm/ID 5 row, device gm/ID 4.6, gm/gds 511, V_DS 0.74 V, V_DSsat 0.29 V)
XMT cs pb vin vin sg13_hv_pmos w=16u l=2u ng=4
* Input pair, sg13_lv: the only lv devices of the macro. n-well on the common
* source cs, so gate-bulk and drain-bulk stay under ~0.6 V in every mode.
* 16u/1u at 10 uA: moderate inversion, gm/ID ~13.6 -> g_m1 ~0.136 mS (tt op),
* which sets f_u = beta g_m1/(2 pi Cm) ~0.67 MHz with napreg_ea's Cm = 16 pF;
* W L = 16 um2 keeps sigma(V_os) near 1 mV.
* table: gmid_sg13_lv_pmos.csv tt l=1u gm/ID 12.5 -> id_w 0.754 A/m, gm/gds 103
*   (op: 9.99 uA / 16 um = 0.625 A/m, gm/ID 13.5 (device 13.6), gm/gds 103, V_DS 0.37 V, V_DSsat 0.15 V)
XM1 n1d fb cs cs sg13_lv_pmos w=16u l=1u ng=4
* table: gmid_sg13_lv_pmos.csv tt l=1u gm/ID 12.5 -> id_w 0.754 A/m, gm/gds 103
*   (op: 9.99 uA / 16 um = 0.624 A/m, gm/ID 13.5 (device 13.6), gm/gds 104, V_DS 0.37 V, V_DSsat 0.15 V)
XM2 n1 vref cs cs sg13_lv_pmos w=16u l=1u ng=4
* Soft-start input in parallel with M2: the pair follows the lower of VREF
* and ss, so VOUT tracks 2 ss until ss passes VREF. The same sg13_lv device
* as M2, so the balance is fb = ss (an hv device here would balance at
* fb = ss + ~0.4 V, its higher threshold, and VOUT would jump to ~0.8 V at
* EN: docs/failures.md). Its gate is lv-safe because napreg_ea clamps ss to
* one PMOS V_SG (~0.86 to 0.99 V) and resets it with ea1's clamps at EN low.
* table: as M2 (same device); op: off once ss is clamped (ss 0.95 V), 0.84 nA
XMSS n1 ss cs cs sg13_lv_pmos w=16u l=1u ng=4
* Mirror load, sg13_hv: 20u/1u at 10 uA (gm/ID ~15, V_GS 0.69 V at the tt op):
* l=1u for output resistance (stage gain g_m1/(g_ds2 + g_ds4) ~49, 34 dB at
* the tt op) and matching; n1 sits near this V_GS, which is also ea2's input level.
* table: gmid_sg13_hv_nmos.csv tt l=1u gm/ID 15 -> id_w 0.468 A/m, gm/gds 91.4
*   (op: 9.99 uA / 20 um = 0.5 A/m, gm/ID 14.7 (device 14.9), gm/gds 103, V_DS 0.69 V, V_DSsat 0.14 V)
XM3 n1d n1d vss vss sg13_hv_nmos w=20u l=1u ng=4
* table: gmid_sg13_hv_nmos.csv tt l=1u gm/ID 15 -> id_w 0.468 A/m, gm/gds 91.4
*   (op: 9.99 uA / 20 um = 0.5 A/m, gm/ID 14.7 (device 14.9), gm/gds 103, V_DS 0.69 V, V_DSsat 0.14 V)
XM4 n1 n1d vss vss sg13_hv_nmos w=20u l=1u ng=4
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
* Estimated wire loads (kit wire-load element): the pair's common source and
* the two mirror nets, each a ~30 um route.
XCW1 cs vss cparasitic c=5f
XCW2 n1d vss cparasitic c=5f
XCW3 n1 vss cparasitic c=8f
.ends napreg_ea1
