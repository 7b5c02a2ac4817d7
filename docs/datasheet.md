# napreg datasheet

napreg is a capless low-dropout regulator hard macro on IHP SG13G2. It turns
a noisy 1.5 to 1.9 V analog rail (VIN) into a clean 1.2 V supply (VOUT) for
0.1 to 10 mA into 50 pF of on-die load, for the clock and CDR blocks of an
optical-link transceiver. Its headline is supply rejection at 100 kHz and
10 mA: a nested-Miller error amplifier whose inner compensation is fed back
through a current buffer (Cc from VOUT to the source of the second stage's
sink cascode) with a small direct share (Cd, VOUT to the pass gate) for the
fast loop around the pass device, with
feedback-factor control (FFC), an injection into the feedback node that
rises as s^2. EN powers everything down and discharges VOUT; PG, filtered by a
digital power-good filter on CLK, marks the end of wake-up.

Every figure below names the run that made it and its view: the model, the
transistors with the drawn core (error amplifier, FFC, divider) extracted and
the rest schematic, or the PG filter's RTL, routed netlist or routed layout.

## Pins and conditions of use

| pin | range | use |
|---|---|---|
| VIN | 1.5 to 1.9 V | analog rail; everything analog runs from it. May rise last (EN, VDDD and VREF up): an under-voltage lockout holds the loop, the soft start and PG until VIN passes 1.38 to 1.40 V (back under 1.34 to 1.36 V it locks out again); VOUT then peaks at 1.2023 V at most |
| VSS | 0 | one ground |
| VDDD | 1.2 V +-10 % | always-on logic supply: EN, PG, CLK, the PG filter |
| VREF | 0.6 V, gate input | from the SoC's bandgap; must have settled (within 1 %) before EN rises; a VREF that arrives after EN starts the loop as EN does (the VREF detector holds the loop and PG until it is there) |
| EN | VDDD logic | high: on; low: every block off, VOUT discharged (22 to 65 uA), PG low at once. EN stays low until VDDD and CLK are up, and goes low before CLK stops |
| CLK | 156.25 MHz, VDDD logic | the PG filter's clock; must come from a block that napreg does not supply. With CLK stopped PG stays low (or falls without CLK when VOUT fails) |
| VOUT | 1.2 V, 0.1 to 10 mA | 50 pF on-die load outside the macro; no output capacitor pin. A short to VSS is limited (rows ilim, isc) and survived; VOUT is back within 2 % after it (t_recover) but overshoots on the way (vout_peak_short, open on signoff/pending). Fast VIN edges (100 mV in 10 ns, 400 mV in 100 ns) pass to VOUT above the loop's bandwidth (line_vout_max). Figures: the table below |
| PG | VDDD logic | high once VOUT is within 2 % after wake-up: the comparator trips at 95.4 to 95.5 % of VOUT and the filter holds PG low until that has lasted 320 CLK periods (2.048 to 2.054 us); falls at once, without CLK, at 86.6 to 87.0 % (a dip to 84 % lasting 1 us is flagged at every corner) or when EN falls; holds through the specification's load step and release and through 100 mV VIN steps in 10 ns |

Temperature -40 to 105 C. No trim: every error is untrimmed.

## Figures

The phase margin (phase_margin, mc_phase_margin) is read with the loop
broken at the pass device's drain, the one wire that every loop passes, as
the least margin over every unity crossing of the return ratio there (stab
bench, double injection).

<!-- table -->
Figures from CI (.ci/run, signoff run signoff/napreg.toml) on a clean clone of 3a2805b, 2026-12-25. Worst is over the row's corners (and its loads or 30 mismatch samples).

