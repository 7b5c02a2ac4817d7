* napreg_vdet: supervisor (VIN domain): VREF-present detector and VIN
* under-voltage lockout (UVLO)
*
* vrok  high (VIN) when EN is high, VREF is present and VIN is above its
*       lockout ("ready"); it enables the loop (napreg_ea, napreg_pass) and
*       holds napreg_pgc's down-shift (PG low while it is low).
* ssr   its complement: high while EN is low, VREF is absent or VIN is
*       locked out. It resets the soft start and powers the loop down, so
*       that a VREF arriving after EN, or a VIN rising last, starts the same
*       ramp as an EN step.
* VREF is a gate input only (two sg13_hv PMOS).
*
* UVLO (design-review R4-1). With EN and VREF already up and VIN rising last,
* the VREF detector alone let the loop go at VIN ~0.93 V: the soft start
* ended under 1.2 V, the pass gate went to ground and VOUT followed VIN
* past 1.2 V (1.258 V at ss_hot, 10 mA, 100 us ramp). The lockout holds
* ready low until VIN passes a rising trip between the VIN at which the
* loop regulates and 1.5 V:
*   VIN through an rppd divider (63 units of the detector's own w=1u
*   l=100u, 28 of them below the tap) to vdiv = (28/63) VIN, compared with
*   VREF by a comparator like the detector's with its inputs the other way
*   round: ok when vdiv - VREF passes the built-in offset, so equal inputs,
*   or both at 0, read "locked out". The divider is a ratio of like units
*   and VREF is the bandgap's, so the trip moves only with the offset
*   (14 to 22 mV at the input, PTAT): rising trips 1.381 V (ss_cold),
*   1.389 V (tt), 1.399 V (ss_hot), 1.398 V (ff_hot), vdet bench case U.
*   Hysteresis: while ok, XUH bridges the divider's top two units (ratio
*   61/28): falling trips 1.336 to 1.357 V, 41 to 46 mV lower.
*   Mismatch (30 samples, ss_cold): rising 1.348 to 1.400 V (sigma 12.5
*   mV), falling 1.299 to 1.356 V, hysteresis 44.5 to 48.9 mV; +4 sigma on
*   ff_hot's 1.398 V is 1.448 V, -4 sigma on ss_cold's 1.381 V is 1.331 V.
*   The VIN at which the running loop holds VOUT within 2 % (VIN ramped
*   1.5 -> 1.0 -> 1.5 V at 1 mV/us, both loads, scratch runs at the four
*   corners): at most 1.216 V (ss_hot, 0.1 mA), and an EN step at 1.25 V
*   starts cleanly (peak 1.215 V at ss_cold): the rising trip leaves
*   ~0.17 V above it for ea1's headroom through the soft start and ~0.1 V
*   under 1.5 V for mismatch.
*   Divider current: 1.1 uA at 1.8 V tt (1.63 Mohm), cut by XUE with EN low
*   (its gate is enb_hv), so the power-down current does not carry it. The
*   lockout's comparator draws I_ref/4 from pb as the detector's does.
*
* Threshold. VREF is compared with vx = I_x x 10 rppd units of w=1u l=100u
* (the bias cell's own r, w=1u l=50u, twenty times), with I_x = 0.235 I_ref
* from a pb copy at a quarter of the unit's W/L: vx = 4.8 I_ref R = 4.8 dVgs,
* where dVgs = I_ref R is the bias cell's Vgs step (a ratio of like
* resistors times the beta multiplier's own voltage). dVgs read across the
* bias cell's r: 51.5 mV (ss_cold) to 82.4 mV (ff_hot), 64.5 mV at tt; vx 0.25 to
* 0.40 V. A built-in offset (below) adds 15 to 21 mV: rising thresholds
* 0.26 V (ss_cold) to 0.42 V (ff_hot), 0.33 V at tt.
* The spread over corners is dVgs's temperature slope (PTAT); a CTAT term
* from an NMOS V_GS would flatten it but add some +-40 mV of process spread,
* and rhigh (negative tempco) has +-25 % of sheet spread, so neither is used.
* Mismatch: the threshold carries dVgs's own mismatch (the Vt of the bias
* cell's two loop devices, ~5 % of dVgs): 30 samples give 0.24 to 0.30 V
* at ss_cold (sigma 15.6 mV) and 0.40 to 0.45 V at ff_hot (sigma 15.4 mV).
* The level is set so that both ends keep room: +4 sigma at ff_hot is
* 0.48 V, under VREF 5 % low (0.57 V); -4 sigma at ss_cold is 0.20 V,
* twice the 0.1 V that an absent VREF may sit at.
* Hysteresis: once present, XMH shorts the bottom unit, vx falls to 9/10,
* and the falling threshold sits 30 to 43 mV lower.
*
* Comparator: symmetric OTA, open loop (as napreg_pgc's): hv PMOS pair in
* weak inversion, n-well on its common source; each drain into an NMOS
* diode; the VREF side's diode is mirrored to out at 1/2 as pull-down, the
* vx side's at 1/2 and through a PMOS mirror of 3/4 as pull-up. out is high
* (present) when (3/8) I(vx side) > (1/2) I(VREF side), i.e. VREF - vx >
* n UT ln(4/3): equal or absent inputs (both at 0 while the bias starts with
* VREF at 0) resolve to "absent". out swings rail to rail into logic.
* Power-down (en_hv = 0, enb_hv = VIN): the bias cell pulls pb to VIN (every
* branch off), XCL and XUCL clamp out and uout to vss (absent, locked
* out), XUE cuts the lockout's divider, and the NAND's en_hv input forces
* ssr high at once: no static current. VIN absent: every node at 0,
* vrok = 0, which napreg_pgc's down-shift reads as "not present".
* Current with VREF present and VIN above the lockout: 4.4 uA (ss_cold) to
* 8.3 uA (ff_hot), 6.2 uA at tt (3.2 uA before the lockout; vdet bench,
* i_vdet_ua); 0.14 to 0.60 nA with EN low.
*
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load, VREF present (the decided state): gm/ID from the
* op's I_D/W in the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_vdet vin vss en_hv enb_hv pb vref ssr vrok

* ---- threshold reference vx ----
* pb copy at a quarter of the unit's W/L (2u/4u: a quarter unit's W/L at
* twice the L, four times its area, for matching): 0.235 I_ref (1.21 uA at
* tt);
* V_SD = VIN - vx >= 1.0 V keeps it saturated at 1.45 V. Its mismatch with
* the unit is 1.4 % of vx (12 samples; 2.4 % with a 1u/2u quarter unit)
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=4u) gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 1.21 uA / 2 um = 0.60 A/m at l=4u, device gm/ID 4.7, gm/gds 1934, V_DS 1.52 V, V_DSsat 0.29 V)
XMR vx pb vin vin sg13_hv_pmos w=2u l=4u ng=1
* ten units of the bias cell's rppd (same width, twice its 50 squares, so
* the ratio holds over the res corners); ~258 kohm at tt
XR1 vx r1 vss rppd w=1u l=100u b=0
XR2 r1 r2 vss rppd w=1u l=100u b=0
XR3 r2 r3 vss rppd w=1u l=100u b=0
XR4 r3 r4 vss rppd w=1u l=100u b=0
XR5 r4 r5 vss rppd w=1u l=100u b=0
XR6 r5 r6 vss rppd w=1u l=100u b=0
XR7 r6 r7 vss rppd w=1u l=100u b=0
XR8 r7 r8 vss rppd w=1u l=100u b=0
XR9 r8 h vss rppd w=1u l=100u b=0
XR10 h vss vss rppd w=1u l=100u b=0
* hysteresis: shorts the bottom unit while present (vx to 9/10); its
* on-resistance (~3 kohm) is 1/8 of the unit's 26 kohm
* switch: sized for on-resistance/leakage, no gm/ID row (op: on, 1.09 uA, V_DS 3 mV)
XMH h pres vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* ---- comparator ----
* tail: quarter pb unit, I_ref/4 (1.3 uA at tt): enough to slew out's
* ~30 fF in tens of ns; cs ~1.03 V at ss_cold leaves it 0.42 V at VIN 1.45 V
* table: gmid_sg13_hv_pmos.csv tt l=2u gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 1.33 uA / 1 um = 1.33 A/m, beyond the gm/ID 5 row, device gm/ID 4.6, gm/gds 635, V_DS 0.85 V, V_DSsat 0.29 V)
XMT cs pb vin vin sg13_hv_pmos w=1u l=2u ng=1
* input pair: 16u/1u keeps 0.67 uA a side (at the trip) in weak inversion,
* so the built-in offset is n UT ln(4/3) and not a bias ratio; 16 um2 each:
* sigma(Vt) ~1.1 mV (Avt 4.5 mV um), small beside a 0.15 V window. Gates
* at 0.3 to 0.6 V leave the pair ~0.27 V of V_SD above the NMOS diodes.
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 20 -> id_w 0.0401 A/m, gm/gds 807 (balanced at the trip: 0.67 uA / 16 um = 0.042 A/m)
*   (op: off in the decided state, 0.8 nA, V_SG 0.35 V)
XMA da vref cs cs sg13_hv_pmos w=16u l=1u ng=4
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 20 -> id_w 0.0401 A/m, gm/gds 807 (balanced at the trip)
*   (op: 1.33 uA / 16 um = 0.083 A/m, gm/ID 17.1 (row 17.5: 0.0752 A/m), gm/gds 349, V_DS 0.26 V, V_DSsat 0.12 V)
XMB db vx cs cs sg13_hv_pmos w=16u l=1u ng=4
* NMOS diodes: 2 x 2u/2u, moderate inversion (V_GS ~0.69 V at tt, 0.76 V
* at ss_cold), low enough for the pair's drains; their gm/ID is below the
* pair's, so their mismatch divides down at the input
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 15 -> id_w 0.204 A/m, gm/gds 165 (at the trip: 0.67 uA / 4 um = 0.167 A/m)
*   (op: off in the decided state, 0.8 nA, V_GS 0.37 V)
XNA da da vss vss sg13_hv_nmos w=4u l=2u ng=2
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 1.33 uA / 4 um = 0.332 A/m, gm/ID 12.9 (device 12.9), gm/gds 158, V_DS 0.69 V, V_DSsat 0.15 V)
XNB db db vss vss sg13_hv_nmos w=4u l=2u ng=2
* pull-down of out: one finger of XNA's two (1/2)
* table: as XNA (same finger); op: off in the decided state, 0.4 nA, V_DS 1.80 V
XNAO out da vss vss sg13_hv_nmos w=2u l=2u ng=1
* vx side into the PMOS mirror: one finger of XNB's two (1/2)
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 0.68 uA / 2 um = 0.339 A/m, gm/ID 12.9 (device 12.9), gm/gds 192, V_DS 0.95 V, V_DSsat 0.15 V)
XNBO dp db vss vss sg13_hv_nmos w=2u l=2u ng=1
* PMOS mirror, 1u/4u fingers: long for matching; diode V_SG ~0.85 V (tt),
* ~1.0 V at ss_cold, which leaves XNBO 0.5 V at VIN 1.45 V
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=4u) gm/ID 10 -> id_w 0.207 A/m, gm/gds 871
*   (op: 0.68 uA / 4 um = 0.169 A/m, gm/ID 10.8 by the l=2u table, 8.3 in the device, gm/gds 2020, V_DS 0.85 V, V_DSsat 0.18 V)
XPD dp dp vin vin sg13_hv_pmos w=4u l=4u ng=4
* pull-up of out: 3 of XPD's 4 fingers: the built-in offset toward "absent"
* table: as XPD (same finger); op: triode in the decided state (out high), 0.4 nA, V_DS 0.0 V
XPO out dp vin vin sg13_hv_pmos w=3u l=4u ng=3
* power-down clamp: out to vss (absent) while enb_hv is high
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, V_DS 1.80 V)
XCL out enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* ---- UVLO: VIN divider ----
* enable switch at the top: off with EN low (enb_hv = VIN), so the divider
* draws nothing in power-down and every tap sits at 0; on-resistance ~5
* kohm at V_SG 1.8 V (op), 0.3 % of the divider
* switch: sized for on-resistance/leakage, no gm/ID row
* (op: on, 1.14 uA, V_DS 5.5 mV)
XUE ut enb_hv vin vin sg13_hv_pmos w=2u l=0.5u ng=1
* 63 units of w=1u l=100u (the detector's unit, ~25.8 kohm at tt): 35 above
* the tap (the top two bridged by XUH while ok), 28 below
XUR1 ut u1 vss rppd w=1u l=100u b=0
XUR2 u1 u2 vss rppd w=1u l=100u b=0
XUR3 u2 u3 vss rppd w=1u l=100u b=0
XUR4 u3 u4 vss rppd w=1u l=100u b=0
XUR5 u4 u5 vss rppd w=1u l=100u b=0
XUR6 u5 u6 vss rppd w=1u l=100u b=0
XUR7 u6 u7 vss rppd w=1u l=100u b=0
XUR8 u7 u8 vss rppd w=1u l=100u b=0
XUR9 u8 u9 vss rppd w=1u l=100u b=0
XUR10 u9 u10 vss rppd w=1u l=100u b=0
XUR11 u10 u11 vss rppd w=1u l=100u b=0
XUR12 u11 u12 vss rppd w=1u l=100u b=0
XUR13 u12 u13 vss rppd w=1u l=100u b=0
XUR14 u13 u14 vss rppd w=1u l=100u b=0
XUR15 u14 u15 vss rppd w=1u l=100u b=0
XUR16 u15 u16 vss rppd w=1u l=100u b=0
XUR17 u16 u17 vss rppd w=1u l=100u b=0
XUR18 u17 u18 vss rppd w=1u l=100u b=0
XUR19 u18 u19 vss rppd w=1u l=100u b=0
XUR20 u19 u20 vss rppd w=1u l=100u b=0
XUR21 u20 u21 vss rppd w=1u l=100u b=0
XUR22 u21 u22 vss rppd w=1u l=100u b=0
XUR23 u22 u23 vss rppd w=1u l=100u b=0
XUR24 u23 u24 vss rppd w=1u l=100u b=0
XUR25 u24 u25 vss rppd w=1u l=100u b=0
XUR26 u25 u26 vss rppd w=1u l=100u b=0
XUR27 u26 u27 vss rppd w=1u l=100u b=0
XUR28 u27 u28 vss rppd w=1u l=100u b=0
XUR29 u28 u29 vss rppd w=1u l=100u b=0
XUR30 u29 u30 vss rppd w=1u l=100u b=0
XUR31 u30 u31 vss rppd w=1u l=100u b=0
XUR32 u31 u32 vss rppd w=1u l=100u b=0
XUR33 u32 u33 vss rppd w=1u l=100u b=0
XUR34 u33 u34 vss rppd w=1u l=100u b=0
XUR35 u34 vdiv vss rppd w=1u l=100u b=0
XUR36 vdiv d1 vss rppd w=1u l=100u b=0
XUR37 d1 d2 vss rppd w=1u l=100u b=0
XUR38 d2 d3 vss rppd w=1u l=100u b=0
XUR39 d3 d4 vss rppd w=1u l=100u b=0
XUR40 d4 d5 vss rppd w=1u l=100u b=0
XUR41 d5 d6 vss rppd w=1u l=100u b=0
XUR42 d6 d7 vss rppd w=1u l=100u b=0
XUR43 d7 d8 vss rppd w=1u l=100u b=0
XUR44 d8 d9 vss rppd w=1u l=100u b=0
XUR45 d9 d10 vss rppd w=1u l=100u b=0
XUR46 d10 d11 vss rppd w=1u l=100u b=0
XUR47 d11 d12 vss rppd w=1u l=100u b=0
XUR48 d12 d13 vss rppd w=1u l=100u b=0
XUR49 d13 d14 vss rppd w=1u l=100u b=0
XUR50 d14 d15 vss rppd w=1u l=100u b=0
XUR51 d15 d16 vss rppd w=1u l=100u b=0
XUR52 d16 d17 vss rppd w=1u l=100u b=0
XUR53 d17 d18 vss rppd w=1u l=100u b=0
XUR54 d18 d19 vss rppd w=1u l=100u b=0
XUR55 d19 d20 vss rppd w=1u l=100u b=0
XUR56 d20 d21 vss rppd w=1u l=100u b=0
XUR57 d21 d22 vss rppd w=1u l=100u b=0
XUR58 d22 d23 vss rppd w=1u l=100u b=0
XUR59 d23 d24 vss rppd w=1u l=100u b=0
XUR60 d24 d25 vss rppd w=1u l=100u b=0
XUR61 d25 d26 vss rppd w=1u l=100u b=0
XUR62 d26 d27 vss rppd w=1u l=100u b=0
XUR63 d27 vss vss rppd w=1u l=100u b=0
* hysteresis: bridges the top two units (ut to u2) while ok (uokb low);
* ~5 kohm on against their 52 kohm
* switch: sized for on-resistance/leakage, no gm/ID row (op: on, 1.04 uA, V_DS 5.0 mV)
XUH ut uokb u2 vin sg13_hv_pmos w=2u l=0.5u ng=1

* ---- UVLO comparator (as the VREF detector's, inputs the other way) ----
* tail: a quarter pb unit (2u/4u, as XMR), I_ref/4 (1.2 uA at tt): with
* I_ref/8 the supervisor let go 1.04 us after EN at ss_cold, VIN 1.5 V
* (vdiv only ~45 mV above VREF there; vdet bench, t_ssr_en_us)
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=4u) gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 1.20 uA / 2 um = 0.60 A/m at l=4u, device gm/ID 4.7, gm/gds 478, V_DS 0.54 V, V_DSsat 0.29 V)
XUT ucs pb vin vin sg13_hv_pmos w=2u l=4u ng=1
* input pair 16u/1u, as XMA/XMB: 0.6 uA a side at the trip, weak
* inversion, so the built-in offset is n UT ln(4/3); sigma(Vt) ~1.1 mV,
* x 2.25 at VIN. The vdiv side drives the pull-down (uout low: locked out)
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 20 -> id_w 0.0401 A/m, gm/gds 807 (at the trip: 0.6 uA / 16 um = 0.038 A/m)
*   (op: off in the decided state, 7 nA)
XUA uda vdiv ucs ucs sg13_hv_pmos w=16u l=1u ng=4
* the VREF side drives the pull-up through the PMOS mirror (out high: ok)
* table: as XUA
*   (op: 1.19 uA / 16 um = 0.075 A/m, gm/ID 17.6 (row 17.5: 0.0752 A/m), gm/gds 791, V_DS 0.58 V, V_DSsat 0.12 V)
XUB udb vref ucs ucs sg13_hv_pmos w=16u l=1u ng=4
* NMOS diodes 2 x 2u/2u as XNA/XNB (moderate inversion at 0.6 uA)
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 15 -> id_w 0.204 A/m, gm/gds 165 (at the trip: 0.6 uA / 4 um = 0.15 A/m)
*   (op: off in the decided state, 7 nA)
XUNA uda uda vss vss sg13_hv_nmos w=4u l=2u ng=2
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 1.19 uA / 4 um = 0.30 A/m, gm/ID 13.4, gm/gds 160, V_DS 0.68 V, V_DSsat 0.14 V)
XUNB udb udb vss vss sg13_hv_nmos w=4u l=2u ng=2
* pull-down of uout: one finger of XUNA's two (1/2)
* table: as XUNA (same finger); op: off in the decided state, 4 nA, V_DS 1.80 V
XUNAO uout uda vss vss sg13_hv_nmos w=2u l=2u ng=1
* VREF side into the PMOS mirror: one finger of XUNB's two (1/2)
* table: as XUNB (same finger)
*   (op: 0.61 uA / 2 um = 0.305 A/m, gm/ID 13.3, gm/gds 197, V_DS 0.96 V, V_DSsat 0.15 V)
XUNBO udp udb vss vss sg13_hv_nmos w=2u l=2u ng=1
* PMOS mirror 1u/4u fingers as XPD/XPO: pull-up is 3 of 4 (the built-in
* offset toward "locked out")
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=4u) gm/ID 12.5 -> id_w 0.112 A/m, gm/gds 1122 (at the trip: 0.3 uA / 4 um = 0.075 A/m)
*   (op: 0.61 uA / 4 um = 0.152 A/m, gm/ID 8.7 in the device, gm/gds 2086, V_DS 0.84 V, V_DSsat 0.17 V)
XUPD udp udp vin vin sg13_hv_pmos w=4u l=4u ng=4
* table: as XUPD (same finger); op: triode in the decided state (uout high), 4 nA
XUPO uout udp vin vin sg13_hv_pmos w=3u l=4u ng=3
* power-down clamp: uout to vss (locked out) while enb_hv is high
* switch: sized for on-resistance/leakage, no gm/ID row
XUCL uout enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* two inverters as XI1/XI2: uokb (low = ok) drives XUH, uok the NAND3
* delay: delay_inv_hv.csv tt 1.5 V 1x (l=0.45u; nearest row; this pair 1u/1u, l=1u): rise/fall 5 fF 210/138 ps; 50 fF 1332/802 ps
XUI1p uokb uout vin vin sg13_hv_pmos w=1u l=1u ng=1
XUI1n uokb uout vss vss sg13_hv_nmos w=1u l=1u ng=1
* delay: as XI2p/XI2n
XUI2p uok uokb vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XUI2n uok uokb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* ---- logic (VIN domain) ----
* first inverter long (l=1u, 1u wide) so that the crowbar stays small
* while out crosses; the second restores the edge (pres: high = present)
* delay: delay_inv_hv.csv tt 1.5 V 1x (l=0.45u; nearest row; this pair 1u/1u, l=1u): rise/fall 5 fF 210/138 ps; 50 fF 1332/802 ps
XI1p outb out vin vin sg13_hv_pmos w=1u l=1u ng=1
XI1n outb out vss vss sg13_hv_nmos w=1u l=1u ng=1
* delay: delay_inv_hv.csv tt 1.5 V 1x (l=0.45u; nearest row; this pair 1u/1u, l=0.5u): rise/fall 5 fF 210/138 ps; 50 fF 1332/802 ps
XI2p pres outb vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XI2n pres outb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* NAND3(en_hv, pres, uok) -> nq (low = on, present and VIN above the
* lockout); en_hv low forces nq high in one gate delay whatever the
* comparators' state; drives only the vrok buffer's gates (~10 fF). The
* NMOS stack is 1.5u wide for three in series (~the NAND2's 1u pull-down)
* delay: delay_inv_hv.csv tt 1.5 V 1x (l=0.45u; nearest row; NAND3 1u/1.5u, l=0.5u: no NAND row): rise/fall 5 fF 210/138 ps; 50 fF 1332/802 ps
XNp1 nq en_hv vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XNp2 nq pres vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XNp3 nq uok vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XNn1 nq en_hv sn vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XNn2 sn pres sn2 vss sg13_hv_nmos w=1.5u l=0.5u ng=1
XNn3 sn2 uok vss vss sg13_hv_nmos w=1.5u l=0.5u ng=1
* output buffers, as napreg_ls's: vrok drives the pull-ups of ea2 and the
* pass gate, the ssr buffer and napreg_pgc's down-shift; ssr drives ea1's
* clamps and soft-start reset and the VOUT discharge: ~0.1 pF each with
* wire, a few ns at 1.45 V ss (EN falling to ssr high: 3.2 to 5.8 ns)
* delay: delay_inv_hv.csv tt 1.5 V 4x 50 fF: rise/fall 423/240 ps (nearest row: 4u/2u, l=0.45u; this pair 6u/3u, l=0.5u)
XI3p vrok nq vin vin sg13_hv_pmos w=6u l=0.5u ng=2
XI3n vrok nq vss vss sg13_hv_nmos w=3u l=0.5u ng=1
* delay: as XI3p/XI3n
XI4p ssr vrok vin vin sg13_hv_pmos w=6u l=0.5u ng=2
XI4n ssr vrok vss vss sg13_hv_nmos w=3u l=0.5u ng=1
* Estimated wire and n-well loads (not drawn; the kit's MOS model carries no
* n-well capacitance): each comparator's pair has its n-well on its common
* source (~60 fF, as in napreg_pgc), the outputs and the logic a few fF of
* route. Added after ngspice stopped in wake crossings at fast, cold devices
* (make crossings, 2026-12-24).
XCWCS cs vss cparasitic c=60f
XCWUCS ucs vss cparasitic c=60f
XCWO out vss cparasitic c=10f
XCWUO uout vss cparasitic c=10f
XCWUB uokb vss cparasitic c=5f
XCWUK uok vss cparasitic c=5f
XCWOB outb vss cparasitic c=5f
XCWPR pres vss cparasitic c=5f
XCWNQ nq vss cparasitic c=5f
.ends napreg_vdet
