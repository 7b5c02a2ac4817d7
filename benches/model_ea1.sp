* napreg model bench: ea1 (PMOS pair, NMOS mirror, tail, soft start, Cm) at the
* regulator's operating point, for the model (model/).
* Run by the model bench (model/bench.py), which puts .param op_* lines (the
* whole regulator's operating point: psr bench, run 1, same corner, 10 mA)
* and dc_n1_* (the n1 levels that ea2 needs at 10 mA and 0.1 mA, from
* model_ea2) after the title. Every port is held at the operating point by a
* source (enb_hv and ssr at ssr's low level: enabled, soft start released).
*   AC: each port's source in turn carries the drive; the port currents
*       (current out of the block, real and imaginary) and the internal nodes
*       n1d (mirror diode) and cs (tail) go to ea1_ac_<source>.
*   noise: n1's short-circuit noise current (noiseless CCVS, 1 V/A).
*   DC: n1's current over fb with n1 held at dc_n1_10m, then at dc_n1_0m1
*       (ea1_dc_10m, ea1_dc_0m1): the fb level, so VOUT, at each load.
VVIN vin 0 dc {op_vin} ac 0
VPB pb 0 dc {op_pb} ac 0
VFB fb 0 dc {op_fb} ac 0
VREF vref 0 dc {op_vref} ac 0
VOUT vout 0 dc {op_vout} ac 0
VN1 n1 0 dc {op_n1} ac 0
VSSR ssr 0 dc {op_ssr}
X1 vin 0 ssr ssr pb fb vref vout n1 napreg_ea1
HN1 hn1 0 VN1 1
.csparam op_fb_c={op_fb} n10m={dc_n1_10m} n0m1={dc_n1_0m1}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let op_in1 = i(vn1)
let op_n1d = v(x1.n1d)
let op_cs = v(x1.cs)
let op_ss = v(x1.ss)
print op_in1 op_n1d op_cs op_ss
foreach drive vvin vpb vfb vref vout vn1
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let vin_re = real(i(vvin))
  let vin_im = imag(i(vvin))
  let pb_re = real(i(vpb))
  let pb_im = imag(i(vpb))
  let fb_re = real(i(vfb))
  let fb_im = imag(i(vfb))
  let vref_re = real(i(vref))
  let vref_im = imag(i(vref))
  let vout_re = real(i(vout))
  let vout_im = imag(i(vout))
  let n1_re = real(i(vn1))
  let n1_im = imag(i(vn1))
  let n1d_re = real(v(x1.n1d))
  let n1d_im = imag(v(x1.n1d))
  let cs_re = real(v(x1.cs))
  let cs_im = imag(v(x1.cs))
  set fn = ea1_ac_$drive
  wrdata $fn vin_re vin_im pb_re pb_im fb_re fb_im vref_re vref_im vout_re vout_im n1_re n1_im n1d_re n1d_im cs_re cs_im
  alter $drive acmag = 0
end
alter vvin acmag = 1
noise v(hn1) vvin dec 20 10 1meg
setplot previous
wrdata ea1_noise onoise_spectrum
let f0 = op_fb_c - 0.005
let f1 = op_fb_c + 0.005
set f0v = $&f0
set f1v = $&f1
alter vn1 dc = n10m
dc vfb $f0v $f1v 5u
let in1 = i(vn1)
wrdata ea1_dc_10m in1
alter vn1 dc = n0m1
dc vfb $f0v $f1v 5u
let in1 = i(vn1)
wrdata ea1_dc_0m1 in1
.endc
.end