| row | limit | tt | worst (where) | unit | view |
|---|---|---|---|---|---|
| vout_min | >= 1.164 | 1.2 | 1.199 (ff_hot vdd=1.5) | V | transistors: drawn core extracted, rest schematic |
| vout_max | <= 1.236 | 1.2 | 1.2 (tt vdd=1.5) | V | transistors: drawn core extracted, rest schematic |
| psr_100k | <= -36 | -62.05 | -53.19 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| psr_100k_stretch | <= -40 (stretch) | -62.05 | -53.19 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| phase_margin | >= 45 | 47.3 | 47.14 (ss_hot iload=100u) | deg | transistors: drawn core extracted, rest schematic |
| undershoot | <= 120 | 33.91 | 45.68 (ss_hot) | mV | transistors: drawn core extracted, rest schematic |
| iq | <= 220 | | not measured | uA | transistors: drawn core extracted, rest schematic |
| ipd | <= 2 | 0.1868 | 0.8781 (ff_hot temp=105) | uA | transistors: drawn core extracted, rest schematic |
| wake_settle | <= 10 | 3.981 | 5.349 (ss_cold iload=100u) | us | transistors: drawn core extracted, rest schematic |
| wake_pg | <= 10 | 6.153 | 7.593 (ss_cold iload=100u) | us | transistors: drawn core extracted, rest schematic |
| pg_marks_wake | >= 0 | 2149 | 2104 (ff_hot iload=10m) | ns | transistors: drawn core extracted, rest schematic |
| mc_vout_min | >= 1.152 |  | 1.196 (ss_cold vdd=1.5 sample 18) | V | transistors: drawn core extracted, rest schematic |
| mc_vout_max | <= 1.248 |  | 1.205 (ss_cold vdd=1.5 sample 2) | V | transistors: drawn core extracted, rest schematic |
| mc_phase_margin | >= 40 |  | 46.72 (ss_cold iload=100u vdd=1.5 sample 11) | deg | transistors: drawn core extracted, rest schematic |
| noise_stretch | <= 100 (stretch) | 75.63 | 89.47 (ss_hot) | uVrms | transistors: drawn core extracted, rest schematic |
| lv_stress | <= 1.32 | 0.9218 | 0.9511 (ff_hot vdd=1.9) | V | transistors: drawn core extracted, rest schematic |
| bias_start | >= 1 | 5.153 | 3.754 (ss_cold) | uA | transistors: drawn core extracted, rest schematic |
| bias_start_time | <= 2 | 0.3293 | 0.3979 (ss_cold) | us | transistors: drawn core extracted, rest schematic |
| function_tt | <= 3 | 0.005812 | 0.005812 (tt) | % | transistors: drawn core extracted, rest schematic |
| function | <= 3 | 0.005812 | 0.06307 (ff_hot) | % | transistors: drawn core extracted, rest schematic |
| model_psr | <= 3 | 0.068 | 0.1146 (ss_cold) | dB | model against transistors (drawn core extracted) |
| pgf_bench | <= 0 | 0 | 0 (tt) |  | RTL and routed netlist, Icarus |
| pgf_bench_checks | >= 200 | 3.505e+05 | 3.505e+05 (tt) |  | RTL and routed netlist, Icarus |
| pgf_reset | <= 0 | 0 | 0 (tt) |  | RTL and routed netlist, Icarus |
| pgf_route | <= 0 | 0 | 0 (tt) |  | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_period | <= 6.4 | 6.4 | 6.4 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_derate | >= 5 | 5 | 5 (tt) | % | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_setup_slow | >= 0 | 5.276 | 5.276 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_hold_slow | >= 0 | 0.2951 | 0.2951 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_setup_fast | >= 0 | 5.934 | 5.934 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_hold_fast | >= 0 | 0.1229 | 0.1229 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| vout_peak | <= 1.26 | 1.2 | 1.2 (ss_hot iload=100u) | V | transistors: drawn core extracted, rest schematic |
| vout_peak_tran | <= 1.26 | 1.22 | 1.23 (ss_hot) | V | transistors: drawn core extracted, rest schematic |
| ffc_gain_100k | >= 3 | 2.974 | 2.201 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| ffc_gain_200k | >= 3 | 3.455 | 2.637 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| psr_10k | <= -50 | -77.39 | -72.12 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| mc_psr_100k | <= -36 |  | -55.01 (ss_cold sample 15) | dB | transistors: drawn core extracted, rest schematic |
| psr_1m | <= -20 (stretch) | -22.64 | -17.37 (ss_hot iload=10m) | dB | transistors: drawn core extracted, rest schematic |
| psr_max | <= -10 (stretch) | -7.656 | -7.282 (ss_cold iload=100u) | dB | transistors: drawn core extracted, rest schematic |
| psr_1m_band | <= -10 | -22.64 | -17.37 (ss_hot iload=10m) | dB | transistors: drawn core extracted, rest schematic |
| psr_peak | <= -6 | -7.656 | -7.282 (ss_cold iload=100u) | dB | transistors: drawn core extracted, rest schematic |
| psr_100k_margin | <= -46 | -62.05 | -53.19 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| mc_psr_100k_margin | <= -40 |  | -55.01 (ss_cold sample 15) | dB | transistors: drawn core extracted, rest schematic |
| fast_vout_max | <= 1.32 | 1.256 | 1.314 (ss_hot vdd=1.5) | V | transistors: drawn core extracted, rest schematic |
| fast_drop | <= 200 | 131.8 | 159.4 (ss_hot vdd=1.5) | mV | transistors: drawn core extracted, rest schematic |
| fast_release_dip | <= 200 | 135.3 | 234.3 (ss_cold vdd=1.9) | mV | transistors: drawn core extracted, rest schematic |
| release_dip | <= 80 | 19.16 | 75.47 (ff_hot vdd=1.9) | mV | transistors: drawn core extracted, rest schematic |
| undershoot_budget | <= 80 | 34.37 | 45.68 (ss_hot vdd=1.5) | mV | transistors: drawn core extracted, rest schematic |
| ffc_gain_1m | >= 3 | -0.6091 | -0.6091 (tt) | dB | transistors: drawn core extracted, rest schematic |
| vref0_pg_low | <= 0.1 |  | 0.0009711 (ss_cold sample 26) | V | transistors: drawn core extracted, rest schematic |
| vdet_threshold | >= 0.2 and <= 0.5 | 0.3299 | 0.4195 (ff_hot) | V | transistors: drawn core extracted, rest schematic |
| psr_100k_ss_1v9 | <= -36 |  | -60.69 (ss_cold vdd=1.9) | dB | transistors: drawn core extracted, rest schematic |
| wake_settle_ss_1v9 | <= 10 |  | 5.116 (ss_cold iload=100u vdd=1.9) | us | transistors: drawn core extracted, rest schematic |
| model_psr_curve | <= 3 | 0.1412 | 0.1897 (ss_cold) | dB | model against transistors (drawn core extracted) |
| model_vout | <= 0.3 | 0.0003438 | 0.0006735 (ss_hot) | % | model against transistors (drawn core extracted) |
| model_noise | <= 1 | 0.03259 | 0.04083 (ss_cold) | dB | model against transistors (drawn core extracted) |
| line_vout_max | <= 1.32 | 1.238 | 1.256 (ss_hot iload=10m) | V | transistors: drawn core extracted, rest schematic |
| line_pg_hold | >= 0.5 | 1 | 1 (ss_hot iload=100u) |  | transistors: drawn core extracted, rest schematic |
| line_ffc_extra | <= 5 | 12.31 | 17.11 (ss_cold iload=100u) | mV | transistors: drawn core extracted, rest schematic |
| ilim | >= 15 | 24.8 | 17.86 (ss_cold vdd=1.9) | mA | transistors: drawn core extracted, rest schematic |
| isc | <= 40 | 26.25 | 36.83 (ff_hot vdd=1.5) | mA | transistors: drawn core extracted, rest schematic |
| t_recover | <= 10 | 0.8071 | 1.23 (ss_cold vdd=1.5) | us | transistors: drawn core extracted, rest schematic |
| pg_short | >= 1 | 1 | 1 (ff_hot vdd=1.5) |  | transistors: drawn core extracted, rest schematic |
| vout_peak_short | <= 1.26 | 1.293 | 1.37 (ss_cold vdd=1.9) | V | transistors: drawn core extracted, rest schematic |
| iq_corners | <= 220 | 170.9 | 215.3 (ff_hot) | uA | transistors: drawn core extracted, rest schematic |
| mc_ilim | >= 15 |  | 16.31 (ss_cold vdd=1.5 sample 17) | mA | transistors: drawn core extracted, rest schematic |
| vout_peak_vinlast | <= 1.26 | 1.2 | 1.203 (ss_cold iload=100u) | V | transistors: drawn core extracted, rest schematic |
| pg_marks_vinlast | >= 0 | 2147 | 2080 (ff_hot iload=10m) | ns | transistors: drawn core extracted, rest schematic |
| uvlo_rise | >= 1.3 and <= 1.46 | 1.39 | 1.4 (ss_hot) | V | transistors: drawn core extracted, rest schematic |
| uvlo_fall | >= 1.25 and <= 1.42 | 1.345 | 1.356 (ff_hot) | V | transistors: drawn core extracted, rest schematic |
| uvlo_hyst | >= 20 | 44.27 | 42.6 (ff_hot) | mV | transistors: drawn core extracted, rest schematic |
| mc_uvlo_rise | >= 1.3 and <= 1.46 |  | 1.41 (ss_cold sample 27) | V | transistors: drawn core extracted, rest schematic |
| mc_uvlo_fall | >= 1.25 and <= 1.42 |  | 1.362 (ss_cold sample 27) | V | transistors: drawn core extracted, rest schematic |
| pgc_rise | >= 94 and <= 96 | 95.44 | 95.53 (ss_hot) | % | transistors: drawn core extracted, rest schematic |
| pgc_fall | >= 85 and <= 89 | 86.75 | 86.96 (ff_hot) | % | transistors: drawn core extracted, rest schematic |
| pgc_dip | >= 1 | 1 | 1 (ff_hot) |  | transistors: drawn core extracted, rest schematic |
| mc_pgc_rise | >= 94 and <= 96 |  | 95.74 (ss_cold sample 29) | % | transistors: drawn core extracted, rest schematic |
| mc_pgc_fall | >= 85 and <= 89 |  | 87.02 (ss_cold sample 1) | % | transistors: drawn core extracted, rest schematic |
| mc_pgc_dip | >= 1 |  | 1 (ss_cold sample 1) |  | transistors: drawn core extracted, rest schematic |
| pg_holds_step | >= 0.9 | 1 | 1 (ff_hot) |  | transistors: drawn core extracted, rest schematic |
| mc_pg_holds_step | >= 0.9 |  | 1 (ss_cold sample 1) |  | transistors: drawn core extracted, rest schematic |
| lv_stress_short | <= 1.32 | 1.23 | 1.287 (ss_hot vdd=1.9) | V | transistors: drawn core extracted, rest schematic |
<!-- /table -->

