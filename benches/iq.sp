* napreg iq: quiescent current at 0.1 mA load, enabled and settled (row iq)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* iq = VIN current less the load current, plus VDDD current.
* From a transient after EN (never a bare .op): EN at 1 us; the load (50 pF
* plus a PWL current sink) holds 0 until VOUT is up, ramps to 0.1 mA from
* 9 to 10 us and stays. The whole macro (napreg): the PG filter is the kit's
* cell transistors (napreg_pgf, synthesised from rtl/napreg_pgf.sv), and CLK
* runs at 156.25 MHz through 50 ohm (env.inc) from 20 us, so the filter
* counts its release window (2.05 us), raises PG and then idles, its clock
* stopped inside by the clock gate while pg_raw equals PG, the pin's AND gate
* still toggling. Currents are averaged over 25 periods of CLK, 22.3 to
* 22.46 us, with the filter idle (PG rises at 22.04 us at tt): the bench
* stops with an error unless VOUT stays within 0.05 V of 1.2 V from 22.2 us
* and PG is high over the window. Once the filter idles the supply currents
* repeat with CLK's period (VOUT settled, the pin's AND gate the only
* switching), so an average over a whole number of periods does not depend
* on how many: the window was 100 periods (22.3 to 22.94 us) until
* 2026-12-24 and 23 to 23.64 us before that (the same 173.22 uA at tt, 18.9
* min of ngspice against ~24, scratch run of this deck at tt, drawn cells
* extracted). The first and the last 12 periods of the window are printed (iq_h1_ua, iq_h2_ua)
* so that a run shows the currents are periodic there.
* CLK runs only from 20 us because each simulated microsecond of the filter
* counting costs ~8 min of ngspice (tt, a scratch deck, 2026-12-23); what
* the filter did before does not change the idle figure.
* Run option cshunt (1 fF from every node to ground): without it ngspice
* stopped with "timestep too small" at the filter's internal nodes as the
* counter started (xdut.xpgf._00_ and x_09_.net1, the kit cells' internal
* nets carry no capacitance in their netlists); 0.5 fF is small against the
* routed nets' 0.2 to 7 fF (from the SPEF) with the cells' pin capacitance on
* them.
.param ten=1u
.include env.inc
* after env.inc, whose default this replaces
.param tclk=20u
* 0.5 fF since 2026-12-24: with 0.1 fF ngspice stopped at 20.58 us (trouble
* with node en, as the clock had started) in CI on 6526c21, after this
* round's blocks came in; with 0.5 fF that deck passes the point (scratch
* rerun of it to 21.2 us). 1 fF since issue 13: with 0.5 fF ngspice stopped at
* 20.99 us (trouble with node xpgf._00_, tt) in CI on 9854f84 with the new
* compensation (the pd bench, clocked the same way, ran at four corners);
* 1 fF at 156.25 MHz and 1.2 V is 0.19 uA a toggling node (the pin's AND
* gate and its wires when the filter idles), under 1 % of iq
.option cshunt=1e-15
* gmin 1e-11 (ngspice's default 1e-12) since issue 19: with its compensation
* the powered-down operating point failed (gmin and source stepping, then the
* transient op: "timestep too small", node vref, initial timepoint) at tt
* in CI on 3a2805b; with 1e-11 gmin stepping converges (scratch rerun of that
* deck). 10 pS across each junction is a few nA over the macro, under
* 0.01 % of iq
.option gmin=1e-11
.include ../spice/napreg.sp
* the PG filter as the kit's cell transistors (`make pgf`)
.include $ROOT/build/pgf/napreg_pgf.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg napreg
CL vout 0 50p
IL vout 0 pwl(0 0 9u 0 10u 0.1m 30u 0.1m)
.control
set num_threads=1
save v(vout) v(pg) v(vddd) i(vvin) i(vvddd)
* steps of at most 20 ns (ngspice takes shorter ones on every clock edge);
* against 5 ns at tt, before the filter and the clock: iq_ua the same
tran 20n 22.46u
* every figure starts at -1 so that a failed measure stops the bench
let vmin = -1
let vmax = -1
let vavg = -1
let ivin = -1
let ivddd = -1
let pgmin = -1
let vdddv = -1
meas tran vmin min v(vout) from=22.2u to=22.46u
meas tran vmax max v(vout) from=22.2u to=22.46u
meas tran vavg avg v(vout) from=22.3u to=22.46u
meas tran pgmin min v(pg) from=22.3u to=22.46u
meas tran vdddv avg v(vddd) from=22.3u to=22.46u
* source currents flow into the + terminal: the supplied current is -i
let isvin = -i(vvin)
let isvddd = -i(vvddd)
meas tran ivin avg isvin from=22.3u to=22.46u
meas tran ivddd avg isvddd from=22.3u to=22.46u
if vmin < 0 | vmax < 0 | vavg < 0
  echo "ERROR: iq: VOUT measures failed"
  quit 1
end
if abs(vmin - 1.2) > 0.05 | abs(vmax - 1.2) > 0.05
  echo "ERROR: iq: VOUT not regulated in the window (min $&vmin V, max $&vmax V): no enable"
  quit 1
end
if pgmin < 0.9*vdddv
  echo "ERROR: iq: PG not high over the window (min $&pgmin V): the filter is not idle"
  quit 1
end
if ivin < 0.1m | ivddd < -1u
  echo "ERROR: iq: supply currents failed or implausible (VIN $&ivin A, VDDD $&ivddd A)"
  quit 1
end
* the window's halves (12 periods each, the first and the last
* 12 of the 25; a check that the currents repeat)
let ih1 = -1
let ih2 = -1
let isum = isvin + isvddd
meas tran ih1 avg isum from=22.3u to=22.3768u
meas tran ih2 avg isum from=22.3832u to=22.46u
if ih1 < 0.1m | ih2 < 0.1m
  echo "ERROR: iq: the window's half averages failed (VIN + VDDD $&ih1 A, $&ih2 A)"
  quit 1
end
* the load sink draws exactly 0.1 mA over the window (its PWL is flat there)
let iq = (ivin - 0.1m + ivddd)/1u
let iqh1 = (ih1 - 0.1m)/1u
let iqh2 = (ih2 - 0.1m)/1u
let ivinu = ivin/1u
let ivdddu = ivddd/1u
echo "iq_ua = $&iq"
echo "i_vin_ua = $&ivinu"
echo "i_vddd_ua = $&ivdddu"
echo "vout_v = $&vavg"
echo "iq_h1_ua = $&iqh1"
echo "iq_h2_ua = $&iqh2"
.endc
.end
