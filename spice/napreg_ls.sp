* napreg_ls: EN up-shift from the VDDD domain to the VIN domain.
*
* en      VDDD logic input (0 / VDDD, VDDD 1.08 to 1.32 V)
* en_hv   VIN when en is high, 0 when low (buffered, drives ~0.5 pF)
* enb_hv  complement of en_hv (buffered, drives ~0.5 pF)
*
* Cross-coupled PMOS latch (mp1, mp2) set by two thick-oxide NMOS (mn1 from en,
* mn2 from en's complement made on VDDD). Sized at the worst fight (DR-10):
* ss, -40 C, VIN 1.9 V, VDDD 1.08 V, where mn1 has ~0.2 V of overdrive against
* mp1 fully on with 1.9 V. No static current in either state.
* Off default without VDDD: mk (gate qb) holds q low whenever qb is high, and
* the stack mw1/mw2 (gates at vddd and en) pulls qb to VIN when VDDD and en are
* at 0, so (q = 0, qb = VIN) is then the only stable state: en_hv = 0,
* enb_hv = VIN. With VDDD up the stack sees |Vgs| <= VIN - VDDD (<= 0.82 V)
* on two series long devices: nA-level leakage only.
* Citations: 'table:' is the gm/ID row a size came from (sizing/tables by sizing/gmid.py:
* w=10u ng=1, tt); 'op:' is the device in the whole napreg at tt (VIN 1.8 V, 27 C), read from a
* transient after EN settled at 10 mA load (0.1 mA where said): gm/ID from the op's I_D/W in
* the table (and the device's own), gm/gds and V_DSsat from the device.
.subckt napreg_ls en vddd vin vss en_hv enb_hv
* VDDD-domain inverter for mn2's gate: small load (mn2 gate ~20 fF), hv
* devices because its output shares the shifter's thick-oxide gate.
* delay: delay_inv_hv.csv tt 1.08 V 1x (l=0.45u; nearest row; this pair 2u/1u, l=0.5u): rise/fall 5 fF 473/276 ps; 50 fF 3242/1770 ps
xmip enl en vddd vddd sg13_hv_pmos w=2u l=0.5u ng=1
* pmos 2u: at 1.08 V, ss, -40 C only ~0.2 V overdrive; still < 5 ns into mn2
xmin enl en vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* latch pull-downs: 16 squares each, > 20x mp1/mp2 in W/L so that 0.2 V of
* overdrive at ss_cold beats a PMOS at 1.9 V (DR-10); minimum-ish L for speed.
* switch (xmn1, xmn2): latch pull-downs sized for the worst fight (DR-10), no gm/ID row (op: q=VIN, qb=0, static)
xmn1 qb en vss vss sg13_hv_nmos w=8u l=0.5u ng=2
xmn2 q enl vss vss sg13_hv_nmos w=8u l=0.5u ng=2
* latch pull-ups: weak (W/L = 0.5), only need to charge the buffer gates (~15 fF)
* switch (xmp1, xmp2): latch pull-ups, no gm/ID row (op: static, leakage only)
xmp1 qb q vin vin sg13_hv_pmos w=0.5u l=1u ng=1
xmp2 q qb vin vin sg13_hv_pmos w=0.5u l=1u ng=1
* off-state keeper on q only (asymmetry): holds q low while qb is high;
* small so mp2 overrides it as qb falls.
* switch: off-state keeper, no gm/ID row (op: off, 3.73 fA)
xmk q qb vss vss sg13_hv_nmos w=0.5u l=1u ng=1
* VDDD-absent pull-up of qb: two long series PMOS, gates vddd and en. With
* VDDD = 0 and en = 0 they give ~1 uA at Vsg 1.5 V, against only leakage;
* with VDDD up the stack leaks nA at most (Vsg <= 0.82 V, stacked).
* switch (xmw1, xmw2): VDDD-absent pull-up stack, no gm/ID row (op: 1.4 nA leakage with VDDD up)
xmw1 qw vddd vin vin sg13_hv_pmos w=0.5u l=4u ng=1
xmw2 qb en qw vin sg13_hv_pmos w=0.5u l=4u ng=1
* output inverters: drive ~0.5 pF of switch gates in a few ns at 1.45 V ss
* delay: delay_inv_hv.csv tt 1.5 V 4x 50 fF: rise/fall 423/240 ps (nearest row: 4u/2u, l=0.45u;
*   this pair 6u/3u, l=0.5u drives ~0.5 pF, beyond the table's 50 fF)
xbp1 en_hv qb vin vin sg13_hv_pmos w=6u l=0.5u ng=2
xbn1 en_hv qb vss vss sg13_hv_nmos w=3u l=0.5u ng=1
* delay: as xbp1/xbn1
xbp2 enb_hv q vin vin sg13_hv_pmos w=6u l=0.5u ng=2
xbn2 enb_hv q vss vss sg13_hv_nmos w=3u l=0.5u ng=1
.ends napreg_ls
