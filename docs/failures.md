# Design failures

Each failure met while designing napreg, with its cause and its fix. Figures
are from ngspice runs of the schematic (`signoff sim`, one bench at a time)
unless said otherwise.

## Loop and compensation

- **Margin at ea2's input 36 deg at 0.1 mA** (first cut: Cm 10 pF, Cc 12 pF, no
  bleeder; the main loop read 67 deg). Cause: the loop seen at ea2's input has
  two integrators (the Cc stage, and the outer loop through ea1 into n1) and a
  zero at the main loop's f_u, so its margin is about atan(f_c/f_u) -
  atan(f_c/p2), where p2 = g_mp Cc/(C_L C_g + Cc (C_L + C_g)) is the pass
  stage's second pole (~3.7 MHz at 0.1 mA, tt) and f_c its crossing; with
  p2/f_u = 3.7 the best margin is ~35 deg, whatever g_m2 is (halving g_m2
  moved the crossing from 3.0 to 1.8 MHz and left 38 deg). Fix: f_u lowered to
  0.5 to 0.8 MHz (Cm 16 pF), p2 raised by Cc 16 pF and a 70 uA bleeder
  (g_mp up ~1.7x at 0.1 mA): 51 to 60 deg at 0.1 mA over the four corners.
  The plan's 1.5 MHz f_u is not kept.
- **Cc 20 pF alone made it worse** (main loop 58 deg, ea2 input 38 deg): with
  f_u still ~1 MHz the ea2 loop's crossing fell onto the outer loop's zero.
  Fix: as above, f_u first.

## Soft start and wake-up

- **VOUT jumped to ~0.8 V at EN and overshot to 1.45 V** (first soft start: an
  sg13_hv PMOS beside the VREF device). Cause: the hv device's threshold is
  ~0.4 V above the lv pair's, so the pair balanced at fb = ss + 0.4 V: the
  ramp started at VOUT ~0.8 V and the loop slewed on the gate's 20 uA sink,
  then overshot while ea1 came out of saturation. Fix: the soft-start input is
  the same sg13_lv device as the pair (balance fb = ss), and its gate is kept
  lv-safe by a PMOS-diode clamp on ss (0.86 to 0.99 V) and a reset as fast as
  ea1's clamps.
- **lv stress 1.28 V at EN low** with the first clamp (two NMOS diodes, ss at
  ~1.3 V, slow 1u/0.45u reset): ss stood high over a cs already clamped to VSS.
  Fix: one PMOS diode clamp (ss <= 1 V) and a 4u/0.45u reset: 0.77 V worst.
- **Start-up overshoot with VREF arriving after EN** (1.37 to 1.41 V at 10 mA):
  the soft start has already ended, so VOUT follows VREF's own 1 us edge.
  Fixed by napreg_vdet (below): case C peaks at 1.215 V or less at every
  corner (wake, schematic).
- **A VREF detector that only reset the soft start left case C at 1.342 V**
  (ss_cold, 10 mA). Cause: ea1's pair is starved while ss is below ~0.35 V;
  held 8 us at VOUT = 0, the pass gate wound up to ~1.24 V and the loop slewed
  out of saturation when ss left that zone. Fix: the detector's vrok/ssr also
  enable ea1, ea2 and the pass device, so a late VREF starts the loop from
  power-down, exactly like an EN step.
- **Detector threshold spread** (sigma 18 mV, 0.45 V at the top at ff_hot): the
  bias cell's V_GS step varies ~5 % between samples and a 1u/2u copy added
  2.4 %. Fix: a 2u/4u copy: 0.26 to 0.42 V, sigma 15.5 mV (30 samples).
- **The detector bench's VREF-at-0 case did not test the detector** (pgtap
  50 mV above VREF = 0: the comparator cannot read good with both inputs near
  0). Fix: pgtap at its 1.2 V level (0.632 V) and a check that the comparator
  alone reads good there.
- **ngspice: `let pga = ...` overwrote node pga's vector** in the detector
  bench, and a measure of exactly 0 is refused. Fix: scalar names apart from
  node names, PG's maximum from the vectors over a checked window.
- **PG before VOUT within 2 %** (pg_lag -750 ns): the comparator trips at 95 %
  and, with no filter yet, PG followed at once; func also read 4.4 % at
  ss_cold while PG was high. Fix until the filter lands: a rising-edge delay in
  napreg_pgc (1 pF charged by ~0.6 uA; ~1.2 us at tt), "not good" still in ns.

- **vout_peak_tran 1.263 V at ss_hot** (load release 10 to 0.1 mA in 1 us):
  the gate's pull-up is M7's current only (twice M6's), so the pass device
  shuts slowly at the slow corner's lower f_u. Attempts: a 90 uA bleeder
  (1.2599 V, 0.1 mV of margin for 20 uA, not taken); a pull-up boost in ea2
  (MBC compares a copy of M6's current with one I_ref unit and turns on a
  4:1 PMOS mirror into the gate): 1.220 to 1.229 V at the four corners,
  undershoot 62 to 87 mV, margins 51.5 deg or more (schematic). Taken.
  Also tried and not taken: a 1:3 ea2 mirror with a 30 uA sink (1.2526 V;
  its higher g_m2 improved the native rejection at 100 kHz and detuned the
  FFC, ffc_gain_100k -2.0 dB at ff_hot); bleeders of 18 to 26 units alone
  (1.2602 to 1.2546 V for 20 to 60 uA more); Cc 20 pF (1.2686 V, worse).
- **Bias-line noise through ea2's sink** (~41 uVrms at ss_hot, the second
  share): an RC filter on the sink's gate cut it to ~9 uVrms but its slow
  turn-on let VOUT overshoot on wake (1.41 to 1.49 V); 5 pF from pb to VIN
  halved it but bias_start_time reached 2.51 us at ss_hot. Neither taken: the
  sink must follow the bias within ~0.3 us.
- **An RC filter on the ea2 sink's bias stopped the loop from starting** (tried
  with the boost: an rppd and a MIM on M8's gate, a switch on enb_hv and a
  helper device from nb): since enb_hv is the detector's ssr, the switch
  grounded the filter node while the gate was at VIN, the helper then pulled
  the shared nb line down, the bias collapsed and ssr and nb toggled (nb 0.03
  to 0.33 V): VOUT never regulated at tt. Fix: the filter is gone; the boost
  alone meets the row.
- **The boost made psr's AC operating point fail at ss_cold** (its idle nodes
  bc and bd have a second solution; .op converged by its transient fallback,
  the AC analysis's own op did not). Fix: nodesets bc near VSS and bd near
  VIN in psr, stab and noise; bc and bd are labelled in ea2's layout so the
  nodesets reach the extracted cell.
- **Two of 30 mismatch samples stopped with "timestep too small" at the
  comparator's output** (psr at ss_cold, samples 5 and 11, first comparator).
  With the reworked comparator (down-shift NAND3 with the detector) both
  samples converge (-49.8 and -49.7 dB, schematic).

## Supply rejection and FFC

