* napreg vinlast: VIN rising last, EN, VDDD and VREF already up, {iload} into 50 pF (rows vout_peak_vinlast, pg_marks_vinlast)
* Two napreg_core regulators in one transient (napreg_core's pg port is
* pg_raw, the PG filter's input: judging it is stricter than PG, which the
* filter holds low for its window after pg_raw rises). EN (VDDD logic)
* through 1 kohm is high from the start, VDDD at the corner's {vddd}, VREF
* 0.6 V through 1 kohm with 10 pF of routing. Each VIN comes through 1 ohm
* (a supply's output impedance) with 100 pF of the rail's decoupling at the
* macro (without it ngspice stopped, 'timestep too small' at the VIN node,
* when the loop let go at tt, 10 mA) from a linear ramp from 0 to 1.5 V, the
* specification's lowest VIN, at every corner (the final VIN closest to the
* loop's headroom):
*   R1  VIN ramps over 5..105 us (100 us)
*   R2  VIN ramps over 5..1005 us (1 ms)
* The transient starts with VIN at 0 (every node of the macro at 0).
* Figures:
*   vout_peak_v   greatest VOUT of R1 and R2 over the whole run
*   pg_lag_ns     per ramp: PG's first rise less the time VOUT enters and
*                 stays within 2 % of 1.2 V; the least of R1 and R2. PG is
*                 the PG filter's output, taken from pg_raw with the filter's
*                 window (below): napreg_pgf is not co-simulated here, as a
*                 1 ms run with CLK's 156.25 MHz events is too long for CI;
*                 the wake bench co-simulates it (a pg_raw pulse shorter
*                 than the window before VOUT has settled is ignored by the
*                 filter and so here)
*   pg_raw_lag_r1_ns, pg_raw_lag_r2_ns   pg_raw's own first rise less that
*                 time (info: the comparator's 95 % trip leads the 2 % entry)
*   t_settle_r1_us, t_settle_r2_us   ramp start to VOUT within 2 % (info)
*   vin_release_r1_v, vin_release_r2_v   VIN where the soft-start reset
*                 ssr first falls through VIN/2 after VIN passed 0.5 V
*                 (info: the lockout's trip on a ramp)
* The deck stops with an error when a measure fails, when VOUT is not within
* 2 % at the end (it never regulated), or when pg_raw never rises.
* Time step: at most 50 ns (ngspice's error control takes shorter steps on
* every edge); with 100 ns ngspice stopped ('timestep too small' at vin2) as
* the lockout let go on the 1 ms ramp at tt, 10 mA, in CI on 6526c21 (the
* same deck with 50 ns: peak 1.20029 V, pg_lag 2114 ns).
* The run ends at 1030 us (1100 us until 2026-12-24), 25 us after R2's ramp
* has reached 1.5 V: R2's VOUT enters 2 % at 930 to 941 us and pg_raw rises
* within 1.1 us of it at every corner and load (CI on 405c563).
.param iload=10m
.param rl={1.2/iload}
VVDDD vddd 0 dc {vddd}
VEN en_s 0 dc {vddd}
VREFS vref_s 0 dc 0.6
VCLK clk 0 dc 0
VIN1 vin1_s 0 dc 0 pwl(0 0 5u 0 105u 1.5)
VIN2 vin2_s 0 dc 0 pwl(0 0 5u 0 1005u 1.5)
* R1
RVIN1 vin1_s vin1 1
CVIN1 vin1 0 100p
REN1 en_s en1 1k
CEN1 en1 0 20f
RREF1 vref_s vref1 1k
CREF1 vref1 0 10p
X1 vin1 0 vddd vref1 en1 clk vout1 pg1 vout1 fb1 fb1 n11 n11 vout1 napreg_core
CL1 vout1 0 50p
RL1 vout1 0 {rl}
* R2
RVIN2 vin2_s vin2 1
CVIN2 vin2 0 100p
REN2 en_s en2 1k
CEN2 en2 0 20f
RREF2 vref_s vref2 1k
CREF2 vref2 0 10p
X2 vin2 0 vddd vref2 en2 clk vout2 pg2 vout2 fb2 fb2 n12 n12 vout2 napreg_core
CL2 vout2 0 50p
RL2 vout2 0 {rl}
.include ../spice/napreg.sp
.control
set num_threads=1
save v(vin1) v(vin2) v(vout1) v(vout2) v(pg1) v(pg2) v(vddd) v(x1.ssr) v(x2.ssr)
tran 50n 1030u 0 50n
let vh = v(vddd)[0]/2
let nok = 0
* sentinels: a failed measure keeps its old value, so each starts at 1e30
let ts1 = 1e30
let ts2 = 1e30
let tp1 = 1e30
let tp2 = 1e30
let pk1 = 1e30
let pk2 = 1e30
let vr1 = 1e30
let vr2 = 1e30
let o1 = abs(v(vout1) - 1.2) gt 0.024
let o2 = abs(v(vout2) - 1.2) gt 0.024
let nt = length(o1) - 1
if o1[nt] > 0 | o2[nt] > 0
  echo "vinlast: ERROR VOUT not within 2 % at the end (R1 $&o1[nt], R2 $&o2[nt]): the regulator never regulated"
  quit 1
end
meas tran ts1 when o1=0.5 fall=LAST
meas tran ts2 when o2=0.5 fall=LAST
meas tran tp1 when v(pg1)=vh rise=1 td=5u
meas tran tp2 when v(pg2)=vh rise=1 td=5u
meas tran pk1 max v(vout1)
meas tran pk2 max v(vout2)
* the soft-start reset lets go: ssr falls through VIN/2, looked for once
* VIN has passed 0.5 V (under it the VIN-domain logic has no defined level)
let h1 = v(x1.ssr) - v(vin1)/2
let h2 = v(x2.ssr) - v(vin2)/2
meas tran vr1 find v(vin1) when h1=0 fall=1 from=38.4u
meas tran vr2 find v(vin2) when h2=0 fall=1 from=338.4u
if ts1 > 1e29 | ts2 > 1e29 | pk1 > 1e29 | pk2 > 1e29
  echo "vinlast: ERROR a settling or peak measure failed"
  let nok = nok + 1
end
if tp1 > 1e29 | tp2 > 1e29
  echo "vinlast: ERROR pg_raw never rose (R1 $&tp1, R2 $&tp2)"
  let nok = nok + 1
end
if vr1 > 1e29 | vr2 > 1e29
  echo "vinlast: ERROR the soft-start reset never let go"
  let nok = nok + 1
end
if nok > 0
  echo "vinlast: FAILED with $&nok errors"
  quit 1
end
* PG: the filter (napreg_pgf) raises PG once pg_raw has held high for its
* window, 320 periods of CLK (2.048 us), and drops it at once when pg_raw
* falls; per ramp, PG's first rise is taken as the end of the first pg_raw
* high that lasts the window (its reset synchroniser adds two periods,
* left out: the figure is PG's earliest possible rise)
let tw = 2.048u
foreach r 1 2
  let tpf$r = 1e30
  let k = 1
  while k < 20
    let tr = 1e30
    let tf = 1e30
    meas tran tr when v(pg$r)=vh rise=$&k td=5u
    if tr > 1e29
      break
    end
    meas tran tf when v(pg$r)=vh fall=1 td=$&tr
    if tf > 1e29 | tf - tr >= tw
      let tpf$r = tr + tw
      break
    end
    let k = k + 1
  end
end
if tpf1 > 1e29 | tpf2 > 1e29
  echo "vinlast: ERROR pg_raw never held high for the filter's window (R1 $&tpf1, R2 $&tpf2)"
  quit 1
end
let lag1 = (tpf1 - ts1)*1e9
let lag2 = (tpf2 - ts2)*1e9
let pg_lag_ns = lag1
if lag2 < lag1
  let pg_lag_ns = lag2
end
let rlag1 = (tp1 - ts1)*1e9
let rlag2 = (tp2 - ts2)*1e9
let vout_peak_v = pk1
if pk2 > pk1
  let vout_peak_v = pk2
end
let t_settle_r1_us = (ts1 - 5u)*1e6
let t_settle_r2_us = (ts2 - 5u)*1e6
let vin_release_r1_v = vr1
let vin_release_r2_v = vr2
let vout_peak_r1_v = pk1
let vout_peak_r2_v = pk2
echo "vout_peak_v = $&vout_peak_v"
echo "pg_lag_ns = $&pg_lag_ns"
echo "pg_lag_r1_ns = $&lag1"
echo "pg_lag_r2_ns = $&lag2"
echo "pg_raw_lag_r1_ns = $&rlag1"
echo "pg_raw_lag_r2_ns = $&rlag2"
echo "vout_peak_r1_v = $&vout_peak_r1_v"
echo "vout_peak_r2_v = $&vout_peak_r2_v"
echo "t_settle_r1_us = $&t_settle_r1_us"
echo "t_settle_r2_us = $&t_settle_r2_us"
echo "vin_release_r1_v = $&vin_release_r1_v"
echo "vin_release_r2_v = $&vin_release_r2_v"
.endc
.end
