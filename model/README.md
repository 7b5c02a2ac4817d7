# napreg model

A linear nodal model of the regulator on its real nodes, with every
parameter read from block benches at the same corner, and the FFC paper's
closed forms re-derived for this circuit beside it as a check. It gives
VOUT/VIN (PSR) from 10 Hz to 10 MHz, VOUT at 0.1 and 10 mA, and the output
noise density and its 10 Hz - 1 MHz rms.

| file | what |
|---|---|
| nodal.py | complex nodal solver: KCL at each node, one matrix a frequency |
| regulator.py | napreg's named elements, one stamp function a block; PSR, noise, output error |
| params.py | reading the parameters from the model benches' tables; the JSON file and its checks |
| closed_form.py | the paper's equations 1, 5, 8 re-derived for napreg (text in its header) |
| levers.py | the levers above the crossover and the loop gain's f_u and margin (section Levers) |
| decks.py | makes a bench deck runnable as signoff runs it (header, netlist, includes) |
| bench.py | the `model` command bench of signoff/napreg.toml |

Run: `make model` (the four corners, one after the other) or
`signoff sim signoff/napreg.toml model --corner tt --samples 0`. Tests:
`python3 -m pytest tests/test_model.py` (no ngspice).

## What the bench runs, at each corner

1. benches/psr.sp as signoff runs it (the drawn cells extracted), with lines
   added that print the operating point of its first AC run (10 mA, FFC
   connected) and write both AC curves and the model's nodes as complex
   tables. Its own figures are untouched.
2. benches/noise.sp (with its spectrum written) and benches/dc.sp.
3. The model benches benches/model_{div,pass,ea2,ea1,ffc,bias,pgc}.sp, each
   block alone with its ports held by sources at that operating point and
   AC-driven one port at a time: the port currents are the block's port
   admittances. The DC chain runs pass (gate voltage for 10 and 0.1 mA), ea2
   (n1 that holds that gate), ea1 (fb that holds that n1) and the divider's
   ratio. Each bench checks that it sits at the regulator's point (internal
   nodes within 1 mV; port currents at the point under 50 uV of input).
4. Parameters to $SIGNOFF_DIR/model_params.json, read back (a missing or
   garbled file stops the bench), model solved, figures printed,
   psr_curves.csv and noise_curves.csv written.

At most two ngspice run at once; every deck has `set num_threads=1`; 35 to
90 s a corner on this machine.

## Nodes and elements

KCL at vref, pb, nb, nc, n1d, n1, d5, s8, gate, vout, pgtap, fb, gp, d3; VIN is
the driven node (v_in = 1 for PSR, 0 for noise). Each element sits between
the nodes it joins in the circuit.

