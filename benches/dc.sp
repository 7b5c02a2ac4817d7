* napreg dc: settled output over loads 0.1 to 10 mA (rows vout_min, vout_max)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* From a transient after EN: EN at 1 us; the load (50 pF plus a PWL current
* sink) holds 0 until VOUT is up, then steps through 0.1, 1, 5 and 10 mA with
* 1 us edges, each held 10 us; VOUT is averaged over the last 2 us of each.
.param ten=1u
.include env.inc
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 vout napreg_core
CL vout 0 50p
IL vout 0 pwl(0 0 9u 0 10u 0.1m 20u 0.1m 21u 1m 31u 1m 32u 5m 42u 5m 43u 10m 53u 10m)
.control
set num_threads=1
save v(vout) v(pg)
* steps of at most 20 ns; against 5 ns at tt: every level the same to 0.1 mV
tran 20n 53u
meas tran v01 avg v(vout) from=18u to=20u
meas tran v1 avg v(vout) from=29u to=31u
meas tran v5 avg v(vout) from=40u to=42u
meas tran v10 avg v(vout) from=51u to=53u
let vs = vector(4)
let vs[0] = v01
let vs[1] = v1
let vs[2] = v5
let vs[3] = v10
let vmin = vecmin(vs)
let vmax = vecmax(vs)
* a settled output must lie within 0.2 V of 1.2 V, else the enable failed
if abs(vmin - 1.2) > 0.2 | abs(vmax - 1.2) > 0.2
  echo "ERROR: dc: VOUT not regulated (min $&vmin V, max $&vmax V)"
  quit 1
end
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
echo "vout_0m1_v = $&v01"
echo "vout_10m_v = $&v10"
.endc
.end
