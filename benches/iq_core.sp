* napreg iq_core: quiescent current of the analog macro alone (row iq_corners)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* napreg_core (every analog block, no PG filter, CLK held low): as the iq
* bench but without the filter and its clock, so that it runs in seconds at
* every corner. The load (50 pF plus a PWL current sink) holds 0 until VOUT
* is up, ramps to 0.1 mA from 9 to 10 us and stays; the currents are
* averaged over 18 to 20 us, 8 us after the load settles and 11 us after the
* slowest wake (PG 7.0 us after EN at ss_cold). The bench stops with an error
* unless VOUT is within 0.05 V of 1.2 V over 16 to 20 us and pg_raw is high
* over the window.
*   iq_core_ua = VIN current less the load's 0.1 mA, plus VDDD current
.param ten=1u
.include env.inc
.csparam vdddc={vddd}
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 vout napreg_core
CL vout 0 50p
IL vout 0 pwl(0 0 9u 0 10u 0.1m 20u 0.1m)
.control
set num_threads=1
save v(vout) v(pg) i(vvin) i(vvddd)
* steps of at most 20 ns
tran 20n 20u
let vmin = -1
let vmax = -1
let vavg = -1
let ivin = -1
let ivddd = -1
let pgmin = -1
meas tran vmin min v(vout) from=16u to=20u
meas tran vmax max v(vout) from=16u to=20u
meas tran vavg avg v(vout) from=18u to=20u
meas tran pgmin min v(pg) from=18u to=20u
* source currents flow into the + terminal: the supplied current is -i
let isvin = -i(vvin)
let isvddd = -i(vvddd)
meas tran ivin avg isvin from=18u to=20u
meas tran ivddd avg isvddd from=18u to=20u
if vmin < 0 | vmax < 0 | vavg < 0
  echo "ERROR: iq_core: VOUT measures failed"
  quit 1
end
if abs(vmin - 1.2) > 0.05 | abs(vmax - 1.2) > 0.05
  echo "ERROR: iq_core: VOUT not regulated in the window (min $&vmin V, max $&vmax V): no enable"
  quit 1
end
if pgmin < 0.9*vdddc
  echo "ERROR: iq_core: pg_raw not high over the window (min $&pgmin V)"
  quit 1
end
if ivin < 0.1m | ivddd < -1u
  echo "ERROR: iq_core: supply currents failed or implausible (VIN $&ivin A, VDDD $&ivddd A)"
  quit 1
end
let iq = (ivin - 0.1m + ivddd)/1u
let ivinu = ivin/1u
let ivdddu = ivddd/1u
echo "iq_core_ua = $&iq"
echo "i_vin_ua = $&ivinu"
echo "i_vddd_ua = $&ivdddu"
echo "vout_v = $&vavg"
.endc
.end
