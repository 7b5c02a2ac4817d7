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
* fb (the loop then raises VOUT). Size: g_ffc = d(i_out)/d(VIN) ~87 nS, which
* the loop turns into VOUT/VIN ~ g_ffc (R_f1 || R_f2)/beta = +5.2e-3 (-46 dB).
*
* Output node fb sees only cascoded drains (r_of2 >> 20 Mohm) and no series
* capacitor (DR-3, DR-7). DC current into fb: the sink is cancelled by a
* matched-by-design PMOS source; what remains is the VIN and corner spread of
* the two, a few tens of nA (budget 0.2 uA).
* Bias: nb/nc/pb/pc lines of napreg_bias (units: NMOS w=2u l=2u, PMOS w=4u
* l=2u carry I_ref ~5 uA; nc/pc cascode lines).
.subckt napreg_ffc vin vss en_hv enb_hv pb nb nc pc fb
* VIN sensing: I1 = (VIN - V_GS1)/R_f; dI1/dVIN = 1/R_f = 4.8 uS.
* R_f: one bent rppd, 10 segments of 40 um x 0.5 um (~207 kohm at typical):
* ~5.5 uA at 1.8 V; its thermal noise, scaled down by the 1:83 mirror, is
* far below the divider's.
* Power-down: PMOS switch in series (on while enb_hv is low).
XMSW rt enb_hv vin vin sg13_hv_pmos w=2u l=0.45u ng=1
XRF rt g1 vss rppd w=0.5u l=40u b=9
* Mf1: diode, 10u/1u: g_m ~80 uS at 5 uA, low-impedance sense node.
XMF1 g1 g1 vss vss sg13_hv_nmos w=10u l=1u ng=2
* C_f: 1 pF on the sense node (25.8 um square of cap_cmim): with g_mf1 it
* rolls the injection off above ~10 MHz, where it would only couple VIN.
XCF g1 vss cap_cmim w=25.8u l=25.8u
* Mf3: the transconductor, a 1:56 copy of Mf1 (W/L 0.18 against 10):
* i_out = I1/56 ~100 nA, g_ffc = 4.8 uS / 56 ~87 nS (1.5x the first cut's
* 58 nS, which left the notch below 100 kHz at the slow corners, where the
* loop gain at 100 kHz is lowest). Long l for output resistance.
XMF3 d3 g1 vss vss sg13_hv_nmos w=0.45u l=2.5u ng=1
* Cascode on the nc line: the injection node fb sees r_of2 in the Gohm range.
XMF4 fb nc d3 vss sg13_hv_nmos w=2u l=1u ng=1
* DC cancel: a pb-biased PMOS copy at 1/48 of the unit (4u/2u -> 0.3u/7.2u)
* gives ~100 nA into fb at typical, under a pc cascode. Its share of the
* bias line's ripple (VIN - pb moves ~-21 dB of VIN at ss_hot) is injected
* into fb too, which is what limits the FFC's gain at ss_hot (docs/failures.md).
XMF5 d5 pb vin vin sg13_hv_pmos w=0.3u l=7.2u ng=1
XMF6 fb pc d5 vin sg13_hv_pmos w=4u l=1u ng=1
* Estimated wire loads: the sense node and the route to fb.
XCW1 g1 vss cparasitic c=5f
XCW2 d3 vss cparasitic c=2f
.ends napreg_ffc
