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
* Circuit: two differentiators in cascade, each a capacitor against a
* low-impedance diode node:
*   C_f (gp -> VSS) on the PMOS diode Mp1 (source VIN): gp follows VIN but
*   C_f holds it back by s C_f v_in / g_mp1, so V_SG of Mp1 rises by
*   v_sg = s C_f v_in / g_mp1
*   Mp3 (4 x Mp1) pushes g_mp3 v_sg more into d3, whose diode Mf4 (Mp3's
*   current less an nb sink) turns it into v_d3 = (g_mp3/g_mf4) v_sg
*   C_o (d3 -> fb) injects s C_o v_d3 into fb:
*   i_fb = s^2 C_f C_o g_mp3/(g_mp1 g_mf4) v_in = -w^2 k v_in  (into fb)
* That is the sign this topology needs (docs/failures.md: the mirror-image
* NMOS version, in phase with v_in, took 5.4 dB off the rejection at 100 kHz).
* k = C_f C_o g_mp3/(g_mp1 g_mf4) ~ 2 pF x 0.4 pF x 4/(12.5 uS) ~ 2.6e-19
* A s^2/V at tt. Poles: gp at g_mp1/(2 pi C_f) ~ 1.1 MHz, d3 at
* g_mf4/(2 pi C_o) ~ 5 MHz, both above the band the loop can act in.
* Tracking: every current is a ratio of I_ref (nb units) and the capacitors
* are cap_cmim like Cm and Cc, so k ~ C^2/g_m follows the loop's Cm/g_m1 over
* corners. fb sees only C_o (no DC current; no resistive path); C_o's far
* plate sits on the low-impedance d3, so fb gains about C_o of load.
* Power-down: with EN low the bias lines are off (nb at VSS), so every device
* here carries nothing; no switch is needed.
* Bias: nb line of napreg_bias (unit sg13_hv_nmos w=2u l=2u carries I_ref
* ~5 uA); the quarter unit 0.5u/2u carries ~1.25 uA.
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by
* sizing/gmid.py: w=10u ng=1, tt).
.subckt napreg_ffc vin vss nb fb
* Mp1: the sense diode, 4u/1u at 1.25 uA: gm/ID ~11, g_mp1 ~14 uS: low
* impedance for C_f; its 4 um finger is Mp3's unit for the 1:4 ratio.
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 10 -> id_w 0.435 A/m, 12.5 -> 0.236 A/m (1.25 uA / 4 um = 0.31 A/m)
XMP1 gp gp vin vin sg13_hv_pmos w=4u l=1u ng=1
* C_f: 2 pF (36.5 um square of cap_cmim, 1.5 fF/um2): sets k with C_o; its
* pole with g_mp1 stays above the loop's f_u. Top plate on gp, bottom plate
* (and its substrate parasitic) on VSS.
XCF gp vss cap_cmim w=36.5u l=36.5u
* Mp1's bias: a quarter nb unit (0.5u/2u, the unit's l): 1.25 uA.
* table: gmid_sg13_hv_nmos.csv tt l=2u (the unit's row; a mirror of it)
XMB1 gp nb vss vss sg13_hv_nmos w=0.5u l=2u ng=1
* Mp3: 4 fingers of Mp1's 4 um: 5 uA, g_mp3 = 4 g_mp1 ~56 uS.
* table: as Mp1 (same finger, same current density)
XMP3 d3 gp vin vin sg13_hv_pmos w=16u l=1u ng=4
* d3's sink: three quarter nb units (three fingers of 0.5u): 3.75 uA, so Mf4
* keeps Mp3's 5 uA less 3.75 uA = 1.25 uA, a difference of ratios of I_ref.
* table: gmid_sg13_hv_nmos.csv tt l=2u (the unit's row; a mirror of it)
XMB3 d3 nb vss vss sg13_hv_nmos w=1.5u l=2u ng=3
* Mf4: the second diode, 2u/2u at 1.25 uA: gm/ID ~10, g_mf4 ~12.5 uS: its
* higher impedance sets the gain g_mp3/g_mf4 ~4.5 from v_sg to d3; d3 sits at
* V_GS ~0.75 V, which leaves Mp3 (V_SDsat ~0.15 V) and the sink saturated.
* table: gmid_sg13_hv_nmos.csv tt l=2u gm/ID 10 -> id_w 0.665 A/m (1.25 uA / 2 um = 0.63 A/m)
XMF4 d3 d3 vss vss sg13_hv_nmos w=2u l=2u ng=1
* C_o: 0.4 pF (16.3 um square of cap_cmim): the output differentiator into
* fb. Top plate on fb (its substrate parasitic stays on the low-impedance d3).
XCO fb d3 cap_cmim w=16.3u l=16.3u
.ends napreg_ffc
