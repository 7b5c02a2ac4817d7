* napreg model bench: the pass block (pass PMOS, gate pull-up, VOUT discharge,
* bleeder) at the regulator's operating point, for the model (model/).
* Run by the model bench (model/bench.py), which puts .param op_* lines from
* the whole regulator's operating point (the psr bench's run 1 at the same
* corner, 10 mA) after the title. Every port is held at that point by a source
* (en_hv tied to VIN: the detector's vrok follows VIN; enb_hv at the low
* level of ssr), so the block sits where it sits in the regulator.
*   AC: each port's source in turn carries the drive; the port currents
*       (i(V): current out of the block into the node, real and imaginary)
*       go to pass_ac_<source>, one table a drive.
*   noise: VOUT's short-circuit noise current (A/rtHz, through a noiseless
*       CCVS of 1 V/A) to pass_noise.
*   DC: VOUT's current over the gate voltage (pass_dc), for the gate voltage
*       that gives a load (output-error model).
VVIN vin 0 dc {op_vin} ac 0
VG gate 0 dc {op_gate} ac 0
VOUT vout 0 dc {op_vout} ac 0
VNB nb 0 dc {op_nb} ac 0
VENB enb 0 dc {op_ssr}
X1 vin 0 vin enb gate vout nb vout napreg_pass
HOUT hout 0 VOUT 1
.csparam op_gate_c={op_gate}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let op_iout = i(vout)
let op_igate = i(vg)
print op_iout op_igate
foreach drive vvin vg vout vnb
  alter $drive acmag = 1
  ac dec 20 10 10meg
  let vin_re = real(i(vvin))
  let vin_im = imag(i(vvin))
  let gate_re = real(i(vg))
  let gate_im = imag(i(vg))
  let vout_re = real(i(vout))
  let vout_im = imag(i(vout))
  let nb_re = real(i(vnb))
  let nb_im = imag(i(vnb))
  set fn = pass_ac_$drive
  wrdata $fn vin_re vin_im gate_re gate_im vout_re vout_im nb_re nb_im
  alter $drive acmag = 0
end
alter vvin acmag = 1
noise v(hout) vvin dec 20 10 1meg
* the spectrum is the plot before the integrated one that noise leaves current
setplot previous
wrdata pass_noise onoise_spectrum
let g0 = op_gate_c - 0.1
let g1 = op_gate_c + 0.45
set g0v = $&g0
set g1v = $&g1
dc vg $g0v $g1v 0.5m
let iout = i(vout)
wrdata pass_dc iout
.endc
.end
