* napreg noise: output noise 10 Hz to 1 MHz at 10 mA and 50 pF (row noise_stretch)
* First a transient after EN with a load kick: the bench stops with an error
* if VOUT is not regulated or still rings (> 1 mV peak to peak 1 us after the
* kick). Then .op (EN high, 10 mA load) is checked for a live bias and a
* regulated VOUT before the noise analyses. Before .op, EN's and the load's
* PWLs are altered to their enabled, 10 mA values: where Newton fails (ss_cold)
* ngspice falls back to a transient op, which takes each source's time-0 PWL
* value (EN low, no load) and lands in power-down.
* .noise of v(vout) with VIN as the input source, 20 points a decade from
* 10 Hz to 1 MHz: vn_uvrms is the integrated output noise over that band;
* density figures at 1 kHz and 100 kHz in nV/sqrt(Hz). Each block's share
* (vn_<block>_uvrms, pct_<block>) comes from the post script meas/noiseshare.py.
* rppd check: a lone 60 kohm rppd (w=1u, l = 19 x 12u, the divider's lower
* leg in one piece) from node nrt to ground with 1 pF, biased by an ideal
* (noiseless) 1 uA source, gets a second .noise. Its density at 1 kHz must
* be at least half of sqrt(4 k T R), R = |v(nrt)/i(irt)| at 1 kHz, at the run's
* temperature; a resistor with no noise would make vn_uvrms lie.
* Default sparse solver throughout (KLU breaks .noise).
.param ten=1u
.include env.inc
* initial guess for .op: the bias cell and the soft start have other solutions
.nodeset v(xdut.nb)=0.93 v(xdut.pb)={vdd-1.08} v(vout)=1.2 v(xdut.xea.x1.ss)=0.95
* the pull-up boost idles with bc near VSS and bd near VIN
.nodeset v(xdut.xea.x2.bc)=0.1 v(xdut.xea.x2.bd)={vdd-0.4}
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd} ac 1
XDUT vin 0 vddd vref en clk vout pg vout fb fb n1 n1 vout napreg_core
CL vout 0 50p
* the operating points' load: IL's transient sets the load for the check
* transient; for each .op it is zeroed and BL draws the load instead, a
* current source that VLC sets to the load after the transient and that
* fades out below VOUT = 0 (0.05 V scale): the ramped .op (optran) cannot
* drive VOUT far below ground while VIN is still low ("Transient op failed,
* timestep too small" at 10 mA once Cc fed ea2's cascode, 2026-12-24). At
* 1.2 V it draws the load to 1e-10 and its conductance is under 1e-11 S: the
* AC runs see an open current source as before.
VLC lctl 0 dc 0
BL vout 0 i = v(lctl)*(1 - exp(-max(v(vout),0)/0.05))
IL vout 0 dc 0 pwl(0 0 9u 0 10u 10m 20u 10m 20.2u 9m 30u 9m)
* rppd noise probe (not part of the regulator); RTK is an ideal resistor
* read only for the run's temperature (@rtk[temp], deg C).
IRT 0 nrt dc 1u ac 1
XRT nrt 0 0 rppd w=1u l=228u b=0
CRT nrt 0 1p
RTK ntk 0 1k
* VDDD for the EN alter in .control
.csparam vdddc={vddd} vinc={vdd}
.control
set num_threads=1
save v(vout) v(xdut.nb) v(nrt)
* steps of at most 20 ns (this transient only checks that VOUT settles)
tran 20n 30u
let vreg = -1
let vpp = -1
meas tran vreg find v(vout) at=19.9u
meas tran vpp pp v(vout) from=21.2u to=30u
if vreg < 0 | vpp < 0
  echo "ERROR: noise: transient measures failed"
  quit 1
end
if abs(vreg - 1.2) > 0.024
  echo "ERROR: noise: VOUT not regulated after EN ($&vreg V)"
  quit 1
end
if vpp > 1m
  echo "ERROR: noise: VOUT rings after the load kick ($&vpp V peak to peak)"
  quit 1
end
save all
alter @ven[dc] = $&vdddc
alter @ven[pwl] = [ 0 $&vdddc 1 $&vdddc ]
alter @vlc[dc] = 10m
alter @il[pwl] = [ 0 0 1 0 ]
* The operating point by ngspice's transient op alone with the supplies
* ramped over 20 us in 50 us, as psr and stab take theirs: the default
* (Newton, gmin and source stepping first) found a wrong op at ss_hot (VOUT
* 1.39 V, stopped by the check below), and a transient op at full supply
* stopped at ss_cold and ss_hot (2026-12-24). Under the ramp the lone rppd
* probe's node did not reach its 1 uA level (half of it at tt and ff_hot), so
* the probe's resistance is read from its own noise run below (|v(nrt)/i(irt)|
* at 1 kHz, far under the probe's 2.6 MHz pole), not from the op.
optran 0 0 1 50n 50u 20u
op
* the figures live in the op plot (each analysis makes a new current plot);
* every figure starts at -1, so that a failed step leaves it there and stops
* the bench, and the noise plots are named: noise1 (spectra) and noise2
* (totals) of the regulator, noise3 and noise4 of the rppd probe.
set opplot = $curplot
* the op: VOUT within 24 mV of 1.2 V, the soft start ended (ss above VREF),
* the bias lines live (nb and VIN - pb above 0.4 V)
let vop = -1
let ssm = -1
let nbm = -1
let pbm = -1
let vop = v(vout)
let ssm = v(xdut.xea.x1.ss) - v(vref)
let nbm = v(xdut.nb)
let pbm = vinc - v(xdut.pb)
let tc = -300
let tc = @rtk[temp]
if abs(vop - 1.2) > 0.024 | ssm < 0 | nbm < 0.4 | pbm < 0.4
  echo "ERROR: noise: operating point wrong (VOUT $&vop V, ss - VREF $&ssm V, nb $&nbm V, VIN - pb $&pbm V)"
  quit 1
end
if tc < -100
  echo "ERROR: noise: no temperature ($&tc C)"
  quit 1
end
* output noise of the regulator
noise v(vout) vvin dec 20 10 1meg 1
* every device's own output density (the last argument asks for them), for
* the post script's per-block shares: noise1 as an ascii raw file
setplot noise1
set filetype=ascii
write noise_dev.raw
setplot $opplot
let i1k = -1
let i100k = -1
let i = 0
while i < length(noise1.frequency)
  if abs(noise1.frequency[i]/1k - 1) < 1e-3
    let i1k = i
  end
  if abs(noise1.frequency[i]/100k - 1) < 1e-3
    let i100k = i
  end
  let i = i + 1
end
if i1k < 0 | i100k < 0
  echo "ERROR: noise: 1 kHz or 100 kHz not in the noise sweep"
  quit 1
end
let vn1k = -1
let vn100k = -1
let vn = -1
let vn1k = noise1.onoise_spectrum[i1k]/1n
let vn100k = noise1.onoise_spectrum[i100k]/1n
let vn = noise2.onoise_total/1u
if vn1k <= 0 | vn100k <= 0 | vn <= 0
  echo "ERROR: noise: no output noise figures (1 kHz $&vn1k, 100 kHz $&vn100k nV/rtHz, total $&vn uV)"
  quit 1
end
* thermal noise of the lone rppd
noise v(nrt) irt dec 20 10 1meg
setplot $opplot
let j1k = -1
let i = 0
while i < length(noise3.frequency)
  if abs(noise3.frequency[i]/1k - 1) < 1e-3
    let j1k = i
  end
  let i = i + 1
end
if j1k < 0
  echo "ERROR: noise: 1 kHz not in the rppd noise sweep"
  quit 1
end
* the probe's resistance: its transfer from irt to v(nrt) at 1 kHz
let rrt = -1
let rrt = noise3.onoise_spectrum[j1k]/noise3.inoise_spectrum[j1k]
if rrt < 30k | rrt > 120k
  echo "ERROR: noise: rppd probe $&rrt ohm not near 60 kohm"
  quit 1
end
let vexp = sqrt(4*boltz*(tc + 273.15)*rrt)
let vrt = -1
let vrt = noise3.onoise_spectrum[j1k]
let ratio = -1
let ratio = vrt/vexp
if vrt <= 0 | ratio < 0.5
  echo "ERROR: noise: rppd makes too little thermal noise ($&vrt V/rtHz, ratio $&ratio of sqrt(4kTR))"
  quit 1
end
let rk = rrt/1k
echo "rppd_noise_ratio = $&ratio"
echo "rppd_r_kohm = $&rk"
echo "vn_uvrms = $&vn"
echo "vn_1k_nv = $&vn1k"
echo "vn_100k_nv = $&vn100k"
.endc
.end
