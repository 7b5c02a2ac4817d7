* napreg_pgc: power-good comparator with hysteresis and VIN -> VDDD down-shift
*
* pg_raw (VDDD logic) is high when pgtap = (20/38) VOUT is above vref + ~2.5 mV
* (VOUT ~95.4 %) and stays high until pgtap falls ~55 mV below that (VOUT
* ~86.8 %): both trips flat over temperature (R4-4).
*
* Topology: symmetric OTA used open loop as a comparator, with a
* source-degenerated input stage.
*   hv PMOS pair in weak inversion, each device with its own tail (I_ref/2
*   from pb) and its n-well on its own source (cs on the pgtap side, cr on
*   the vref side); the rppd resistor Rd joins cs and cr. Each drain has an
*   NMOS diode; the pgtap side is mirrored straight to "out" as pull-down
*   (ka = 1/2), the vref side through an NMOS (kb = 1/2) and a PMOS mirror
*   (kp) to "out" as pull-up. out is high (good) when
*       kb*kp*I(M2) > ka*I(M1).
*   - hysteresis: while good (gh high), two currents are drawn from cs:
*     Ig = v(cs)/Rg through the rppd resistor Rg, and Ih = I_ref/8 from an
*     nb copy. With I(M1) = I(M2) at the decision (equal V_SG), the tails'
*     balance puts half of them across Rd:
*         pgtap - vref = v(cs) - v(cr) = -(Ig + Ih) * Rd/2.
*     Ig*Rd is a ratio of like rppd resistors times v(cs) = pgtap + V_SG(M1)
*     (~1.1 V, falling with temperature: -14 % of Ig*Rd/2 from -40 to 105 C
*     alone); Ih*Rd is I_ref times an rppd, i.e. the bias cell's dVgs, which
*     rises with temperature (+58 % alone). Ih carries ~25 % of the
*     hysteresis so that the two cancel: 53.8 to 55.7 mV at the tap over
*     the four corners (pgc bench), against 28 to 37 mV (ss_cold, tt) of
*     the PTAT finger ratio this replaced (n*UT*ln(12/23)).
*     Both sinks hang from cs through switches (gate gh) that carry set
*     currents, so their on-resistance does not enter the trip.
*   - built-in offset (DR-9): kp = 23.5/24 (Mpo 23 fingers and Mph, a
*     finger of twice the length, against Mpd's 24), so equal or absent
*     inputs (vref = pgtap, also both 0) resolve low at every corner; it
*     moves the rising trip by n*UT*ln(24/23.5) plus the current difference
*     across Rd/2, ~2.7 mV at the tap (95.41 to 95.52 % over the corners).
*     Under mismatch (ss_cold, 30 samples) the rising trip's sigma is
*     ~1 mV: equal inputs at 0.6 V read good in 4 samples and both at 0 in
*     1 (pg_raw stays low there: vrok). More offset would push the rising
*     trip past 96 % at ss_hot under mismatch; this is the balance taken.
*   At the rising trip cs = cr, so Rd costs the tails no headroom; the
*   tails sit at 0.17 V (VIN 1.5 V, ss_cold), in triode: that lowers their
*   current and speed, not the trips, which the sinks and Rd set.
*   Pull-up and pull-down both come from the pair, so at power-up the
*   decision is the pair's and not a race against a separate bias.
* Down-shift: a VDDD NAND3 of (g_hv, en_hv, vrok) and a VDDD inverter (vrok
* is napreg_vdet's "EN high and VREF present"). pg_raw is the comparator's
* decision with no delay of its own: the PG filter (napreg_pgf) holds PG low
* until pg_raw has stayed high for its release window, so that PG rises
* after VOUT is within 2 % and not at the 95 % trip. A VIN-domain high
* (1.5..1.9 V) turns the VDDD PMOS hard off; VIN absent puts g_hv, en_hv
* and vrok at 0, so pg_raw reads low ("not good"). en_hv low gives pg_raw low at once, independent of the analog
* state; vrok low (VREF absent) does the same, so PG low with VREF absent
* does not rest on the comparator's built-in offset.
* Power-down: the bias cell pulls pb to vin (tails and every branch off) and
* nb to vss (Ih off); out is clamped to vss, so g_hv = gh = 0 and both
* hysteresis switches are open. No static path remains in either domain.
*
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_pgc vin vddd vss en_hv enb_hv pb nb pgtap vref vrok pg_raw

* tails: half pb units (same W, twice L: I_ref/2 at the unit's density);
* 16 um2 each: their current mismatch counts times Rd/2 (21 kohm) at the
* input, ~0.5 mV. 64 um2 each (8u/8u) changed the rising trip's sigma by
* under 2 % (0.97 against 0.99 mV, 30 samples at ss_cold), and with it the
* wake bench stopped (tt, VIN 1.9 V, "timestep too small" at 10.6 us).
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=4u) gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 2.35 uA / 4 um = 0.588 A/m, gm/ID 6.3 by the l=2u table, 4.7 in the device, gm/gds 625, V_DS 0.63 V, V_DSsat 0.29 V)
XM0a  cs pb vin vin sg13_hv_pmos w=4u l=4u ng=1
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=4u) gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 2.35 uA / 4 um = 0.588 A/m, gm/ID 6.3 by the l=2u table, 4.7 in the device, gm/gds 580, V_DS 0.60 V, V_DSsat 0.29 V)
XM0b  cr pb vin vin sg13_hv_pmos w=4u l=4u ng=1
* Rd: rppd, 160 squares (~42 kohm at tt); w=0.5u like Rg, so their ratio
* is a ratio of like resistors. Rd/2 times the hysteresis currents is the
* hysteresis; op: v(cs) - v(cr) = -27.3 mV (good, pgtap 31.6 mV above vref)
XRd   cs cr vss rppd w=0.5u l=80u b=0
* Rg: rppd, 2314 squares (~610 kohm at tt), 14.5 x Rd: Ig*Rd/2 ~41 mV of
* the ~55 mV; the switch's drop (op: 5.5 mV) is 0.5 % of v(cs)
* switch: sized for on-resistance/leakage, no gm/ID row (op: 1.98 uA, V_DS 0.006 V)
XRg   cs gn vss rppd w=0.5u l=1157u b=0
XMgs  gn gh vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* Ih: an nb unit's width at 8x its length, I_ref/8 (~0.62 uA at tt):
*   Ih*Rd/2 ~13 mV, the PTAT quarter that cancels Ig's fall with temperature
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=16u) gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 0.618 uA / 2 um = 0.309 A/m, gm/ID 13 by the l=2u table, 5.7 in the device, gm/gds 881, V_DS 0.95 V, V_DSsat 0.29 V)
XMh   hs nb vss vss sg13_hv_nmos w=2u l=16u ng=1
* switch: sized for on-resistance/leakage, no gm/ID row (op: 0.618 uA, V_DS 0.22 V)
XMhs  cs gh hs vss sg13_hv_nmos w=1u l=0.5u ng=1

