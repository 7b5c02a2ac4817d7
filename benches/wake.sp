* napreg wake: wake-up from EN at 50 pF and a resistive load for {iload} (rows wake_settle, wake_pg, pg_marks_wake, vout_peak)
* Eight regulators in one transient, each with its own EN and VREF (VDDD logic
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
*   G  EN at 2 us with CLK stopped: PG must stay low although VOUT is good
*      (2 to 20 us); CLK starts at 20 us (PG must rise before 29 us) and
*      stops again at 30 us; PG holds without CLK (39 us), then VREF falls
*      at 40 us (1 us edge) and PG must fall without CLK (low by 42 us)
*   I  VDDD rises from 0 at 2 us (1 us ramp) with EN tied to it (EN already
*      high), VIN and VREF up, CLK running: the filter comes up cleared and
*      PG rises only after its window; I is timed from 2 us
* The PG filter is the RTL co-simulated in Icarus (benches/pgf_cosim.inc:
* napreg_cosim, with bridges from the kit's cells); its clock dclk is an
* event-driven 156.25 MHz square wave (6.4 ns), stopped for case G by the
* bench's own gate. In case I the bridges' thresholds and PG's high level
* are the corner's final VDDD: the RTL cannot see its supply ramp, and PG
* is held low (cleared) through the ramp, which is what is checked.
* Every case starts cold: each EN's dc value is low, so the initial operating
* point is the powered-down macro.
* t_settle: EN (or VREF) to VOUT staying within 2 % of 1.2 V; t_pg: to PG
* crossing VDDD/2 for the last time upwards; pg_lag: PG's first rise after
* the case's origin less t_settle, so a PG pulse before VOUT is within 2 %
* counts against it. The
* figures are the worst of A, B, C and I. The bench stops with an error when an
* enable did not take place (VOUT not within 2 % at the end), when PG rises
* in D or E, or when case G's PG does not stay low, rise, hold and fall as
* above.
* Time step: at most 50 ns (ngspice's error control takes shorter steps on
* every edge). Against 5 ns at tt, 10 mA (drawn cells extracted): t_settle
* +3.6 ns, t_pg -31 ns, pg_lag -38 ns, vout_peak the same to 0.1 mV, for
* under half the run time; pg_lag's least figure over the corners is ~720 ns.
* The run ends at 56 us (60 us until 2026-12-24): the last event read is
* case F's VOUT entering 2 % at 51.2 to 51.3 us (every corner and load, CI on
* 405c563), as VREF's ramp ends at 52 us; every other case's last event is
* G's PG fall by 42 us.
.param iload=10m
.param rl={1.2/iload}
VVIN vin 0 dc {vdd}
VVIN0 vin0 0 dc 0
VVDDD vddd 0 dc {vddd}
* the clock: 156.25 MHz, event-driven (benches/pgf_cosim.inc), from the start
VCTL ctl 0 dc 1
ACLK ctl dclk clk156
.model clk156 d_osc(cntl_array=[0 2] freq_array=[156.25e6 156.25e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
* case G's clock stop: run_g high from 20 to 30 us (benches/pgf_wake.v, Verilator)
VRUNG rung_s 0 dc 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0)
AGR [rung_s] [drung] bench_in
.model bench_in adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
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
XA vin 0 vddd vrefa ena vouta pga den_a dpr_a dpq_a napreg_cosim
CLA vouta 0 50p
RLA vouta 0 {rl}
* case B
RENB enb_s enb 1k
RREFB vref_s vrefb 1k
CREFB vrefb 0 10p
XB vin 0 vddd vrefb enb voutb pgb den_b dpr_b dpq_b napreg_cosim
CLB voutb 0 50p
RLB voutb 0 {rl}
* case C
RENC ena_s enc 1k
RREFC vrefl_s vrefc 1k
CREFC vrefc 0 10p
XC vin 0 vddd vrefc enc voutc pgc den_c dpr_c dpq_c napreg_cosim
CLC voutc 0 50p
RLC voutc 0 {rl}
* case D
REND ena_s end 1k
RREFD vref0 vrefd 1k
CREFD vrefd 0 10p
XD vin 0 vddd vrefd end voutd pgd den_d dpr_d dpq_d napreg_cosim
CLD voutd 0 50p
RLD voutd 0 {rl}
* case E
RENE ena_s ene 1k
RREFE vref_s vrefe 1k
CREFE vrefe 0 10p
XE vin0 0 vddd vrefe ene voute pge den_e dpr_e dpq_e napreg_cosim
CLE voute 0 50p
RLE voute 0 {rl}
* case F
RENF ena_s enf 1k
RREFF vrefr_s vreff 1k
CREFF vreff 0 10p
XF vin 0 vddd vreff enf voutf pgf den_f dpr_f dpq_f napreg_cosim
CLF voutf 0 50p
RLF voutf 0 {rl}
* case G
VREFG vrefg_s 0 dc 0.6 pwl(0 0.6 40u 0.6 41u 0)
RENG ena_s eng 1k
RREFG vrefg_s vrefg 1k
CREFG vrefg 0 10p
XG vin 0 vddd vrefg eng voutg pgg den_g dpr_g dpq_g napreg_cosim
CLG voutg 0 50p
RLG voutg 0 {rl}
* case I: its own VDDD, EN through 1 kohm from it
VVDDI vddi 0 dc 0 pwl(0 0 2u 0 3u {vddd})
RENI vddi eni 1k
RREFI vref_s vrefi 1k
CREFI vrefi 0 10p
XI vin 0 vddi vrefi eni vouti pgi den_i dpr_i dpq_i napreg_cosim
CLI vouti 0 50p
RLI vouti 0 {rl}
* the eight filters: one co-simulation of rtl/napreg_pgf.sv (benches/pgf_wake.v, Verilator)
AF [dclk drung den_a dpr_a den_b dpr_b den_c dpr_c den_d dpr_d
+ den_e dpr_e den_f dpr_f den_g dpr_g den_i dpr_i]
+ [dpq_a dpq_b dpq_c dpq_d dpq_e dpq_f dpq_g dpq_i] pgf_wake
.model pgf_wake d_cosim simulation="$ROOT/build/pgf/vl/pgf_wake.so" queue_size=1024
.include ../spice/napreg.sp
.include pgf_cosim.inc
.control
set num_threads=1
* XSPICE devices (the co-simulated PG filter and its bridges) make ngspice
* lower trtol from 7 to 1 for the whole circuit; xtrtol keeps the 7 of
* every other bench. At tt, 10 mA (working tree): 4.5 against 7.0 min, t_settle
* 3.785 against 3.782 us, t_pg 5.826 against 5.884 us, pg_lag 2041 against
* 2082 ns.
set xtrtol=7
save v(vouta) v(voutb) v(voutc) v(voutd) v(voutf) v(voutg) v(vouti) v(pga) v(pgb) v(pgc) v(pgd) v(pge) v(pgf) v(pgg) v(pgi) v(vddd)
tran 50n 56u
let vh = v(vddd)[0]/2
meas tran pgdmax max v(pgd)
meas tran pgemax max v(pge)
meas tran vodmax max v(voutd) from=2u to=56u
if pgdmax > vh | pgemax > vh
  echo "ERROR: wake: PG rose with VREF at 0 ($&pgdmax V) or VIN at 0 ($&pgemax V)"
  quit 1
end
* case G: low without CLK, rises once CLK runs, holds without it, falls
* without it
meas tran pgg_off max v(pgg) from=2u to=20u
meas tran pgg_on find v(pgg) at=29u
meas tran pgg_hold find v(pgg) at=39.5u
meas tran pgg_fall find v(pgg) at=42u
meas tran vog max v(voutg) from=15u to=20u
meas tran vogn min v(voutg) from=15u to=20u
if abs(vog - 1.2) > 0.024 | abs(vogn - 1.2) > 0.024
  echo "ERROR: wake: case G's VOUT is not within 2 % before CLK starts ($&vogn to $&vog V)"
  quit 1
end
if pgg_off > vh | pgg_on < vh | pgg_hold < vh | pgg_fall > vh
  echo "ERROR: wake: case G: PG $&pgg_off V before CLK, $&pgg_on V at 29 us, $&pgg_hold V at 39.5 us, $&pgg_fall V at 42 us"
  quit 1
end
let oa = abs(v(vouta) - 1.2) gt 0.024
let ob = abs(v(voutb) - 1.2) gt 0.024
let oc = abs(v(voutc) - 1.2) gt 0.024
let of = abs(v(voutf) - 1.2) gt 0.024
let oi = abs(v(vouti) - 1.2) gt 0.024
let nt = length(oa) - 1
if oa[nt] > 0 | ob[nt] > 0 | oc[nt] > 0 | oi[nt] > 0
  echo "ERROR: wake: VOUT not within 2 % at the end (an enable did not take place)"
  quit 1
end
meas tran tsa when oa=0.5 fall=LAST
meas tran tsb when ob=0.5 fall=LAST
meas tran tsc when oc=0.5 fall=LAST
meas tran tsf when of=0.5 fall=LAST
meas tran tsi when oi=0.5 fall=LAST
meas tran tpa when v(pga)=vh rise=LAST
meas tran tpb when v(pgb)=vh rise=LAST
meas tran tpc when v(pgc)=vh rise=LAST
meas tran tpf when v(pgf)=vh rise=LAST
meas tran tpi when v(pgi)=vh rise=LAST
meas tran tfa when v(pga)=vh rise=1 td=2u
meas tran tfb when v(pgb)=vh rise=1 td=31u
meas tran tfc when v(pgc)=vh rise=1 td=10u
meas tran tfi when v(pgi)=vh rise=1 td=2u
meas tran pka max v(vouta)
meas tran pkb max v(voutb)
meas tran pkc max v(voutc)
meas tran pki max v(vouti)
if tsb < 31u | tpb < 31u
  echo "ERROR: wake: case B did not restart after the re-pulse"
  quit 1
end
let tset = vector(4)
let tset[0] = tsa - 2u
let tset[1] = tsb - 31u
let tset[2] = tsc - 10u
let tset[3] = tsi - 2u
let tpg = vector(4)
let tpg[0] = tpa - 2u
let tpg[1] = tpb - 31u
let tpg[2] = tpc - 10u
let tpg[3] = tpi - 2u
let tpf1 = vector(4)
let tpf1[0] = tfa - 2u
let tpf1[1] = tfb - 31u
let tpf1[2] = tfc - 10u
let tpf1[3] = tfi - 2u
let lag = tpf1 - tset
let pk = vector(4)
let pk[0] = pka
let pk[1] = pkb
let pk[2] = pkc
let pk[3] = pki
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
let tsi_us = (tsi - 2u)*1e6
let tpi_us = (tpi - 2u)*1e6
echo "t_settle_vddd_rise_us = $&tsi_us"
echo "t_pg_vddd_rise_us = $&tpi_us"
echo "pg_clk_stopped_max_v = $&pgg_off"
echo "pg_clk_stopped_fall_v = $&pgg_fall"
* case A's waveforms for the datasheet (docs/plots.py), in this run's folder
wrdata wake_wave.txt v(vouta) v(pga)
.endc
.end