- **The FFC's planned sign and size added error.** A rise of VIN raising fb (the
  plan's sign), or any first-order high-pass injection into fb, made PSR at
  100 kHz worse at every size tried. Cause: in this topology the native VOUT/VIN
  is negative at low frequency (-70 dB) and then grows as -a2 w^2 (40 dB/dec,
  phase near 180 deg) from ~30 kHz; a 20 dB/dec injection cannot follow it.
  Fix: a flat transconductance that pulls current out of fb as VIN rises (the
  technique's DC term alpha), which puts the zero pair near 100 kHz: +3 to +19
  dB at 100 kHz over the corners; 0 dB at 1 MHz (pending ffc_gain_1m).
- **The flat FFC cost 25 dB of low-frequency rejection** (first cut: -41 to
  -44 dB from DC to 30 kHz against -66 to -69 dB with it disconnected), and a
  25 % change of its gain against the native term moved the notch off
  100 kHz. Cause: a DC transconductance is the technique's alpha term; it can
  only trade the low band for a doublet. Fix: the FFC's capacitors shape the
  injection: C_f on a PMOS sense diode, a 1:4 copy into a second diode, C_o
  from there into fb: i_fb = -w^2 k v_in with k = C_f C_o g_mp3/(g_mp1 g_mf4)
  ~2e-19 A s^2/V (benches/ffc.sp, tt), no DC path. psr, schematic, `signoff
  sim ... psr --samples 0` on commit 086e9ae: psr_10k -66.6 to -68.7 dB (native),
  +8.3 to +11.5 dB at 100 kHz and +8.2 to +11.0 dB at 200 kHz over the four
  corners; psr_100k -49.2 (ss_cold) to -58.0 dB (ff_hot).
- **The first s^2 FFC had the wrong sign** (C_f on an NMOS diode, a copy
  pulling current out of an NMOS-diode node, C_o into fb): in phase with
  v_in, it took 5.4 dB off the rejection at 100 kHz (psr_100k -38.6 dB at tt,
  ffc_gain_100k -5.4 dB). The wanted current into fb is in antiphase with
  v_in (s^2 k v_in). Fix: sense on a PMOS diode with C_f to ground, which
  flips v_d3.
- **ffc_gain_1m (at least 3 dB at 1 MHz) is not met; three recorded
  attempts.** An injection at fb acts on VOUT only through the loop, whose
  gain is below 1 above its f_u (0.55 to 0.78 MHz, stab); at 1 MHz what
  reaches VOUT is the pass device's own output conductance against 50 pF
  (architecture's high-frequency paragraph), which no current into fb can
  cancel. Attempts, psr at the four corners, schematic:
  1. flat transconductance (first cut): +0.05 to +0.12 dB at 1 MHz;
  2. s^2 injection, NMOS sense (wrong sign): -4.6 dB at 1 MHz (tt);
  3. s^2 injection, PMOS sense (built): +0.2 (ss_hot) to +1.9 dB (ff_hot);
     with the drawn core extracted (CI on b5a7ddb) -0.14 (ss_hot) to
     +1.42 dB (ff_hot).
  The row stays pending with its best figure; the levers are at the gate
  (cancel the pass's g_ds current with the gate's ripple), the pass's length
  and f_u, after the specification stands.
- **FFC gain only ~2.4 dB at ss_hot** (Cm 16 pF, g_ffc 58 nS). Causes: the
  slow corner's lower loop gain moves the notch down, and the bias lines carry
  VIN's ripple (VIN - pb at -21 dB of VIN at ss_hot), which the FFC's
  pb-biased DC-cancel device injects into fb. Fix: g_ffc 1.5x on paper (a
  0.45 um-wide copy runs 1:29, not 1:56: ~110 to 130 nS measured), and the
  bias cell's supply rejection raised from -21 to -43.5 dB at ss_hot (below).
- **FFC cascode in triode** (r_of2 ~52 Mohm at tt): nc is set for the bias
  units' drains, so a 2u/1u cascode held d3 at fb's own level. Fix: 0.3u/8u
  (V_GS ~1 V): r_of2 63 Mohm to 1.8 Gohm.
- **Comments described an older sizing** after devices were resized (mirror
  4u/2u, Cm 10 pF, pair gm/ID 22). Fix: each device now cites its table row
  and its measured operating point at tt.
- **Ideal stand-in bias with reversed B-source currents** (scratch only, never
  committed): the stand-in drove nb negative and the regulator stayed off; the
  bench's own check (VOUT not regulated) caught it.

## Noise

- **noise_stretch 91 to 120 uVrms** (first cut): flicker of ea1's pair
  (16u/1u) and mirror (20u/1u). Fix: the same W/L at four times the area (pair
  32u/2u, mirror 40u/2u, ea2's common source as the mirror's unit): 80.7 uVrms
  at tt, 97.4 at ss_hot (schematic/extracted ea1). Shares at tt (noise bench,
  meas/noiseshare.py): ea1 49 %, divider 25 %, bias cell 21 %, FFC 2.4 %,
  ea2 1.8 %. Nine times the area (48u/3u, 60u/3u) was tried too and not taken:
  the row is met and ea1 was drawn at 32u/2u.
- **A per-device noise split that listed devices by name** broke on the new FFC
  (old device names) and would break on any extracted cell (devices are
  renumbered). Fix: meas/noiseshare.py groups ngspice's per-device densities by
  instance path (xdut.xea.x1 is ea1, ...), the same for schematic and
  extracted cells, and fails when the blocks do not add up to the output.

## Benches

- **.op fell into the macro's off state at ss_cold.** Cause: Newton, gmin and
  source stepping fail there and ngspice falls back to a transient op, which
  uses each PWL source's t=0 value (EN low, load 0); stab then read both loads
  alike. Fix: before .op the AC and noise benches make EN's and the load's PWL
  constant (`alter @ven[pwl]`), and every bench checks VOUT and nb after .op.
- **Vectors from an earlier plot** (ngspice): `let` results and measures live
  in the plot that was current; the stab bench's second AC run could not see
  the first run's vectors. Fix: name the plot (ac1.tv, ac3.zr).
- **A deck's .param replaced by env.inc's default** (pd's EN never fell): the
  last .param wins in ngspice. Fix: decks set such parameters after including
  env.inc.
- **wrdata's complex columns** share one name; the reader took the real part
  alone. Fix: meas/wrdata.py refuses repeated names; decks write real() and
  imag() vectors.

## Blocks

- **Bias: reference current 8.8 uA at tt** with a 75-square resistor: with K = 4
  the V_GS difference is ~0.14 V, not 0.1 V. Fix: 105 squares (5.15 uA at tt,
  3.6 to 7.4 uA over the corners).
- **Bias: cascode margins** 0.02 V (NMOS) and -0.04 V (PMOS) above V_DSsat at
  ss_hot with 6u/5u long devices under the cascode replicas. Fix: l = 10u on
  both; the NMOS margin is 0.08 to 0.24 V.
- **The pc line bottomed out at VIN 1.5 V hot** (a pb unit 14 mV under
  V_SDsat at ss_hot): the 4u/1u cascode on vin's well needs V_SG 1.15 V there
  (body effect). Fix: a 16u/1u cascode in its own n-well (V_SG 0.74 V) and a
  1u/3u generator: 0.150 (ss_hot) to 0.199 V (ff_hot) of margin (bias bench,
  punit_vsd_over_vdsat_v, schematic). No block uses pc since the FFC's rework.
- **Comparator pair without headroom at ss_cold** (20u/4u hv PMOS at 2.5 uA:
  V_SG 0.94 V, the hv slope factor is ~1.8). Fix: W/L = 80 (80u/1u): V_SG 0.75 V.
- **Comparator output race at EN** with a plain two-stage comparator (its second
  stage's pb load against the first stage). Fix: a symmetric OTA whose pull-up
  and pull-down both come from the pair.
- **Comparator built-in offset +9 mV at hot** (96.4 % of VOUT) with 7 of 8
  pull-up fingers (moderate inversion, n U_T 42 to 67 mV). Fix: 11 of 12
  fingers (4 to 6 mV), hysteresis with 12 more.

- **Bias lines carried VIN's ripple** (nb at -22.8 dB, VIN - pb at -21 dB of
  VIN at ss_hot, 100 kHz). Cause: the beta multiplier's mirror output and its
  K-side device each had the full VIN swing across them, and a cascode does
  not fit under the 1.1 V pb diode at VIN 1.5 V. Fix: the loop's diode is a
  separate low-density NMOS line (nl), the K side (32 units, 12.9 kohm) is
  cascoded, and the nb mirror is four units two in series: -43.5 to -64 dB.
- **A cascoded nb output mirror** left the nb unit 14 % below the pb unit
  (V_SDsat 0.34 V plus a cascode exceed the 0.55 V there). Fix: longer mirror
  devices instead of a cascode.

- **The reworked bias cell started slowly in the macro** (nb creeping at 0.6 to
  0.7 V for 5 us at ss_cold: wake 8.8 us, PG 10.2 us), though its own bench
  read 0.19 us. Cause: the start-up released at nb ~0.6 V while the K side's
  cascode (gate on nb) still starved the loop; the bench's lighter line load
  hid it. Fix: the release device 1/16 of a unit, so the start-up stays on
  until nb is near its final value (4.3 us wake at ss_cold).
- **.op found VOUT at 0 with the bias on** (psr at ss_cold, after the bias
  rework). Fix: nodesets for VOUT, the soft-start node and the bias lines in
  the AC and noise benches, rshunt 1e12 for floating nodes in the stacks.

## Layout (layout/cells.py, signoff/core.toml)

- **Minimum-area DRC errors in the first stage** (M2.d: a lone Metal1-Metal3
  via stack leaves a 0.058 um2 Metal2 pad against 0.144; M1.d on a single
  gate contact, 0.09 um2). Fix: a 0.3 x 0.5 um Metal2 patch on every such via
  and a Metal1 patch on that gate.
- **nBuLay spacing** (NBL.c, 3.2 um between the buried n-layer that the kit's
  ntap1 cells carry on different nets): found before the first DRC run of
  napreg_ea1; the tail's ring sits 3.6 um above the pair's.
- **A vin tap ring cannot surround an n-well on another net** (the soft start's
  clamp has its well on ss): the two wells merge. Fix: its own n-well and
  ntap on ss, inside the NMOS ptap ring.
- **LVS fails while a drawn cell's schematic keeps its estimated wire loads**
  (cparasitic elements, which cannot be drawn). Fix: a drawn cell loses them;
  its extraction carries the wiring instead (napreg_ffc 39.8 fF, napreg_ea1
  301 fF).
- **A bench servo found a false operating point** (benches/ea1_core.sp: an
  unbounded gain-1000 source settled at fb = 688 V, n1 = 0). Fix: a tanh-bounded
  servo (+-0.2 V) and a .nodeset.
- **Magic gives a tap ring's diffusion area to one dummy's source** (as/ps of
  38.5 pm2 / 0.19 mm on a dummy in the FFC and the first stage). Not mended:
  only dummies with every terminal on one net get it, so it changes nothing.

## Tables and measurement code

- **fT overstated ~1.5x** from gm/(2 pi cgg): the PSP model's cgg leaves out
  the overlap capacitances. Fix: cgg + cgsol + cgdol (equal to PSP's fug).
- **gm/ID found twice on one sweep** (a current floor at V_GS = 0 lowers gm/ID
  again): rows are taken on the strong-inversion side of the peak.
- **hv devices above 105 C** peak near gm/ID 19 (PMOS) and 22 (NMOS): rows
  above that are written as nan, never left out.

## Simulator stops and CI time (this round)

- **"Timestep too small" at the PG comparator** (CI on b4c0567: mismatch
  sample 25 of 30 of the VREF-at-0 run, at xpa.da 0.7 us after EN; the
  crossing ss/-40 C/1.9 V with VDDD 1.08 V: psr's AC op and wake at 0.1 mA, at
  xpgc.out). Cause: with one input far from the other (VREF at 0, or the
  decided state) one diode of the comparator idles at pA, and as the
  hysteresis fingers switch Newton cannot settle its current to ngspice's
  default abstol of 1 pA. Tried on the stopped runs: itl4 40, rshunt 1e11 and
  reltol 1e-3 (no change); gmin 1e-11 (mended the sample, not the crossing's
  wake). First fix: abstol 10 pA; the sample, the crossing's psr and its
  0.1 mA wake then ran (schematic), but `make crossings` at 8d4100a (drawn
  cells extracted) stopped the same way in the 10 mA wake at that crossing
  (xb.x0.xpgc.out, 6.0 us; docs/crossings.md). On that run abstol 100 pA,
  reltol 2e-4, rshunt 1e10 and gmin 1e-11 each let it finish (t_settle 4.09
  to 4.10 us); itl4 50 and maxord 2 did not. Fix: abstol 100 pA in
  signoff/napreg.toml (under 0.3 % of the least current a row reads, pd's
  40 nA; reltol and gmin stay, so accuracy and leakage are unchanged). The
  crossing is kept as rows psr_100k_ss_1v9 and wake_settle_ss_1v9 (both
  loads) on the ss_cold corner at VIN 1.9 V, so CI runs it.
- **The same stop in psr's .op** (CI on db2933b, abstol 100 pA: psr at tt,
  "Transient op failed", trouble at vref; with the FFC switch at 1 ohm in
  place of 1 mohm tt ran but mismatch samples 3, 6 and 7 of 30 stopped, at
  xpgc.gb and xpgc.out). Every tolerance tried had moved the stop, not
  removed it: the comparator's hysteresis loop (out -> gb -> Msw -> out)
  switched with only a few fF on its nodes, because the schematic's devices
  carry no AS/AD and the cell is not drawn. Fix (spice/napreg_pgc.sp):
  estimated drain and wire capacitance on out (20 fF), gb and xh (10 fF
  each); the four stopped runs then finished (psr_100k -54.03 dB at tt,
  -47.6 to -50.7 dB in the three samples); the pgc bench's trip points and
  delay are unchanged at tt (605.1 / 567.9 mV, 1.26 us). CI on b5a7ddb ran
  every run through (napreg.toml SIGNOFF OPEN, 27 min), and `make crossings`
  at b5a7ddb meets every row at the six crossings (docs/crossings.md).
- **The inner-Miller fault was no catch** (CI on b4c0567): without Cc the
  loop rings, the stab bench stops with its own error (VOUT not regulated
  after EN; with 20 ns steps, no op from the transient ramp either), and
  signoff counts an error as no catch. Fix: the fault is aimed at the
  undershoot row, which Cc also sets (it couples an output drop into the
  gate): 326 mV against 120 mV at tt, drawn cells extracted with the patch.
- **CI took 73 min on 8 cores** (b4c0567). Causes, in CPU time: stab 9100 s
  (68 runs, each .op and the .op before each of four AC runs converging only
  through ngspice's transient ramp after gmin and source stepping fail, about
  10 s each), psr 7800 s (two whole regulators, FFC on and off, in one deck),
  wake 7400 s (six regulators over 60 us at a 5 ns step), vdet 2200 s (the
  VREF-at-0 mismatch row ran the whole 150 us detector bench 30 times).
  Fixes: psr on one regulator whose FFC output is switched from fb to a
  0.6 V bench node between its two AC runs (figures unchanged at tt and
  ss_cold: psr_100k -54.03 and -48.70 dB, ffc_gain_100k 10.09 and 7.99 dB);
  the explicit .op dropped from psr and stab, each AC run's own op kept by
  keepopinfo and checked instead; 20 ns transient steps in psr, stab, noise
  and dc (stab's margins and noise unchanged at tt), 50 ns in wake (against
  5 ns at tt: t_pg -31 ns, pg_lag -38 ns); benches/vref0.sp (case A alone,
  30 us) for the mismatch row. Tried and dropped: nodesets for every latch
  and bias node (Newton then converges at tt only; at ss_cold it fails even
  from the exact solution of all 1785 nodes); optran skipping gmin and
  source stepping (the transient ramp then fails at ss_cold); a 5 us ramp
  (converged to VOUT 0.11 V, which the op check caught).

## PG filter, model and the filter in the whole circuit

- **PDN-0185 at the filter's floorplan:** a 40 x 40 um core was too narrow
  for the platform's TopMetal1 straps. Fix: 60 x 60 um core, 100 x 100 um die
  (flow/pgf/config.mk).
- **Reset test read PG unknown on every copy:** in the RTL the edge-triggered
  clear never fired, since the inputs sat at 0 from time 0. The bench then
  held the inputs unknown until VDDD is up at 0.5 ns, which worked round the
  RTL's fault rather than mending it (next item).
- **PG unknown for good after a power-up with EN and pg_raw low from time
  zero (issue 20):** inputs declared low (no event) left PG x at 200 ns and
  still x 3 us after EN and pg_raw rose, while the routed netlist powered up
  low. Cause: clr_n was a continuous assignment into flops cleared on its
  negedge; a declaration's value makes no event, and the assignment's x to 0
  at time zero came before the flops' procedures waited on it, so rsync and
  PG stayed x, and run and the gated clock with them. Fix: clr_n from
  always_comb, which the language runs once at time zero after every
  procedure has started, so the clear reaches the flops as an edge. The
  bench's reset copies e and f (declared low, CLK running and stopped low)
  counted 666 unknowns on the old RTL and none on the new (bash rtl/sim.sh);
  the routed netlist (make pgf) is the same but for its comment lines, so
  route, slack, window and leakage are as before.
- **Bench flagged "AND output moved with EN low":** EN's own fall during a
  high CLK moves the gate. Fix: only a move at any other time is a failure.
- **The filter's EN-low leakage at ff, 105 C, 1.32 V was 0.83 uA:** a binary
  incrementer and port buffers leaked ~0.2 uA of it. Fix: a 9-bit LFSR and
  no port buffers: 0.63 uA, still over DR-8's 0.3 uA because of the 12 flops
  (signoff/pending: pgf_leakage; ipd holds at 0.887 uA at ff_hot).
- **Stale flow after a configuration change:** the stock flow's make does not
  follow its configuration. Fix: flow/pgf/run.sh starts over when the
  configuration, SDC or RTL is newer than its result.
- **Yosys rejected `return {...}` in a function.** Fix: assign to the
  function's name.
- **Analog CLK at 156.25 MHz is too slow for wake and func:** with CLK through
  50 ohm and 100 ps edges, one regulator ran ~30 s a simulated microsecond
  (pulse breakpoints hold ngspice to ~20 to 30 steps a period; /tmp run,
  tt, 2026-12-23). Fix: wake and func co-simulate the RTL with an
  event-driven clock (benches/pgf_cosim.inc), which cost no analog step; iq
  and pd carry the cell transistors with CLK over 100 periods only.
- **Icarus as the co-simulator stopped the wake run's figures:** (1) one
  libvvp simulation a process ("This VVP simulation has already run"), so
  eight d_cosim instances failed; fix: one instance for all eight filters
  (benches/pgf_wake.v); (2) then "Error: time reversal ... in Icarus Shim
  VPI" at 34 us, where ngspice backed up a step after Icarus had advanced
  (~14 ns), and an ngspice error voids the run. Fix: Verilator through
  ngspice's vlnggen (no time of its own; make cosim), with the kit's Verilog
  models of the two cells the RTL instantiates.
- **XSPICE devices lower trtol from 7 to 1 for the whole circuit** (ngspice:
  "Reducing trtol to 1 for xspice 'A' devices"): wake took 7.0 min against
  4.5 min. Fix: `set xtrtol=7` in wake and func, the trtol of every other
  bench (t_pg 5.826 against 5.884 us at tt, 10 mA).
- **stress stopped with "timestep too small" at xdut.xpgc.xh (63 us, the
  re-enable at 10 mA)** once the comparator lost its rising-edge delay:
  stress, like every analog-only bench, ends at napreg_core's pg port, and
  the 10 fF route of pg_raw sat only in the napreg top and in the cosim
  wrapper, so the down-shift's output inverter drove a node with no
  capacitance (the kit's devices carry no drain areas here). Fix: that
  wire load (XCW13) moved into napreg_core, written once; stress then met
  lv_stress at all four corners (0.73 to 0.77 V), and model, noise, psr and
  tran gave the same figures as before at tt (signoff sim, working tree
  after d7806c6).
- **iq with the filter's cell transistors clocked stopped ngspice**
  ("timestep too small" at xdut.xpgf._00_, the LFSR's feedback node, as the
  counter started: 4.64 us; 4.31 us once the routed nets carried their SPEF
  capacitance, which flow/pgf/netlist_sp.py now adds). Tried at tt with CLK
  from 4 us (scratch decks, 2026-12-23): abstol 1 pA went on to 5.2 us and
  stopped at _00_ again; method trap stopped at 4.37 us in the level
  shifter (xls.enl), with or without cshunt; gear with cshunt 0.1 fF ran
  through the count (PG high at 6.3 us) in 24 min. Fix: iq carries napreg
  (the filter's cell transistors) with the run option cshunt=1e-16 and CLK
  from 20 us, and reads its currents over 100 periods with the filter idle
  (PG high): 173.2 uA at tt, 5.3 uA of it from VDDD, against 167.9 uA
  for the analog blocks alone (signoff sim iq --corner tt, working tree
  after 5ec8e8d).
- **Model: bias lines as independent Thevenin sources** put nb's ripple 5 dB
  low at 100 kHz (ss_cold): the loads on pb move VIN - pb and m4 copies it
  into nb. Fix: the bias cell as a three-port of its lines.
- **Model: PG comparator left out** gave 1 dB at 100 kHz and 22 deg from 10
  to 30 kHz (ss_cold): its 80u/1u input pair on the divider tap couples VIN
  into fb (~1 dB of PSR at ss_cold: -49.64 dB with the tap held by a source
  against -48.69 dB). Fix: a comparator bench (benches/model_pgc.sp) and the
  divider with its tap.
- **Model: C_f read at 10 MHz came out 3 % low** (Mp3's C_gd feeds d3's swing
  back into gp). Fix: a gp-d3 capacitance of its own; C_f read at 100 kHz.
- **Model: ea1's tail carried ripple into fb through M1's C_gs** (1 dB and 8
  deg at 10 kHz, ss_hot). Fix: an element for that path (tau_fb).
- **Model: divider noise read with the tap held** counted the tap unit's
  thermal current (116 uVrms at ss_cold). Fix: the tap free in the noise run.

## Line edges and the FFC (line bench)

Figures from the line bench (benches/line.sp: VIN +100 mV in 10 ns up from
1.5 V, -100 mV down from 1.9 V, -400 mV and +400 mV in 100 ns; two
regulators, the FFC connected and disconnected), drawn core extracted, and
from scratch reruns of that deck and of the psr deck with napreg_ffc's
netlist changed, 2026-12-24.

- **The first cut's FFC added 38 to 44 mV to a step's excursion at 10 mA**
  (41.5 at tt, 43.7 at ss_hot; 78 and 124 mV at 0.1 mA, tt and ss_cold),
  against the row's 5 mV. Causes, two: (1) linear: the s^2 injection rose to
  its own poles (1.1 and 5 MHz) and added +1 dB to VOUT/VIN at 1.5 to 5 MHz,
  where VOUT already follows VIN; with every step cut to a tenth the extra
  was 1 to 4.8 mV, so most of it scales with the step; (2) large signal:
  gp was pulled up by Mp1 without bound but down only by its 1.25 uA sink,
  and d3 was held up by a diode but fell to 0 V when Mp3 turned off: a 400 mV
  fall left Mp1 off for ~0.7 us, d3 fell from 0.77 to 0.34 V and kicked fb
  20 mV down, and the loop's rebound ran 25 mV higher than without the FFC.
- **Attempt 1, band limit alone** (a capacitor C_d3 from d3 to VSS, d3's
  pole from 5 MHz down to ~0.5 to 0.85 MHz): the extra fell to 22.6 to 33.9
  mV at ss_hot, 10 mA, but the pole's phase at 200 kHz cost ffc_gain_200k
  from 7.6 to 3.8 dB at ss_cold (4 pF), and the 400 mV fall's rebound stayed
  (it is the large-signal part).
- **Attempt 2, a class-AB pull-down on gp** (a PMOS from gp to VSS whose gate
  follows VIN two diode drops down, from a replica stack): at VIN 1.5 V the
  stack's sink sat at 0.12 V in triode, the FFC's d3 collapsed, ffc_gain_100k
  went to -4.7 dB and the extra to 77.5 mV. No headroom for two hv V_SG in
  series at 1.5 V; not kept.
- **Attempt 3, built: symmetric bounds and a band limit.** Mp1 and Mp3 take
  their sources through limiters that saturate at twice their quiescent
  current, so gp and d3 slew at +-1 quiescent current; d3's load is a
  resistor (ten rppd units, 76 kohm), so its swing is +-0.5 V around its
  level; C_d3 (1 pF) puts d3's pole beside gp's (~1.3 to 1.5 MHz). At 10 mA
  the extra is 20.3 to 23.3 mV at the four corners; at 0.1 mA 45 to 136 mV
  (ss_cold), where the first cut gave 124 mV: the slow light-load loop rings
  on what is left. Costs: ffc_gain_200k 4.5 to 7.5 dB (was 7.6 to 10.3),
  psr_100k -47.6 dB at ss_cold (was -48.7), and psr_1m 1.4 to 2.9 dB worse
  (the FFC now lags at 1 MHz instead of helping by +0.9 dB); psr_max at
  10 mA +0.26 to +0.35 dB (was +0.76 to +0.86). The row stays on
  signoff/pending with these figures: with 3 dB still to give at 200 kHz
  through this loop, the FFC's share at 1.5 to 5 MHz stays above the 1.3 %
  that 5 mV on a 400 mV step asks. The compensation is reworked next.
- **Resistive d3 with limiters but the first cut's diode load** (a variant
  tried beside attempt 3): 26.4 mV against 20.6 mV at ss_hot with the same
  gains: the diode's clamp is one-sided. Not kept.
- **The line bench's VOUT stays above 1.32 V** (1.34 to 1.47 V; 1.32 to
  1.39 V with the FFC disconnected): VOUT follows VIN above f_u through the
  inner Miller Cc (+100 mV in 10 ns lifts VOUT 78 to 94 mV at once). Not an
  FFC fault; on signoff/pending (line_vout_max) for the compensation rework.

## Protections and the truth of PG (this round)

Figures from `signoff sim` runs of one bench at a time, drawn core extracted,
the other cells schematic, 2026-12-24, unless said.

- **VIN rising last overshot and PG rose early** (R4-1; vinlast bench before
  the lockout, ss_hot: 1.257 V at 10 mA, 1.272 V at 0.1 mA, pg_raw 15.7 and
  45.5 us before VOUT settled). Cause: only VREF's presence qualified the
  loop, which let go at VIN ~0.93 V. Fix: the VIN lockout in napreg_vdet
  (peak 1.2023 V at most after it).
- **Lockout: ngspice stopped at the 1 ohm VIN node** when the lockout
  tripped (vdet case U, vinlast at tt, 10 mA): the node had no capacitance.
  Fix: 100 pF of rail decoupling on the benches' VIN.
- **Lockout: a tail at I_ref/8 was slow** (EN to release 1.04 us at
  ss_cold). Fix: I_ref/4 (0.875 us).
- **Lockout: the first tap (27/62) tripped at 1.409 to 1.423 V**: the
  comparator's offset was 14 to 22 mV, not the ~10 mV estimated. Fix: 28/63
  (1.381 to 1.399 V).
- **vdet case U first shared case C's VREF** and loaded it (i_vref_pa read
  -231 pA). Fix: its own VREF source.
- **vinlast judged pg_raw**, the comparator's 95 % trip, which leads the 2 %
  entry by design (-114 to +176 ns); PG is the filter's, 2.048 us later.
  Fix: pg_marks_vinlast takes PG from pg_raw with the filter's window
  (+2068 ns at least); a 1 ms co-simulation of the filter is too long for CI.
- **No current limit**: VOUT shorted through 1 ohm drew 329 mA at tt (1.19 A
  peak). Fix: the limit in napreg_pass (sense copy 1:300, threshold from
  I_ref, the excess x8 pulls the gate up).
- **ilim under mismatch**: with a threshold of 15 I_ref the least of 30
  samples at ss_cold was 14.6 mA (row 15 mA; sigma 1.0 mA). Fix: 16 I_ref
  (least 15.66 mA; isc at ff_hot 36.8 mA against 40).
- **iq at ff_hot 232 uA**: the 14-unit nb bleeder followed I_ref's 1.9x
  spread. Fix: an rppd bleeder switched by the loop's enable (210.7 uA
  after it; 214.6 uA with this round's other blocks). Cost: phase margin
  at 0.1 mA, ff_hot, 51.3 to 49.9 deg.
- **Overshoot after a short's release, 1.30 to 1.50 V** (open, pending
  vout_peak_short): ea1 has driven n1 to VSS during the short and nothing
  pulls the gate up for ~0.5 us when VOUT comes back.
- **The short's 10 ns edge stresses ea1's lv pair to 1.325 V** at ss_hot,
  VIN 1.9 V (open, pending lv_stress_short): Cm kicks n1 below VSS. The
  locked lv_stress row keeps its enable, disable, load and line steps
  (0.84 V); the short is judged by its own row.
- **PG comparator: hysteresis from I_ref R alone was PTAT** (falling trip
  89.1 % at ss_cold to 84.7 % at ff_hot). Fix: most of it from Rg (rppd, falls
  with temperature), a quarter from I_ref/8 (rises): 86.6 to 87.0 %.
- **PG comparator: trips read on pgtap were wrong**: the hysteresis step
  kicks the tap through the pair's gate capacitance for a few ns. Fix: read
  on the tap's source.
- **PG comparator: offset from a small sink on the vref side** left both
  inputs at 0 reading good at three corners. Fix: the offset in the mirror
  (23.5/24).
- **PG comparator: 1u/8u diodes and mirrors** spread the rising trip over
  599 to 606 mV under mismatch. Fix: 1u/16u (sigma ~1 mV); the PMOS mirror
  stays 1u/8u, since 1u/16u there slowed the falling response past 1 us.
- **PG comparator: ngspice stopped at the falling trip** (tt, one ss_cold
  sample). Fix: a separate weak inverter for the hysteresis gate and 60 fF of
  estimated n-well capacitance on both source nodes.
- **AC operating points failed under mismatch** once the lockout, the limit
  and the new comparator were in: 29 of 30 psr samples at ss_cold stopped
  (gmin and source stepping, then ngspice's 10 us transient op at full
  supply, 'timestep too small'; at the lockout's divider, the limit's ga and
  vrok); nodesets on the new nodes did not help. Fix: psr, stab and noise
  take each op from ngspice's transient op alone with the supplies ramped
  (optran 0 0 1 50n 50u 20u): samples that had failed found their op, and
  every op is still checked.
- **Crossings: ngspice stopped in wake** at fast, cold devices and at
  tt/best-case passives (vouta, the limit's ga) on the first run of make
  crossings after this round's blocks. Fix: estimated wire and n-well loads
  on the limit's and the lockout's inner nodes (napreg_pass, napreg_vdet):
  ff/-40 C/1.5 V and tt/best-case at 10 mA then ran and met every row;
  make crossings on 405c563 (docs/crossings.md) ran every bench at every
  crossing without a stop; its misses are the rows already pending
  (ffc_gain_1m, vout_peak_short, the stretch rows psr_1m and psr_max).
- **vinlast stopped at the lockout's release** on the 1 ms ramp at tt,
  10 mA, in CI on 6526c21 ('timestep too small' at vin2, with the loads
  above). Fix: steps of at most 50 ns there.
- **iq and pd stopped in the PG filter's cells** in CI on 6526c21 (iq at
  20.58 us as the clock ran, pd at ss_cold and ss_hot, 105 C, at the
  counter). Fix: cshunt 0.5 fF in iq, 0.1 fF in pd (as iq had).
- **noise's rppd probe read half its resistance** under the ramped transient
  op (its 1 uA node not at its level), and the default op found a wrong op
  at ss_hot. Fix: the ramped op for the regulator, the probe's resistance
  from its own noise run.

## CI on 03ba317 (the submission of issue 12)

Found by .ci/run on a clean clone of 03ba317 (52 min, the project's CI and a
clean-clone rerun of it, 2026-12-24); both runs ended SIGNOFF FAIL napreg.

- **vdet stopped at the lockout's trip under mismatch** (ss_cold sample 17,
  'timestep too small' at enb_hvu as VIN crossed 1.388 V in case U; rows
  mc_uvlo_rise and mc_uvlo_fall undecided). Cause: the bench's enable lines
  carried none of the wire load that napreg_core puts on them (40 fF each),
  so the level shifter's outputs had only gate capacitance. Fix: the same
  40 fF in the vdet and vref0 benches; the sample then tripped at 1.388 /
  1.339 V (scratch rerun of its deck) and all 30 ran (rise 1.367 to 1.401 V,
  fall 1.316 to 1.352 V; signoff sim vdet --corner ss_cold --samples 30).
