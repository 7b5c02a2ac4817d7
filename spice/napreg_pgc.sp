* napreg_pgc: power-good comparator with hysteresis and VIN -> VDDD down-shift
*
* pg_raw (VDDD logic) is high when pgtap = (10/19) VOUT is above vref (VOUT 95 %)
* and stays high until pgtap falls below about 0.947 vref (VOUT 90 %).
*
* Topology: symmetric OTA used open loop as a comparator.
*   hv PMOS pair in weak inversion, n-well on its common source (DR-10), tail
*   from pb. Each drain has an NMOS diode; the pgtap side is mirrored straight
*   to "out" as pull-down (ka = 1/2), the vref side through an NMOS (kb = 1/2)
*   and a PMOS mirror (kp) to "out" as pull-up. out is high (good) when
*       kb*kp*I(vref side) > ka*I(pgtap side),
*   i.e. pgtap - vref > n*UT*ln(ka/(kb*kp)).
*   - built-in offset (DR-9): kp = 11/12 when not good, so equal or absent
*     inputs (vref = pgtap, also both 0) resolve low; n*UT*ln(12/11) ~ +4 mV
*     (~3.5 sigma of the input offset at ss_cold), small enough that the
*     rising trip stays inside +-1.5 % of VOUT.
*   - hysteresis: when good, Mpx (12 more PMOS fingers) is switched onto out
*     (kp = 23/12), so the falling trip is n*UT*ln(12/23) ~ -32 mV below vref.
*     Both are ratios of fingers in a weak-inversion pair: they follow n*UT
*     (PTAT) and not the bias current.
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
* Power-down: the bias cell pulls pb to vin (tail and every branch off); out
* is clamped to vss, so gb = vin and the hysteresis switch is open. No static
* path remains in either domain. nb is not used (all sinks are ratioed
* from the pair's own diodes).
*
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_pgc vin vddd vss en_hv enb_hv pb nb pgtap vref vrok pg_raw

* tail: one pb unit (same w/l as the bias cell's reference unit) -> I_ref,
* ~5 uA at tt; it may enter triode at ss_cold 1.45 V: that lowers speed only,
* the trip points are finger ratios.
* table: gmid_sg13_hv_pmos.csv tt l=2u gm/ID 5 -> id_w 1.04 A/m, gm/gds 258
*   (op: 4.99 uA / 4 um = 1.25 A/m, beyond the gm/ID 5 row, device gm/ID 4.6, gm/gds 306, V_DS 0.57 V, V_DSsat 0.29 V)
XM0   cs pb vin vin sg13_hv_pmos w=4u l=2u ng=1

* input pair: W/L = 80 (8 x 10u/1u) keeps 2.5 uA in weak inversion
* (gm/ID ~ 1/(n UT)); Vsg ~0.75 V at ss_cold leaves ~0.15 V for the tail at
* VIN 1.5 V; 80 um2 each: sigma(Vt) ~0.5 mV (Avt 4.5 mV um).
* n-well on the common source cs (DR-10).
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 22.5 -> id_w 0.0176 A/m, gm/gds 865
*   (op: 1.7 uA / 80 um = 0.0212 A/m, gm/ID 21.9 (device 22.0), gm/gds 810, V_DS 0.45 V, V_DSsat 0.11 V)
*   op is the decided 'good' state: pgtap 33 mV above vref, so the pair splits 1.7 / 3.3 uA
XM1   da pgtap cs cs sg13_hv_pmos w=80u l=1u ng=8
* table: gmid_sg13_hv_pmos.csv tt l=1u gm/ID 20 -> id_w 0.0401 A/m, gm/gds 807
*   (op: 3.29 uA / 80 um = 0.0411 A/m, gm/ID 19.9 (device 19.9), gm/gds 646, V_DS 0.37 V, V_DSsat 0.11 V)
XM2   db vref  cs cs sg13_hv_pmos w=80u l=1u ng=8

* NMOS diodes: long channel (8 x 1u/8u) so gm/ID is ~2.5x below the pair's
* and their mismatch (Avt 7 mV um, 64 um2) divides down at the input;
* Vgs ~0.91 V at ss_cold leaves the pair ~0.4 V of Vsd.
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=8u) gm/ID 15 -> id_w 0.204 A/m, gm/gds 165
*   (op: 1.7 uA / 8 um = 0.212 A/m, gm/ID 14.8 by the l=2u table, 8.5 in the device, gm/gds 391, V_DS 0.77 V, V_DSsat 0.20 V)
XM3a  da da vss vss sg13_hv_nmos w=8u l=8u ng=8
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=8u) gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 3.29 uA / 8 um = 0.411 A/m, gm/ID 11.9 by the l=2u table, 6.6 in the device, gm/gds 384, V_DS 0.86 V, V_DSsat 0.25 V)
XM3b  db db vss vss sg13_hv_nmos w=8u l=8u ng=8
* pull-down of out: ka = 4/8 (halves the branch current, budget)
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=8u) gm/ID 15 -> id_w 0.204 A/m, gm/gds 165
*   (op: 0.861 uA / 4 um = 0.215 A/m, gm/ID 14.8 by the l=2u table, 8.5 in the device, gm/gds 784, V_DS 1.77 V, V_DSsat 0.20 V)
XMna  out da vss vss sg13_hv_nmos w=4u l=8u ng=4
* vref side to the PMOS mirror: kb = 4/8
* table: gmid_sg13_hv_nmos.csv tt l=2u (nearest l; device l=8u) gm/ID 12.5 -> id_w 0.355 A/m, gm/gds 144
*   (op: 1.65 uA / 4 um = 0.411 A/m, gm/ID 11.9 by the l=2u table, 6.6 in the device, gm/gds 392, V_DS 0.88 V, V_DSsat 0.25 V)
XMnb  dp  db vss vss sg13_hv_nmos w=4u l=8u ng=4

