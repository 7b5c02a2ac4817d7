* napreg iq: quiescent current at 0.1 mA load, enabled and settled (row iq)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* iq = VIN current less the load current, plus VDDD current.
* From a transient after EN (never a bare .op): EN at 1 us; the load (50 pF
* plus a PWL current sink) holds 0 until VOUT is up, ramps to 0.1 mA from
* 9 to 10 us and stays. Currents are averaged from 25 to 30 us, well after
* settling; the bench stops with an error unless VOUT stays within 0.05 V of
* 1.2 V over that window (else the enable failed and the figure means nothing).
* The analog blocks only (napreg_core), CLK held low (env.inc): the PG
* filter's current is not in this figure. With its cell transistors and CLK
* running (napreg), ngspice stopped ("timestep too small" at the filter's
* counter feedback node, xdut.xpgf._00_, as the counter started: at 4.64 us
* without the routed wire loads, at 4.31 us with them; working tree after
* 2bc3452); signoff/pending: iq_filter. The filter alone draws 4.49 uA from
* VDDD idle with CLK running at tt (make pgf-cells).
.param ten=1u
.include env.inc
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 napreg_core
CL vout 0 50p
IL vout 0 pwl(0 0 9u 0 10u 0.1m 30u 0.1m)
.control
set num_threads=1
save v(vout) i(vvin) i(vvddd)
* steps of at most 20 ns; against 5 ns at tt: iq_ua the same (167.88 uA)
tran 20n 30u
* every figure starts at -1 so that a failed measure stops the bench
let vmin = -1
let vmax = -1
let vavg = -1
let ivin = -1
let ivddd = -1
meas tran vmin min v(vout) from=25u to=30u
meas tran vmax max v(vout) from=25u to=30u
meas tran vavg avg v(vout) from=25u to=30u
* source currents flow into the + terminal: the supplied current is -i
let isvin = -i(vvin)
let isvddd = -i(vvddd)
meas tran ivin avg isvin from=25u to=30u
meas tran ivddd avg isvddd from=25u to=30u
if vmin < 0 | vmax < 0 | vavg < 0
  echo "ERROR: iq: VOUT measures failed"
  quit 1
end
if abs(vmin - 1.2) > 0.05 | abs(vmax - 1.2) > 0.05
  echo "ERROR: iq: VOUT not regulated in the window (min $&vmin V, max $&vmax V): no enable"
  quit 1
end
if ivin < 0.1m | ivddd < -1u
  echo "ERROR: iq: supply currents failed or implausible (VIN $&ivin A, VDDD $&ivddd A)"
  quit 1
end
* the load sink draws exactly 0.1 mA over the window (its PWL is flat there)
let iq = (ivin - 0.1m + ivddd)/1u
let ivinu = ivin/1u
let ivdddu = ivddd/1u
echo "iq_ua = $&iq"
echo "i_vin_ua = $&ivinu"
echo "i_vddd_ua = $&ivdddu"
echo "vout_v = $&vavg"
.endc
.end