The model's agreement with the transistors at each corner (model_psr is
|model - transistors| of VOUT/VIN at 100 kHz, 10 mA):

<!-- model -->
| corner | PSR 100 kHz, model / transistors (dB) | psr_err_db | run |
|---|---|---|---|
| tt | -62.12 / -62.05 | 0.07 | CI on 3a2805b (model bench) |
| ss_cold | -55.64 / -55.53 | 0.11 | CI on 3a2805b (model bench) |
| ss_hot | -53.26 / -53.19 | 0.07 | CI on 3a2805b (model bench) |
| ff_hot | -64.91 / -64.84 | 0.08 | CI on 3a2805b (model bench) |

In the same run (model bench, .ci/run on a clean clone of 3a2805b), the
model and the transistors agree within 0.19 dB (model_psr_curve) from 10 kHz
to 10 MHz at every corner, and the output noise within 0.04 dB
(model_noise). The transistors here are the drawn core extracted (C only)
and the other cells' schematics.
<!-- /model -->

The table is signoff's from CI on 3a2805b, the round that damped the fast
loop around the pass device (issue 19). In that run the iq bench's operating
point failed ("timestep too small", node vref) and iq had no figure; the iq
bench now runs with gmin 1e-11 and gave 177.0 uA at tt (signoff sim iq
--corner tt on the working tree after 3a2805b); CI was not rerun.

