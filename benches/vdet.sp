* napreg vdet: the supervisor's VREF-present threshold, VIN lockout thresholds and delays (rows vdet_threshold, uvlo_rise, uvlo_fall, uvlo_hyst, mc_uvlo_rise, mc_uvlo_fall)
* Four copies of napreg_ls + napreg_bias + napreg_vdet + napreg_pgc (the
* comparator and its down-shift), fed as in the macro: VIN from {vdd}, VDDD
* from {vddd}, EN (VDDD logic) through 1 kohm with 1 ns edges, VREF through
* 1 kohm with 10 pF of routing, pgtap through 30 kohm (the divider's tap).
* Every EN starts low (dc 0): each copy starts from power-down.
*   B  EN at 2 us, VREF ramps 0 -> 0.6 V over 10..70 us (10 mV/us) and back
*      to 0 over 80..140 us: vdet_th_v is VREF where ssr falls through VIN/2
*      (the soft-start reset lets go), vdet_th_fall_v where it rises again
*   C  VREF present, EN rises at 2 us and falls at 120 us: t_ssr_en_us (EN to
*      ssr released), t_ssr_off_ns (EN falling to ssr high), i_vdet_ua (the
*      detector's VIN current, settled, VREF present), i_vdet_off_na (EN
*      low), i_vref_pa (VREF's current into the detector's and the
*      comparator's gates, settled); pgtap 50 mV above VREF, so PG must rise
*      (self-check)
*   D  EN at 2 us, VREF arrives at 10 us with a 1 us edge: t_ssr_vref_us
*      (start of VREF's edge to ssr released)
*   U  VIN's under-voltage lockout: VREF present, VIN (through 1 ohm) at
*      1.25 V, EN at 2 us, VIN to 1.27 V over 10..12 us, then ramps 1.27 ->
*      1.46 V over 12..107 us (2 mV/us), on to 1.55 V by 111.5 us, holds
*      until 121.5 us, back to 1.46 V by 126 us, ramps 1.46 -> 1.27 V over
*      126..221 us (2 mV/us) and to 1.25 V by 223 us. The trips lie at
*      1.367 to 1.401 V (rising) and 1.316 to 1.356 V (falling) over the
*      corners and 30 mismatch samples (CI on 405c563), inside the 2 mV/us
*      ramps with 46 mV or more to spare; a trip outside them would fail the
*      chatter check below. (Until 2026-12-24 the ramps ran at the same
*      2 mV/us over the whole 1.25 to 1.55 V, 10..160 and 170..320 us, and
*      before that over 1.1 to 1.6 V.) uvlo_rise_v is VIN where ssr
*      falls through VIN/2 (ready), uvlo_fall_v where it rises again,
*      uvlo_hyst_mv their difference; i_uvlo_ua is the supervisor's VIN
*      current (both comparators and the divider) at VIN 1.55 V, ready
*      (information); ssr must be high (locked out) at 1.25 V after EN, or
*      the case would not test the lockout, and must not cross back within
*      the ramp after either trip (no chatter) (self-checks)
* The deck stops with an error when a measure fails, when C's PG never rises,
* when U's ssr is not high at VIN 1.25 V or crosses back after a trip, or
* when the bias never started. VREF at 0 (PG held low by the detector alone)
* is benches/vref0.sp.
.param ten=2u

VVDDD vddd 0 dc {vddd}
VEN en_s 0 dc 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
VENC enc_s 0 dc 0 pwl(0 0 {ten} 0 {ten+1n} {vddd} 120u {vddd} 120.001u 0)
VREFR vrefr_s 0 dc 0 pwl(0 0 10u 0 70u 0.6 80u 0.6 140u 0)
VREFP vrefp_s 0 dc 0.6
VREFL vrefl_s 0 dc 0 pwl(0 0 10u 0 11u 0.6)
* pgtap source: C 50 mV above VREF
VPTC ptc_s 0 dc 0.65
VINUS vinu_s 0 dc 1.25 pwl(0 1.25 10u 1.25 12u 1.27 107u 1.46 111.5u 1.55 121.5u 1.55
+ 126u 1.46 221u 1.27 223u 1.25)
* U has its own VREF, so that i_vref_pa stays C's alone
VREFU vrefu_s 0 dc 0.6

* ---- B: slow VREF ramp (threshold) ----
VINB vin vinb 0
RENB en_s enb 1k
CENB enb 0 20f
RREFB vrefr_s vrefb 1k
CREFB vrefb 0 10p
RPTB vrefr_s pgtapb 30k
XLSB enb vddd vinb 0 en_hvb enb_hvb napreg_ls
XBB vinb 0 en_hvb enb_hvb pbb nbb ncb pcb napreg_bias
XDB vinb 0 en_hvb enb_hvb pbb vrefb ssrb vrokb napreg_vdet
XPB vinb vddd 0 en_hvb enb_hvb pbb nbb pgtapb vrefb vrokb pgb napreg_pgc
CSB ssrb 0 30f
CPB pgb 0 8f

* ---- C: VREF present, EN pulse (delays, currents, self-check) ----
* the detector has its own VIN ammeter
VINC vin vinc 0
VIDC vin vindc 0
RENC enc_s enc 1k
CENC enc 0 20f
RREFC vrefp_s vrefc 1k
CREFC vrefc 0 10p
RPTC ptc_s pgtapc 30k
XLSC enc vddd vinc 0 en_hvc enb_hvc napreg_ls
XBC vinc 0 en_hvc enb_hvc pbc nbc ncc pcc napreg_bias
XDC vindc 0 en_hvc enb_hvc pbc vrefc ssrc vrokc napreg_vdet
XPC vinc vddd 0 en_hvc enb_hvc pbc nbc pgtapc vrefc vrokc pgc napreg_pgc
CSC ssrc 0 30f
CPC pgc 0 8f

* ---- D: VREF late (1 us edge) ----
VIND vin vind 0
REND en_s end 1k
CEND end 0 20f
RREFD vrefl_s vrefd 1k
CREFD vrefd 0 10p
RPTD vrefl_s pgtapd 30k
XLSD end vddd vind 0 en_hvd enb_hvd napreg_ls
XBD vind 0 en_hvd enb_hvd pbd nbd ncd pcd napreg_bias
XDD vind 0 en_hvd enb_hvd pbd vrefd ssrd vrokd napreg_vdet
XPD vind vddd 0 en_hvd enb_hvd pbd nbd pgtapd vrefd vrokd pgd napreg_pgc
CSD ssrd 0 30f
CPD pgd 0 8f

* ---- U: VIN ramp up and down (lockout thresholds) ----
RVINU vinu_s vinu 1
* the rail's own decoupling at the macro (estimated); without it the 1 ohm
* node has no capacitance at all
CVU vinu 0 100p
VIDU vinu vindu 0
RENU en_s enu 1k
CENU enu 0 20f
RREFU vrefu_s vrefu 1k
CREFU vrefu 0 10p
RPTU vrefu_s pgtapu 30k
XLSU enu vddd vinu 0 en_hvu enb_hvu napreg_ls
XBU vinu 0 en_hvu enb_hvu pbu nbu ncu pcu napreg_bias
XDU vindu 0 en_hvu enb_hvu pbu vrefu ssru vroku napreg_vdet
XPU vinu vddd 0 en_hvu enb_hvu pbu nbu pgtapu vrefu vroku pgu napreg_pgc
CSU ssru 0 30f
CPU pgu 0 8f

* the detectors' bias lines carry the macro's other pb gates (~20 units)
* and wire, estimated
XWB pbb vinb cparasitic c=0.5p
XWC pbc vinc cparasitic c=0.5p
XWD pbd vind cparasitic c=0.5p
XWU pbu vinu cparasitic c=0.5p
* the enable lines' wire loads, as napreg_core's XCW8/XCW9 (40 fF each):
* without them ngspice stopped at U's lockout trip under mismatch ('timestep
* too small' at enb_hvu, ss_cold sample 17, CI on 03ba317); with them that
* sample ran and tripped at 1.388 / 1.339 V (scratch rerun of its deck)
XWEB en_hvb 0 cparasitic c=40f
XWEBB enb_hvb 0 cparasitic c=40f
XWEC en_hvc 0 cparasitic c=40f
XWECB enb_hvc 0 cparasitic c=40f
XWED en_hvd 0 cparasitic c=40f
XWEDB enb_hvd 0 cparasitic c=40f
XWEU en_hvu 0 cparasitic c=40f
XWEUB enb_hvu 0 cparasitic c=40f

VVIN vin 0 dc {vdd}

.control
set num_threads=1
save i(vrefp) v(vin) v(vddd) v(vrefb) v(ssrb) v(pgc) v(ssrc) v(enc) v(ssrd) v(nbc) i(vidc) v(vinu) v(ssru) i(vidu)
tran 10n 226u 0 50n
let vh = v(vin)[0]/2
let dh = v(vddd)[0]/2
let nok = 0

* sentinels: a failed measure keeps its old value, so each starts at 1e30
let thr = 1e30
let thf = 1e30
let tssr = 1e30
let tsoff = 1e30
let tpgc = 1e30
let ion = 1e30
let ioff = 1e30
let ivr = 1e30
let tvr = 1e30
let nbav = 1e30
let uvr = 1e30
let uvf = 1e30
let iuv = 1e30
let ssu0 = 1e30
let tur = 1e30
let tuf = 1e30
let hmax = 1e30
let hmin = -1e30
meas tran thr find v(vrefb) when v(ssrb)=$&vh fall=1 from=10u
meas tran thf find v(vrefb) when v(ssrb)=$&vh rise=1 from=71u
meas tran tssr when v(ssrc)=$&vh fall=1 from=2u
meas tran tsoff when v(ssrc)=$&vh rise=1 from=119u
meas tran tpgc when v(pgc)=$&dh rise=1 from=2u
meas tran ion avg i(vidc) from=90u to=115u
meas tran ioff avg i(vidc) from=0.5u to=1.9u
meas tran ivr avg i(vrefp) from=90u to=115u
meas tran tvr when v(ssrd)=$&vh fall=1 from=2u
meas tran nbav find v(nbc) at=110u
let hu = v(ssru) - v(vinu)/2
meas tran ssu0 find hu at=9u
meas tran uvr find v(vinu) when hu=0 fall=1 from=9u
meas tran uvf find v(vinu) when hu=0 rise=1 from=116.5u
meas tran iuv avg i(vidu) from=112.5u to=120.5u
meas tran tur when hu=0 fall=1 from=9u
meas tran tuf when hu=0 rise=1 from=116.5u
if tur < 115.5u
  let tu1 = tur + 1u
  meas tran hmax max hu from=$&tu1 to=116.5u
end
if tuf < 225u
  let tu2 = tuf + 1u
  meas tran hmin min hu from=$&tu2 to=226u
end

if thr > 1e29
  echo "vdet: ERROR case B: ssr never fell on the VREF ramp (no rising threshold)"
  let nok = nok + 1
end
if thf > 1e29
  echo "vdet: ERROR case B: ssr never rose on the falling VREF ramp"
  let nok = nok + 1
end
if tssr > 1e29 or tsoff > 1e29 or ion > 1e29 or ioff > 1e29 or ivr > 1e29
  echo "vdet: ERROR a case C measure failed (ssr never released or never reset)"
  let nok = nok + 1
end
if tpgc > 1e29
  echo "vdet: ERROR case C: PG never rose with VREF present: dead chain"
  let nok = nok + 1
end
if tvr > 1e29
  echo "vdet: ERROR case D: ssr never released after VREF arrived"
  let nok = nok + 1
end
if uvr > 1e29 | uvf > 1e29 | iuv > 1e29 | ssu0 > 1e29
  echo "vdet: ERROR case U: a lockout measure failed (ssr never released or never reset on the VIN ramp)"
  let nok = nok + 1
end
if hmax > 0 | hmin < 0
  echo "vdet: ERROR case U: ssr crossed back within the ramp after a trip (chatter, or a trip at the ramp's end)"
  let nok = nok + 1
end
if ssu0 < 1e29
  if ssu0 < 0.2
    echo "vdet: ERROR case U: ssr not high at VIN 1.25 V after EN (the lockout did not hold)"
    let nok = nok + 1
  end
end
if nbav > 1e29
  echo "vdet: ERROR case C bias measure failed"
  let nok = nok + 1
end
if nok = 0
  if nbav < 0.4
    echo "vdet: ERROR case C: the bias never started (nb $&nbav V)"
    let nok = nok + 1
  end
end
if nok > 0
  echo "vdet: FAILED with $&nok errors"
  quit 1
end

let vdet_th_v = thr
let vdet_th_fall_v = thf
let vdet_hyst_mv = (thr - thf)*1e3
let t_ssr_en_us = (tssr - 2u)*1e6
let t_ssr_off_ns = (tsoff - 120u)*1e9
let t_pg_c_us = (tpgc - 2u)*1e6
let t_ssr_vref_us = (tvr - 10u)*1e6
let i_vdet_ua = ion*1e6
let i_vdet_off_na = ioff*1e9
let i_vref_pa = -ivr*1e12
echo "vdet_th_v = $&vdet_th_v"
echo "vdet_th_fall_v = $&vdet_th_fall_v"
echo "vdet_hyst_mv = $&vdet_hyst_mv"
echo "t_ssr_en_us = $&t_ssr_en_us"
echo "t_ssr_off_ns = $&t_ssr_off_ns"
echo "t_ssr_vref_us = $&t_ssr_vref_us"
echo "t_pg_c_us = $&t_pg_c_us"
echo "i_vdet_ua = $&i_vdet_ua"
echo "i_vdet_off_na = $&i_vdet_off_na"
echo "i_vref_pa = $&i_vref_pa"
let uvlo_rise_v = uvr
let uvlo_fall_v = uvf
let uvlo_hyst_mv = (uvr - uvf)*1e3
let i_uvlo_ua = iuv*1e6
echo "uvlo_rise_v = $&uvlo_rise_v"
echo "uvlo_fall_v = $&uvlo_fall_v"
echo "uvlo_hyst_mv = $&uvlo_hyst_mv"
echo "i_uvlo_ua = $&i_uvlo_ua"
.endc
.end