| block | element | nodes | read from (block bench) |
|---|---|---|---|
| ea1 | g_m1/2 (v_fb - v_ref), steered | n1d -> n1 | n1's current per v_fb, with n1d (held n1) |
| | tail ripple g_mT (v_in - v_pb) + g_oT v_in, half to each side | vin -> n1d, n1 | n1d per v_pb, per v_in |
| | mirror diode g_m3, C_n1d; output g_m4 v_n1d | n1d; n1 -> gnd | n1d per v_fb (g_m3 from the pair's g_m1/2), n1 per v_pb (mirror ratio) |
| | M2's drain g_ds2 v_n1, returned by M1 | n1 -> n1d | n1d per v_n1 |
| | r_o1: g_o1 to ground, g_o1v to VIN; C_n1 | n1 | n1's admittance, n1 per v_in |
| | Cm | n1 - vout | n1 per v_vout |
| | C_fb; s tau_fb i_tail (M1's C_gs carries the tail node's ripple) | fb | fb per v_fb, per v_pb |
| ea2 | g_m5 v_n1; C_gs5, C_gd5 | d5 -> gnd; n1 | d5 per v_n1; n1 per v_in (d5 follows VIN) |
| | M6 diode G_6 = g_m7/2, g_ds5, C_d5 | d5 - vin, gnd | d5 per v_in, v_n1 |
| | M7: g_m7 (v_in - v_d5) | vin -> gate | gate per v_n1 over d5 per v_n1 |
| | r_o2: g_o2v to VIN, g_o2g (the rest) to ground; C_g2v, C_g2g | gate | gate per v_in less M7's and s8's share; gate's admittance less XM9's |
| | cascode XM9: g_m9 (v_nc - v_s8) - g_mb9 v_s8 + g_ds9 (v_gate - v_s8) | gate -> s8 | G_9 = g_m9 + g_mb9 + g_ds9: gate per v_nb over s8 per v_nb; g_m9: gate per v_nc; g_ds9: s8 per v_gate |
| | sink XM8: g_msk v_nb, g_ds8; C_s8 | s8 -> gnd | s8 per v_nc (its admittance), per v_nb; C_s8 at 10 MHz |
| | Cc where it is: C_c8 (through XM9, a current buffer), C_c | vout - s8; gate - vout | s8 per v_vout; gate per v_vout less XM9's share |
| pass | (g_mp + s C_mp)(v_in - v_gate) | vin -> vout | vout per v_gate; C_mp: the drain's share of the channel charge (its row is not the gate's row transposed) |
| | r_ds, C_ds (drain junction in the VIN well) | vout - vin | vout per v_in less g_mp |
| | C_gs to VIN, C_gd to VOUT | gate | gate per v_in, per v_vout |
| | bleeder g_mbl v_nb, g_og | vout -> gnd | vout per v_nb; vout's admittance |
| FFC | Mp1 diode G_p1 = g_mf3/4, C_gpv to VIN; C_f, g_ob1 to ground | gp | gp per v_in (and per v_fb for C_gd3) |
| | Mp3 g_mf3 (v_in - v_gp), r_of = 1/g_of | vin -> d3 | d3's current per v_in (d3's admittance from the fb drive, with C_o) |
| | R_d3 as G_f4, C_d3 (with the 1 pF capacitor); C_gd3 (Mp3's C_gd, gp - d3) | d3 | fb drive: d3 per v_fb |
| | C_o | d3 - fb | fb's current per v_d3 at 1 MHz |
| | sinks g_b1 v_nb, g_b3 v_nb | gp, d3 -> gnd | gp, d3 per v_nb |
| div | R_u (18 units), R_t (tap unit), R_f2; their capacitances | vout - pgtap - fb - gnd | the three-port's admittances |
| PG comparator | its pair's gates on the tap and VREF, its tail's on pb | pgtap, vref, pb rows against vin, pb, pgtap, vref | g + sC per entry |
| bias | the lines as a three-port with VIN: output admittances, pb's V_SG copied into nb and nc, each line's ripple current | pb, nb, nc rows against vin, pb, nb, nc | g + sC per entry |
| bench | 50 pF load; VREF's 1 kohm and 10 pF; wire loads of spice/napreg.sp | vout; vref; nets | the bench and the top level's text |

Capacitances are read as Im(Y)/w at 100 kHz, conductances at 10 Hz, an
internal node's capacitance at 10 MHz. An internal node's impedance level
does not show at the ports, so three ratios of the drawn circuit fix it:
M7 = 2 x M6, Mp3 = 4 x Mp1, and the pair's half of g_m1 into n1d. s8
needs none: the ea2 bench writes its voltage (XM9's source, a named net in
the drawn cell), so its elements are read directly, and Cc is read at both
places (C_c from the gate, C_c8 from s8): the same reading serves ea2 with
Cc on the gate (405c563) and through XM9. The
FFC's C_f then reads 2.02 pF at tt (2.0 pF drawn) and C_o 0.40 pF (0.40 pF).
tests/test_model.py writes each block's tables from known elements with this
solver and checks that reading them gives those elements back.

Noise: each block's short-circuit noise current at the port where it acts
(its .noise, through a noiseless current-controlled source): ea1 at n1, ea2
at the gate, pass and bleeder at VOUT, FFC and divider at fb (the tap free),
the bias lines at pb, nb, nc; the VREF source's 1 kohm (4kT/R). Each goes to
VOUT through the model's impedance; sources are taken as uncorrelated.

Output error: VOUT = fb / beta at each load, with fb from the DC chain
(pass -> ea2 -> ea1) and beta the divider's ratio; printed as the ratio
error, ea1's offset at 10 mA, and the load regulation (fb's move between the
loads: the finite loop gain).

## The closed forms

closed_form.py keeps the paper's form, PSR = N(s)/D(s), with this circuit's
terms: a0 and a1 carry g_mp (G_2 - y_2v) because ea2's output conductance is
split between VIN and ground and VIN moves M7 through d5 (y_2v is ~5 G_2 at
tt, so a0 < 0 and the low-frequency PSR is -78 dB at 180 deg); the 50 pF
load and C_ds add s^3 terms (the pass stage's second pole); C_x = Cc + C_gd;
the FFC's current into fb is y_f(s) ~ s^2 (no DC path, in antiphase to the
native -a2 w^2); and the PG comparator's coupling into the tap stands beside
it. Equation 5 becomes beta = beta0 + R_p (y_f + y_pg) v_in / v_out. Where
its assumptions hold (tests: the three-node circuit it describes) it matches
the nodal solution within 0.4 dB; against the whole model it reads 1 to
2.3 dB lower at 100 kHz (closed_err_db). The gap is spread over what the
closed form drops, each a fraction of a dB that the FFC's doublet magnifies
(at 100 kHz the injection cancels about two thirds of the native term, so
the rest carries three times the relative error). At tt, taking them out of
the nodal model one by one: the bias lines' rise with frequency (nb's
ripple is ~10 dB above its low-frequency value by 100 kHz) 0.6 dB, n1's own
capacitance (0.35 pF beside Cm) 0.5 dB, the mirror poles 0.25 dB, fb's and
the tap's capacitance 0.1 dB; together 1.6 dB, and the dominant-term
truncation the other 0.6 dB.

## Results

`make model` at commit 1c82b5b (`signoff sim signoff/napreg.toml model
--corner C --samples 0` a corner), drawn cells extracted (ea1, ea2, FFC,
divider), the rest schematic. Transistor figures are the psr, noise and dc
decks run inside the same command. Run times are this machine's, shared
with other simulations (the same runs took 34 to 62 s when it was quieter).

