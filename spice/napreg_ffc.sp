* napreg_ffc: feedback-factor control (FFC): a transconductor that senses VIN
* and injects a small current into fb, so that the loop adds a term to the
* rejection that cancels the native one near 100 kHz: the zero pair of the
* rejection curve moves up to a notch near 100 kHz, at the cost of some
* low-frequency rejection (the technique's own trade-off between the DC term
* alpha and the zeros).
*
* Sign, found by simulation of this topology (docs/failures.md): the native
* VOUT/VIN is negative at low frequency and grows as -a2 w^2 above ~30 kHz;
* the FFC must make VOUT rise with VIN, so a rise of VIN pulls current OUT of
* fb (the loop then raises VOUT). Size: g_ffc = d(i_out)/d(VIN); the 1:56 W/L
* ratio below gave ~87 nS on paper, but the tt op has Mf3 at 1:29 of Mf1: Mf3
* 0.139 -> 0.179 uA and net i_out 17 -> 53 nA for VIN 1.5 -> 1.8 V (~130 and
* ~120 nS). The loop turns g_ffc into VOUT/VIN ~ g_ffc (R_f1 || R_f2)/beta
* (87 nS: +5.2e-3, -46 dB; 120 nS: +7.2e-3, -43 dB).
*
* Output node fb sees only cascoded drains (meant r_of2 >> 20 Mohm; ~52 Mohm
* at the tt op, where the sink's cascode Mf4 is in triode) and no series
* capacitor (DR-3, DR-7). DC current into fb: the sink is cancelled by a
* matched-by-design PMOS source; what remains is the VIN and corner spread of
* the two, a few tens of nA (53 nA out of fb at the tt op; budget 0.2 uA).
* Bias: nb/nc/pb/pc lines of napreg_bias (units: NMOS w=2u l=2u, PMOS w=4u
* l=2u carry I_ref ~5 uA; nc/pc cascode lines).
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_ffc vin vss en_hv enb_hv pb nb nc pc fb
* VIN sensing: I1 = (VIN - V_GS1)/R_f; dI1/dVIN = 1/R_f = 4.8 uS.
* R_f: one bent rppd, 10 segments of 40 um x 0.5 um (~207 kohm at typical):
* 5.26 uA at 1.8 V (tt op); its thermal noise, scaled down by the mirror, is
* far below the divider's.
* Power-down: PMOS switch in series (on while enb_hv is low).
* switch: sized for on-resistance/leakage, no gm/ID row (op: 5.26 uA, V_DS 0.023 V)
XMSW rt enb_hv vin vin sg13_hv_pmos w=2u l=0.45u ng=1
XRF rt g1 vss rppd w=0.5u l=40u b=9
* Mf1: diode, 10u/1u: g_m ~80 uS at 5 uA, low-impedance sense node.
* table: gmid_sg13_hv_nmos.csv tt l=1u gm/ID 15 -> id_w 0.468 A/m, gm/gds 91.4
*   (op: 5.26 uA / 10 um = 0.526 A/m, gm/ID 14.5 (device 14.6), gm/gds 102, V_DS 0.69 V, V_DSsat 0.14 V)
XMF1 g1 g1 vss vss sg13_hv_nmos w=10u l=1u ng=2
* C_f: 1 pF on the sense node (25.8 um square of cap_cmim): with g_mf1 it
* rolls the injection off above ~10 MHz, where it would only couple VIN.
XCF g1 vss cap_cmim w=25.8u l=25.8u
* Mf3: the transconductor, a 1:56 copy of Mf1 by W/L (0.18 against 10), 1:29
* by current at the tt op (narrow 0.45u, long 2.5u): 0.179 uA, not ~100 nA;
* on paper g_ffc = 4.8 uS / 56 ~87 nS (1.5x the first cut's 58 nS, which left
* the notch below 100 kHz at the slow corners, where the loop gain at 100 kHz
* is lowest); see the header for the op's figure. Long l for output resistance.
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=2.5u) gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 0.179 uA / 0.45 um = 0.397 A/m, gm/ID 12.1 by the l=2u table, 12.5 in the device, gm/gds 95.2, V_DS 0.59 V, V_DSsat 0.15 V)
XMF3 d3 g1 vss vss sg13_hv_nmos w=0.45u l=2.5u ng=1
* Cascode on the nc line. nc is set for the bias units' drains (~0.35 to
* 0.6 V below it), so a 2u/1u cascode here held d3 at fb's own level and sat in
* triode (r_of2 ~52 Mohm at tt). 0.3u/8u at ~0.18 uA needs V_GS ~1.0 V, which
* puts d3 at 0.24 (ss_cold) to 0.47 V (ff_hot): V_DS of 0.13 to 0.36 V for this
* device (weak inversion, V_DSsat ~0.1 V) and >= 0.24 V for Mf3 (V_DSsat 0.15 V).
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=8u), weak inversion
*   (op: 0.18 uA / 0.3 um = 0.6 A/m at l=8u; d3 from a device run at the four corners' nc)
XMF4 fb nc d3 vss sg13_hv_nmos w=0.3u l=8u ng=1
* DC cancel: a pb-biased PMOS copy at 1/48 of the unit (4u/2u -> 0.3u/7.2u)
* gives 0.126 uA into fb at the tt op, under a pc cascode. Its share of the
* bias line's ripple (VIN - pb moves ~-21 dB of VIN at ss_hot) is injected
* into fb too, which is what limits the FFC's gain at ss_hot (docs/failures.md).
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=7.2u) gm/ID 7.5 -> id_w 0.421 A/m, gm/gds 593
*   (op: 0.126 uA / 0.3 um = 0.419 A/m, gm/ID 7.5 by the l=2u table, 4.5 in the device, gm/gds 1180, V_DS 0.71 V, V_DSsat 0.30 V)
XMF5 d5 pb vin vin sg13_hv_pmos w=0.3u l=7.2u ng=1
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 20 -> id_w 0.0401 A/m, gm/gds 807
*   (op: 0.126 uA / 4 um = 0.0315 A/m, gm/ID 20.7 (device 22.0), gm/gds 602, V_DS 0.49 V, V_DSsat 0.11 V)
XMF6 fb pc d5 vin sg13_hv_pmos w=4u l=1u ng=1
* Estimated wire loads: the sense node and the route to fb.
XCW1 g1 vss cparasitic c=5f
XCW2 d3 vss cparasitic c=2f
.ends napreg_ffc
