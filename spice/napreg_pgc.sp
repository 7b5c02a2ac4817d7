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
* Down-shift: a VDDD NAND2 of (g_d, en_hv) and a VDDD inverter (g_d is g_hv
* after the rising-edge delay below). A VIN-domain
* high (1.5..1.9 V) turns the VDDD PMOS hard off; VIN absent puts g_hv and
* en_hv at 0, so pg_raw reads low ("not good"). en_hv low gives pg_raw low at
* once, independent of the analog state.
* Power-down: the bias cell pulls pb to vin (tail and every branch off); out
* is clamped to vss, so gb = vin and the hysteresis switch is open. No static
* path remains in either domain. nb is not used (all sinks are ratioed
* from the pair's own diodes).
*
.subckt napreg_pgc vin vddd vss en_hv enb_hv pb nb pgtap vref pg_raw

* tail: one pb unit (same w/l as the bias cell's reference unit) -> I_ref,
* ~5 uA at tt; it may enter triode at ss_cold 1.45 V: that lowers speed only,
* the trip points are finger ratios.
XM0   cs pb vin vin sg13_hv_pmos w=4u l=2u ng=1

* input pair: W/L = 80 (8 x 10u/1u) keeps 2.5 uA in weak inversion
* (gm/ID ~ 1/(n UT)); Vsg ~0.75 V at ss_cold leaves ~0.15 V for the tail at
* VIN 1.5 V; 80 um2 each: sigma(Vt) ~0.5 mV (Avt 4.5 mV um).
* n-well on the common source cs (DR-10).
XM1   da pgtap cs cs sg13_hv_pmos w=80u l=1u ng=8
XM2   db vref  cs cs sg13_hv_pmos w=80u l=1u ng=8

* NMOS diodes: long channel (8 x 1u/8u) so gm/ID is ~2.5x below the pair's
* and their mismatch (Avt 7 mV um, 64 um2) divides down at the input;
* Vgs ~0.91 V at ss_cold leaves the pair ~0.4 V of Vsd.
XM3a  da da vss vss sg13_hv_nmos w=8u l=8u ng=8
XM3b  db db vss vss sg13_hv_nmos w=8u l=8u ng=8
* pull-down of out: ka = 4/8 (halves the branch current, budget)
XMna  out da vss vss sg13_hv_nmos w=4u l=8u ng=4
* vref side to the PMOS mirror: kb = 4/8
XMnb  dp  db vss vss sg13_hv_nmos w=4u l=8u ng=4

* PMOS mirror, long channel (1u/8u fingers) for the same mismatch reason;
* diode Vsg ~1.0 V at ss_cold leaves Mnb ~0.45 V at VIN 1.5 V.
XMpd  dp dp vin vin sg13_hv_pmos w=12u l=8u ng=12
* pull-up of out: 11 of 12 fingers -> built-in offset against "good" (DR-9)
XMpo  out dp vin vin sg13_hv_pmos w=11u l=8u ng=11
* hysteresis fingers: 12 more when good -> kp = 23/12, fall trip ~32 mV lower
XMpx  xh  dp vin vin sg13_hv_pmos w=12u l=8u ng=12
* hysteresis switch, on when gb is low (good); wide so its drop is small
XMsw  out gb xh vin sg13_hv_pmos w=2u l=0.5u ng=1

* power-down clamp: out to vss when enb_hv is high (reads "not good")
XMcl  out enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* VIN-domain inverters; long L, narrow: little crowbar while out crosses
XI1p  gb out vin vin sg13_hv_pmos w=1u l=1u ng=1
XI1n  gb out vss vss sg13_hv_nmos w=1u l=1u ng=1
XI2p  g_hv gb vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XI2n  g_hv gb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* rising-edge delay: until the digital PG filter lands, this holds "good"
* back ~1.5 us (1 to 2.5 us over corners) so that PG rises after VOUT is
* within 2 %, not at the 95 % trip (pg_marks_wake); "not good" passes in ns.
* y is held at vss by XMdn while gb is high (not good); when good, a pb
* PMOS at 1/8 of the unit (~0.6 uA) charges 1 pF (25.8 um square) up to
* XD1's threshold (~VIN/2). With EN low pb is at vin (no current) and gb is
* high, so y stays low.
XMdp  y  pb vin vin sg13_hv_pmos w=0.5u l=2u ng=1
XMdn  y  gb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XCd   y  vss cap_cmim w=25.8u l=25.8u
* two VIN-domain inverters restore the slow ramp on y to an edge (g_d)
XD1p  yb y  vin vin sg13_hv_pmos w=1u l=1u ng=1
XD1n  yb y  vss vss sg13_hv_nmos w=1u l=1u ng=1
XD2p  g_d yb vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XD2n  g_d yb vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* down-shift to VDDD: NAND2(g_d, en_hv) then an inverter on VDDD.
* PMOS wider (hv PMOS |Vt| ~0.8 V at -40 C against VDDD 1.08 V);
* NMOS gates see VIN-level highs and are strong.
XNap1 bd g_d   vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XNap2 bd en_hv vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XNan1 bd g_d   nm vss sg13_hv_nmos w=1u l=0.5u ng=1
XNan2 nm en_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* output inverter drives one standard-cell input (~5 fF + wire)
XOp   pg_raw bd vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
XOn   pg_raw bd vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1

.ends napreg_pgc
