* napreg vref0: PG with VREF at 0 while the comparator reads good (row vref0_pg_low)
* napreg_ls + napreg_bias + napreg_vdet + napreg_pgc (the comparator and its
* down-shift), fed as in the macro: VIN from {vdd}, VDDD from {vddd}, EN (VDDD
* logic) through 1 kohm with 1 ns edges, VREF at 0 through 1 kohm with 10 pF
* of routing, pgtap at 0.632 V (the divider's tap with VOUT at 1.2 V) through
* 30 kohm, so the comparator alone reads "good": PG must stay low by the
* VREF-present detector alone.
* Starts cold: EN's dc value is low (the initial op is the powered-down
* cells) and EN rises at 2 us; the bias starts in about 5 us and the
* comparator decides within a few us more, so 30 us covers the start and
* several us of the decided state.
*   pg_vref0_max_v   highest PG from EN to the end
*   cmp_vref0_v      the comparator's own VIN-domain decision at the end
*                    (high = good)
*   ssr_vref0_min_v  the detector's soft-start reset, least value (stays high)
* The deck stops with an error when a measure fails, when the bias never
* started, or when the comparator does not read good (the case would not
* test the detector). The other detector cases (threshold, delays, VREF
* late) are benches/vdet.sp.
.param ten=2u

VVDDD vddd 0 dc {vddd}
VEN en_s 0 dc 0 pwl(0 0 {ten} 0 {ten+1n} {vddd})
VREF0 vref0_s 0 dc 0
VPTA pta_s 0 dc 0.632
VVIN vin 0 dc {vdd}

RENA en_s ena 1k
CENA ena 0 20f
RREFA vref0_s vrefa 1k
CREFA vrefa 0 10p
RPTA pta_s pgtapa 30k
XLSA ena vddd vin 0 en_hva enb_hva napreg_ls
XBA vin 0 en_hva enb_hva pba nba nca pca napreg_bias
XDA vin 0 en_hva enb_hva pba vrefa ssra vroka napreg_vdet
XPA vin vddd 0 en_hva enb_hva pba nba pgtapa vrefa vroka pga napreg_pgc
CSA ssra 0 30f
CPA pga 0 8f
* the detector's bias line carries the macro's other pb gates (~20 units)
* and wire, estimated
XWA pba vin cparasitic c=0.5p
* the enable lines' wire loads, as napreg_core's XCW8/XCW9
XWEA en_hva 0 cparasitic c=40f
XWEAB enb_hva 0 cparasitic c=40f

.control
set num_threads=1
save v(vin) v(pga) v(ssra) v(xpa.g_hv) v(nba)
tran 10n 30u 0 50n
let vh = v(vin)[0]/2
let nok = 0
* sentinels: a failed measure keeps its old value, so each starts at 1e30
let pgamax = 1e30
let cmpa = 1e30
let ssramin = 1e30
let nbav = 1e30
* PG's highest value after EN, from the vectors (PG sits at exactly 0 V,
* which a measure cannot tell from an empty window); the window is checked
let wa = (time ge 2u)
let nwa = vecmax(wa)
if nwa > 0.5
  let pgamax = vecmax(v(pga)*wa)
end
meas tran cmpa find v(xpa.g_hv) at=29u
meas tran ssramin min v(ssra) from=2u to=30u
meas tran nbav find v(nba) at=29u
if pgamax > 1e29 or cmpa > 1e29 or ssramin > 1e29 or nbav > 1e29
  echo "vref0: ERROR a measure failed"
  let nok = nok + 1
end
if nok = 0
  if nbav < 0.4
    echo "vref0: ERROR the bias never started (nb $&nbav V)"
    let nok = nok + 1
  end
  if cmpa < vh
    echo "vref0: ERROR the comparator does not read good ($&cmpa V), so the case does not test the detector"
    let nok = nok + 1
  end
end
if nok > 0
  echo "vref0: FAILED with $&nok errors"
  quit 1
end
let pg_vref0_max_v = pgamax
let cmp_vref0_v = cmpa
let ssr_vref0_min_v = ssramin
echo "pg_vref0_max_v = $&pg_vref0_max_v"
echo "cmp_vref0_v = $&cmp_vref0_v"
echo "ssr_vref0_min_v = $&ssr_vref0_min_v"
.endc
.end
