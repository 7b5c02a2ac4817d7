* napreg wake: wake-up from EN at 50 pF and a resistive load for {iload} (rows wake_settle, wake_pg, pg_marks_wake, vout_peak)
* Six regulators in one transient, each with its own EN and VREF (VDDD logic
* through 1 kohm, 1 ns edges; VREF through 1 kohm):
*   A  EN rises at 2 us, VREF present from the start
*   B  EN rises at 2 us, falls at 30 us, rises again at 31 us (re-pulse after
*      1 us off); B is timed from 31 us
*   C  EN rises at 2 us, VREF arrives at 10 us (1 us edge); timed from 10 us:
*      the VREF-present detector holds the loop off and the soft start in
*      reset until VREF passes its threshold, then VOUT ramps as after EN
*   D  VREF at 0 with VDDD and VIN up, EN rises at 2 us: PG must stay low
*      (vout_vref0_max_v: VOUT's highest value there, printed)
*   E  VIN at 0 with VDDD up, EN rises at 2 us: PG must stay low
*   F  EN at 2 us, VREF ramps 0 -> 0.6 V over 50 us (a slow bandgap): outside
*      the pin table (VREF must have settled before EN rises); its PG lag is
*      printed for information only (pg_vref_ramp_lag_ns)
* Every case starts cold: each EN's dc value is low, so the initial operating
* point is the powered-down macro.
* t_settle: EN (or VREF) to VOUT staying within 2 % of 1.2 V; t_pg: to PG
* crossing VDDD/2 for the last time upwards; pg_lag: PG's first rise after
* the case's origin less t_settle, so a PG pulse before VOUT is within 2 %
* counts against it. The
* figures are the worst of A, B and C. The bench stops with an error when an
* enable did not take place (VOUT not within 2 % at the end) or when PG rises
* in D or E.
* Time step: at most 50 ns (ngspice's error control takes shorter steps on
* every edge). Against 5 ns at tt, 10 mA (drawn cells extracted): t_settle
* +3.6 ns, t_pg -31 ns, pg_lag -38 ns, vout_peak the same to 0.1 mV, for
* under half the run time; pg_lag's least figure over the corners is ~720 ns.
.param iload=10m
.param rl={1.2/iload}
VVIN vin 0 dc {vdd}
VVIN0 vin0 0 dc 0
VVDDD vddd 0 dc {vddd}
VCLK clk 0 dc 0
VREFS vref_s 0 dc 0.6
VREF0 vref0 0 dc 0
VREFL vrefl_s 0 dc 0 pwl(0 0 10u 0 11u 0.6)
VREFR vrefr_s 0 dc 0 pwl(0 0 2u 0 52u 0.6)
VENA ena_s 0 dc 0 pwl(0 0 2u 0 2.001u {vddd})
VENB enb_s 0 dc 0 pwl(0 0 2u 0 2.001u {vddd} 30u {vddd} 30.001u 0 31u 0 31.001u {vddd})
* case A
RENA ena_s ena 1k
RREFA vref_s vrefa 1k
CREFA vrefa 0 10p
XA vin 0 vddd vrefa ena clk vouta pga napreg
CLA vouta 0 50p
RLA vouta 0 {rl}
* case B
RENB enb_s enb 1k
RREFB vref_s vrefb 1k
CREFB vrefb 0 10p
XB vin 0 vddd vrefb enb clk voutb pgb napreg
CLB voutb 0 50p
RLB voutb 0 {rl}
* case C
RENC ena_s enc 1k
RREFC vrefl_s vrefc 1k
CREFC vrefc 0 10p
XC vin 0 vddd vrefc enc clk voutc pgc napreg
CLC voutc 0 50p
RLC voutc 0 {rl}
* case D
REND ena_s end 1k
RREFD vref0 vrefd 1k
CREFD vrefd 0 10p
XD vin 0 vddd vrefd end clk voutd pgd napreg
CLD voutd 0 50p
RLD voutd 0 {rl}
* case E
RENE ena_s ene 1k
RREFE vref_s vrefe 1k
CREFE vrefe 0 10p
XE vin0 0 vddd vrefe ene clk voute pge napreg
CLE voute 0 50p
RLE voute 0 {rl}
* case F
RENF ena_s enf 1k
RREFF vrefr_s vreff 1k
CREFF vreff 0 10p
XF vin 0 vddd vreff enf clk voutf pgf napreg
CLF voutf 0 50p
RLF voutf 0 {rl}
.include ../spice/napreg.sp
.control
set num_threads=1
save v(vouta) v(voutb) v(voutc) v(voutd) v(voutf) v(pga) v(pgb) v(pgc) v(pgd) v(pge) v(pgf) v(vddd)
tran 50n 60u
let vh = v(vddd)[0]/2
meas tran pgdmax max v(pgd)
meas tran pgemax max v(pge)
meas tran vodmax max v(voutd) from=2u to=60u
if pgdmax > vh | pgemax > vh
  echo "ERROR: wake: PG rose with VREF at 0 ($&pgdmax V) or VIN at 0 ($&pgemax V)"
  quit 1
end
let oa = abs(v(vouta) - 1.2) gt 0.024
let ob = abs(v(voutb) - 1.2) gt 0.024
let oc = abs(v(voutc) - 1.2) gt 0.024
let of = abs(v(voutf) - 1.2) gt 0.024
let nt = length(oa) - 1
if oa[nt] > 0 | ob[nt] > 0 | oc[nt] > 0
  echo "ERROR: wake: VOUT not within 2 % at the end (an enable did not take place)"
  quit 1
end
meas tran tsa when oa=0.5 fall=LAST
meas tran tsb when ob=0.5 fall=LAST
meas tran tsc when oc=0.5 fall=LAST
meas tran tsf when of=0.5 fall=LAST
meas tran tpa when v(pga)=vh rise=LAST
meas tran tpb when v(pgb)=vh rise=LAST
meas tran tpc when v(pgc)=vh rise=LAST
meas tran tpf when v(pgf)=vh rise=LAST
meas tran tfa when v(pga)=vh rise=1 td=2u
meas tran tfb when v(pgb)=vh rise=1 td=31u
meas tran tfc when v(pgc)=vh rise=1 td=10u
meas tran pka max v(vouta)
meas tran pkb max v(voutb)
meas tran pkc max v(voutc)
if tsb < 31u | tpb < 31u
  echo "ERROR: wake: case B did not restart after the re-pulse"
  quit 1
end
let tset = vector(3)
let tset[0] = tsa - 2u
let tset[1] = tsb - 31u
let tset[2] = tsc - 10u
let tpg = vector(3)
let tpg[0] = tpa - 2u
let tpg[1] = tpb - 31u
let tpg[2] = tpc - 10u
let tpf1 = vector(3)
let tpf1[0] = tfa - 2u
let tpf1[1] = tfb - 31u
let tpf1[2] = tfc - 10u
let lag = tpf1 - tset
let pk = vector(3)
let pk[0] = pka
let pk[1] = pkb
let pk[2] = pkc
let t_settle_us = vecmax(tset)*1e6
let t_pg_us = vecmax(tpg)*1e6
let pg_lag_ns = vecmin(lag)*1e9
let vout_peak_v = vecmax(pk)
let lagf = (tpf - tsf)*1e9
echo "t_settle_us = $&t_settle_us"
echo "t_pg_us = $&t_pg_us"
echo "pg_lag_ns = $&pg_lag_ns"
echo "vout_peak_v = $&vout_peak_v"
echo "pg_vref_ramp_lag_ns = $&lagf"
echo "pg_vref0_max_v = $&pgdmax"
echo "pg_vin0_max_v = $&pgemax"
echo "vout_vref0_max_v = $&vodmax"
.endc
.end