* PMOS mirror, long channel (1u/8u fingers) for the same mismatch reason;
* diode Vsg ~1.0 V at ss_cold leaves Mnb ~0.45 V at VIN 1.5 V.
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=8u) gm/ID 12.5 -> id_w 0.112 A/m, gm/gds 1122
*   (op: 1.65 uA / 12 um = 0.137 A/m, gm/ID 11.7 by the l=2u table, 6.7 in the device, gm/gds 2522, V_DS 0.92 V, V_DSsat 0.21 V)
XMpd  dp dp vin vin sg13_hv_pmos w=12u l=8u ng=12
* pull-up of out: 11 of 12 fingers -> built-in offset against "good" (DR-9)
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=8u) gm/ID 17.5 -> id_w 0.0358 A/m, gm/gds 1574
*   (op: 0.426 uA / 11 um = 0.0387 A/m, gm/ID 17.2 by the l=2u table, 4.1 in the device, gm/gds 0.138, V_DS 0.03 V, V_DSsat 0.21 V)
*   triode at this op: out is high (decided good)
XMpo  out dp vin vin sg13_hv_pmos w=11u l=8u ng=11
* hysteresis fingers: 12 more when good -> kp = 23/12, fall trip ~32 mV lower
* table: gmid_sg13_hv_pmos.csv tt l=2u (nearest l; device l=8u) gm/ID 17.5 -> id_w 0.0358 A/m, gm/gds 1574
*   (op: 0.435 uA / 12 um = 0.0362 A/m, gm/ID 17.5 by the l=2u table, 4.1 in the device, gm/gds 0.126, V_DS 0.03 V, V_DSsat 0.21 V)
*   triode at this op: out is high (decided good), switched in by XMsw
XMpx  xh  dp vin vin sg13_hv_pmos w=12u l=8u ng=12
* hysteresis switch, on when gb is low (good); wide so its drop is small
* switch: sized for on-resistance/leakage, no gm/ID row (op: 0.435 uA, V_DS 0.002 V)
XMsw  out gb xh vin sg13_hv_pmos w=2u l=0.5u ng=1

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
* (15 drain fingers of Mpo, Mna, Msw, Mcl and ~30 um of wire), gb ~10 fF
* (two inverter drains, three gates), xh ~10 fF (12 drain fingers of Mpx).
* With a few fF there, the hysteresis loop (out -> gb -> Msw -> out) switched
* faster than ngspice could follow and stopped it ("timestep too small" at
* out, gb and da: in .op's transient ramp, in wake at ss/-40 C/1.9 V and in
* one VREF-at-0 mismatch sample).
XCWO out vss cparasitic c=20f
* g_hv, the comparator's VIN-domain decision, runs ~20 um to the VDDD
* down-shift's NAND3 (two gates there): ~5 fF
XCWD g_hv vss cparasitic c=5f
XCWG gb  vss cparasitic c=10f
XCWH xh  vss cparasitic c=10f

.ends napreg_pgc