| corner | PSR 100 kHz model / transistors (dB) | psr_err_db | largest curve error 10 kHz-10 MHz (dB, deg) | FFC off, model / transistors (dB) | g_mf3 = 0, model (dB) | VOUT 10 mA model / dc bench (V) | noise model / .noise (uVrms) | run time |
|---|---|---|---|---|---|---|---|---|
| tt | -54.12 / -54.03 | 0.09 | 0.14, 1.5 | -43.94 / -43.94 | -43.83 | 1.19995 / 1.19995 | 80.8 / 81.0 | 88 s |
| ss_cold | -48.80 / -48.69 | 0.10 | 0.14, 0.5 | -40.73 / -40.71 | -40.59 | 1.20000 / 1.20000 | 76.1 / 76.2 | 88 s |
| ss_hot | -51.08 / -50.94 | 0.14 | 0.15, 1.7 | -39.42 / -39.39 | -39.31 | 1.19988 / 1.19988 | 98.5 / 98.6 | 59 s |
| ff_hot | -58.53 / -58.48 | 0.06 | 0.15, 3.4 | -47.01 / -47.03 | -46.90 | 1.19934 / 1.19933 | 86.7 / 86.8 | 40 s |

VOUT agrees at 0.1 mA too (vout_err_diff_pct at most 0.0004 %); the dc
bench prints six digits, 10 uV, which is the resolution of that comparison.
The output error is small at every corner (largest |VOUT - 1.2 V| 0.056 %,
ff_hot, mostly ea1's offset of -0.33 mV there); the model's split prints it
as ratio_err_pct, offset_10m_mv and loadreg_model_mv.

## Levers

What would take VIN's ripple off VOUT above the loop's crossover (0.5 to
0.8 MHz), ranked in the model (model/levers.py; the bench prints each
figure as lever_<name>_<figure>). Each lever is the model at that corner
and 10 mA with one element changed; everything else is what the block
benches read. The model's AC parameters come from the block benches at the
psr bench's 10 mA point only, so there is no 0.1 mA table: that needs the
model benches run again at the 0.1 mA operating point.

The mechanism (review R4-3). Above f_u the loop no longer holds the gate:
the gate follows VIN (M7's mirror and the pass's C_gs tie it there), and
while the gate follows VIN exactly the pass's V_SG does not move and VOUT is
quiet. Cc (16 pF, gate to VOUT) ties the gate to VOUT instead: it divides
the gate between VIN and VOUT, V_SG moves, and g_mp (87 mS) pushes VOUT
after VIN. In the closed form this is the native a2 = g_mp C_m (Cc + C_gd),
17 times the pass's own C_gd term (model/closed_form.py).

Table: `signoff sim signoff/napreg.toml model --corner tt --samples 0 -j 1`
at commit c4b1d98, drawn cells extracted (ea1, ea2 as drawn in 405c563 with
Cc on the gate, FFC, divider), the rest schematic; VOUT/VIN in dB, the peak
over 10 Hz - 10 MHz (100 points a decade) and where; f_u and the phase
margin of the model's loop gain at 10 mA, opened at ea1's pair gate (the
pair senses a driven test node in place of fb, fb keeps all its elements:
a gate input, so the opening changes no load; T = -v_fb). The stab bench
(transistors, same CI on 405c563) gives 68.8 deg at tt, 10 mA, the model
69.1 deg.

| lever | 100 kHz (dB) | 1 MHz (dB) | peak (dB) at (kHz) | f_u (MHz) | phase margin (deg) |
|---|---|---|---|---|---|
| built | -54.04 | -5.51 | +0.26 at 10000 | 0.643 | 69.1 |
| cbuf_ideal | -44.96 | -13.66 | -13.10 at 1318 | 0.643 | 69.2 |
| cbuf_a | -45.24 | -14.60 | -14.25 at 1288 | 0.613 | 71.9 |
| cbuf_b | -45.25 | -13.62 | -12.94 at 1413 | 0.627 | 70.4 |
| cc_half | -50.15 | -9.86 | +0.13 at 10000 | 0.658 | 75.5 |
| cm_x0p7 | -53.92 | -5.33 | +0.95 at 2455 | 0.886 | 61.5 |
| cm_x1p5 | -47.30 | -6.12 | +0.24 at 10000 | 0.438 | 75.6 |
| pass_gds | -54.10 | -5.61 | +0.26 at 10000 | 0.643 | 69.2 |
| pass_long | -53.02 | -4.58 | +0.56 at 3548 | 0.641 | 67.5 |
| dec_50p | -54.04 | -5.49 | +0.32 at 10000 | 0.643 | 69.0 |
| dec_100p | -54.04 | -5.47 | +0.37 at 9333 | 0.644 | 69.0 |
| ffc_off | -43.95 | -7.26 | +0.27 at 10000 | 0.643 | 69.1 |
| ffc_gmf3_0 | -43.97 | -6.84 | +0.23 at 10000 | 0.643 | 69.1 |
| ffc_k_x0p5 | -48.85 | -6.63 | +0.27 at 10000 | 0.646 | 70.2 |
| ffc_k_x2 | -43.95 | -3.28 | +0.32 at 2630 | 0.633 | 67.2 |
| cbuf_ideal_ffc_off | -60.14 | -28.47 | -22.98 at 3548 | 0.643 | 69.2 |
| cbuf_b_ffc_off | -58.98 | -24.92 | -16.91 at 5248 | 0.627 | 70.4 |
| cbuf_ideal_ffc_k | -61.04 | -27.71 | -22.29 at 2884 | 0.648 | 71.5 |
| cbuf_b_ffc_k | -60.58 | -23.96 | -16.68 at 4898 | 0.631 | 72.6 |

The same command at d7f9ccc (ea2's s8 read as drawn, so cbuf_a and cbuf_b
keep XM9's g_ds9, C_gd9 and XM8's g_ds8 as read) moves the buffered rows by
up to 0.24 dB at 1 MHz and 0.8 dB in the peak (cbuf_b with the FFC off:
-16.1 dB, now at 10 MHz), the others by 0.01 dB; the rows model_psr,
model_psr_curve, model_vout and model_noise read 0.075 dB, 0.123 dB,
7.7e-5 % and 0.039 dB there (0.076, 0.124, 7.7e-5, 0.039 at c4b1d98).

Lever settings: cbuf_ideal Cc through an ideal current buffer (Cc from
VOUT to a node at ground, its current s Cc v_out into the gate); cbuf_a and
cbuf_b Cc from VOUT to s8 with XM9 8u/1u ng=4 (g_m9 + g_mb9 214 uS, C_s8
21 fF) and 32u/0.5u ng=8 (473 uS, 33 fF), read from a scratch op of the
XM8-XM9 stack at the regulator's nb, nc and gate voltages (tt, schematic,
19.5 uA, no layout), g_ds9 set so the stack's output conductance is the
g_o2g the ea2 bench read; cc_half Cc x 0.5; cm_x0p7 / cm_x1p5 Cm x 0.7 /
x 1.5; pass_gds the pass's g_ds / 10 alone, pass_long g_ds / 10 as a device
3 x longer and 3 x wider (same W/L, g_m kept): gate area x 9 (C_gs, C_mp),
edges x 3 (C_gd, C_ds); dec_50p / dec_100p +50 / +100 pF on VOUT in the
macro, 0.033 / 0.066 mm2 of cap_cmim at 1.5 fF/um2 (Cc's density as read);
ffc_off the FFC's output on AC ground; ffc_gmf3_0 its Mp3 at zero;
ffc_k_x0p5 / ffc_k_x2 the FFC's k (k = C_f g_mf3 C_o / (G_p1 G_d3),
2.51e-19 A s^2/V as read at tt) x 0.5 / x 2 by C_o; cbuf_*_ffc_off the
buffered forms with the FFC off; cbuf_*_ffc_k with the k (by C_o, in steps
of 0.01) that makes VOUT/VIN at 100 kHz smallest: x 0.07 (ideal buffer),
x 0.10 (cbuf_b) of the k as built.

