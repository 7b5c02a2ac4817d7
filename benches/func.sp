* napreg func: the whole circuit from EN with 100 kHz ripple on VIN at 10 mA (rows function_tt, function)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* VIN = {vdd} with 50 mV (100 mV peak to peak) of 100 kHz sine, the load
* 50 pF plus 120 ohm (10 mA at 1.2 V), EN at 1 us, VREF 0.6 V, 60 us.
* err_pct: the worst |VOUT - 1.2 V|/1.2 V while PG is high (PG above VDDD/2),
* from PG's first rise to the end. The bench stops with an error if PG never
* rises or VOUT is not regulated at the end.
* PG is the PG filter's (the RTL co-simulated through Verilator, with CLK at
* 156.25 MHz: benches/pgf_cosim.inc), so err_pct covers VOUT from the end of
* the filter's release window.
.param ten=1u
.include env.inc
.include ../spice/napreg.sp
.include pgf_cosim.inc
VVIN vin 0 dc {vdd} sin({vdd} 0.05 100k 0 0 0)
* the macro with its PG filter co-simulated (benches/pgf_cosim.inc), clocked
* at 156.25 MHz from the start by an event-driven clock
XDUT vin 0 vddd vref en vout pg den dpr dpq napreg_cosim
VCTL ctl 0 dc 1
ACLK ctl dclk clk156
.model clk156 d_osc(cntl_array=[0 2] freq_array=[156.25e6 156.25e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
AF [dclk den dpr] [dpq] pgf_one
.model pgf_one d_cosim simulation="$ROOT/build/pgf/vl/pgf_one.so"
CL vout 0 50p
RL vout 0 120
.control
set num_threads=1
* XSPICE devices (the co-simulated filter) make ngspice lower trtol from 7
* to 1; xtrtol keeps every other bench's 7 (benches/wake.sp)
set xtrtol=7
save v(vout) v(pg) v(vddd)
* steps of at most 20 ns; against 5 ns at tt: err_pct 0.0186 against 0.0182 %
tran 20n 60u
let vh = v(vddd)[0]/2
meas tran pgmax max v(pg) from=1u to=60u
meas tran vend avg v(vout) from=50u to=60u
if pgmax < vh | abs(vend - 1.2) > 0.036
  echo "ERROR: func: PG never rose ($&pgmax V) or VOUT is not regulated ($&vend V)"
  quit 1
end
let good = v(pg) gt vh
let err = abs(v(vout) - 1.2)/1.2*100*good
meas tran vpp pp v(vout) from=30u to=60u
meas tran tpg when v(pg)=vh rise=1
let tpg_us = tpg*1e6
let vpp_mv = vpp*1e3
meas tran errmax max err from=1u to=60u

echo "err_pct = $&errmax"
echo "t_pg_us = $&tpg_us"
echo "ripple_pp_mv = $&vpp_mv"
.endc
.end