* input pair: W/L = 80 (8 x 10u/1u) keeps 0.4 to 2.4 uA in weak inversion
* (gm/ID ~ 1/(n UT)); Vsg ~0.75 V at ss_cold leaves ~0.17 V for the tails
* at VIN 1.5 V; 80 um2 each: sigma(Vt) ~0.5 mV (Avt 4.5 mV um).
* Each device's n-well on its own source (DR-10), as cs and cr differ by
* the hysteresis while good: no body effect enters the trip.
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 22.5 -> id_w 0.0176 A/m, gm/gds 865
*   (op: 0.426 uA / 80 um = 0.0053 A/m, beyond the gm/ID 22.5 row, device gm/ID 24.4, gm/gds 874, V_DS 0.47 V, V_DSsat 0.10 V)
*   op is the decided 'good' state: pgtap 31.6 mV above vref, Ig and Ih on
XM1   da pgtap cs cs sg13_hv_pmos w=80u l=1u ng=8
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 22.5 -> id_w 0.0176 A/m, gm/gds 865
*   (op: 1.68 uA / 80 um = 0.021 A/m, gm/ID 21.8 by the table, 22.0 in the device, gm/gds 640, V_DS 0.33 V, V_DSsat 0.11 V)
XM2   db vref  cr cr sg13_hv_pmos w=80u l=1u ng=8