What the table says, at tt and 10 mA:

1. The current buffer is the lever: at 1 MHz -13.6 to -14.6 dB against
   -5.5 dB as built, the peak from +0.26 dB (10 MHz, the band's edge) to
   -12.9 to -14.2 dB (1.3 to 1.4 MHz), with f_u and the margin as built
   (0.61 to 0.64 MHz, 69 to 72 deg): Cc's current still closes the inner
   loop (it stays in b2 and b3), it no longer ties the gate to VOUT. The
   first transistor run of the draft (tt, schematic) gave psr_1m -14 dB
   and 100 kHz -45 dB with the FFC, -59 dB without it: the model gives
   -13.6 / -45.2 / -59.0 dB (cbuf_b).
2. With the buffer the FFC as built costs rejection everywhere above
   10 kHz: 14 dB at 100 kHz (-59.0 off, -45.2 on) and 11 dB at 1 MHz
   (-24.9 off, -13.6 on); the peak is the FFC's (-16.9 dB off, -12.9 on).
   Why: the FFC injects -w^2 k v_in into fb, tuned against the native
   s^2 term g_mp C_m (Cc + C_gd); the buffer takes Cc out of that term, so
   the native term at 100 kHz is 15 dB smaller and no longer s^2: its
   phase is -150 deg where the FFC's part of VOUT is at -27 deg (123 deg
   apart, not 180). Scaling k alone gets at best 1.6 dB (cbuf_b, k x 0.10:
   -60.6 dB against -59.0 off) and 0.9 dB with the ideal buffer. So with
   the buffer the row ffc_gain_100k (>= 3 dB) is not reachable by k
   alone in the model at tt; the FFC's phase at 100 kHz (its roll-off, or
   a first-order part) has to change with it, or the FFC comes out.
3. Cc halved: 1 MHz -9.9 dB (4.4 dB better) but 100 kHz 3.9 dB worse
   (-50.2) and the peak unchanged at the band's edge; margin 75 deg.
4. f_u: Cm x 0.7 moves f_u to 0.89 MHz but 1 MHz only to -5.3 dB and the
   peak up to +0.95 dB (margin 61.5 deg); Cm x 1.5 costs 6.7 dB at 100 kHz.
   Moving f_u does not reach the path: above f_u it is Cc, not the loop.
5. The pass's length: its g_ds is not the path (g_ds / 10: 0.1 dB); a
   longer device's larger C_gs and channel share make it worse (1 MHz
   -4.6 dB, 100 kHz 1 dB worse).
6. Decoupling in the macro does nothing here: VOUT is held to the gate by
   g_mp (87 mS), and a capacitor only competes with that once w C >> g_mp,
   14 nF at 1 MHz. +100 pF (0.066 mm2): 1 MHz -5.47 dB against -5.51.
7. The FFC as built: at 1 MHz it costs 1.7 dB (-7.3 off, -5.5 on), k x 2
   makes it -3.3 dB, k x 0.5 halves its 100 kHz gain (-48.9 dB).

