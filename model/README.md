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

KCL at vref, pb, nb, nc, n1d, n1, d5, gate, vout, pgtap, fb, gp, d3; VIN is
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
| | r_o2: g_o2v to VIN, g_o2g to ground; C_g2v, C_g2g | gate | gate per v_in less M7's share; gate's admittance |
| | Cc | gate - vout | gate per v_vout |
| | sink g_msk v_nb, g_mnc v_nc | gate -> gnd | gate per v_nb, v_nc |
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
M7 = 2 x M6, Mp3 = 4 x Mp1, and the pair's half of g_m1 into n1d. The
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