* NMOS diodes: long channel (8 x 1u/16u) so gm/ID is well below the pair's
* and their mismatch (Avt 7 mV um, 128 um2) divides down at the input.
* With Rd, a mirror's current error counts times (1/gm + Rd/2) ~32 kohm:
* with 1u/8u fingers the rising trip spread over ~599 to 606 mV at ss_cold
* (30 samples; 5 read good with equal inputs); 1u/16u for these four
* devices brought it to 600.5 to 604.7 mV (sigma ~1 mV). 1u/16u in
* the PMOS mirror too slowed the falling response past the 1 us dip
* (t_delay_fall 1.34 us at ss_cold): kept at 1u/8u there.
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=16u) gm/ID 20 -> id_w 0.0722 A/m, gm/gds 218
*   (op: 0.426 uA / 8 um = 0.053 A/m, gm/ID ~21 by the l=2u table, 10.8 in the device, gm/gds 748, V_DS 0.70 V, V_DSsat 0.17 V)
XM3a  da da vss vss sg13_hv_nmos w=8u l=16u ng=8
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=16u) gm/ID 15 -> id_w 0.204 A/m, gm/gds 165
*   (op: 1.68 uA / 8 um = 0.210 A/m, gm/ID 15 by the l=2u table, 6.5 in the device, gm/gds 703, V_DS 0.87 V, V_DSsat 0.26 V)
XM3b  db db vss vss sg13_hv_nmos w=8u l=16u ng=8
* pull-down of out: ka = 4/8 (halves the branch current, budget)
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=16u) gm/ID 20 -> id_w 0.0722 A/m, gm/gds 218
*   (op: 0.215 uA / 4 um = 0.054 A/m, gm/ID ~21 by the l=2u table, 10.8 in the device, gm/gds 1645, V_DS 1.78 V, V_DSsat 0.17 V)
XMna  out da vss vss sg13_hv_nmos w=4u l=16u ng=4
* vref side to the PMOS mirror: kb = 4/8
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=16u) gm/ID 15 -> id_w 0.204 A/m, gm/gds 165
*   (op: 0.842 uA / 4 um = 0.211 A/m, gm/ID 15 by the l=2u table, 6.5 in the device, gm/gds 842, V_DS 1.03 V, V_DSsat 0.26 V)
XMnb  dp  db vss vss sg13_hv_nmos w=4u l=16u ng=4

* PMOS mirror, long channel (1u/8u fingers) for the same mismatch reason;
* diode Vsg ~1.0 V at ss_cold leaves Mnb ~0.45 V at VIN 1.5 V.
* 24 fingers (the built-in offset's denominator, see below).
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=8u) gm/ID 17.5 -> id_w 0.0358 A/m, gm/gds 1574
*   (op: 0.842 uA / 24 um = 0.0351 A/m, gm/ID 17.5 by the l=2u table, 11.6 in the device, gm/gds 3864, V_DS 0.77 V, V_DSsat 0.14 V)
XMpd  dp dp vin vin sg13_hv_pmos w=24u l=8u ng=24
* pull-up of out: 23 fingers and Mph (one finger at twice the length, ~half
* a finger): kp = 23.5/24, the built-in offset against "good" (DR-9). 11/12
* (the former ratio) put the rising trip at 96.4 % with Rd in the stage;
* 12/12 with a small sink on cr in its place left inputs both at 0
* resolving high.
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=8u) gm/ID 17.5 -> id_w 0.0358 A/m, gm/gds 1574
*   (op: 0.211 uA / 23 um, triode: out is high (decided good), V_DS 0.016 V, V_DSsat 0.14 V)
XMpo  out dp vin vin sg13_hv_pmos w=23u l=8u ng=23
* (op: 4.5 nA, triode, V_DS 0.016 V)
XMph  out dp vin vin sg13_hv_pmos w=1u l=16u ng=1