With the buffer, what is left at 1 MHz (model, cbuf_b with the FFC off,
parameters of CI on 405c563 at tt, a scratch run): the pass's own C_gd
(without it -29.4 dB against -24.9) and the bias lines' ripple on nb and nc
(with quiet lines -30.6 dB). s8 follows XM9's gate nc, so nc's ripple
reaches VOUT through Cc in the buffered form: the nodal model keeps it,
the closed form does not.

### The levers on the design as built (issue 13), every corner

The model bench of CI on dd20568 (.ci/run on a clean clone; drawn cells
extracted, the rest schematic; 10 mA) prints the lever_* figures at every
corner on the built design, whose Cc already feeds XM9's source: "built" is
the design, each other line changes one element of it as in the settings
below (cbuf_ideal puts an ideal buffer in XM9's place; cc_half, cm_x0p7 and
cm_x1p5 scale Cc and Cm; dec_* add capacitance on VOUT; ffc_* change the
FFC). Transcribed from the four corners' command.log:

| lever | tt: 100 kHz / 1 MHz / peak (dB) | ss_cold: 100 kHz / 1 MHz / peak (dB) | ss_hot: 100 kHz / 1 MHz / peak (dB) | ff_hot: 100 kHz / 1 MHz / peak (dB) |
|---|---|---|---|---|
| built | -62.7 / -27.2 / -16.9 | -57.1 / -24.1 / -15.1 | -54.7 / -21.0 / -13.8 | -66.8 / -29.6 / -16.7 |
| cbuf_ideal | -62.4 / -27.6 / -17.7 | -56.1 / -24.2 / -17.1 | -61.3 / -23.9 / -16.1 | -65.9 / -29.8 / -16.7 |
| cbuf_a | -63.0 / -27.2 / -14.9 | -57.2 / -24.0 / -13.0 | -53.4 / -20.5 / -12.0 | -67.1 / -29.5 / -14.9 |
| cbuf_b | -62.7 / -27.2 / -17.0 | -57.2 / -24.0 / -15.6 | -53.5 / -20.3 / -14.6 | -67.1 / -29.6 / -16.6 |
| cc_half | -62.6 / -27.8 / -14.2 | -56.9 / -24.6 / -12.7 | -59.3 / -23.0 / -11.5 | -66.5 / -30.1 / -13.7 |
| cm_x0p7 | -64.3 / -27.6 / -16.7 | -58.9 / -24.5 / -14.9 | -59.0 / -22.1 / -13.7 | -69.6 / -30.7 / -16.3 |
| cm_x1p5 | -60.0 / -27.1 / -17.1 | -54.1 / -23.9 / -15.3 | -50.4 / -20.5 / -14.0 | -63.0 / -28.6 / -16.9 |
| pass_gds | -62.6 / -27.5 / -17.5 | -57.2 / -24.9 / -16.4 | -55.4 / -22.0 / -15.7 | -66.8 / -29.9 / -17.2 |
| pass_long | -61.6 / -21.4 / -6.5 | -54.9 / -18.5 / -5.4 | -51.5 / -16.5 / -4.5 | -63.4 / -23.2 / -6.4 |
| dec_50p | -62.7 / -27.2 / -16.6 | -57.1 / -24.1 / -14.8 | -54.7 / -21.0 / -13.5 | -66.8 / -29.6 / -16.3 |
| dec_100p | -62.7 / -27.2 / -16.3 | -57.1 / -24.1 / -14.6 | -54.7 / -21.0 / -13.1 | -66.8 / -29.6 / -16.0 |
| ffc_off | -61.8 / -28.8 / -17.0 | -55.1 / -24.7 / -15.2 | -51.5 / -20.7 / -13.9 | -63.6 / -30.0 / -16.8 |
| ffc_gmf3_0 | -61.6 / -28.8 / -17.1 | -55.0 / -24.6 / -15.2 | -51.5 / -20.6 / -13.9 | -63.6 / -30.0 / -16.8 |
| ffc_k_x0p5 | -63.0 / -28.4 / -17.0 | -56.4 / -24.7 / -15.2 | -53.0 / -20.9 / -13.9 | -65.6 / -30.2 / -16.7 |
| ffc_k_x2 | -59.2 / -24.3 / -16.8 | -56.1 / -21.9 / -15.1 | -58.8 / -20.7 / -13.8 | -64.6 / -27.0 / -16.5 |
| cbuf_ideal_ffc_off | -62.2 / -30.0 / -17.8 | -56.9 / -26.9 / -17.2 | -59.8 / -25.6 / -16.1 | -65.0 / -31.5 / -16.9 |
| cbuf_b_ffc_off | -61.8 / -28.7 / -17.1 | -54.9 / -24.4 / -15.6 | -50.5 / -19.9 / -14.6 | -63.5 / -29.8 / -16.8 |
| cbuf_ideal_ffc_k | -63.1 / -29.1 / -17.7 | -57.0 / -26.4 / -17.2 | -61.8 / -24.6 / -16.1 | -66.3 / -30.8 / -16.8 |
| cbuf_b_ffc_k | -63.1 / -28.0 / -17.0 | -57.4 / -23.5 / -15.5 | -57.6 / -20.2 / -14.5 | -67.2 / -29.2 / -16.6 |