Open items (signoff/pending): ci_time (CI takes longer than 30 min on 8
cores), ffc_gain_100k and ffc_gain_200k (2.2 to 3.6 dB and 2.6 to 4.2 dB
against 3 dB; three attempts recorded), ffc_gain_1m (an injection at fb
cannot act above the loop's f_u), line_ffc_extra (the FFC adds up to 17 mV
to a VIN step at ss_cold, 0.1 mA, against 5 mV), vout_peak_short
(overshoot after a short's release, up to 1.37 V), fast_release_dip (after
a 100 ns release VOUT dips up to 234 mV at ss_cold, VIN 1.9 V, against
200 mV), psr_hf (the stretch rows psr_1m and psr_max, missed since the
direct share Cd), vref_ramp (a slowly rising VREF lets PG rise early; VREF
must settle before EN), pgf_leakage (the filter's EN-low leakage budget of
0.3 uA is missed at ff, 105 C; ipd holds), pgc_fb_coupling,
pgc_equal_inputs. docs/crossings.md (make crossings on 405c563) predates
issues 13 and 19.

## Curves

All at the typical corner (tt: VIN 1.8 V, 27 C, VDDD 1.2 V), 10 mA and 50 pF
unless said; each plot names the run and commit that made it. Drawn by
docs/plots.py (`make datasheet-plots`) from the files the benches write.

