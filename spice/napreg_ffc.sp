* napreg_ffc: feedback-factor control (FFC): a current into fb shaped by the
* FFC's own capacitors, so that the loop adds to VOUT/VIN a term that cancels
* the native one in the band where the native rejection falls.
*
* Why s^2: this topology's native VOUT/VIN is flat (~-68 dB at tt, the loop's
* DC gain against the gate's and pass's own VIN coupling) up to ~20 kHz and
* then rises as -a2 w^2 (40 dB per decade) while the loop gain falls. A current
* i into fb moves VOUT by about i (R_f1 || R_f2)/beta while the loop gain is
* high, so an injection that rises as s^2, in antiphase to the native term,
* moves the zero pair of VOUT/VIN up in frequency and leaves the low-frequency
* rejection native: no DC path, nothing at 10 kHz. (A flat injection, the
* first cut's, made a doublet near 100 kHz but cost 25 dB below it.)
*
* Circuit: two differentiators in cascade:
*   C_f (gp -> VSS) on the PMOS diode Mp1: gp follows VIN but C_f holds it
*   back by s C_f v_in / g_mp1, so V_SG of Mp1 rises by
*   v_sg = s C_f v_in / g_mp1
*   Mp3 (4 x Mp1) pushes g_mp3 v_sg more into d3, loaded by R_d3 (ten rppd
*   units, ~76 kohm) and C_d3: v_d3 = g_mp3 R_d3 v_sg below the d3 pole
*   C_o (d3 -> fb) injects s C_o v_d3 into fb:
*   i_fb = s^2 C_f C_o g_mp3 R_d3/g_mp1 v_in = -w^2 k v_in  (into fb)
* That is the sign this topology needs (docs/failures.md: the mirror-image
* NMOS version, in phase with v_in, took 5.4 dB off the rejection at 100 kHz).
* k = 4 C_f C_o R_d3 ~ 4 x 2 pF x 0.4 pF x 76 kohm ~ 2.4e-19 A s^2/V at tt.
* Tracking: R_d3 is the bias cell's resistor type (rppd) and the loop's g_m1
* follows 1/R of that beta multiplier, so k ~ C^2 R follows the loop's
* Cm/g_m1 over corners; the capacitors are cap_cmim like Cm and Cc.
*
* Band and large signal (design review R4-2): the injection serves 100 to
* 200 kHz and acts through the loop, so not above its f_u (0.5 to 0.8 MHz).
*   - Band: C_d3 (1 pF) puts d3's pole at 1/(2 pi R_d3 (C_d3 + C_o)) ~1.5 MHz
*     beside gp's at g_mp1/(2 pi C_f) ~1.3 MHz: the injection rolls off as a
*     pair of poles just above the band instead of rising to 1.1 and 5 MHz;
*     psr_max falls from +0.86 to +0.3 dB (ss_cold) (psr bench, scratch runs).
*   - Symmetric slewing: the first cut's gp was pulled up by Mp1 without
*     bound but down by its 1.25 uA sink alone, and d3 was clamped up by a
*     diode but fell to 0 V when Mp3 turned off: a VIN edge was rectified
*     into a net charge on fb. Now Mp1 and Mp3 take their sources through
*     limiters that saturate at twice their quiescent current (ML1, ML3),
*     so gp and d3 each slew at +-1 quiescent current, and d3's load is a
*     resistor, so its swing is +-I_mp3 R_d3 around its level (0 to 2 x
*     0.5 V). In regulation the limiters sit in triode (70 mV at tt).
* Line edges (line bench, ss_hot, 10 mA, scratch runs of this circuit):
* the FFC adds at most 19.6 mV to a step's excursion against 43.7 mV with
* the first cut (line_ffc_extra, docs/failures.md).
* fb sees only C_o (no DC current; no resistive path); C_o's far plate sits
* on d3 (~76 kohm || 1 pF).
* Power-down: with EN low the bias lines are off (nb at VSS): lb rises to
* VIN, the limiters and Mp1, Mp3 carry nothing; d3 falls to VSS through
* R_d3. No switch is needed.
* Bias: nb line of napreg_bias (unit sg13_hv_nmos w=2u l=2u carries I_ref
* ~5 uA); a quarter unit 0.5u/2u carries ~1.25 uA (1.63 uA at tt in the
* whole regulator: op below). Current: 7.5 uA at tt from VIN (Mp1, Mp3, the
* limiters' bias diode).
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by
* sizing/gmid.py: w=10u ng=1, tt); 'op:' the device in the whole napreg at
* tt (VIN 1.8 V, 27 C, 10 mA), psr bench's operating point.
.subckt napreg_ffc vin vss nb fb
* ---- limiters and their bias ----
* MLB: the limiters' bias diode, one 2u/1u unit at a quarter nb unit; lb sits
* one V_SG below VIN and follows it, so the limiters' V_SG is fixed.
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 10 -> id_w 0.435 A/m (op: 1.62 uA / 2 um = 0.81 A/m, V_SG 0.98 V)
XMLB lb lb vin vin sg13_hv_pmos w=2u l=1u ng=1
* its sink, a quarter nb unit (the unit's l)
XMLBS lb nb vss vss sg13_hv_nmos w=0.5u l=2u ng=1
* ML1: Mp1's limiter, two MLB units: saturates at 2 x MLB's current, twice
* Mp1's; below that it is a triode switch (op: V_SD 70 mV, V_DSsat 0.24 V)
XML1 s1 lb vin vin sg13_hv_pmos w=4u l=1u ng=2
* ML3: Mp3's limiter, eight MLB units: the same current density as ML1, so
* s3 sits at s1 and Mp3 stays 4 x Mp1
XML3 s3 lb vin vin sg13_hv_pmos w=16u l=1u ng=8
* ---- input differentiator ----
* Mp1: the sense diode, 4u/1u at 1.25 uA: gm/ID ~10, g_mp1 ~17 uS (op):
* low impedance for C_f; its 4 um finger is Mp3's unit for the 1:4 ratio.
* Body on VIN (the row's n-well): s1 is 70 mV below it.
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 10 -> id_w 0.435 A/m (op: 1.63 uA / 4 um = 0.41 A/m, gm 16.9 uS)
XMP1 gp gp s1 vin sg13_hv_pmos w=4u l=1u ng=1
* C_f: 2 pF (36.5 um square of cap_cmim, 1.5 fF/um2): sets k with C_o and
* R_d3; its pole with g_mp1 (~1.3 MHz) is one of the pair that band-limits
* the injection. Top plate on gp, bottom plate (and its substrate parasitic)
* on VSS.
XCF gp vss cap_cmim w=36.5u l=36.5u
* Mp1's bias: a quarter nb unit (0.5u/2u, the unit's l): 1.25 uA.
* table: gmid_sg13_hv_nmos.csv tt l=2u (the unit's row; a mirror of it)
XMB1 gp nb vss vss sg13_hv_nmos w=0.5u l=2u ng=1
* ---- output differentiator ----
* Mp3: 4 fingers of Mp1's 4 um: 5 uA, g_mp3 = 4 g_mp1 ~68 uS (op).
* table: as Mp1 (same finger, same current density) (op: 6.55 uA, gm 67.9 uS, V_SD 1.23 V)
XMP3 d3 gp s3 vin sg13_hv_pmos w=16u l=1u ng=4
* R_d3: ten rppd units w=1u l=30u in series (~7.6 kohm each, 76 kohm; 300
* squares): d3 at I_mp3 R_d3 ~0.5 V (0.49 V at ss_cold to 0.57 V at ff_hot),
* which leaves Mp3 saturated (V_SD >= 0.95 V at VIN 1.5 V) and a swing of
* +-0.5 V for the limited +-I_mp3; gain g_mp3 R_d3 ~5 from v_sg to d3 (the
* first cut's diode gave ~4.5). Bodies on VSS (substrate).
XRD1 d3 r1 vss rppd w=1u l=30u b=0
XRD2 r1 r2 vss rppd w=1u l=30u b=0
XRD3 r2 r3 vss rppd w=1u l=30u b=0
XRD4 r3 r4 vss rppd w=1u l=30u b=0
XRD5 r4 r5 vss rppd w=1u l=30u b=0
XRD6 r5 r6 vss rppd w=1u l=30u b=0
XRD7 r6 r7 vss rppd w=1u l=30u b=0
XRD8 r7 r8 vss rppd w=1u l=30u b=0
XRD9 r8 r9 vss rppd w=1u l=30u b=0
XRD10 r9 vss vss rppd w=1u l=30u b=0
* C_d3: 1.0 pF (18.4 x 36.7 um of cap_cmim) from d3 to VSS: d3's pole at
* ~1.5 MHz (with C_o); top plate on d3, bottom plate on VSS.
XCD3 d3 vss cap_cmim w=18.4u l=36.7u
* C_o: 0.4 pF (16.3 um square of cap_cmim): the output differentiator into
* fb. Top plate on fb (its substrate parasitic stays on d3).
XCO fb d3 cap_cmim w=5.2u l=5.2u
.ends napreg_ffc
