* napreg tran: load step 0.1 -> 10 mA -> 0.1 mA with 1 us edges, then with
* 100 ns edges, 50 pF (rows undershoot, vout_peak_tran, the release dip and the
* fast edges' rows)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* EN at 1 us; the load sink holds 0 until VOUT is up (9 us), then 0.1 mA; the
* step starts at 30 us, the release at 50 us (1 us edges); the fast step at
* 75 us, its release at 90 us (100 ns edges).
*   undershoot_mv: VOUT before the step (mean of 28-30 us) less its least
*                  value during the step and after it (30-50 us)
*   vout_peak_v:   greatest VOUT after the release (50-70 us)
*   release_dip_mv: VOUT before the step (28-30 us) less its least value
*                  after the 1 us release (51-70 us): the dip that follows
*                  the release's overshoot
*   fast_drop_mv:  VOUT before the fast step (73-75 us) less its least value
*                  through it (75-90 us)
*   fast_vout_max_v: greatest VOUT through the fast step and its release
*                  (75-105 us)
*   fast_release_dip_mv: VOUT before the fast step (73-75 us) less its least
*                  value after the fast release (90-105 us)
*   pg_step_min_v: least pg (napreg_core's pg port: the comparator's pg_raw,
*                  the PG filter's input) through the step and the release
*                  (30-70 us); pg_step_min_rel: the same over VDDD. pg must
*                  be high before the step (28-30 us), or the run stops.
.param ten=1u
.include env.inc
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 vout napreg_core
CL vout 0 50p
IL vout 0 pwl(0 0 9u 0 10u 0.1m 30u 0.1m 31u 10m 50u 10m 51u 0.1m 75u 0.1m 75.1u 10m 90u 10m 90.1u 0.1m 105u 0.1m)
.control
set num_threads=1
save v(vout) v(pg) v(vddd)
* steps of at most 20 ns (error control shortens them on every edge); against
* 2 ns at tt (drawn cells extracted): undershoot 65.5 against 64.9 mV, peak the same to 0.1 mV
tran 20n 105u
meas tran vpre avg v(vout) from=28u to=30u
meas tran vmin min v(vout) from=30u to=50u
meas tran vpk max v(vout) from=50u to=70u
meas tran vend avg v(vout) from=68u to=70u
meas tran vhi avg v(vout) from=48u to=50u
meas tran vdip min v(vout) from=51u to=70u
meas tran vfpre avg v(vout) from=73u to=75u
meas tran vfmin min v(vout) from=75u to=90u
meas tran vfmax max v(vout) from=75u to=105u
meas tran vfend avg v(vout) from=103u to=105u
meas tran vfdip min v(vout) from=90u to=105u
* sentinels: a failed measure keeps its old value
let pgpre = -1
let pgmin = 1e30
let vdl = -1
meas tran vdl avg v(vddd) from=28u to=30u
meas tran pgpre min v(pg) from=28u to=30u
meas tran pgmin min v(pg) from=30u to=70u
if abs(vpre - 1.2) > 0.1 | abs(vend - 1.2) > 0.1 | abs(vfpre - 1.2) > 0.1 | abs(vfend - 1.2) > 0.1
  echo "ERROR: tran: VOUT not regulated (before the step $&vpre V, after the release $&vend V, before the fast step $&vfpre V, at the end $&vfend V)"
  quit 1
end
if vdl < 0.5 | pgpre < 0.5*vdl
  echo "ERROR: tran: pg not high before the step ($&pgpre V): PG's holding could not be judged"
  quit 1
end
if pgmin > 1e29
  echo "ERROR: tran: the least pg through the step was not measured"
  quit 1
end
let pgrel = pgmin/vdl
let us = (vpre - vmin)*1000
let os = (vpk - vhi)*1000
echo "undershoot_mv = $&us"
echo "vout_peak_v = $&vpk"
echo "overshoot_mv = $&os"
let dip = (vpre - vdip)*1000
let fdrop = (vfpre - vfmin)*1000
echo "release_dip_mv = $&dip"
echo "fast_drop_mv = $&fdrop"
echo "fast_vout_max_v = $&vfmax"
let fdip = (vfpre - vfdip)*1000
echo "fast_release_dip_mv = $&fdip"
echo "vout_step_end_v = $&vhi"
echo "pg_step_min_v = $&pgmin"
echo "pg_step_min_rel = $&pgrel"
* the waveform for the datasheet (docs/plots.py), in this run's folder
wrdata tran_wave.txt v(vout)
.endc
.end