| lever | tt: f_u (MHz) / PM (deg) | ss_cold: f_u (MHz) / PM (deg) | ss_hot: f_u (MHz) / PM (deg) | ff_hot: f_u (MHz) / PM (deg) |
|---|---|---|---|---|
| built | 0.87 / 74.5 | 0.75 / 73.8 | 0.69 / 74.7 | 1.04 / 73.9 |
| cbuf_ideal | 0.88 / 74.0 | 0.76 / 73.2 | 0.70 / 74.2 | 1.05 / 73.5 |
| cbuf_a | 0.86 / 75.1 | 0.74 / 74.3 | 0.68 / 75.1 | 1.02 / 74.6 |
| cbuf_b | 0.87 / 74.5 | 0.75 / 73.7 | 0.69 / 74.6 | 1.03 / 73.9 |
| cc_half | 0.89 / 78.6 | 0.77 / 78.1 | 0.71 / 78.9 | 1.06 / 78.0 |
| cm_x0p7 | 1.20 / 68.7 | 1.04 / 67.9 | 0.96 / 69.1 | 1.44 / 67.9 |
| cm_x1p5 | 0.59 / 79.4 | 0.51 / 78.9 | 0.47 / 79.5 | 0.70 / 79.0 |
| pass_gds | 0.87 / 74.6 | 0.75 / 74.0 | 0.69 / 75.1 | 1.04 / 74.0 |
| pass_long | 0.87 / 72.1 | 0.75 / 71.4 | 0.69 / 72.4 | 1.04 / 71.1 |
| dec_50p | 0.87 / 74.5 | 0.75 / 73.8 | 0.69 / 74.7 | 1.04 / 73.9 |
| dec_100p | 0.87 / 74.4 | 0.75 / 73.8 | 0.69 / 74.7 | 1.04 / 73.9 |
| ffc_off | 0.87 / 74.5 | 0.75 / 73.8 | 0.69 / 74.7 | 1.04 / 73.9 |
| ffc_gmf3_0 | 0.87 / 74.5 | 0.75 / 73.8 | 0.69 / 74.7 | 1.04 / 73.9 |
| ffc_k_x0p5 | 0.87 / 74.7 | 0.75 / 74.0 | 0.69 / 74.9 | 1.04 / 74.1 |
| ffc_k_x2 | 0.87 / 74.1 | 0.75 / 73.4 | 0.69 / 74.3 | 1.03 / 73.6 |
| cbuf_ideal_ffc_off | 0.88 / 74.0 | 0.76 / 73.2 | 0.70 / 74.2 | 1.05 / 73.5 |
| cbuf_b_ffc_off | 0.87 / 74.5 | 0.75 / 73.7 | 0.69 / 74.6 | 1.03 / 73.9 |
| cbuf_ideal_ffc_k | 0.88 / 74.2 | 0.76 / 73.5 | 0.70 / 74.3 | 1.05 / 73.6 |
| cbuf_b_ffc_k | 0.87 / 74.6 | 0.75 / 73.6 | 0.69 / 74.2 | 1.03 / 73.9 |

Why this form: on the Miller design (table above, tt) only the current
buffer moved 1 MHz and the peak (-5.5 to -13.6 dB and +0.3 to -12.9 dB);
moving f_u (Cm), a longer pass device and decoupling on VOUT moved them by
under 1 dB or made them worse, and doubling the FFC made 1 MHz worse. On the
built design the table shows what is left: Cm x0.7 would gain 1.6 to 4.3 dB
at 100 kHz for 5 to 6 deg of margin; decoupling still does nothing for
rejection (it is there for the 100 ns load edges); the FFC adds 0.9 to 3.2 dB
at 100 kHz (built against ffc_off) and costs 0.4 to 1.6 dB at 1 MHz (gains
0.3 dB at ss_hot).

### The model on Cc through XM9 (issue 13, the sizes as built)

ea2 is now read as drawn: s8 (XM9's source, XM8's drain) is a node with
g_m9, g_mb9, g_ds9, XM9's C_gs9 (nc - s8) and C_gd9 (nc - gate), XM8's g_ds8
and g_msk, and C_s8; Cc is read at both places (C_c gate to VOUT, C_c8 VOUT
to s8), so one reading serves both netlists (on the ea2 of 405c563 C_c8
reads 0). The closed form carries the buffered Cc as C_b (closed_form.py).

Runs: `signoff sim signoff/napreg.toml model --corner C --schematic
--samples 0 -j 1` at commit d7f9ccc, with the sizes of the sizes as built copied in
for these runs only (spice/napreg_ea2.sp: Cc 8 pF VOUT to s8, XM9 32u/0.5u
ng=8; napreg_ea1.sp: Cm 12 pF; napreg_ffc.sp: C_o 40 fF; benches/psr.sp and
noise.sp with the operating points' load BL), every cell schematic, 10 mA.

| corner | PSR 100 kHz model / transistors (dB) | psr_err_db | curve error 10 kHz-10 MHz (dB, deg) | FFC off, model / transistors (dB) | 1 MHz model / transistors (dB) | noise model / .noise (uVrms), vn_err_db | f_u (MHz), margin (deg), model | peak, model (dB at kHz) |
|---|---|---|---|---|---|---|---|---|
| tt | -62.67 / -62.66 | 0.011 | 0.28, 1.0 | -61.71 / -61.66 | -25.85 / -25.76 | 76.6 / 76.8, 0.022 | 0.867, 74.8 | -13.7 at 10000 |
| ss_cold | -55.89 / -55.80 | 0.086 | 0.25, 1.7 | -54.23 / -54.07 | -18.77 / -18.53 | 68.2 / 68.5, 0.033 | 0.752, 74.2 | -10.5 at 4786 |
| ff_hot | -66.13 / -65.96 | 0.17 | 0.22, 1.5 | -63.15 / -63.14 | -26.55 / -26.49 | 82.7 / 82.9, 0.020 | 1.037, 74.3 | -13.0 at 10000 |

Lever table at tt on these sizes (same run). "built" is now the buffered
circuit; cbuf_a / cbuf_b put the scratch op's XM9 (g_m9, C_s8 of the Levers
text, C_gs9 folded into C_s8) in place of the one read, cbuf_ideal lumps the
sink again and takes Cc through an ideal buffer; k is the FFC's as built
(C_o 40 fF: 2.56e-20 A s^2/V):

