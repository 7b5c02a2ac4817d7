* napreg_bias: self-biased beta-multiplier current reference with an rppd
* resistor, cascoded against VIN, start-up and power-down. sg13_hv devices
* only, VIN 1.45 to 1.9 V.
*
* Interface (the unit devices other blocks build on), I_ref ~5 uA at tt:
*   nb  gate at which an NMOS unit   sg13_hv_nmos w=2u l=2u ng=1, source vss,
*       carries I_ref (nb is the gate of m1, itself such a unit: ~0.92 V tt).
*   pb  gate at which a PMOS unit    sg13_hv_pmos w=4u l=2u ng=1, source and
*       bulk at vin, carries I_ref (pb is the gate of m3, itself such a unit).
*   nc  NMOS cascode gate: a sg13_hv_nmos w=2u l=1u ng=1 (bulk vss) stacked on
*       an nb unit holds the unit's drain ~0.35 to 0.6 V, i.e. 0.08 (ss_hot)
*       to 0.24 V (ff_hot) above the unit's Vdsat.
*   pc  PMOS cascode gate: a sg13_hv_pmos w=16u l=1u ng=4 in its own n-well
*       (bulk on its source) under a pb unit holds the unit's drain 0.15
*       (ss_hot) to 0.20 V (ff_hot) above the unit's Vsdsat (PSP vdss; bias
*       bench, punit_vsd_over_vdsat_v); pc sits at 0.26 (ss_cold) to 0.67 V
*       (ff_hot). Not 4u/1u on vin's well: that cascode needs Vsg 1.15 V at
*       I_ref (ss, 105 C, body effect), and with the unit's Vsdsat of 0.35 V
*       it fits VIN 1.5 V only with pc below vss: pc bottomed out and the unit
*       sat 14 mV under Vsdsat. 16u/1u in its own well needs 0.74 V there.
*       A cascode at another current takes the same current density (W/L
*       per unit of I_ref) and its own well.
* Copies scale in whole units (repeat the instance; no m=).
* Every line has its own diode: m1 (nb), m3 (pb), mnct (nc), mpct (pc).
*
* Supply rejection: the lines' ripple, nb against vss and (vin - pb) against
* vin, is <= -43 dB of VIN's at 10 Hz and 100 kHz at every corner (ss_hot
* worst; -51 dB or better elsewhere, VIN 1.45 V ss -40 C included).
* Why three branches: pb's diode m3 takes Vsg ~1.1 V at ss, so below pb only
* ~0.37 V (VIN 1.45 V, -40 C) to 0.40 V (1.5 V, 105 C) is left. That cannot
* hold a cascode over the degenerated device of a beta multiplier whose
* other diode is the moderately inverted nb unit (I R alone ~0.16 V at
* ss_hot). So the loop's NMOS diode is a separate low-density line nl
* (branch 3, I_ref/4), whose small Vgs step (I R ~0.08 V) leaves room for
* m2 and its cascode mc2 under pb; nb becomes an output branch (branch 1)
* off pb.
*
* Power-down (en_hv = 0, enb_hv = vin): pb, pc to vin; nb, nc, nl to vss; all
* branches off, the start-up sense node precharged high but its path opened.
* Quiescent current: branches 1, 2 at I_ref, branch 3 and the cascode lines
* at I_ref/4 each, start-up sense < 0.15 uA: 2.75 I_ref = 14.3 uA at tt
* (I_ref 5.15 uA; 3.75 to 7.2 uA over the four corners).
.subckt napreg_bias vin vss en_hv enb_hv pb nb nc pc
*
* ---- branch 3 (I_ref/4): the loop's low-density NMOS diode nl ----
* mpl: quarter pb unit (W/4, same L): I_ref/4, a 1:4 copy of branch 2
xmpl dl pb vin vin sg13_hv_pmos w=1u l=2u ng=1
* mplc: self-biased cascode (gate pb): at ~1/16 of the unit's density its Vsg
*       is ~0.35 V below m3's, which leaves mpl at its Vsdsat (0.37 V at
*       ss_hot); own n-well (bulk dl) so body effect does not eat that margin
xmplc nl pb dl dl sg13_hv_pmos w=4u l=1u ng=1
* mnl: diode of two nb units in parallel at I_ref/4 (1/8 of the unit's
*      density: near weak inversion, Vgs ~0.69 V tt); whole units so m2 ratios
*      to it cleanly
xmnl nl nl vss vss sg13_hv_nmos w=4u l=2u ng=2
*
* ---- branch 2 (I_ref): pb diode over the cascoded degenerated sink ----
* m3: PMOS diode, the pb unit itself
xm3 pb pb vin vin sg13_hv_pmos w=4u l=2u ng=1
* mc2: NMOS cascode, gate nb: Vgs(unit) - Vgs(mc2 at ~1/12 density, body)
*      puts d2 at 0.25 V (ss_hot) to 0.17 V (ss_cold): m2 keeps 0.18 V over
*      r, mc2 0.14 V below pb at ss_hot. 16u gave d2 0.02 V lower but a
*      higher Vdsat, 48u d2 0.04 V higher: both 1 to 1.5 dB worse there.
xmc2 pb nb d2 vss sg13_hv_nmos w=24u l=1u ng=2
* m2: 32 nb units (4 x 8 fingers) at I_ref: 1/32 density, 4x below mnl's:
*     dVgs(mnl, m2) = I_ref R ~0.065 V tt, 0.077 V ss_hot; Vdsat ~0.12 V.
*     Fewer units (16) raised Vdsat and cost 4 dB at ss_hot.
xm2a d2 nl r vss sg13_hv_nmos w=16u l=2u ng=8
xm2b d2 nl r vss sg13_hv_nmos w=16u l=2u ng=8
xm2c d2 nl r vss sg13_hv_nmos w=16u l=2u ng=8
xm2d d2 nl r vss sg13_hv_nmos w=16u l=2u ng=8
* r: rppd ~12.9 kohm (50 squares): I_ref = dVgs / R = 5.15 uA at tt
*    (I_ref ~ 1/R^2 here: 48 squares gave 5.45 uA); w = 1u for a tight value,
*    +170 ppm/K tempco partly offsets the rise of dVgs with temperature
xr r vss vss rppd w=1u l=50u b=0
*
* ---- branch 1 (I_ref): nb output ----
* m4: 1:1 copy of m3 made of four pb units, two in series twice over (same
*     W/L as the unit, L = 4u): half the channel-length modulation of one
*     unit with Vsd = vin - nb (0.55 V at ss_hot, just over Vsdsat): nb
*     ripple -43.5 dB at ss_hot vs -40.4 dB with a single unit. A cascode
*     does not fit there (unit Vsdsat 0.34 V + cascode > 0.55 V) and left
*     the nb unit 14 % short of the pb unit.
xm4a s4a pb vin vin sg13_hv_pmos w=4u l=2u ng=1
xm4b nb pb s4a vin sg13_hv_pmos w=4u l=2u ng=1
xm4c s4c pb vin vin sg13_hv_pmos w=4u l=2u ng=1
xm4d nb pb s4c vin sg13_hv_pmos w=4u l=2u ng=1
* m1: NMOS diode, the nb unit itself (W/L = 1: ~0.2 V overdrive at 5 uA, low
*     mismatch sensitivity of nb for the ~20 copies in other blocks)
xm1 nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1
*
* ---- NMOS cascode gate nc: branch at I_ref/4 ----
* source: quarter pb unit (W/4 at the same L: same current density)
xmncs nc pb vin vin sg13_hv_pmos w=1u l=2u ng=1
* mnct: replica of the 2u/1u cascode at the same current density (W/4),
*       diode: nc = Vgs(cascode) + v(tn)
xmnct nc nc tn vss sg13_hv_nmos w=0.5u l=1u ng=1
* mncb: long device in triode with gate nc sets v(tn), the unit's drain:
*       0.08 (ss_hot) to 0.24 V (ff_hot) above the unit's Vdsat (PSP vdss);
*       l = 6u gave only 0.02 V at ss_hot, l = 14u 0.33 V at ff_hot
xmncb tn nc vss vss sg13_hv_nmos w=0.5u l=10u ng=1
*
* ---- PMOS cascode gate pc: branch at I_ref/4 ----
* sink: quarter nb unit (W/4 at the same L)
xmpcs pc nb vss vss sg13_hv_nmos w=0.5u l=2u ng=1
* mpct: replica of the 16u/1u cascode at the same current density (W/4),
*       in its own n-well like it (bulk tp); op tt: 1.59 uA, V_SG 0.78 V
xmpct pc pc tp tp sg13_hv_pmos w=4u l=1u ng=1
* mpcb: PMOS at I_ref/4, gate pc: its V_SD (vin - v(tp)) is the unit's drain
*       below vin, Vsdsat(unit) + 0.15 (ss_hot) to 0.20 V (ff_hot); op tt:
*       V_SD 0.44 V, just above its own V_DSsat (0.37 V). l = 10u (the 4u/1u
*       cascode's generator) drops too much here and bottoms pc out again
*       (0.08 V at ss_hot); 5u gave 0.25 to 0.28 V of margin, 3u 0.15 to 0.20 V
*       with pc >= 0.26 V, where the quarter-unit sink mpcs stays saturated
*       (op tt: V_DS 0.58 V, V_DSsat 0.27 V).
xmpcb tp pc vin vin sg13_hv_pmos w=1u l=3u ng=1
*
* ---- start-up ----
* x high = core dead. mx1 (gate nb) pulls x up while nb is low; once the core
* runs, mx2 holds x near vss against mx1's <= 0.13 uA (Vsg = vin - nb <= 1.06 V
* on a 20-square device). mx2 is 1/16 of an nb unit (0.5u/8u): with a full unit
* (2u/2u) x fell at nb ~0.6 V, while the cascoded core still sat in a slow
* partial state (nb 0.6 to 0.7 V, mc2 starved), and the macro took 5 us to
* start at ss_cold (wake 8.8 us); now x falls only near the final nb (0.92 to
* 0.95 V): macro start 4.3 us at ss_cold, bias t_start 0.28 to 0.41 us.
xmx1 x nb vin vin sg13_hv_pmos w=0.5u l=10u ng=1
xmx2 x nb vss vss sg13_hv_nmos w=0.5u l=8u ng=1
* msu/men: inject from pb (turns on m3, mpl and m4: nl, then m2, and nb,
* then mc2, come up) while x is high and en_hv is high; long msu limits the
* kick to some 10 uA.
xmsu pb x su vss sg13_hv_nmos w=0.5u l=2u ng=1
* men: enable switch in the kick path (min size: it only has to out-conduct msu)
xmen su en_hv vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
* mpre: precharges x to vin while disabled, so the kick starts at EN rising;
*       min size, x is ~10 fF
xmpre x en_hv vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1
*
* ---- power-down clamps (off while enabled: leakage only) ----
* 1u/0.5u: discharge 0.5 pF of line load in ~10 ns at ss_cold, yet leak only
* pA while off (Vgs = 0); nl is internal (~0.1 pF) and takes the same size
xoffpb pb en_hv vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoffpc pc en_hv vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoffnb nb enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoffnc nc enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoffnl nl enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* nc's decoupling: 2 pF (36.5 um square of cap_cmim) from nc to VSS. ea2's
* cascode XM9 is the current buffer of the inner compensation (Cc from VOUT to
* its source): the loop holds Cc's current, so VOUT follows XM9's gate above
* f_u; nc, fed by its I_ref/4 branch, carried VIN's ripple there (psr_max -3.0
* dB at ss_hot, 0.1 mA, 10 MHz; -13.1 dB with this, psr bench, schematic) and
* the load edges' kick (100 ns release 1.338 -> 1.314 V at ss_cold, VIN 1.9 V).
* Its pole with the nc diode is a few kHz; it charges in ~1.6 us at enable.
XCN nc vss cap_cmim w=36.5u l=36.5u
.ends napreg_bias