* power-down clamp: out to vss when enb_hv is high (reads "not good")
* switch: sized for on-resistance/leakage, no gm/ID row (op: off, 25.2 fA)
XMcl  out enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* VIN-domain inverters; long L, narrow: little crowbar while out crosses
* delay: delay_inv_hv.csv tt 1.5 V 1x (l=0.45u; nearest row; this pair 1u/1u, l=1u): rise/fall 5 fF 210/138 ps; 50 fF 1332/802 ps
XI1p  gb out vin vin sg13_hv_pmos w=1u l=1u ng=1
XI1n  gb out vss vss sg13_hv_nmos w=1u l=1u ng=1
* delay: delay_inv_hv.csv tt 1.5 V 1x (l=0.45u; nearest row; this pair 1u/1u, l=0.5u): rise/fall 5 fF 210/138 ps; 50 fF 1332/802 ps
XI2p  g_hv gb vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XI2n  g_hv gb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* gh: the hysteresis switches' own gate line, a weak inverter from gb (not
* g_hv): with g_hv driving the switches (8 fF on it), ngspice stopped at
* the falling trip at tt ("timestep too small", pgc bench); this runs, and
* cs moves a little slower (the tap's kick from the pair's gate, 30 kohm
* source, a few ns: 36 mV against 41 mV, pgc bench at tt).
XI3p  gh gb vin vin sg13_hv_pmos w=1u l=2u ng=1
XI3n  gh gb vss vss sg13_hv_nmos w=1u l=2u ng=1

* down-shift to VDDD: NAND3(g_hv, en_hv, vrok) then an inverter on VDDD.
* PMOS wider (hv PMOS |Vt| ~0.8 V at -40 C against VDDD 1.08 V);
* NMOS gates see VIN-level highs and are strong, so a stack of three 1u
* devices still pulls bd down in a few ns (bd drives one inverter).
* delay: delay_inv_hv.csv tt 1.08 V 1x (l=0.45u; nearest row; NAND3 2u/1u, l=0.5u: no NAND row): rise/fall 5 fF 473/276 ps; 50 fF 3242/1770 ps
XNap1 bd g_hv  vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XNap2 bd en_hv vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XNap3 bd vrok  vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XNan1 bd g_hv  nm vss sg13_hv_nmos w=1u l=0.5u ng=1
XNan2 nm en_hv nm2 vss sg13_hv_nmos w=1u l=0.5u ng=1
XNan3 nm2 vrok vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* output inverter drives one standard-cell input (~5 fF + wire)
* delay: delay_inv_hv.csv tt 1.08 V 1x (l=0.45u; nearest row; this pair 2u/1u, l=0.5u): rise/fall 5 fF 473/276 ps; 50 fF 3242/1770 ps
XOp   pg_raw bd vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XOn   pg_raw bd vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1

* Estimated capacitance of the switching nodes (the schematic's devices carry
* no AS/AD, so their drains add none, and this cell is not drawn): out ~20 fF
* (29 narrow drain fingers of Mpo, Mph, Mna, Mcl and ~30 um of wire), gb
* ~10 fF (two inverter drains, two gates). With a few fF there, the former
* hysteresis loop (out -> gb -> a PMOS switch -> out) switched faster than
* ngspice could follow and stopped it ("timestep too small" at out, gb and
* da: in .op's transient ramp, in wake at ss/-40 C/1.9 V and in one
* VREF-at-0 mismatch sample); the loop is now out -> gb -> gh -> the
* sinks on cs -> M1 -> da -> out, and the loads stay.
XCWO out vss cparasitic c=20f
* g_hv, the comparator's VIN-domain decision, runs ~20 um to the VDDD
* down-shift's NAND3 (two gates there): ~5 fF
XCWD g_hv vss cparasitic c=5f
* gh runs ~20 um to the two hysteresis switches (two gates): ~5 fF
XCWS gh  vss cparasitic c=5f
XCWG gb  vss cparasitic c=10f
* cs and cr each carry an n-well (the pair's device on its own source): the
* kit's MOS wrapper models no well-to-substrate junction, so it is added
* here, estimated: one well ~24 x 12 um around 8 x 10u/1u fingers, ~60 fF
* with its perimeter; with cs at its drain-only capacitance the hysteresis
* step on cs (~55 mV in ns) stopped ngspice at the falling trip in one
* ss_cold mismatch sample ("timestep too small")
XCWS1 cs vss cparasitic c=60f
XCWS2 cr vss cparasitic c=60f

.ends napreg_pgc
