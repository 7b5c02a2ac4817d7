# napreg datasheet

napreg is a capless low-dropout regulator hard macro on IHP SG13G2. It turns
a noisy 1.5 to 1.9 V analog rail (VIN) into a clean 1.2 V supply (VOUT) for
0.1 to 10 mA into 50 pF of on-die load, for the clock and CDR blocks of an
optical-link transceiver. Its headline is supply rejection at 100 kHz and
10 mA: a nested-Miller error amplifier with feedback-factor control (FFC), an
injection into the feedback node that rises as s^2 in antiphase to the
regulator's own VIN coupling, moves the zero pair of VOUT/VIN up in
frequency. EN powers everything down and discharges VOUT; PG, filtered by a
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
| VOUT | 1.2 V, 0.1 to 10 mA | 50 pF on-die load outside the macro; no output capacitor pin. A short to VSS is limited (19 to 37 mA settled; VOUT falls 2 % at 17.8 mA or more) and survived; VOUT is back within 2 % 0.9 to 2.6 us after it, but overshoots to 1.30 to 1.50 V on the way (open: signoff/pending vout_peak_short). Fast VIN edges (100 mV in 10 ns) pass to VOUT above the loop's bandwidth: up to 1.47 V on 400 mV / 100 ns edges (open: line_vout_max) |
| PG | VDDD logic | high once VOUT is within 2 % after wake-up: the comparator trips at 95.4 to 95.5 % of VOUT and the filter holds PG low until that has lasted 320 CLK periods (2.048 to 2.054 us); falls at once, without CLK, at 86.6 to 87.0 % (a dip to 84 % lasting 1 us is flagged at every corner) or when EN falls; holds through the specification's load step and release and through 100 mV VIN steps in 10 ns |

Temperature -40 to 105 C. No trim: every error is untrimmed.

## Figures

<!-- table -->
Figures from CI (.ci/run, signoff run signoff/napreg.toml) on a clean clone of 01fb4b2, 2026-12-23. Worst is over the row's corners (and its loads or 30 mismatch samples).

