* napreg model bench: the bias cell's lines pb, nb, nc as a three-port with
* VIN, for the model (model/).
* Run by the model bench (model/bench.py), which puts .param op_* lines (the
* whole regulator's operating point: psr bench, run 1, same corner, 10 mA)
* after the title. en_hv is tied to VIN (the level shifter's output follows
* VIN), enb_hv at its low level; each line is held at its operating level by
* a source (lines carry only gates: the DC point is the cell's own). The
* blocks' gates on the lines are in the model, from the other model benches.
*   AC: VIN's and each line's source in turn carries the drive; the lines'
*       currents (out of the cell into the line, real and imaginary) go to
*       bias_ac_<source>. pb's row against pb's column is the cell's output
*       admittance there; nb's row against pb's column is the copy of pb's
*       V_SG into nb (m4); the VIN column is each line's ripple current.
*   noise: each line's short-circuit noise current (noiseless CCVS, 1 V/A).
* The operating point is checked against the regulator's: a start-up that
* landed in the cell's zero-current state stops the bench.
VVIN vin 0 dc {op_vin} ac 0
VENB enb 0 dc {op_enb_hv}
X1 vin 0 vin enb pb nb nc pc napreg_bias
VPB pb 0 dc {op_pb} ac 0
VNB nb 0 dc {op_nb} ac 0
VNC nc 0 dc {op_nc} ac 0
HPB hpb 0 VPB 1
HNB hnb 0 VNB 1
HNC hnc 0 VNC 1
.nodeset v(pc)={op_pc}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let ipb = i(vpb)
let inb = i(vnb)
let inc = i(vnc)
let ivin = -i(vvin)
print ipb inb inc ivin
* the cell must carry its current: a dead cell draws nothing from VIN
if ivin < 2u
  echo "ERROR: model_bias: the cell draws $&ivin A: not started"
  quit 1
end
foreach drive vvin vpb vnb vnc
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let pb_re = real(i(vpb))
  let pb_im = imag(i(vpb))
  let nb_re = real(i(vnb))
  let nb_im = imag(i(vnb))
  let nc_re = real(i(vnc))
  let nc_im = imag(i(vnc))
  set fn = bias_ac_$drive
  wrdata $fn pb_re pb_im nb_re nb_im nc_re nc_im
  alter $drive acmag = 0
end
alter vvin acmag = 1
noise v(hpb) vvin dec 20 10 1meg
setplot previous
wrdata bias_noise_pb onoise_spectrum
noise v(hnb) vvin dec 20 10 1meg
setplot previous
wrdata bias_noise_nb onoise_spectrum
noise v(hnc) vvin dec 20 10 1meg
setplot previous
wrdata bias_noise_nc onoise_spectrum
.endc
.end