- **The planted fault no_inner_miller no longer failed undershoot**: with
  this round's cells the step's undershoot without Cc is 65.2 mV (65.7 mV
  with it), under the row's 120 mV. Its release does fail: 1.451 V against
  vout_peak_tran's 1.26 V (tt, extracted, signoff sim tran with the patch).
  Fix: the fault is aimed at vout_peak_tran; its text gives the new figures.
  That Cc no longer sets the undershoot is a finding for issue 13, which
  reworks the inner compensation.

## Rejection above the loop and fast load edges (issue 13)

- **The current buffer with the first cut's sizes rang at light load.**
  Cc (16 pF) moved from the gate to s8, XM9 8u/1u: the loop at ea2's input
  kept 20 deg at 0.1 mA (tt, stab, schematic), psr_max -7.0 dB at 0.1 mA.
  Cause: the buffer's pole g_m9/(2 pi Cc) (~1.7 MHz) sat under the inner
  loop's crossover (g_mp Cc/(C_g C_L)). Fix: XM9 32u/0.5u (g_m9 ~0.4 mS) and
  Cc 8 pF, which move the two apart from both ends: 66 to 99 deg at both
  loads, four corners (stab, schematic).
- **The AC operating point failed at 10 mA** ("Transient op failed, timestep
  too small", psr and stab at tt and ff_hot, 10 mA) once Cc fed XM9's source.
  Cause: the ramped op (optran) ramps the 10 mA load source with VIN, and with
  VIN still low it drives VOUT far below ground; gmin and source stepping
  fail as before. A longer ramp, a finer step, gmin stepping and a nodeset
  on s8 did not help (scratch reruns of the psr deck). Fix: for the .op the
  benches zero the load's PWL and draw the load with a B source that VLC
  sets after the check transient and that fades out below VOUT = 0: the op
  converges at every corner and load, and at 1.2 V the source is an open
  current source to AC (conductance under 1e-11 S).
- **The FFC lost its gain.** With Cc through the buffer, psr_100k with the
  FFC as built (C_o 0.4 pF) was -45 dB at tt against -59 dB with the FFC
  disconnected (psr bench, schematic). Cause: the native -a2 w^2 term that
  the FFC's s^2 injection cancelled came from the Miller Cc on the gate
  (g_mp Cm (Cc + C_gd)); without it the native rejection is 15 dB better and
  its phase at 100 kHz (-150 deg at tt, FFC's part at -27 deg) follows the
  s^1 and s^0 terms, which differ by corner. Attempts, each recorded:
  1. C_o alone scaled (the FFC's k): the model's best k reaches 1.3 dB at tt,
     1.8 dB at ss_cold, 3.2 dB at ff_hot at 100 kHz (model bench on the new
     sizes, schematic); built with C_o 40 fF: ffc_gain_100k 1.0 (tt) to
     3.2 dB (ss_hot), ffc_gain_200k 0.95 to 4.4 dB (psr bench, schematic).
  2. The FFC's shape: C_o, R_d3, C_d3 and the sense diode's G_p1 scaled
     together (0.05 to 0.5, 0.5 to 2, 0.25 to 3, 0.5 to 2) over the four
     corners' parameters: best worst-corner gain 1.4 dB (model, scratch,
     CI on 405c563's parameters with ea2 stamped on node s8).
  3. A share of Cc kept on the gate (0.5 to 4 pF direct, the rest through
     the buffer) restores an s^2 term for the FFC: 3.5 dB or more at every
     corner needs 2 to 3 pF on the gate, which takes the peak at ss_hot to
     -4.1 to -4.8 dB against the -6 dB row (model, scratch).
  The rejection itself gained: psr_100k -54.7 (ss_hot) to -66.8 dB against
  -47.9 to -54.0 dB before. ffc_gain_100k and ffc_gain_200k stay pending.
- **Light load still passed VIN at 10 MHz.** With the buffer, psr_max at
  ss_hot, 0.1 mA was -3.0 dB, rising to 10 MHz; 20 or 50 pF more on VOUT did
  not move it (-2.5, -2.3 dB). Cause: the loop holds Cc's current, so above
  f_u VOUT follows s8 and s8 follows XM9's gate nc, a bias line fed by an
  I_ref/4 branch that carries VIN's ripple at those frequencies. Fix: 2 pF
  from nc to VSS in the bias cell: -13.1 dB (scratch reruns of the psr deck,
  ss_hot, 0.1 mA, schematic).
- **A 100 ns load release overshot to 1.338 V** (ss_cold, VIN 1.9 V, tran,
  schematic) with the buffer (the old Miller Cc: 1.41 V at ss_hot). Cause: the
  gate's pull-up is M7 and the boost; the buffer can only stop the pull-down.
  A boost twice as strong gave 1.328 V and a 71 mV dip after the 1 us
  release; three times, 1.305 V but a 107 mV dip. Fix: nc's decoupling
  (1.314 V) and 20 pF of MIM on VOUT inside the macro (the area of the
  removed Cc and Cm squares): 1.281 V, with the boost as it was and the dip
  at 44 mV.

- **The 100 ns release rings and dips** (found at the end of issue 13,
  not mended): after 10 -> 0.1 mA in 100 ns VOUT rises to 1.25 to 1.29 V
  and then dips 50 to 208 mV (ss_cold, VIN 1.9 V; 138 mV at tt, 1.9 V) under
  its level before the step (tran, CI on dd20568 and CI on e41d4f6, drawn
  core extracted). Cause: the pull-up boost, sized as 4 x MBD for the Miller
  design, overdrives the gate. In the ss_cold, 1.9 V waveform it switches on
  and off at ~30 MHz through the edge (VOUT 1.16 to 1.29 V: a 15 mV gate move
  is ~1.3 mA of pass current at 10 mA), then stays on ~50 ns past VOUT's
  peak while n1, which follows VOUT through Cm, is still above its trip: the
  gate runs to 1.74 V against 1.23 V at light load and the pass shuts until
  the 20 uA sink pulls it back. Since the current buffer the 1 us release
  barely needs the boost (vout_peak_tran the same without it). Scratch runs
  (the eight tran decks of CI on e41d4f6, MBP's width alone changed in the
  extracted ea2), worst over the decks:
  | MBP | fast_vout_max | fast_release_dip | release_dip |
  |---|---|---|---|
  | 4u (as built) | 1.289 V | 208.0 mV | 62.3 mV |
  | 2u | 1.293 V | 126.6 mV | 43.2 mV |
  | 1.5u | 1.299 V | 75.2 mV | 37.6 mV |
  | 1u | 1.307 V | 72.3 mV | 31.6 mV |
  | none | 1.323 V (over 1.32) | 62.6 mV | 16.7 mV |
  MBD at 2.5u with MBP at 4u (1.6 x) gave 174.5 mV at ss_cold, 1.9 V: the
  ringing is sharp in the ratio near 2.
  Attempt 1 (f30a17e): MBP 1.5u/1u, ea2 redrawn (DRC, LVS clean); signoff
  sim tran --corner ss_cold on the redrawn, extracted ea2 gave 61.9 /
  75.4 mV at VIN 1.5 / 1.9 V, and the short, line, vinlast and wake benches
  at one corner each held their rows (vout_peak_short unchanged at 1.397 V,
  pending). CI on f30a17e (below) stopped in 9
  runs, so it was withdrawn and MBP is 4u/1u again; the row stays pending.

## CI on dd20568 (issue 13)

.ci/run on a clean clone of dd20568 (53 min, 2026-12-24): core.toml SIGNOFF
PASS; napreg.toml SIGNOFF FAIL (rc 2). Found there and in the stopped run
before it (CI on 9854f84):

- **The op ramps' longer steps stopped** (9854f84): psr and stab at 200 ns
  a step (taken from the shortening work, where the Miller design passed)
  failed "Transient op failed, timestep too small" at tt, 10 mA and in
  mismatch samples with the new compensation. Fix: 50 ns (stab) and 20 ns
  (psr) as before; every psr and stab run of dd20568 found its op.
- **iq stopped at a filter node** (9854f84): "timestep too small" at
  xpgf._00_ at 20.99 us with cshunt 0.5 fF. Fix: cshunt 1 fF; iq ran in
  dd20568 (176.9 uA).
- **pgc stopped in one mismatch sample** (dd20568): ss_cold sample 9,
  "timestep too small" at en, 540 us; mc_pgc_rise, mc_pgc_fall and
  mc_pgc_dip had 29 of 30 values, an error. Cause: as in B-3, the bench's
  enable lines carried none of napreg_core's 40 fF wire load. Fix: the same
  40 fF in the pgc bench; that sample's deck then runs through (95.37 %,
  86.61 %, scratch rerun). In CI on 44c8dde every pgc
  mismatch sample ran (signoff's spec section open, not failed: only pending
  rows missed).

- **A planted fault's patch went stale** (CI on 44c8dde, 50.5 min, rc 2):
  a comment-only edit of napreg_ea2 (Cc's figures) changed the lines beside
  XCC1/XCC2 that no_inner_cc.patch used as context, so the patch did not
  apply and the fault check errored (1 of 2 faults). Fix: the patch rebuilt
  on the current sources (e41d4f6), and pytest now dry-runs every patch in
  tests/faults/ against the sources it names (tests/test_fault_patches.py;
  on 44c8dde's patch it fails).

## CI on f30a17e (issue 13)

.ci/run on a clean clone of f30a17e, empty HOME, 2026-12-24: core.toml
SIGNOFF PASS; napreg.toml SIGNOFF FAIL (rc 2): spec 62 of 78 items, with
9 of its runs stopped by ngspice, none of which stopped in CI on e41d4f6
(the same sources but for MBP's width and ea2's layout):
iq at tt (20.2 us, "timestep too small", node vref), pd at ss_cold and
ss_hot, 105 C (5.29 us, node en), psr at ss_cold samples 12 and 22 and stab
at ss_cold sample 8, both loads (5.3 to 5.9 us, node vref: the soft start
passing VREF, a smooth stretch in the waveform), vinlast at ff_hot, 0.1 mA
(98.8 us, VIN1 at the lockout's trip) and wake at ss_cold, 0.1 mA (no
operating point: gmin and source stepping and the transient fallback all
failed). Cause: the benches' transients sit on a numerical edge with the
PSP devices; a change of one device's width moved these runs over it. The
psr sample 12 deck runs through with MBP put back to 4u in its netlist
(scratch rerun), and its start-up transient alone, with a 2 ns print step,
passes the point where it stopped. Scratch reruns of the stopped decks with
one option added: gmin=1e-11 mends pd ss_cold, psr 12 and 22 and stab 8
at 0.1 mA (stab 8 at 10 mA and pd ss_hot not rerun; iq was stopped before
its end), not vinlast or wake; trtol=1 mends psr 12
and pd ss_cold, not wake.
Fix in this round: MBP back to 4u/1u (the sources of e41d4f6, whose CI ran
every run). CI on 6d91d85, which built that: rc 0, 49 min, every run gave
its figures (core.toml SIGNOFF PASS, napreg.toml SIGNOFF OPEN, the six
rows missed all pending). Open: the benches' numerics, before the boost is
resized (signoff/pending, fast_release_dip).

## The fast loop around the pass device (issue 19)

- **Phase margin 30 to 40 deg with every loop opened, against 45.** The stab
  bench broke the loop at the divider's input and at ea2's input; neither
  opens Cc's path (VOUT, Cc, s8, XM9, gate), so it read 73.7 / 74.1 deg at
  tt while the loop that decides stability rang. Broken at the pass device's
  drain, the one wire every loop passes (stab's break pd since a7823e4):
  32.9 / 30.3 deg at tt, 0.1 / 10 mA (signoff sim stab --corner tt, drawn
  core extracted), crossing at 11.7 and 43.4 MHz. Cause: above the buffer's
  pole g_m9/(2 pi Cc) (~9 MHz) Cc's current is g_m9 v_out, flat, and so is
  the path through Cm (n1 follows VOUT, M5 turns it into g_m2 v_out): two
  integrators (the gate, VOUT) closed by flat feedback. At 10 mA the loop
  crosses at 40 to 48 MHz, far above the buffer's pole; at 0.1 mA at 8 to
  12 MHz, next to it and next to the middle loop's g_m2/Cc.
- **Ranked before the transistors changed** (model/README.md, the margin
  at the drain on a7823e4's parameters, 10 mA, every corner): a direct
  share from the gate to VOUT (+1 pF: +19 to +20 deg) is the only lever
  that restores the derivative feedback; Cc x 0.75, XM9 wider, 3 pF on n1,
  g_m5 x 0.8 each moved it 2 to 6 deg. The model has no 0.1 mA parameters,
  so the light load was ranked on transistors (stab, break pd, schematic,
  0.1 / 10 mA; tt and ss_cold unless said):
  - baseline 33.4 / 30.8 (tt), 30.5 / 36.2 (ss_cold);
  - Cd 1 pF alone (trial in the pass cell, tt, extracted core): 38.2 /
    50.9; Cd 1.5 pF alone 40.7 / 59.4, 39.8 / 67.2;
  - Cd 1.5 pF, Cc 6 pF: 43.8 / 61.5, 43.9 / 69.1; with XM9 128u as well:
    47.7 / 61.2, 47.6 / 67.9 (ss_hot 47.5 / 69.4, ff_hot 50.5 / 59.5);
    with Cn 3 pF on n1 as well 52.0 / 63.6, 51.5 / 70.1;
  - Cd 1 pF, Cc 6 pF, XM9 128u: 45.3 / 60.1 (ss_cold); with Cn 3 pF as
    well: 50.2 / 56.6 (tt), 49.3 / 62.6 (ss_cold), 50.1 / 65.0 (ss_hot),
    53.9 / 56.3 (ff_hot);
  - Cd 2 pF with Cc 6 pF and Cn 3 pF: stab stopped at ss_cold in its check
    transient ("timestep too small", node vref, 5.66 us), not pursued.
- **Cn slowed ea1 on a load release** (the first built cut, 27fb24c: Cd
  1 pF, Cc 6 pF, XM9 128u, Cn 3 pF on n1): release_dip 78.5 / 80.7 mV at
  tt, VIN 1.8 / 1.9 V, against 80 (signoff sim tran --corner tt,
  extracted; most of that was the boost's coupling, below). On the
  schematic Cn alone took it from 38.6 to 54.6 mV at tt, 1.9 V: 3 pF more on
  n1 that ea1 must slew when the release ends. Fix: Cn left out and Cd
  1.5 pF instead of 1 pF: release_dip 24.1 mV, the 100 ns release's dip
  114 mV, fast_vout_max 1.261 V (tran, tt, schematic), the drain's margin
  47.5 to 50.5 deg at 0.1 mA and 59.5 to 69.4 at 10 mA (stab, schematic,
  four corners).
- **What the direct share costs.** Cd ties the gate to VOUT a little, the
  mechanism of R4-3. psr with Cd 1.5 pF, Cc 6 pF, XM9 128u (schematic):
  at ss_hot, 10 mA psr_100k -54.7 -> -53.3 dB, VOUT/VIN at 1 MHz -21.0 ->
  -17.5 dB, the peak to 10 MHz -14.0 -> -8.0 dB; at tt, 0.1 mA the peak
  -13.0 -> -7.7 dB. The gating rows hold (psr_100k_margin -46, psr_1m_band
  -10, psr_peak -6 dB); the stretch rows psr_1m (-20 dB) and psr_max
  (-10 dB), met before, are missed (signoff/pending psr_hf). ffc_gain_100k
  moves from 0.8 to 3.1 dB at tt and from 3.2 to 2.7 dB at ss_hot (pending
  as before).
- **Two benches stopped in mismatch samples** with the new compensation:
  stab sample 4 at ss_cold (both loads) and psr sample 9 at ss_cold,
  "timestep too small" at node vref, 5.6 to 5.9 us, the soft start passing
  VREF in the check transient (steps of at most 100 ns). Scratch reruns of
  the stopped decks ran through with steps of at most 50 ns, with
  gmin=1e-11 and with trtol=1 alike. Fix: the two check transients at 50 ns
  (bench-local; the benches' numerical edge, review B-6). psr's 30 samples
  at ss_cold then all ran (mc_psr_100k -53.8 dB worst, first cut with Cn).
- **wake would not netlist**: benches/pgf_cosim.inc instantiates
  napreg_core with its own line, which the new port vpd missed ("unknown
  subckt", signoff sim wake --corner ss_cold). Fix: the port added there.
- **The margin read 400 deg** (stab.py, trials with Cd): with a capacitor from
  the gate to VOUT and the drain off VOUT, ea2, Cd and Cm (or Cc) close a
  positive local loop, so the loop opened at the drain has a right-half-plane
  pole pair (near 500 Hz); its phase climbs 180 deg through it and
  180 + phase read 399.8 deg where the locus passes -1 at 39.8 deg. Fix:
  meas/stab.py takes the margin at each crossing modulo 360 into
  (-180, 180] and never more than the unwrapped value (tests with a
  right-half-plane pair). The closed loop has no such pole: the check
  transient after the load kick settles (vpp under 1 mV) at every corner.
- **The planted fault no_inner_cc no longer failed vout_peak_tran**: with
  Cd in place, leaving Cc out gives 1.231 V at tt (schematic, first cut)
  against 1.26 V, while the drain's margin falls to 15.7 deg at 0.1 mA (tt,
  drawn core extracted, the built sizes). Fix: the fault is aimed at
  phase_margin, the row a missing Cc must fail; its patch is rebuilt on the
  new ea2 and layout.
- **The boost's inner nodes picked up the drawn cell's coupling**: with Cd
  1.5 pF and no Cn, release_dip was 82.1 mV at tt, VIN 1.9 V, extracted,
  against 24.1 mV on the schematic (ea2 alone as schematic, the other drawn
  cells extracted: 24.5 mV). Scratch reruns of the extracted deck: without
  ea2's wiring capacitances 15.2 mV; without the 19 on bc and bd alone
  16.1 mV; without only their few fF to d5 75.1 mV. Cause: bc and bd are
  high-impedance nodes (MBT's and MBR's small currents), so a few fF of
  coupling let the boost turn on through the 1 us release and overdrive the
  gate. At ff_hot, VIN 1.9 V the boost overdrove it without any coupling
  (84.7 mV without ea2's wiring capacitances, 22.7 mV with the boost held
  off). Fix, a compromise on the boost's speed: CBC and CBD, MIM from bc to
  VSS and from bd to VIN. Scratch reruns (release_dip at ff_hot 1.9 V /
  fast_vout_max at ss_hot 1.5 V / fast_release_dip at ss_cold 1.9 V): 50 fF
  84 mV / 1.295 V / 118 mV; 70 fF 75 mV / 1.314 V / 236 mV; 100 fF 53 mV /
  1.339 V / 333 mV; 100 fF on bc, 50 on bd 57 mV / 1.328 V; 50 on bc, 100 on
  bd 88 mV; MBC 1.2u (a later trip) with 50 fF 22 mV / 1.344 V. Built:
  70 fF each (signoff sim tran, four corners, extracted: release_dip 14.1
  to 75.5 mV, fast_vout_max 1.253 to 1.314 V, fast_release_dip 110 to
  234 mV, the last pending as before).

## CI on 3a2805b (issue 19)

.ci/run on a clean clone of 3a2805b, empty HOME, shared/ beside it,
2026-12-25, 58 min on 8 cores, rc 2: core.toml SIGNOFF PASS; napreg.toml
SIGNOFF FAIL on two items, both operating points that ngspice did not find,
none a row missed:
- **iq (tt)**: the powered-down operating point failed (gmin and source
  stepping, then the transient op: "timestep too small", node vref, initial
  timepoint), so iq had no figure. In the first cut's pre-run (27fb24c's
  circuit) the same bench ran (177.0 uA). Fix: iq's deck with gmin 1e-11:
  gmin stepping converges and the run gives 177.0 uA (signoff sim iq
  --corner tt on the fixed bench).
- **fault no_inner_cc**: with Cc left out, stab's ramped operating point at
  ff_hot, 0.1 mA failed the same way, so phase_margin had an error instead
  of its miss and the fault counted as not caught (at tt it misses cleanly,
  15.7 deg). Attempt: stab's deck with gmin 1e-11. The faulted deck then
  ran through (scratch rerun) and stab at tt, ss_hot and ff_hot gave CI's
  figures to the digit, but mismatch sample 17 at ss_cold then failed its
  operating point at both loads (signoff sim stab --corner ss_cold
  --samples 30), where CI without gmin had run all 60. Withdrawn; the
  fault's error is on signoff/pending (napreg:faults:no_inner_cc).
Every other run of that CI gave its figures; the rows missed are all on
signoff/pending. CI was not rerun after these two fixes.

## Open

- **The AC and noise benches' .op converges only through ngspice's transient
  fallback** (signoff notes it for psr, stab and noise; its load is a B source
  for the op since issue 13, above). The benches make EN
  and the load constant first and check VOUT, ss, nb and pb of every op they
  use, so the op is the regulating one; a .op that converges directly would
  be cleaner and about 10 s faster a run (nodesets and rshunt 1e12 were not
  enough; see above).