| row | limit | tt | worst (where) | unit | view |
|---|---|---|---|---|---|
| vout_min | >= 1.164 | 1.2 | 1.199 (ff_hot vdd=1.5) | V | transistors: drawn core extracted, rest schematic |
| vout_max | <= 1.236 | 1.2 | 1.2 (ss_cold vdd=1.5) | V | transistors: drawn core extracted, rest schematic |
| psr_100k | <= -36 | -54.03 | -48.7 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| psr_100k_stretch | <= -40 (stretch) | -54.03 | -48.7 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| phase_margin | >= 45 | 55.91 | 51.26 (ff_hot iload=100u) | deg | transistors: drawn core extracted, rest schematic |
| undershoot | <= 120 | 65.53 | 88.51 (ss_hot) | mV | transistors: drawn core extracted, rest schematic |
| iq | <= 220 | 173.2 | 173.2 (tt) | uA | transistors: drawn core extracted, rest schematic |
| ipd | <= 2 | 0.1918 | 0.8863 (ff_hot temp=105) | uA | transistors: drawn core extracted, rest schematic |
| wake_settle | <= 10 | 3.764 | 4.904 (ss_cold iload=100u) | us | transistors: drawn core extracted, rest schematic |
| wake_pg | <= 10 | 5.839 | 7.023 (ss_cold iload=100u) | us | transistors: drawn core extracted, rest schematic |
| pg_marks_wake | >= 0 | 2055 | 1914 (ss_cold iload=10m) | ns | transistors: drawn core extracted, rest schematic |
| mc_vout_min | >= 1.152 |  | 1.194 (ss_cold vdd=1.5 sample 1) | V | transistors: drawn core extracted, rest schematic |
| mc_vout_max | <= 1.248 |  | 1.206 (ss_cold vdd=1.5 sample 27) | V | transistors: drawn core extracted, rest schematic |
| mc_phase_margin | >= 40 |  | 58.63 (ss_cold iload=100u vdd=1.5 sample 12) | deg | transistors: drawn core extracted, rest schematic |
| noise_stretch | <= 100 (stretch) | 80.97 | 98.62 (ss_hot) | uVrms | transistors: drawn core extracted, rest schematic |
| lv_stress | <= 1.32 | 0.7581 | 0.7689 (ff_hot vdd=1.9) | V | transistors: drawn core extracted, rest schematic |
| bias_start | >= 1 | 5.153 | 3.754 (ss_cold) | uA | transistors: drawn core extracted, rest schematic |
| bias_start_time | <= 2 | 0.3307 | 0.3981 (ss_cold) | us | transistors: drawn core extracted, rest schematic |
| function_tt | <= 3 | 0.01318 | 0.01318 (tt) | % | transistors: drawn core extracted, rest schematic |
| function | <= 3 | 0.01318 | 0.06644 (ff_hot) | % | transistors: drawn core extracted, rest schematic |
| model_psr | <= 3 | 0.08556 | 0.1403 (ss_hot) | dB | model against transistors (drawn core extracted) |
| pgf_bench | <= 0 | 0 | 0 (tt) |  | RTL and routed netlist, Icarus |
| pgf_bench_checks | >= 200 | 3.491e+05 | 3.491e+05 (tt) |  | RTL and routed netlist, Icarus |
| pgf_reset | <= 0 | 0 | 0 (tt) |  | RTL and routed netlist, Icarus |
| pgf_route | <= 0 | 0 | 0 (tt) |  | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_period | <= 6.4 | 6.4 | 6.4 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_derate | >= 5 | 5 | 5 (tt) | % | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_setup_slow | >= 0 | 5.276 | 5.276 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_hold_slow | >= 0 | 0.2951 | 0.2951 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_setup_fast | >= 0 | 5.934 | 5.934 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| pgf_hold_fast | >= 0 | 0.1229 | 0.1229 (tt) | ns | routed layout, OpenSTA (slow and fast Liberty) |
| vout_peak | <= 1.26 | 1.203 | 1.205 (ss_hot iload=100u) | V | transistors: drawn core extracted, rest schematic |
| vout_peak_tran | <= 1.26 | 1.227 | 1.231 (ss_hot) | V | transistors: drawn core extracted, rest schematic |
| ffc_gain_100k | >= 3 | 10.1 | 7.989 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| ffc_gain_200k | >= 3 | 9.103 | 7.616 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| psr_10k | <= -50 | -77.1 | -73.35 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| mc_psr_100k | <= -36 |  | -46.17 (ss_cold sample 10) | dB | transistors: drawn core extracted, rest schematic |
| psr_1m | <= -20 (stretch) | -8.058 | -4.177 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| psr_max | <= -10 (stretch) | 0.7712 | 0.8647 (ss_cold) | dB | transistors: drawn core extracted, rest schematic |
| ffc_gain_1m | >= 3 | 0.8899 | -0.1375 (ss_hot) | dB | transistors: drawn core extracted, rest schematic |
| vref0_pg_low | <= 0.1 |  | 0.002945 (ss_cold sample 21) | V | transistors: drawn core extracted, rest schematic |
| vdet_threshold | >= 0.2 and <= 0.5 | 0.3282 | 0.4181 (ff_hot) | V | transistors: drawn core extracted, rest schematic |
| psr_100k_ss_1v9 | <= -36 |  | -50.01 (ss_cold vdd=1.9) | dB | transistors: drawn core extracted, rest schematic |
| wake_settle_ss_1v9 | <= 10 |  | 4.889 (ss_cold iload=100u vdd=1.9) | us | transistors: drawn core extracted, rest schematic |
| model_psr_curve | <= 3 | 0.1316 | 0.1455 (ss_hot) | dB | model against transistors (drawn core extracted) |
| model_vout | <= 0.3 | 7.752e-05 | 0.0004218 (ff_hot) | % | model against transistors (drawn core extracted) |
| model_noise | <= 1 | 0.02071 | 0.02071 (tt) | dB | model against transistors (drawn core extracted) |
<!-- /table -->

The model's agreement with the transistors at each corner (model_psr is
|model - transistors| of VOUT/VIN at 100 kHz, 10 mA):