| lever | 100 kHz (dB) | 1 MHz (dB) | peak (dB) at (kHz) | f_u (MHz) | phase margin (deg) |
|---|---|---|---|---|---|
| built | -62.67 | -25.85 | -13.74 at 10000 | 0.867 | 74.8 |
| cbuf_ideal | -62.57 | -27.84 | -17.87 at 10000 | 0.879 | 74.4 |
| cbuf_a | -62.93 | -25.66 | -12.53 at 10000 | 0.856 | 75.5 |
| cbuf_b | -62.68 | -25.57 | -12.33 at 10000 | 0.868 | 74.9 |
| cc_half | -62.64 | -27.17 | -11.98 at 10000 | 0.887 | 79.0 |
| cm_x0p7 | -64.41 | -26.36 | -13.54 at 10000 | 1.202 | 69.2 |
| cm_x1p5 | -59.87 | -25.67 | -13.90 at 10000 | 0.589 | 79.6 |
| pass_gds | -62.61 | -26.09 | -14.10 at 10000 | 0.867 | 74.9 |
| pass_long | -61.48 | -20.87 | -5.65 at 10000 | 0.866 | 72.5 |
| dec_50p | -62.67 | -25.85 | -13.43 at 10000 | 0.868 | 74.8 |
| dec_100p | -62.67 | -25.85 | -13.11 at 10000 | 0.868 | 74.8 |
| ffc_off | -61.71 | -27.74 | -13.85 at 10000 | 0.867 | 74.8 |
| ffc_gmf3_0 | -61.56 | -27.69 | -13.85 at 10000 | 0.867 | 74.8 |
| ffc_k_x0p5 | -62.89 | -27.01 | -13.79 at 10000 | 0.867 | 75.0 |
| ffc_k_x2 | -59.35 | -23.28 | -13.66 at 10000 | 0.867 | 74.5 |
| cbuf_ideal_ffc_off | -62.31 | -30.08 | -17.99 at 10000 | 0.879 | 74.4 |
| cbuf_b_ffc_off | -61.66 | -27.45 | -12.41 at 10000 | 0.868 | 74.9 |
| cbuf_ideal_ffc_k | -63.23 | -29.23 | -17.92 at 10000 | 0.879 | 74.6 |
| cbuf_b_ffc_k | -62.98 | -26.30 | -12.35 at 10000 | 0.868 | 75.0 |

What it says:
- The FFC gives little at 100 kHz on these sizes: model FFC off against on
  0.96 dB at tt, 1.65 dB at ss_cold, 2.98 dB at ff_hot (transistors: 1.00,
  1.73, 2.82 dB). The best k alone (C_o scaled in steps of 0.01) gives
  1.27 dB at tt (k x 0.69), 1.76 dB at ss_cold (x 1.44) and 3.2 dB at ff_hot
  (x 1.27): the row ffc_gain_100k (>= 3 dB) is out of reach at tt and
  ss_cold by k alone, for the reason in the Levers text (the native term
  left is a1's and a0's, not s^2).
- At 1 MHz what is left at tt (scratch on this run's parameters, FFC off,
  -27.7 dB): the pass's own C_gd (without it -33.7 dB), then the ripple of
  the bias lines nc (quiet: -29.6 dB; s8 follows nc through C_gs9 and Cc
  carries it to VOUT) and nb (-29.4 dB). The pass's length is the worst
  lever here (pass_long: 1 MHz -20.9 dB, peak -5.7 dB): a longer device's
  larger C_gd.
- Cm x 0.7 moves f_u to 1.2 MHz at 69 deg and gains 1.7 dB at 100 kHz and
  0.5 dB at 1 MHz; Cc halved gains 1.3 dB at 1 MHz and costs 1.8 dB of the
  peak; decoupling stays without effect.

### The margin with every loop opened at the pass device's drain (issue 19)

The stab bench's break pd opens every loop at once, at the pass device's
drain; in the model that is regulator.pass_return_ratio (the drain current
replaced by a unit current into VOUT, VIN quiet), read over every crossing
by meas/stab.py, and each lever prints it as lever_<name>_pd_pm_deg with the
crossing that sets it (lever_<name>_pd_fpm_mhz).

Table: the model with the parameters of `make model` (the four corners, one
after the other) on the circuit of a7823e4 (Cc 8 pF through XM9 32u/0.5u,
no Cd, no Cn; drawn cells extracted, the rest schematic), 2026-12-25, 10 mA:
the margin at the drain in degrees @ the crossing in MHz, VOUT/VIN at
100 kHz / 1 MHz in dB at tt and ss_hot, and the loop gain's margin at ea1's
pair gate at tt. "chosen" is 1.5 pF from the gate to VOUT (Cd), Cc x 0.75
and XM9 x 1.3 together, the change that was then built.

