* napreg short: current limit and short circuit at 50 pF (rows ilim, isc, t_recover, pg_short, vout_peak_short)
* Start: cold (EN's dc value is low, env.inc): the initial operating point is
* the powered-down macro and EN at 1 us is a cold enable.
* The load is 50 pF plus a resistive sink, a B-source whose conductance
* follows a PWL (the bench's load, not part of the macro; a current source
* would drive VOUT below ground once the limit holds):
*   9-10 us:   0 to 10 mA at 1.2 V, held to 20 us;
*   20-60 us:  a slow ramp to 60 mA at 1.2 V (1.25 mA/us; once the limit
*              holds, VOUT falls ~0.03 V/us and the 50 pF takes ~2 uA);
*              ilim_2pct_ma is the load current when VOUT has fallen 2 %
*              below its value at 10 mA (mean of 18-19.9 us);
*   60-61 us:  back to 10 mA (VOUT recovers);
*   80 us:     the short: a second B-source of 1 ohm switched on with a 10 ns
*              edge, held for 20 us, switched off at 100 us with a 10 ns edge.
* Figures: isc_ma, the current out of VOUT into both loads averaged over the
* last 5 us of the short (settled), and isc_peak_ma, its greatest value;
* t_recover_us from the release (100 us) to the last time VOUT leaves the
* window 1.2 V +-2 %, and vout_peak_recover_v, VOUT's greatest value after
* the release; pg_short_min_v, the least pg_raw (napreg_core's pg
* output) over the last 10 us of the short, and pg_short_fell, 1 when pg_raw
* was high before the short and fell under 10 % of VDDD during it.
* The bench stops with an error unless VOUT is regulated (within 2 % on
* average) over 18-19.9, 78-79.9 and 138-139.9 us (enable, recovery from the
* ramp, recovery from the short), falls 2 % on the ramp, is held under 0.2 V
* by the short, and every figure's measure took place.
.param ten=1u
.include env.inc
.csparam vdddc={vddd}
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 vout napreg_core
CL vout 0 50p
* load conductance (S)
VGL gl 0 pwl(0 0 9u 0 10u {10m/1.2} 20u {10m/1.2} 60u {60m/1.2} 61u {10m/1.2} 140u {10m/1.2})
BL vout 0 i = v(vout)*v(gl)
* the short: 1 ohm (conductance 1 S) from 80 to 100 us, 10 ns edges
VGS gs 0 pwl(0 0 80u 0 80.01u 1 100u 1 100.01u 0 140u 0)
BS vout 0 i = v(vout)*v(gs)
.control
set num_threads=1
save v(vout) v(pg) v(gl) v(gs)
* steps of at most 20 ns (error control shortens them on the short's edges)
tran 20n 140u
let vreg1 = -1
let vreg2 = -1
let vreg3 = -1
meas tran vreg1 avg v(vout) from=18u to=19.9u
meas tran vreg2 avg v(vout) from=78u to=79.9u
meas tran vreg3 avg v(vout) from=138u to=139.9u
if abs(vreg1 - 1.2) > 0.024 | abs(vreg2 - 1.2) > 0.024 | abs(vreg3 - 1.2) > 0.024
  echo "ERROR: short: VOUT not regulated (after EN $&vreg1 V, before the short $&vreg2 V, after it $&vreg3 V)"
  quit 1
end
* ---- ilim: the load current where VOUT has fallen 2 % ----
let iout = v(vout)*v(gl)
let vth2 = 0.98*vreg1
let t2 = -1
meas tran t2 when v(vout)=$&vth2 fall=1 from=20u to=60u
if t2 < 20u
  echo "ERROR: short: VOUT did not fall 2 % on the load ramp to 60 mA"
  quit 1
end
let il2 = -1
meas tran il2 find iout at=$&t2
if il2 < 1m
  echo "ERROR: short: load current at the 2 % point not measured"
  quit 1
end
* ---- the short ----
let ish = v(vout)*v(gl) + v(vout)*v(gs)
let isc = -1
let ipk = -1
meas tran isc avg ish from=95u to=100u
meas tran ipk max ish from=80u to=100u
if isc < 1m | ipk < 1m
  echo "ERROR: short: short-circuit current not measured"
  quit 1
end
let vsh = -1
meas tran vsh max v(vout) from=95u to=100u
if vsh < 0 | vsh > 0.2
  echo "ERROR: short: VOUT not held low by the short ($&vsh V)"
  quit 1
end
* ---- PG ----
let pgpre = -1
let pgmin = -1
meas tran pgpre min v(pg) from=78u to=79.9u
meas tran pgmin min v(pg) from=90u to=100u
if pgpre < 0 | pgmin < 0
  echo "ERROR: short: pg_raw measures failed"
  quit 1
end
let fell = 0
if pgpre > 0.9*vdddc & pgmin < 0.1*vdddc
  let fell = 1
end
* ---- recovery: last exit from 1.2 V +-2 % after the release ----
let vlo = 1.2*0.98
let vhi = 1.2*1.02
let vpk = -1
meas tran vpk max v(vout) from=100u to=140u
if vpk < 1.176
  echo "ERROR: short: VOUT's peak after the release not measured ($&vpk V)"
  quit 1
end
let tlo = -1
meas tran tlo when v(vout)=$&vlo cross=last from=100u to=140u
if tlo < 100u
  echo "ERROR: short: VOUT did not come back up through 1.176 V after the release"
  quit 1
end
let tlast = tlo
if vpk > vhi
  let thi = -1
  meas tran thi when v(vout)=$&vhi cross=last from=100u to=140u
  if thi < 100u
    echo "ERROR: short: the overshoot's last crossing of 1.224 V not measured"
    quit 1
  end
  if thi > tlast
    let tlast = thi
  end
end
let ilim_ma = il2*1000
let isc_ma = isc*1000
let ipk_ma = ipk*1000
let trec = (tlast - 100u)*1e6
echo "ilim_2pct_ma = $&ilim_ma"
echo "isc_ma = $&isc_ma"
echo "isc_peak_ma = $&ipk_ma"
echo "vout_short_v = $&vsh"
echo "t_recover_us = $&trec"
echo "vout_peak_recover_v = $&vpk"
echo "pg_short_min_v = $&pgmin"
echo "pg_short_fell = $&fell"
.endc
.end
