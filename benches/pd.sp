* napreg pd: power-down current, VIN plus VDDD, with EN low (row ipd; the row
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* runs it at 105 C at each corner's process and supply)
* The enable takes place first: EN rises at 1 us; VOUT must be regulated
* (within 0.05 V of 1.2 V at 19.9 us) or the bench stops with an error. EN
* falls at 20 us; VOUT must then fall below 0.1 V (else error: no power-down).
* ipd is the average of VIN plus VDDD current from 61 to 61.16 us (41 us
* after EN falls, 25 periods of CLK), with CLK running at 156.25 MHz through
* 50 ohm (env.inc) from 60.5 us: the PG filter is napreg's cell transistors
* (napreg_pgf, synthesised from rtl/napreg_pgf.sv), so the clock's current
* into its pin gate and the cells' leakage count. CLK runs only from 60.5 us
* because each simulated microsecond of it costs ~2.5 min of ngspice; with EN
* low the filter is held cleared and its clock stopped at the pin, so what
* it did before 60.5 us does not change the figure. With EN low the
* currents are leakage plus the pin gate's clocked share, which repeats with
* CLK's period, so an average over a whole number of periods does not depend
* on how many: the window was 100 periods (61 to 61.64 us) until 2026-12-24;
* the first and the last 12 periods of the window are printed (ipd_h1_ua, ipd_h2_ua) so that a
* run shows the currents are steady there.
* Load: 50 pF plus 12 kohm (0.1 mA at 1.2 V); a current sink would pull VOUT
* below ground with EN low.
* EN (env.inc): high from {ten} to {toff}.
.param ten=1u
.include env.inc
* after env.inc, whose default this replaces
.param toff=20u tclk=60.5u
* Run option cshunt (0.1 fF from every node to ground), as in iq: without it
* ngspice stopped ('timestep too small') at the filter's counter node cnt_4_
* at 5.35 us at ss_cold and ss_hot, 105 C, in CI on 6526c21 (the kit cells'
* internal nets carry no capacitance); with it that run gives 0.039 uA.
.option cshunt=1e-16
.include ../spice/napreg.sp
* the PG filter as the kit's cell transistors (`make pgf`)
.include $ROOT/build/pgf/napreg_pgf.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg napreg
CL vout 0 50p
RL vout 0 12k
.control
set num_threads=1
save v(vout) i(vvin) i(vvddd)
* steps of at most 20 ns (ngspice takes shorter ones on every clock edge);
* against 5 ns at tt, before the filter and the clock: ipd and t_discharge
* the same to 0.1 %
tran 20n 61.2u
* every figure starts at -1 (or at a value that fails its check) so that a
* failed measure stops the bench
let von = -1
let voff = -1
let vofmax = -1
let tdis = -1
let ivin = -1
let ivddd = -1
meas tran von find v(vout) at=19.9u
meas tran tdis trig at=20u targ v(vout) val=0.1 fall=1
meas tran voff avg v(vout) from=50u to=61.16u
meas tran vofmax max v(vout) from=50u to=61.16u
let isvin = -i(vvin)
let isvddd = -i(vvddd)
meas tran ivin avg isvin from=61u to=61.16u
meas tran ivddd avg isvddd from=61u to=61.16u
if abs(von - 1.2) > 0.05
  echo "ERROR: pd: VOUT not regulated before EN falls ($&von V): no enable"
  quit 1
end
if tdis <= 0 | vofmax > 0.1 | vofmax < -0.1 | voff < -0.1
  echo "ERROR: pd: VOUT did not fall below 0.1 V after EN fell (max in window $&vofmax V)"
  quit 1
end
if ivin = -1 | ivddd = -1
  echo "ERROR: pd: supply current measures failed"
  quit 1
end
* the window's halves (12 periods each, the first and the last
* 12 of the 25; a check that the currents are steady)
let ih1 = -1
let ih2 = -1
let isum = isvin + isvddd
meas tran ih1 avg isum from=61u to=61.0768u
meas tran ih2 avg isum from=61.0832u to=61.16u
if ih1 = -1 | ih2 = -1
  echo "ERROR: pd: the window's half averages failed"
  quit 1
end
let ipd = (ivin + ivddd)/1u
let ipdh1 = ih1/1u
let ipdh2 = ih2/1u
let ivinn = ivin/1n
let ivdddn = ivddd/1n
let tdisu = tdis/1u
echo "ipd_ua = $&ipd"
echo "i_vin_na = $&ivinn"
echo "i_vddd_na = $&ivdddn"
echo "vout_off_v = $&voff"
echo "t_discharge_us = $&tdisu"
echo "ipd_h1_ua = $&ipdh1"
echo "ipd_h2_ua = $&ipdh2"
.endc
.end
