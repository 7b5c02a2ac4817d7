* napreg model bench: the FFC (C_f on the sense diode, the 1:4 copy into the
* second diode, C_o into fb) at the regulator's operating point, for the
* model (model/).
* Run by the model bench (model/bench.py), which puts .param op_* lines (the
* whole regulator's operating point: psr bench, run 1, same corner, 10 mA)
* after the title. Every port is held at that point by a source.
*   AC: each port's source in turn carries the drive; the port currents
*       (current out of the block, real and imaginary) and the internal nodes
*       gp (sense diode, C_f) and d3 (second diode, C_o's far plate) go to
*       ffc_ac_<source>.
*   noise: fb's short-circuit noise current (noiseless CCVS, 1 V/A).
VVIN vin 0 dc {op_vin} ac 0
VNB nb 0 dc {op_nb} ac 0
VFB fb 0 dc {op_fb} ac 0
X1 vin 0 nb fb napreg_ffc
HFB hfb 0 VFB 1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let op_ifb = i(vfb)
let op_gp = v(x1.gp)
let op_d3 = v(x1.d3)
print op_ifb op_gp op_d3
foreach drive vvin vnb vfb
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let vin_re = real(i(vvin))
  let vin_im = imag(i(vvin))
  let nb_re = real(i(vnb))
  let nb_im = imag(i(vnb))
  let fb_re = real(i(vfb))
  let fb_im = imag(i(vfb))
  let gp_re = real(v(x1.gp))
  let gp_im = imag(v(x1.gp))
  let d3_re = real(v(x1.d3))
  let d3_im = imag(v(x1.d3))
  set fn = ffc_ac_$drive
  wrdata $fn vin_re vin_im nb_re nb_im fb_re fb_im gp_re gp_im d3_re d3_im
  alter $drive acmag = 0
end
alter vvin acmag = 1
noise v(hfb) vvin dec 20 10 1meg
setplot previous
wrdata ffc_noise onoise_spectrum
.endc
.end