| lever | tt | ss_cold | ss_hot | ff_hot | tt 100k / 1M | ss_hot 100k / 1M | fb margin, tt |
|---|---|---|---|---|---|---|---|
| built | 27.3 @ 48 | 33.2 @ 46 | 36.7 @ 41 | 28.1 @ 48 | -62.7 / -27.2 | -54.7 / -21.0 | 74.5 |
| cd_plus_1p | 47.8 @ 51 | 53.8 @ 50 | 55.7 @ 43 | 47.0 @ 51 | -62.6 / -24.0 | -53.1 / -18.7 | 73.4 |
| cc_x0p75 | 29.6 @ 48 | 35.2 @ 46 | 38.8 @ 41 | 30.7 @ 48 | -62.6 / -27.5 | -56.9 / -22.0 | 76.4 |
| cc_half | 33.8 @ 48 | 38.9 @ 46 | 42.7 @ 41 | 35.4 @ 47 | -62.6 / -27.8 | -59.3 / -23.0 | 78.6 |
| xm9_x1p3 | 28.5 @ 52 | 33.4 @ 50 | 36.9 @ 44 | 29.7 @ 52 | -62.6 / -27.2 | -54.7 / -21.0 | 74.4 |
| cn_3p | 30.0 @ 47 | 35.5 @ 45 | 39.1 @ 40 | 31.1 @ 47 | -61.3 / -25.6 | -52.4 / -19.0 | 72.3 |
| gm5_x0p8 | 30.3 @ 47 | 36.1 @ 45 | 39.7 @ 40 | 31.1 @ 47 | -61.4 / -25.5 | -52.2 / -18.8 | 72.2 |
| chosen | 56.3 @ 58 | 61.0 @ 56 | 62.7 @ 49 | 55.9 @ 57 | -62.3 / -23.0 | -53.9 / -18.3 | 74.7 |

The model reads the drain's margin 2.5 to 3.5 deg under the transistors
before the change (tt 27.3 against 30.3 deg extracted, ff_hot 28.1 against
31.6) and 3 to 7 deg under them with the change (chosen against 59.5 to
69.4 deg, stab, schematic).

- At 10 mA the fast loop crosses at 40 to 55 MHz, far above the buffer's
  pole (g_m9/(2 pi Cc), ~9 MHz): Cc's current is g_m9 v_out there, and the
  path through Cm gives another flat g_m2 v_out, so the loop is two
  integrators (gate, VOUT) with flat feedback. Only a direct share from the
  gate to VOUT adds the derivative feedback that is missing (cd_plus_1p,
  +19 to +20 deg); every other lever moves it 2 to 6 deg.
- That share ties the gate to VOUT, the mechanism of R4-3: VOUT/VIN at 1 MHz
  rises 2 to 3 dB; Cc x 0.75 and XM9 wider give a little of it back.
- There are no 0.1 mA parameters (Levers, above), so the light-load side was
  ranked on the transistors (stab, break pd, schematic, 0.1 mA at tt and
  ss_cold; docs/failures.md, issue 19): with Cd 1.5 pF alone 39.8 to
  40.7 deg, with Cc 6 pF as well 43.8 to 43.9, with XM9 128u as well 47.6
  to 47.7, with Cn 3 pF as well 51.5 to 52.0; with Cd 1 pF, Cc 6 pF and
  XM9 128u 45.3 (ss_cold), with Cn 3 pF as well 49.3 to 50.2. Built: Cd
  1.5 pF, Cc 6 pF, XM9 128u (Cn slowed ea1 on load releases: release_dip
  80.7 mV at tt, 1.9 V, extracted).

## What building it showed

- The bias lines as independent Thevenin sources (each line's open-circuit
  ripple from an unloaded bias bench) put nb's ripple 5 dB low at 100 kHz
  at ss_cold: pb's loads change VIN - pb, and m4 copies that into nb. The
  bias cell is now a three-port of its lines.
- With every loop block right, the model still read 1 dB low at 100 kHz and
  22 deg off from 10 to 30 kHz at ss_cold: the PG comparator's input pair
  sits on the divider's tap, one unit above fb, and its common source follows
  VIN there. A scratch run of psr at ss_cold with the tap held by a source
  in place of the comparator read -49.64 dB against -48.69: the comparator
  costs about 1 dB of PSR at 100 kHz at that corner. It is now in the model
  (benches/model_pgc.sp); the cure in the circuit (a comparator that does not
  load the tap with a VIN-coupled gate) is the designers'.
- The FFC's C_f read at 10 MHz came 3 % low (d3 swings there and Mp3's C_gd
  feeds it back into gp); C_gd3 is now an element and C_f is read at 100 kHz.
- ea1's tail node carries the tail's ripple into fb through M1's C_gs; with
  pb following VIN it is small, but at ss_hot (VIN - pb at -44 dB) it moved
  the 10 kHz PSR by 1 dB: tau_fb.
- The divider's fb noise read with the tap held counted the tap unit's
  thermal current (3 kohm): 116 uVrms of "divider" noise at ss_cold. The tap
  is left free for the noise run.
