* napreg stress: largest voltage across any terminal pair of any sg13_lv device (row lv_stress, at VIN 1.9 V)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* One transient through every mode change: EN rises at 1 us; load 0.1 mA,
* stepped to 10 mA at 20 us (1 us edge); line step VIN down 0.4 V at 30 us and
* back at 40 us (1 us edges); EN low at 50 us from 10 mA; EN high again at
* 60 us; VOUT shorted to VSS through 1 ohm from 76 to 96 us (10 ns edges; the
* current limit holds the pass) and released, at 10 mA. The load is 50 pF
* plus a resistive sink (a B-source whose conductance follows a PWL: the load
* a CDR block presents; a current source would drive VOUT below ground with
* EN low), and the short a second such B-source.
* The lv devices are ea1's input pair and its soft-start input; their
* terminal nets are written to stress_lv.txt and meas/stress.py (the post
* script) takes the largest |v_a - v_b| over every pair and time up to 75 us
* (lv_max_v, the locked row's enable, disable, load and line steps) and,
* from a second file, over the short's window (lv_short_max_v). The bench
* stops with an error unless the enable took place (VOUT regulated at 19 us
* and at 49 us), the power-down did (VOUT below 0.1 V at 59 us), the
* re-enable did (regulated at 74 us), the short did (VOUT below 0.1 V at
* 95 us) and the recovery from it did (regulated at 109 us).
.param ten=1u
.include env.inc
* after env.inc, whose defaults these replace
.param toff=50u ton2=60u
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd} pwl(0 {vdd} 30u {vdd} 31u {vdd-0.4} 40u {vdd-0.4} 41u {vdd})
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 vout napreg_core
CL vout 0 50p
* load conductance: 0.1 mA at 1.2 V from 9 us, 10 mA at 1.2 V from 21 us
VGL gl 0 pwl(0 0 9u 0 10u {0.1m/1.2} 20u {0.1m/1.2} 21u {10m/1.2})
BL vout 0 i = v(vout)*v(gl)
* the short: 1 ohm (conductance 1 S) from 76 to 96 us, 10 ns edges
VGS gs 0 pwl(0 0 76u 0 76.01u 1 96u 1 96.01u 0 110u 0)
BS vout 0 i = v(vout)*v(gs)
.control
set num_threads=1
save v(vout) v(xdut.xea.x1.n1d) v(fb) v(xdut.xea.x1.cs) v(n1) v(vref) v(xdut.xea.x1.ss)
* steps of at most 10 ns (error control shortens them on EN's 1 ns edges);
* against 2 ns at tt, 1.9 V: lv_max_v 0.7582 against 0.7573 V
tran 10n 110u
meas tran v19 find v(vout) at=19u
meas tran v49 find v(vout) at=49u
meas tran v59 find v(vout) at=59u
meas tran v74 find v(vout) at=74u
meas tran v95 find v(vout) at=95u
meas tran v109 find v(vout) at=109u
if abs(v19 - 1.2) > 0.05 | abs(v49 - 1.2) > 0.05 | abs(v74 - 1.2) > 0.05 | abs(v109 - 1.2) > 0.05
  echo "ERROR: stress: the enable did not take place (VOUT $&v19, $&v49, $&v74, $&v109 V)"
  quit 1
end
if v95 > 0.1
  echo "ERROR: stress: the short did not take place (VOUT $&v95 V at 95 us)"
  quit 1
end
if v59 > 0.1
  echo "ERROR: stress: the power-down did not take place (VOUT $&v59 V at 59 us)"
  quit 1
end
* lv_max_v (row lv_stress: enable, disable, load and line steps) is taken
* over the run up to 75 us (stress_lv.txt) and lv_short_max_v (project row
* lv_stress_short) over the short's window from 75 us (stress_short.txt);
* meas/stress.py reads both with its one device table. Outside its window
* every lv net is set to 0 V in a file, so that stretch adds no pair there.
let mw = time lt 75u
let v_n1d = v(xdut.xea.x1.n1d)*mw
let v_fb = v(fb)*mw
let v_cs = v(xdut.xea.x1.cs)*mw
let v_n1 = v(n1)*mw
let v_vref = v(vref)*mw
let v_ss = v(xdut.xea.x1.ss)*mw
set wr_singlescale
set wr_vecnames
wrdata stress_lv.txt v_n1d v_fb v_cs v_n1 v_vref v_ss
let ms = time ge 75u
let v_n1d = v(xdut.xea.x1.n1d)*ms
let v_fb = v(fb)*ms
let v_cs = v(xdut.xea.x1.cs)*ms
let v_n1 = v(n1)*ms
let v_vref = v(vref)*ms
let v_ss = v(xdut.xea.x1.ss)*ms
wrdata stress_short.txt v_n1d v_fb v_cs v_n1 v_vref v_ss
.endc
.end
