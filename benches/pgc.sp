* napreg_pgc block bench: thresholds, hysteresis, missing-input cases, delay, current
*
* The comparator runs on the macro's own cells: EN through napreg_ls (VDDD
* logic through 1 kohm, 1 ns edges), pb and nb from napreg_bias, and vrok
* (VREF present) from napreg_vdet on the same vref. The three run from their
* own source at the VIN level, so that i(Vin) is the comparator's current
* alone.
* One transient (the operating point is never trusted); phases, in us:
*   0..20    EN low, VIN up, vref = pgtap = 0.6    -> pg_off_v, i_off_na
*   20       EN rises with pgtap = vref = 0.6      -> pg_equal_v (48), i_vin_ua
*   50..56   pgtap 0.6 -> 0.52 (under the falling trip: the decision starts
*            low whatever equal inputs gave) -> 0.57
*   60..180  pgtap 0.57 -> 0.63 (0.5 mV/us)        -> vth_rise_mv, pgc_rise_pct
*   200..400 pgtap 0.63 -> 0.53 (0.5 mV/us)        -> vth_fall_mv, pgc_fall_pct, hyst_mv
*   440      pgtap step 0.58 -> 0.62 (vref + 20 mV) -> t_delay_us
*   460      pgtap step 0.62 -> 0.53 (VOUT 84 %, ~20 mV under the falling trip)
*            -> t_delay_fall_us
*   480      pgtap 0.6316 (VOUT 100 %): good again
*   490      a dip of the tap from its 100 % level to its 84 % level (0.5305 V,
*            under the 85 % floor of the falling trip's window) with 100 ns
*            edges, below its 90 % level (0.5684 V) for 1 us
*            -> pg_dip_min_v (least pg_raw 490..495), dip_flagged (1 if that
*            is under VDDD/2)
*   500..510 EN pulsed low; vref = pgtap = 0; EN high -> pg_absent_v (535);
*            the comparator's own decision there (VIN domain, high = good)
*            -> cmp_absent_v, which PG no longer rests on (the detector's
*            vrok holds the down-shift)
*   (pg_wake_max_v: highest pg_raw over both EN rises, equal and absent inputs)
*   540      vref 0.6, pgtap 0.65 (good)           -> pg_good_v (555, self-check)
*   560..562 VIN falls to 0, VDDD stays            -> pg_novin_v (580)
* The trips are read on the tap's source (pt_s, the divider's open-circuit
* tap level): the comparator's input pair kicks the node itself by some
* 30 mV for a few ns when its hysteresis sink switches, and pg_raw crosses
* VDDD/2 inside that kick. In % of 1.2 V they are the tap level times the
* divider's ratio 38/20 (pgc_rise_pct, pgc_fall_pct; vref is 0.6 V here).
* pg_absent_v is taken after a fresh enable. t_delay_us steps 20 mV past vref
* (about 18 mV past the rising trip, which carries the built-in offset).
* VIN comes from {vdd}, VDDD from {vddd}; EN's dc value is low, so the run
* starts from power-down.

* supplies: Vin feeds the comparator alone, Vinb the shifter, bias and
* detector
Vin   vin   0 dc {vdd} PWL(0 {vdd} 560u {vdd} 562u 0)
Vinb  vinb  0 dc {vdd} PWL(0 {vdd} 560u {vdd} 562u 0)
Vddd  vddd  0 {vddd}
* the shifter's own VDDD source, so that i(Vddd) is the comparator's alone
Vdddl vdddl 0 {vddd}
Vdh   vdh   0 {vddd/2}

