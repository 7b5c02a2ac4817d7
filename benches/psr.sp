* napreg psr: VOUT/VIN to 10 MHz at {iload} (10 mA unless a row sets 0.1 or 1 mA) and 50 pF (rows psr_100k, psr_100k_stretch,
* mc_psr_100k, psr_10k, ffc_gain_100k, ffc_gain_200k, ffc_gain_1m; stretch psr_1m, psr_max)
* Starts cold (EN's dc value low, env.inc): the transient enables from power-down.
* One regulator; the FFC's output port (ffco) reaches fb through RFON (1 ohm,
* in series with C_o's 0.4 pF a pole at 400 GHz) and a bench node held at
* 0.6 V through RFOFF (1 Tohm). (With 1 mohm switches the .op at tt stopped
* once in CI; the stops were the PG comparator's, mended in napreg_pgc.sp,
* and 1 ohm stayed.) Two AC runs from the same .op: FFC connected (RFON closed, RFOFF open), then FFC disconnected
* (RFON open, RFOFF closed: ffco held at fb's DC level), so the FFC's gain is
* read on transistors. The FFC has no DC path (C_o), so both runs have the
* same op.
* First a transient after EN with a load kick: the bench stops with an error
* if VOUT is not regulated or still rings (> 1 mV peak to peak 1 us after the
* kick). Then the two AC runs, with EN's and the load's PWL made constant
* first; the .op that each solves is kept (keepopinfo) and checked for a live
* bias and a regulated VOUT before any figure is printed.
.param ten=1u
.param iload=10m
.include env.inc
* VDDD and the load current for the .control part
.csparam vdddc={vddd} ildc={iload} vinc={vdd}
* initial guess for .op: the bias cell also has a zero-current solution
.nodeset v(xdut.nb)=0.93 v(xdut.pb)={vdd-1.08} v(vout)=1.2 v(xdut.xea.x1.ss)=0.95
* the pull-up boost idles with bc near VSS and bd near VIN
.nodeset v(xdut.xea.x2.bc)=0.1 v(xdut.xea.x2.bd)={vdd-0.4}
.include ../spice/napreg.sp
VVIN vin 0 dc {vdd} ac 1
XDUT vin 0 vddd vref en clk vout pg vout fb ffco n1 n1 vout napreg_core
RFON ffco fb 1
RFOFF ffco ffcx 1T
VFFCX ffcx 0 dc 0.6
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
IL vout 0 dc 0 pwl(0 0 9u 0 10u {iload} 20u {iload} 20.2u {0.9*iload} 30u {0.9*iload})
.control
set num_threads=1
save v(vout)
* steps of at most 50 ns (this transient only checks that VOUT settles and
* does not ring against the 1 mV check; error control shortens the steps on
* the load's edges). 100 ns from issue 13 until issue 19: with issue 19's
* compensation, mismatch sample 9 at ss_cold stopped ("timestep too small",
* node vref, 5.89 us: the soft start passing VREF) and ran through with
* 50 ns (scratch rerun of its deck). 20 ns before issue 13: every figure the
* same to the printed digit at tt, 10 mA (scratch run on the design then)
tran 50n 30u
meas tran vreg find v(vout) at=19.9u
meas tran vpp pp v(vout) from=21.2u to=30u
if abs(vreg - 1.2) > 0.024
  echo "ERROR: psr: VOUT not regulated after EN ($&vreg V)"
  quit 1
end
if vpp > 1m
  echo "ERROR: psr: VOUT rings after the load kick ($&vpp V peak to peak)"
  quit 1
end
save all
* EN's and the loads' dc values are 0 (the transient starts powered down) and
* their PWLs start at 0; if .op falls back to its transient ramp it uses the
* t=0 values, so both dc and PWL are made the enabled, loaded values first.
alter @ven[dc] = $&vdddc
alter @ven[pwl] = [ 0 $&vdddc 1 $&vdddc ]
alter @vlc[dc] = $&ildc
alter @il[pwl] = [ 0 0 1 0 ]
* each AC run solves its own .op; keepopinfo keeps it as plot opN beside
* acN, and both are checked at the end
option keepopinfo
* Operating points (each AC or noise run solves its own): by a transient
* alone, with the supplies ramped over 20 us and 50 us in all (ngspice's
* optran), so that the macro wakes as on a slow VIN ramp, its lockout and
* soft start included. With ngspice's default (Newton, gmin and source
* stepping, then a 10 us transient at full supply) 29 of 30 mismatch samples
* of psr at ss_cold failed to find an op once the lockout, the current limit
* and the reworked comparator were in (2026-12-24); with this, the samples
* tried found it. Every op used is checked below. Here the ramp is 50 us in
* 100 us with steps of at most 20 ns: with 20 us in 50 us one of 30 samples
* (27) still stopped in CI on 6526c21; this found its op (the stab and noise
* benches keep 20 us in 50 us, which found every op of CI's run).
* the ramp's step stays 20 ns: with 200 ns the ramp stopped ("Transient op
* failed, timestep too small") in a mismatch sample at ss_cold with issue
* 13's compensation (CI on 9854f84, stopped)
optran 0 0 1 20n 100u 50u
* run 1 (plot ac1): FFC connected
ac dec 20 10 10meg
let psr = db(v(vout))
meas ac p100k find psr at=100k
meas ac p1m find psr at=1meg
meas ac p10k find psr at=10k
meas ac pmax max psr from=10 to=10meg
meas ac p200k find psr at=200k
* run 2 (plot ac2): FFC disconnected, the same op
alter @rfon[resistance] = 1e12
alter @rfoff[resistance] = 1
ac dec 20 10 10meg
let psro = db(v(vout))
meas ac o100k find psro at=100k
meas ac o1m find psro at=1meg
meas ac o200k find psro at=200k
* each AC run's op: VOUT within 24 mV of 1.2 V, the soft start ended (ss
* above VREF), the bias lines live (nb and VIN - pb above 0.4 V); a wrong
* one stops the bench before any figure is printed; then back to ac2
foreach opp op1 op2
  setplot $opp
  let vop = v(vout)
  let ssm = v(xdut.xea.x1.ss) - v(vref)
  let nbm = v(xdut.nb)
  let pbm = vinc - v(xdut.pb)
  if abs(vop - 1.2) > 0.024 | ssm < 0 | nbm < 0.4 | pbm < 0.4
    echo "ERROR: psr: operating point wrong in $opp (VOUT $&vop V, ss - VREF $&ssm V, nb $&nbm V, VIN - pb $&pbm V)"
    quit 1
  end
end
setplot ac2
let psr = ac1.psr
let p100k = ac1.p100k
let p1m = ac1.p1m
let p10k = ac1.p10k
let pmax = ac1.pmax
let p200k = ac1.p200k
let g100k = o100k - p100k
let g200k = o200k - p200k
let g1m = o1m - p1m
echo "psr_100k_db = $&p100k"
echo "psr_10k_db = $&p10k"
echo "psr_1m_db = $&p1m"
echo "psr_max_db = $&pmax"
echo "psr_100k_noffc_db = $&o100k"
echo "psr_1m_noffc_db = $&o1m"
echo "ffc_gain_100k_db = $&g100k"
echo "ffc_gain_200k_db = $&g200k"
echo "ffc_gain_1m_db = $&g1m"
echo "psr_200k_db = $&p200k"
wrdata psr_curve.txt psr psro
.endc
.end
