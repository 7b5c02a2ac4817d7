* napreg model bench: ea2 (NMOS common source, PMOS mirror 1:2 into the gate,
* cascoded sink, pull-up boost, Cc) at the regulator's operating point, for
* the model (model/).
* Cc may run from the gate to VOUT (drawn so in 405c563) or from VOUT to s8,
* the source of the sink's cascode XM9 (a current buffer into the gate): the
* tables carry s8's voltage beside d5's, and the model reads both places
* (model/params.py), so the bench serves either netlist.
* Run by the model bench (model/bench.py), which puts .param op_* lines (the
* whole regulator's operating point: psr bench, run 1, same corner, 10 mA)
* and dc_gate_* (the gate voltages that give 10 mA and 0.1 mA, from
* model_pass) after the title. Every port is held at the operating point by
* a source (en_hv tied to VIN, as vrok follows VIN; enb_hv at ssr's level).
*   AC: each port's source in turn carries the drive; the port currents
*       (current out of the block, real and imaginary), d5 (the mirror's
*       diode node) and s8 (XM9's source) go to ea2_ac_<source>.
*   noise: the gate's short-circuit noise current (noiseless CCVS, 1 V/A).
*   DC: the gate's current over n1 with the gate held at dc_gate_10m, then
*       at dc_gate_0m1 (ea2_dc_10m, ea2_dc_0m1): the n1 level each load needs.
VVIN vin 0 dc {op_vin} ac 0
VNB nb 0 dc {op_nb} ac 0
VNC nc 0 dc {op_nc} ac 0
VN1 n1 0 dc {op_n1} ac 0
VOUT vout 0 dc {op_vout} ac 0
VG gate 0 dc {op_gate} ac 0
VENB enb 0 dc {op_ssr}
X1 vin 0 vin enb nb nc n1 vout gate napreg_ea2
HG hg 0 VG 1
.csparam op_n1_c={op_n1} g10m={dc_gate_10m} g0m1={dc_gate_0m1}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let op_igate = i(vg)
let op_in1 = i(vn1)
let op_d5 = v(x1.d5)
let op_s8 = v(x1.s8)
print op_igate op_in1 op_d5 op_s8
foreach drive vvin vnb vnc vn1 vout vg
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let vin_re = real(i(vvin))
  let vin_im = imag(i(vvin))
  let nb_re = real(i(vnb))
  let nb_im = imag(i(vnb))
  let nc_re = real(i(vnc))
  let nc_im = imag(i(vnc))
  let n1_re = real(i(vn1))
  let n1_im = imag(i(vn1))
  let vout_re = real(i(vout))
  let vout_im = imag(i(vout))
  let gate_re = real(i(vg))
  let gate_im = imag(i(vg))
  let d5_re = real(v(x1.d5))
  let d5_im = imag(v(x1.d5))
  let s8_re = real(v(x1.s8))
  let s8_im = imag(v(x1.s8))
  set fn = ea2_ac_$drive
  wrdata $fn vin_re vin_im nb_re nb_im nc_re nc_im n1_re n1_im vout_re vout_im gate_re gate_im d5_re d5_im s8_re s8_im
  alter $drive acmag = 0
end
alter vvin acmag = 1
noise v(hg) vvin dec 20 10 1meg
setplot previous
wrdata ea2_noise onoise_spectrum
let n0 = op_n1_c - 0.03
let n1s = op_n1_c + 0.03
set n0v = $&n0
set n1sv = $&n1s
alter vg dc = g10m
dc vn1 $n0v $n1sv 50u
let ig = i(vg)
wrdata ea2_dc_10m ig
alter vg dc = g0m1
dc vn1 $n0v $n1sv 50u
let ig = i(vg)
wrdata ea2_dc_0m1 ig
.endc
.end