* EN: VDDD logic through 1 kohm with 1 ns edges, into the level shifter
Ven   en_s  0 dc 0 PWL(0 0 20u 0 20.001u {vddd} 500u {vddd} 500.001u 0 510u 0 510.001u {vddd})
Ren   en_s  en 1k
Cen   en    0 20f
XLS   en vdddl vinb 0 en_hv enb_hv napreg_ls
XB    vinb 0 en_hv enb_hv pb nb nc pc napreg_bias
XVD   vinb 0 en_hv enb_hv pb vref ssr vrok napreg_vdet
* the macro's other gates and wire on the lines, estimated (about 20 units
* on pb and nb, 0.5 pF each on en_hv and enb_hv as in the bias bench)
XWpb  pb vinb cparasitic c=0.5p
XWnb  nb 0 cparasitic c=0.5p
* the enable lines' wire load, as napreg_core puts on en_hv and enb_hv (40 fF
* each): without it ngspice stopped at mismatch sample 9, ss_cold ("timestep
* too small" at en, 540 us; CI on dd20568); with it that sample's deck runs
* through (pgc_rise 95.37 %, pgc_fall 86.61 %, scratch rerun of the deck)
XWen  en_hv 0 cparasitic c=40f
XWenb enb_hv 0 cparasitic c=40f
Cenh  en_hv 0 0.5p
Cenb  enb_hv 0 0.5p
* soft-start reset input of ea1 (a 4u/0.45u gate) plus wire on ssr
Cssr  ssr 0 30f

* vref from the SoC through 10 kohm; pgtap from the divider tap (~30 kohm)
Vvr   vr_s 0 PWL(0 0.6 500u 0.6 501u 0 540u 0 541u 0.6)
Rvr   vr_s vref 10k
Vpt   pt_s 0 PWL(0 0.6 50u 0.6 52u 0.52 55u 0.52 56u 0.57 60u 0.57 180u 0.63 200u 0.63
+ 400u 0.53 420u 0.53 420.01u 0.58 440u 0.58 440.01u 0.62 460u 0.62 460.01u 0.53
+ 480u 0.53 480.01u 0.6316 490u 0.6316 490.1u 0.5305 491.025u 0.5305 491.125u 0.6316
+ 500u 0.6316 501u 0 540u 0 541u 0.65)
Rpt   pt_s pgtap 30k

X1 vin vddd 0 en_hv enb_hv pb nb pgtap vref vrok pg_raw napreg_pgc

* standard-cell input plus wire on pg_raw
Cload pg_raw 0 8f

.control
set num_threads=1
save v(pg_raw) v(pgtap) v(pt_s) i(Vin) i(Vddd) v(vdh) v(x1.g_hv) v(vin)
tran 10n 585u 0 100n
let half = v(vdh)[0]
let nok = 0

* sentinels: a failed measure keeps its old value, so every one starts at 1e30
let vr = 1e30
let vf = 1e30
let td = 1e30
let tdf = 1e30
let pgoff = 1e30
let pgeq = 1e30
let pgab = 1e30
let pggood = 1e30
let pgnv = 1e30
let pgpre = 1e30
let pgdip = 1e30
let cmpab = 1e30
let ion = 1e30
let igood = 1e30
let ioff = 1e30
let iddd = 1e30
let wk1 = 1e30
let wk2 = 1e30
meas tran vr find v(pt_s) when v(pg_raw)=$&half rise=1 from=55u to=185u
meas tran vf find v(pt_s) when v(pg_raw)=$&half fall=1 from=195u to=405u
meas tran td trig at=440.005u targ v(pg_raw) val=$&half rise=1 td=440u
meas tran tdf trig at=460.005u targ v(pg_raw) val=$&half fall=1 td=460u
meas tran pgoff find v(pg_raw) at=15u
meas tran pgeq find v(pg_raw) at=48u
meas tran pgpre find v(pg_raw) at=489.9u
meas tran pgdip min v(pg_raw) from=490u to=495u
meas tran pgab find v(pg_raw) at=535u
meas tran cmpab find v(x1.g_hv) at=535u
meas tran pggood find v(pg_raw) at=555u
meas tran pgnv find v(pg_raw) at=580u
meas tran ion avg i(Vin) from=40u to=48u
meas tran igood avg i(Vin) from=190u to=199u
meas tran ioff avg i(Vin) from=5u to=19u
meas tran iddd avg i(Vddd) from=40u to=48u
meas tran wk1 max v(pg_raw) from=19u to=48u
meas tran wk2 max v(pg_raw) from=500.5u to=535u

* every figure must have been measured
if vr > 1e29
  echo "pgc: ERROR vth_rise measure failed (pg_raw never rose on the up ramp)"
  let nok = nok + 1
end
if vf > 1e29
  echo "pgc: ERROR vth_fall measure failed (pg_raw never fell on the down ramp)"
  let nok = nok + 1
end
if td > 1e29
  echo "pgc: ERROR t_delay measure failed"
  let nok = nok + 1
end
if tdf > 1e29
  echo "pgc: ERROR t_delay_fall measure failed"
  let nok = nok + 1
end
if pgoff > 1e29 or pgeq > 1e29 or pgab > 1e29 or pggood > 1e29 or pgnv > 1e29 or cmpab > 1e29 or pgpre > 1e29 or pgdip > 1e29
  echo "pgc: ERROR a pg_raw level measure failed"
  let nok = nok + 1
end
if wk1 > 1e29 or wk2 > 1e29
  echo "pgc: ERROR a wake-up glitch measure failed"
  let nok = nok + 1
end
if ion > 1e29 or igood > 1e29 or ioff > 1e29 or iddd > 1e29
  echo "pgc: ERROR a current measure failed"
  let nok = nok + 1
end
* self-checks: the cell must have been alive (good case high, bias current on)
if pggood < 0.8*half*2
  echo "pgc: ERROR pg_raw not high in the good case: dead comparator"
  let nok = nok + 1
end
* the dip must start from a good decision, or it tells nothing
if pgpre < 0.8*half*2
  echo "pgc: ERROR pg_raw not high before the dip (tap at its 100 % level)"
  let nok = nok + 1
end
if -ion < 1u
  echo "pgc: ERROR enabled VIN current below 1 uA: bias not on"
  let nok = nok + 1
end

if nok > 0
  echo "pgc: FAILED with $&nok errors"
  quit 1
end

let vth_rise_mv = vr*1e3
let vth_fall_mv = vf*1e3
let hyst_mv = (vr-vf)*1e3
let pgc_rise_pct = vr*(38/20)/1.2*100
let pgc_fall_pct = vf*(38/20)/1.2*100
let pg_dip_min_v = pgdip
let dip_flagged = 0
if pgdip < half
  let dip_flagged = 1
end
let pg_equal_v = pgeq
let pg_absent_v = pgab
let cmp_absent_v = cmpab
let pg_novin_v = pgnv
let pg_off_v = pgoff
let pg_good_v = pggood
let pg_wake_max_v = max(wk1, wk2)
let t_delay_us = td*1e6
let t_delay_fall_us = tdf*1e6
let i_vin_ua = -ion*1e6
let i_vin_good_ua = -igood*1e6
let i_off_na = -ioff*1e9
let i_vddd_na = -iddd*1e9
echo "vth_rise_mv = $&vth_rise_mv"
echo "vth_fall_mv = $&vth_fall_mv"
echo "hyst_mv = $&hyst_mv"
echo "pgc_rise_pct = $&pgc_rise_pct"
echo "pgc_fall_pct = $&pgc_fall_pct"
echo "pg_dip_min_v = $&pg_dip_min_v"
echo "dip_flagged = $&dip_flagged"
echo "pg_equal_v = $&pg_equal_v"
echo "pg_absent_v = $&pg_absent_v"
echo "cmp_absent_v = $&cmp_absent_v"
echo "pg_novin_v = $&pg_novin_v"
echo "pg_off_v = $&pg_off_v"
echo "pg_good_v = $&pg_good_v"
echo "pg_wake_max_v = $&pg_wake_max_v"
echo "t_delay_us = $&t_delay_us"
echo "t_delay_fall_us = $&t_delay_fall_us"
echo "i_vin_ua = $&i_vin_ua"
echo "i_vin_good_ua = $&i_vin_good_ua"
echo "i_off_na = $&i_off_na"
echo "i_vddd_na = $&i_vddd_na"
.endc

.end
