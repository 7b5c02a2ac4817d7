* napreg stab: loop stability at 50 pF, load {iload} (rows phase_margin, mc_phase_margin)
* Start: cold (EN's dc value is low, env.inc): the check transient enables
* from power-down; .op and the AC runs then take EN high (altered).
* Three breaks, each measured by double injection (a series AC voltage and a
* shunt AC current at the same joint, two AC runs; Tian's probe):
*   pd:   at the pass device's drain (vout | vpd): the one wire that the outer
*         loop, Cm's loop (VOUT to n1) and Cc's loop through ea2's current
*         buffer (VOUT to s8, XM9, gate) all pass, so every loop is opened at
*         once; pm_pd_deg. Cm, Cc, the divider, the on-die MIM and the load
*         stay on VOUT, the pass device's drain alone is on vpd.
*   main: at the divider's input (vdiv | vout): the main loop, with the Miller
*         loops closed; pm_main_deg.
*   ea2:  at ea2's input (n1e2 | n1): the loop seen by the second stage, outer
*         and Miller paths together; pm_ea2_deg.
* Return ratio from the runs: with e the series source (v(R) - v(L) = e) and
* j the shunt current into L:
*   run 1 (e=1): Tv = -v(L)/v(R), Z_R = v(R)/i(L->R)
*   run 2 (j=1): Z_L = v(L) (1 + Tv)
*   T = (Tv Z_R - Z_L)/(Z_R + Z_L)
* The post script (meas/stab.py) reads T for the three breaks and prints
* pm_deg, the least phase margin over every 0 dB crossing of all three, and
* gm_db.
* Before the AC runs: a transient after EN with a load kick (error if VOUT is
* not regulated or rings > 1 mV pp 1 us after it); the .op of every AC run
* is checked (error if wrong).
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
VVIN vin 0 dc {vdd}
XDUT vin 0 vddd vref en clk vout pg vdiv fb fb n1 n1e2 vpd napreg_core
* break 0: R = vout (Cm, Cc, divider, MIM and load), L = vpd (pass drain)
VB0 vout vpd dc 0 ac 0
IB0 0 vpd dc 0 ac 0
* break 1: R = vdiv (divider side), L = vout (pass side)
VB1 vdiv vout dc 0 ac 0
IB1 0 vout dc 0 ac 0
* break 2: R = n1e2 (ea2's input), L = n1 (ea1's output with Cm)
VB2 n1e2 n1 dc 0 ac 0
IB2 0 n1 dc 0 ac 0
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
IL vout 0 dc 0 pwl(0 0 9u 0 10u {iload} 20u {iload} 20.2u {iload*0.9} 30u {iload*0.9})
.control
set num_threads=1
save v(vout)
* steps of at most 50 ns (this transient only checks that VOUT settles and
* does not ring; ngspice's error control takes shorter steps on the load's
* 1 us and 200 ns edges, and the loop's ringing, at f_u of 0.55 to 1.05 MHz,
* gets ten steps or more a period). 100 ns from 2026-12-24 until issue 19:
* with issue 19's compensation, mismatch sample 4 at ss_cold stopped at both
* loads ("timestep too small", node vref, 5.58 us: the soft start passing
* VREF), and ran through with 50 ns (scratch rerun of its deck). 20 ns before
* 2026-12-24 gave the same AC results byte for byte (each AC run solves its
* own op) in 13.1 against 5.3 s for 100 ns.
tran 50n 30u
meas tran vreg find v(vout) at=19.9u
meas tran vpp pp v(vout) from=21.2u to=30u
if abs(vreg - 1.2) > 0.024
  echo "ERROR: stab: VOUT not regulated after EN ($&vreg V)"
  quit 1
end
if vpp > 1m
  echo "ERROR: stab: VOUT rings after the load kick ($&vpp V peak to peak)"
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
* acN, and every one of them is checked at the end
option keepopinfo
* Operating points (each AC or noise run solves its own): by a transient
* alone, with the supplies ramped over 20 us and 50 us in all (ngspice's
* optran), so that the macro wakes as on a slow VIN ramp, its lockout and
* soft start included. With ngspice's default (Newton, gmin and source
* stepping, then a 10 us transient at full supply) 29 of 30 mismatch samples
* of psr at ss_cold failed to find an op once the lockout, the current limit
* and the reworked comparator were in (2026-12-24); with this, the samples
* tried found it. Every op used is checked below. The ramp's step stays
* 50 ns: with 200 ns the ramp stopped ("Transient op failed, timestep too
* small") at tt, 10 mA and in a mismatch sample with issue 13's compensation
* (CI on 9854f84, stopped).
optran 0 0 1 50n 50u 20u
set wr_singlescale
set wr_vecnames
* pass device's drain, run 1 then run 2
alter @vb0[acmag] = 1
ac dec 40 10 100meg
let tv = -v(vpd)/v(vout)
let zr = v(vout)/(-i(vb0))
alter @vb0[acmag] = 0
alter @ib0[acmag] = 1
ac dec 40 10 100meg
* run 1's vectors live in plot ac1 (tran1 and its op1 came before)
let zl = v(vpd)*(1 + ac1.tv)
let t = (ac1.tv*ac1.zr - zl)/(ac1.zr + zl)
let t_re = real(t)
let t_im = imag(t)
wrdata stab_pd.txt t_re t_im
alter @ib0[acmag] = 0
* main loop, run 1 then run 2
alter @vb1[acmag] = 1
ac dec 40 10 100meg
let tv = -v(vout)/v(vdiv)
let zr = v(vdiv)/(-i(vb1))
alter @vb1[acmag] = 0
alter @ib1[acmag] = 1
ac dec 40 10 100meg
* run 1's vectors live in plot ac3
let zl = v(vout)*(1 + ac3.tv)
let t = (ac3.tv*ac3.zr - zl)/(ac3.zr + zl)
let t_re = real(t)
let t_im = imag(t)
wrdata stab_main.txt t_re t_im
alter @ib1[acmag] = 0
* ea2's input, run 1 then run 2
alter @vb2[acmag] = 1
ac dec 40 10 100meg
let tv = -v(n1)/v(n1e2)
let zr = v(n1e2)/(-i(vb2))
alter @vb2[acmag] = 0
alter @ib2[acmag] = 1
ac dec 40 10 100meg
* run 1's vectors live in plot ac5
let zl = v(n1)*(1 + ac5.tv)
let t = (ac5.tv*ac5.zr - zl)/(ac5.zr + zl)
let t_re = real(t)
let t_im = imag(t)
wrdata stab_ea2.txt t_re t_im
* every AC run's op: VOUT within 24 mV of 1.2 V, the soft start ended (ss
* above VREF), the bias lines live (nb and VIN - pb above 0.4 V); a wrong
* one stops the bench, so no margin is read from it
foreach opp op1 op2 op3 op4 op5 op6
  setplot $opp
  let vop = v(vout)
  let ssm = v(xdut.xea.x1.ss) - v(vref)
  let nbm = v(xdut.nb)
  let pbm = vinc - v(xdut.pb)
  if abs(vop - 1.2) > 0.024 | ssm < 0 | nbm < 0.4 | pbm < 0.4
    echo "ERROR: stab: operating point wrong in $opp (VOUT $&vop V, ss - VREF $&ssm V, nb $&nbm V, VIN - pb $&pbm V)"
    quit 1
  end
end
.endc
.end
