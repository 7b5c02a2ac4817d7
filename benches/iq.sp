* napreg iq: quiescent current at 0.1 mA load, enabled and settled (row iq)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* iq = VIN current less the load current, plus VDDD current.
* From a transient after EN (never a bare .op): EN at 1 us; the load (50 pF
* plus a PWL current sink) holds 0 until VOUT is up, ramps to 0.1 mA from
* 4.5 to 5 us and stays. Currents are averaged from 6.8 to 7.44 us (100
* periods of CLK), after settling; the bench stops with an error unless VOUT
* stays within 0.05 V of 1.2 V over that window (else the enable failed and
* the figure means nothing) and PG is high over it.
* CLK runs at 156.25 MHz through 50 ohm (env.inc) from 4 us, and the PG
* filter is napreg's cell transistors (napreg_pgf, synthesised from
* rtl/napreg_pgf.sv): by the window PG is high and the filter idle, as the
* budget's "CLK running, counter idle" asks, and its current is in VDDD's.
* CLK starts at 4 us (pg_raw rises near 4.3 us at tt), not at 0, because
* each simulated microsecond of it costs ~2.5 min of ngspice with the
* filter's cells; before pg_raw rises the filter is held cleared, and a
* later start would only delay PG.
.param ten=1u
.include env.inc
* after env.inc, whose default this replaces
.param tclk=4u
.include ../spice/napreg.sp
* the PG filter as the kit's cell transistors (`make pgf`)
.include $ROOT/build/pgf/napreg_pgf.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg napreg
CL vout 0 50p
IL vout 0 pwl(0 0 4.5u 0 5u 0.1m 8u 0.1m)
.control
set num_threads=1
save v(vout) v(pg) v(vddd) i(vvin) i(vvddd)
* steps of at most 20 ns (ngspice takes shorter ones on every clock edge);
* against 5 ns at tt, before the filter and the clock: iq_ua the same
tran 20n 7.5u
* every figure starts at -1 so that a failed measure stops the bench
let vmin = -1
let vmax = -1
let vavg = -1
let ivin = -1
let ivddd = -1
meas tran vmin min v(vout) from=6.8u to=7.44u
meas tran vmax max v(vout) from=6.8u to=7.44u
meas tran vavg avg v(vout) from=6.8u to=7.44u
* source currents flow into the + terminal: the supplied current is -i
let isvin = -i(vvin)
let isvddd = -i(vvddd)
meas tran ivin avg isvin from=6.8u to=7.44u
meas tran ivddd avg isvddd from=6.8u to=7.44u
if vmin < 0 | vmax < 0 | vavg < 0
  echo "ERROR: iq: VOUT measures failed"
  quit 1
end
meas tran pgmin min v(pg) from=6.8u to=7.44u
if pgmin < v(vddd)[0]/2
  echo "ERROR: iq: PG is not high over the window ($&pgmin V): the filter did not reach its idle state"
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
