* napreg_bias: self-biased beta-multiplier current reference with an rppd
* resistor, start-up and power-down. sg13_hv devices only, VIN 1.45 to 1.9 V.
*
* Interface (the unit devices other blocks build on), I_ref ~5 uA at tt:
*   nb  gate at which an NMOS unit   sg13_hv_nmos w=2u l=2u ng=1, source vss,
*       carries I_ref (nb is the gate of m1, itself such a unit: ~0.92 V tt).
*   pb  gate at which a PMOS unit    sg13_hv_pmos w=4u l=2u ng=1, source and
*       bulk at vin, carries I_ref (pb is the gate of m3, itself such a unit).
*   nc  NMOS cascode gate: a sg13_hv_nmos w=2u l=1u ng=1 (bulk vss) stacked on
*       an nb unit holds the unit's drain ~0.35 to 0.6 V, i.e. 0.08 (ss_hot)
*       to 0.24 V (ff_hot) above the unit's Vdsat.
*   pc  PMOS cascode gate: a sg13_hv_pmos w=4u l=1u ng=1 (bulk vin) under a pb
*       unit holds the unit's drain ~0.3 to 0.6 V below vin (0.1 to 0.2 V
*       above Vsdsat at 1.8/1.9 V; at VIN 1.5 V, ss_hot, pc bottoms out near
*       vss and the unit sits at its Vsdsat: no margin left there).
* Copies scale in whole units (repeat the instance; no m=).
* Every line has its own diode: m1 (nb), m3 (pb), mnct (nc), mpct (pc).
*
* Power-down (en_hv = 0, enb_hv = vin): pb, pc to vin; nb, nc to vss; all
* branches off, the start-up sense node precharged high but its path opened.
* Quiescent current: core 2 x I_ref + cascode lines 2 x I_ref/4 + start-up
* sense (< 0.15 uA) = 12.6 uA at tt (I_ref 5.15 uA; 3.6 to 7.4 uA over the
* four corners). Power-down leakage 0.4 nA at ff, 105 C, 1.9 V.
.subckt napreg_bias vin vss en_hv enb_hv pb nb nc pc
*
* ---- beta-multiplier core (I_ref in each branch) ----
* m1: NMOS diode, the nb unit itself (W/L = 1: ~0.2 V overdrive at 5 uA, low
*     mismatch sensitivity of nb for the ~20 copies in other blocks)
xm1 nb nb vss vss sg13_hv_nmos w=2u l=2u ng=1
* m2: K = 4 units in parallel over the rppd resistor; dVgs(m1, m2) = I_ref R.
*     K = 4 keeps m2 in moderate inversion (Vdsat ~0.1 V): at ss_cold 1.45 V
*     the right branch holds Vsg(m3) 1.14 V + Vds(m2) 0.2 V + I R 0.1 V.
xm2a pb nb r vss sg13_hv_nmos w=2u l=2u ng=1
xm2b pb nb r vss sg13_hv_nmos w=2u l=2u ng=1
xm2c pb nb r vss sg13_hv_nmos w=2u l=2u ng=1
xm2d pb nb r vss sg13_hv_nmos w=2u l=2u ng=1
* r: rppd, ~27 kohm (105 squares): I_ref = dVgs / R ~5 uA; w = 1u for a tight ratio,
*    +170 ppm/K tempco partly offsets the mobility rise of I_ref with cold
xr r vss vss rppd w=1u l=105u b=0
* m3: PMOS diode, the pb unit itself; m4: its 1:1 mirror into m1 (same unit,
*     Vsd 0.9 V vs 1.07 V on m3: small CLM error at L = 2u)
xm3 pb pb vin vin sg13_hv_pmos w=4u l=2u ng=1
xm4 nb pb vin vin sg13_hv_pmos w=4u l=2u ng=1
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
* mpct: replica of the 4u/1u cascode at the same current density (W/4)
xmpct pc pc tp vin sg13_hv_pmos w=1u l=1u ng=1
* mpcb: long PMOS in triode, gate pc: vin - v(tp) ~ Vsdsat(unit) + 0.1..0.2 V
*       at 1.8/1.9 V; at VIN 1.5 V pc bottoms out (~0.07 V) and the 4u/1u
*       cascode's own Vsg (body effect) leaves the unit just at Vdsat (ss_hot)
xmpcb tp pc vin vin sg13_hv_pmos w=1u l=10u ng=1
*
* ---- start-up ----
* x high = core dead. mx1 (gate nb) pulls x up while nb is low; once the core
* runs, mx2 (an nb unit, ~I_ref available) holds x near vss against mx1's
* <= 0.13 uA (Vsg = vin - nb <= 1.06 V on a 20-square device).
xmx1 x nb vin vin sg13_hv_pmos w=0.5u l=10u ng=1
xmx2 x nb vss vss sg13_hv_nmos w=2u l=2u ng=1
* msu/men: inject from pb (turns m3/m4 on, m4 feeds m1) while x is high and
* en_hv is high; long msu limits the kick to some 10 uA.
xmsu pb x su vss sg13_hv_nmos w=0.5u l=2u ng=1
* men: enable switch in the kick path (min size: it only has to out-conduct msu)
xmen su en_hv vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1
* mpre: precharges x to vin while disabled, so the kick starts at EN rising;
*       min size, x is ~10 fF
xmpre x en_hv vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1
*
* ---- power-down clamps (off while enabled: leakage only) ----
* 1u/0.5u: discharge 0.5 pF of line load in ~10 ns at ss_cold, yet leak only
* pA while off (Vgs = 0)
xoffpb pb en_hv vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoffpc pc en_hv vin vin sg13_hv_pmos w=1u l=0.5u ng=1
xoffnb nb enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoffnc nc enb_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends napreg_bias