Supply rejection from 10 Hz to 10 MHz: the transistors at 10, 1 and 0.1 mA
with the FFC as built, at 10 mA with its branch disconnected (drawn core
extracted), and the model with the FFC's transconductance set to zero
(g_mf3 = 0), as the specification asks:

![PSR](ds_psr.png)

The model against the transistors (PSR with and without the FFC, and
output noise density):

![model](ds_model.png)

Load steps 0.1 -> 10 -> 0.1 mA with 1 us edges (top) and with 100 ns edges
(bottom), VIN 1.8 V:

![load step](ds_tran.png)

With the current buffer a step pulls the gate down through Cc and XM9 with
more than the sink's 20 uA, so the 1 us step drops 34 mV at tt (row
undershoot) and the 100 ns step 132 mV (fast_drop). The 1 us release
overshoots by 20 mV (vout_peak_tran) and then dips 19 mV (release_dip; up to
75 mV at ff_hot, VIN 1.9 V). The 100 ns release rises to 1.256 V and rings:
it dips 135 mV at tt and up to 234 mV at ss_cold, VIN 1.9 V, which is
pending (fast_release_dip). Figures from the tran bench of CI on 3a2805b,
drawn core extracted.

Wake-up from EN with PG (the filter co-simulated from its RTL):

![wake](ds_wake.png)

This is the wake bench's case A (EN rises at 2 us, VREF present), at tt,
10 mA: VOUT stays within 2 % from 3.40 us after EN and PG rises 5.56 us
after EN (computed from the plotted waveform file of CI on 3a2805b). The
rows' figures at tt, 10 mA (wake_settle 4.02 us, wake_pg 6.15 us) are the
latest over the bench's timed cases.

Output noise density (.noise):

![noise](ds_noise.png)

## Layout

The drawn core (layout/cells.py, built from source by `make layout`; DRC and
LVS by `signoff run signoff/core.toml`):

| cell | picture |
|---|---|
| napreg_ea1 (input pair in common centroid, Cm, soft start) | ![ea1](layout_ea1.png) |
| napreg_ea2 (second stage, Cc) | ![ea2](layout_ea2.png) |
| napreg_ffc (C_f, C_o, C_d3, sense diodes and their limiters, R_d3) | ![ffc](layout_ffc.png) |
| napreg_div (rppd units with dummies) | ![div](layout_div.png) |

The PG filter goes through the kit's stock OpenROAD flow (`make pgf`,
flow/pgf/run.sh): 29 cells on a 60 x 60 um core.