<!-- model -->
| corner | PSR 100 kHz, model / transistors (dB) | psr_err_db | run |
|---|---|---|---|
| tt | -54.12 / -54.03 | 0.09 | CI on 01fb4b2 (model bench) |
| ss_cold | -48.80 / -48.70 | 0.10 | CI on 01fb4b2 (model bench) |
| ss_hot | -51.08 / -50.94 | 0.14 | CI on 01fb4b2 (model bench) |
| ff_hot | -58.53 / -58.48 | 0.05 | CI on 01fb4b2 (model bench) |

In the same run (model bench, .ci/run on a clean clone of 01fb4b2), the
model and the transistors agree within 0.146 dB (model_psr_curve) and
3.4 deg from 10 kHz to 10 MHz at every corner, the output error within
0.00042 % of 1.2 V (model_vout) and the output noise within 0.021 dB
(model_noise). The transistors here are the drawn core extracted (C only)
and the other cells' schematics.
<!-- /model -->

The table above is signoff's from CI on 01fb4b2, before the round that added
the VIN lockout, the current limit, the reworked PG comparator and the
band-limited FFC; the README's results table gives that round's figures
(runs named there), and the PG and VOUT rows of the pin table above are
from it.

Open items (signoff/pending): ci_time (CI takes longer than 30 min on 8
cores), ffc_gain_1m (an injection at fb cannot act above the loop's
unity-gain frequency; three attempts recorded), psr_1m and psr_max (stretch,
at 0.1, 1 and 10 mA: the inner Miller Cc ties the pass gate to VOUT above
f_u), line_vout_max and line_ffc_extra (fast VIN edges pass to VOUT above
f_u; the FFC still adds 20 to 23 mV at 10 mA, three attempts recorded),
vout_peak_short (overshoot after a short's release), lv_stress_short (the
short's edge stresses ea1's lv pair to 1.326 V at ss_hot), vref_ramp (a
slowly rising VREF lets PG rise early; VREF must settle before EN),
pgf_leakage (the filter's EN-low leakage budget of 0.3 uA is missed at ff,
105 C; ipd holds), pgc_fb_coupling (the comparator couples VIN into fb,
~1 dB of psr_100k at ss_cold), pgc_equal_inputs, crossings (to be rerun on
the circuit as it now is).

## Curves

All at the typical corner (tt: VIN 1.8 V, 27 C, VDDD 1.2 V), 10 mA and 50 pF
unless said; each plot names the run and commit that made it. Drawn by
docs/plots.py (`make datasheet-plots`) from the files the benches write.

Supply rejection: the transistors with the FFC as built and with its branch
disconnected (drawn core extracted), and the model with the FFC's
transconductance set to zero (g_mf3 = 0):

![PSR](ds_psr.png)

The model against the transistors (PSR with and without the FFC, and
output noise density):

![model](ds_model.png)

Load step 0.1 -> 10 -> 0.1 mA with 1 us edges:

![load step](ds_tran.png)

The release (10 -> 0.1 mA) overshoots and then dips as it ends: the gate,
slewing up through the 1 us edge, runs past its light-load level and the pass
gives less than the load and the bleeder for about 100 ns. No row measures
this dip (undershoot is judged over the step, vout_peak over the release).
From the tran bench's deck of that CI run, rerun with VIN set and pg_raw
saved (scratch runs, not in CI; drawn core extracted, rest schematic):
least VOUT after the release 1.099 V at tt, VIN 1.9 V (1.110 V at 1.8 V,
1.142 V at 1.5 V; at VIN 1.9 V 1.150 V at ss_hot, 1.132 V at ff_hot,
1.130 V at ss_cold), so at most 101 mV, inside the step's 120 mV; pg_raw
stays high in all of these (PG falls at 90 %, 1.08 V).

Wake-up from EN with PG (the filter co-simulated from its RTL):

![wake](ds_wake.png)

This is the wake bench's case A (EN rises at 2 us, VREF present), at tt,
10 mA: VOUT stays within 2 % from 3.17 us after EN and PG rises 5.26 us
after EN (read off the plotted waveform). The rows' figures at tt, 10 mA
(t_settle 3.78 us, t_pg 5.82 us) are the latest over the bench's timed
cases; here they come from case I (VDDD rising with EN already high), as
its own printed figures are the same.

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
