* napreg model bench: the divider at the regulator's operating point, for the
* model (model/).
* Run by the model bench (model/bench.py), which puts .param op_* lines (the
* whole regulator's operating point: psr bench, run 1, same corner, 10 mA)
* after the title. VOUT, fb and the PG tap are held there by sources.
*   AC: each port's source in turn carries the drive; the port currents
*       (current out of the block, real and imaginary) go to div_ac_<source>.
*   noise: fb's short-circuit noise current (noiseless CCVS, 1 V/A), the tap
*       free.
*   DC: fb's current over the fb voltage with the tap at its level (div_dc):
*       its zero is the ratio (ea1's gate, the FFC's C_o and the
*       comparator's gate draw no DC current from fb or the tap).
VOUT vout 0 dc {op_vout} ac 0
VFB fb 0 dc {op_fb} ac 0
* the tap's source reaches it through RTAP: closed (1 mohm) for the AC runs
* and the DC sweep, open (1 Tohm) for noise, where the tap is as free as in
* the regulator (only the comparator's gate on it)
VTAP ptap 0 dc {op_pgtap} ac 0
RTAP ptap pgtap 1m
X1 vout 0 fb pgtap napreg_div
HFB hfb 0 VFB 1
VVIN vin 0 dc {op_vin}
.csparam op_fb_c={op_fb}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let op_iout = i(vout)
let op_ifb = i(vfb)
print op_iout op_ifb
foreach drive vout vfb vtap
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let vout_re = real(i(vout))
  let vout_im = imag(i(vout))
  let fb_re = real(i(vfb))
  let fb_im = imag(i(vfb))
  let pgtap_re = real(i(vtap))
  let pgtap_im = imag(i(vtap))
  set fn = div_ac_$drive
  wrdata $fn vout_re vout_im fb_re fb_im pgtap_re pgtap_im
  alter $drive acmag = 0
end
alter rtap resistance = 1T
alter vvin acmag = 1
noise v(hfb) vvin dec 20 10 1meg
setplot previous
wrdata div_noise onoise_spectrum
alter rtap resistance = 1m
let f0 = op_fb_c - 0.005
let f1 = op_fb_c + 0.005
set f0v = $&f0
set f1v = $&f1
dc vfb $f0v $f1v 5u
let ifb = i(vfb)
wrdata div_dc ifb
.endc
.end
