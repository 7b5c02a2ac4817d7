# Review table

One line for each finding of the plan's design review (DR-1 to DR-10) and of
the review of the first cut (R3-1 to R3-7), with the test or run in this
project that covers it, or why it is still pending. The second review's cases
(R2-1 to R2-3) are in docs/design_review.rst.
"Run" means `signoff sim signoff/napreg.toml BENCH` on the schematic, or
the whole `signoff run` in CI; a figure names its bench.

| id | finding | covered by | state |
|----|---------|-----------|-------|
| DR-1 | outer Miller into the mirror's diode node flattens the loop near crossover | classic nested-Miller signs (spice/napreg_ea1.sp, napreg_ea2.sp: fb on the diode side, ea2 non-inverting, Cm VOUT to n1, Cc through ea2's current buffer, Cd VOUT to the gate); stab breaks the loop at the pass device's drain (every loop opened at once), at the divider's input and at ea2's input, and pm_deg is the least margin over every crossing of all three; the planted fault no_inner_cc (Cc left out of the schematic and the drawn ea2) fails phase_margin (15.7 deg at tt, 0.1 mA, extracted, signoff sim stab with the patch applied) | covered (rows phase_margin and mc_phase_margin); fault no_inner_cc on phase_margin open: its stab run at ff_hot, 0.1 mA finds no operating point (pending napreg:faults:no_inner_cc) |
| DR-2 | f_u too high for the 0.1 mA output pole | f_u set at 0.5 to 0.8 MHz (stab fu_main_hz) (Cm 16 pF), Cc 16 pF, 70 uA bleeder, sized from 0.1 mA at 105 C and ff_hot (docs/failures.md); stab prints gm_db at both loads | covered (phase_margin at 0.1 and 10 mA, every corner) |
| DR-3 | FFC output resistance; FFC adds error at 100 kHz; g_mf3 = 0 is not "no FFC" | the FFC now reaches fb only through its capacitor C_o (no resistive path: benches/ffc.sp prints r_of2 ~24 Gohm, fb's load ~0.4 pF, DC current into fb ~1 pA, the rshunt option's); its injection at 10 kHz is 1.1 nS (ffc bench); psr compares the regulator with the FFC connected and disconnected (psr_100k_noffc_db, ffc_gain_100k/200k_db) | covered on transistors and in the model: the model bench prints the g_mf3 = 0 curve beside the FFC-disconnected transistors (at 100 kHz, tt: -43.83 dB against -43.94 dB; CI on 01fb4b2), drawn in docs/ds_psr.png |
| DR-4 | AC benches can pass a ringing regulator | psr, stab and noise first run a transient after EN with a load kick and stop with an error if VOUT is not regulated or rings > 1 mV pp 1 us after it; stab's margin is over every crossing; the planted fault | covered |
| DR-5 | a model on the paper's small-signal circuit misses 3 dB | nodal model on the real nodes, each element on its real rail (model/), parameters from seven block benches (benches/model_*.sp) run by the command bench model at the same corner through the extracted drawn cells; the paper's equations 1, 5 and 8 re-derived beside it (model/closed_form.py, model/README.md); the command runs the psr, noise and dc decks itself and compares | covered (row model_psr, every corner: 0.05 (ff_hot), 0.09 (tt), 0.10 (ss_cold), 0.14 dB (ss_hot) in CI on 01fb4b2 (.ci/run on a clean clone); project rows model_psr_curve, model_vout, model_noise; fault ffc_co_half moves the model's C_o and fails ffc_gain_100k) |
| DR-6 | re-enable or late VREF slams the gate and VOUT runs high | ea2's pull-down is its 20 uA sink; soft start on an lv input, reset while EN is low or VREF is absent (napreg_vdet), which also holds the loop off until VREF is there; wake prints vout_peak_v for EN step, EN re-pulse and VREF late; tran prints it for the load release, met with ea2's pull-up boost | covered (rows vout_peak, vout_peak_tran) |
| DR-7 | power-down kicks n1 below ground under a live tail | ea1's clamps on enb_hv, soft-start reset as fast, VOUT discharge 22 to 65 uA; stress steps EN low from 10 mA at 1.9 V every corner | covered (lv_stress, 0.77 V worst) |
| DR-8 | the PG filter's clock draws current; a d_cosim filter draws nothing | CLK stopped at the filter's pin by one AND gate on EN, a clock-gating cell clocks the filter only while pg_raw differs from PG (rtl/napreg_pgf.sv); pd carries the filter as the kit's cell transistors (napreg, build/pgf/napreg_pgf.sp with the routed nets' SPEF capacitance) with CLK at 156.25 MHz through 50 ohm over 100 periods, and so does iq (CLK from 20 us: the filter counts its window, raises PG, and its idle current is read over 100 periods with PG high); the filter alone: 4.49 uA idle, 0.019 uA with EN low at tt (make pgf-cells) | covered: ipd (0.886 uA at ff_hot, 105 C) and iq (173.2 uA at tt, 5.3 uA of it from VDDD; signoff sim iq --corner tt after 5ec8e8d; 173.22 uA in CI on 01fb4b2), both in CI; the filter's EN-low budget of 0.3 uA is missed at ff, 105 C (0.63 uA; pending pgf_leakage) |
| DR-9 | PG high with VOUT dead | comparator with built-in offset (pgc bench: equal and absent inputs read low); down-shift gated by EN and by the VREF detector (PG low with VREF absent does not rest on the offset: vref0 bench, row vref0_pg_low over 30 mismatch samples); down-shift reads low with VIN absent; wake cases D (VREF 0) and E (VIN 0) stop the bench if PG rises ; the filter (rtl/napreg_pgf.sv) keeps PG low without CLK and clears it without CLK; wake case G (CLK stopped with EN high: PG stays low while VOUT is good, rises once CLK runs, holds when it stops, falls without CLK when VREF goes) and case I (VDDD rising with EN tied to it) stop the bench if PG does otherwise | covered (wake bench, filter co-simulated) |
| DR-10 | hv thresholds at ss_cold; level shifter at 1.9 V / 1.08 V | comparator PMOS pair in weak inversion; level shifter at ss, -40 C, VIN 1.9 V, VDDD 1.08 V; stress, pd and wake stop with an error unless the enable took place; docs/crossings.md runs bias, pgc, vdet, vref0, ffc, dc, stab, psr and wake at six crossings including ss/-40 C/1.45 V and ss/-40 C/1.9 V with VDDD 1.08 V | covered: docs/crossings.md (make crossings at b5a7ddb, drawn cells extracted) meets every row at the six crossings; the one wake run that had stopped in the simulator there (10 mA, ss/-40 C/1.9 V/VDDD 1.08 V, at 8d4100a) runs since the comparator carries its node capacitance, and that crossing is judged in CI as rows psr_100k_ss_1v9 and wake_settle_ss_1v9 (ss_cold at VIN 1.9 V, both loads) |

## Review of the first cut (R3)

| id | finding | covered by | state |
|----|---------|-----------|-------|
| R3-1 | the flat FFC costs 25 dB below 30 kHz and its notch moves off 100 kHz with a 25 % gain change; psr in no mismatch run | napreg_ffc reworked as an s^2 injection shaped by its own capacitors (C_f on a PMOS sense diode, C_o into fb; no DC path; currents from I_ref, cap_cmim like Cm and Cc); project rows psr_10k (<= -50 dB), ffc_gain_100k and ffc_gain_200k (>= 3 dB), mc_psr_100k (30 samples at ss_cold, the corner where psr_100k is worst); benches/ffc.sp and benches/ffc_core.sp (core.toml row ffc_y_100k) print the injection | covered; figures in README |
| R3-2 | high-frequency rejection collapses above the loop's f_u | stretch project rows psr_1m and psr_max, printed by the psr bench | pending by design (signoff/pending: psr_hf, ffc_gain_1m): the levers are at the gate and the pass device |
| R3-3 | VREF never qualified: VREF late overshoots, slow VREF lets PG rise early, VREF absent rests on the comparator's offset | napreg_vdet (VIN-domain VREF-present detector) enables the loop and releases the soft start only once VREF is there, and holds PG's down-shift low; wake case C (VREF late) is judged by vout_peak; benches/vref0.sp with VREF at 0 under 30 mismatch samples at ss_cold (row vref0_pg_low) and benches/vdet.sp with its threshold at every corner (row vdet_threshold) | covered; case F (slow VREF ramp) stays printed, pin table keeps "VREF settled before EN" (signoff/pending: vref_ramp) |
| R3-4 | psr checks only one regulator's op; benches accept +-0.1 V | psr, stab and noise check the op of every analysis they read (psr and stab: each AC run's own op, kept by keepopinfo; noise: its .op) and their transient: VOUT within 24 mV of 1.2 V, ss above VREF, nb and VIN - pb above 0.4 V, else the bench stops with an error; psr now reads the FFC on and off on one regulator | covered |
| R3-5 | wake's pg_lag from PG's last rise passes a PG pulse before VOUT is within 2 % | pg_lag from PG's first rise after each case's origin; t_pg keeps the last rise | covered (wake bench, row pg_marks_wake) |
| R3-6 | every transient starts from the on state (EN's dc high) | EN's dc value low in benches/env.inc (altered high for .op), the loads' dc 0 in psr and stab; each bench's header says which start it makes | covered: the benches' logs carry no "dc value used for op" note for EN |
| R3-7 | `make sim` ends with an error on a fresh clone | README says what make sim's exit status means and which misses are pending | covered (README, Commands) |

## Review of the built specification (R4)

Figures are from `signoff sim` runs of this round (drawn core extracted, the
other cells schematic) unless a line names CI; CI's own figures are in the
README's results table.

| id | finding | covered by | state |
|----|---------|-----------|-------|
| R4-1 | VIN rising last overshoots (1.258 / 1.272 V at ss_hot) and pg_raw rises 5 to 43 us before VOUT settles | VIN under-voltage lockout in napreg_vdet (rppd divider 28/63 of VIN against VREF, weak-inversion comparator with a built-in offset, 41 to 46 mV of hysteresis, NAND3 with EN and VREF present): the loop, the soft start and PG held as with VREF absent; vinlast bench (VIN 0 to 1.5 V in 100 us and in 1 ms, EN, VDDD and VREF up) at both loads, every corner; vdet case U (thresholds) at every corner and under 30 samples at ss_cold | covered: rows vout_peak_vinlast (1.2022 V worst, was 1.272), pg_marks_vinlast (PG at least 2070 ns after the 2 % entry; PG from pg_raw with the filter's 2.048 us window, since a 1 ms co-simulation is too long for CI), uvlo_rise (1.383 to 1.400 V), uvlo_fall (1.333 to 1.356 V; CI run on 6526c21, stopped before its end, these benches finished), uvlo_hyst, mc_uvlo_rise, mc_uvlo_fall |
| R4-2 | the FFC's s^2 injection makes fast line edges worse and drops PG | line bench (VIN +-100 mV in 10 ns and +-400 mV in 100 ns, up from 1.5 V and down from 1.9 V, both loads, FFC connected and disconnected); napreg_ffc band-limited (C_d3, R_d3: d3's pole beside gp's at ~1.3 to 1.5 MHz) with symmetric slewing (limiters at twice the quiescent current on Mp1 and Mp3), redrawn | partly: line_pg_hold met (PG holds through the 100 mV steps at every corner and both loads); the FFC's added excursion fell from 38 to 44 mV to 19.8 to 23.2 mV at 10 mA but not to the row's 5 mV (line_ffc_extra pending, three attempts in docs/failures.md); line_vout_max pending (1.34 to 1.47 V: VOUT follows VIN above f_u, R4-3) |
| R4-3 | the high-frequency coupling is the inner Miller Cc, not the pass's g_ds | inner compensation fed back through a current buffer: Cc 8 pF from VOUT to the source of ea2's sink cascode XM9 (32u/0.5u), none on the gate; Cm 12 pF; nc decoupled (2 pF); the model ranks the levers at each corner (model bench, lever_* figures; model/README.md, Levers) and stamps ea2 on node s8; psr bench at 0.1, 1 and 10 mA | covered: rows psr_1m_band (at most -10 dB: -20.9 to -29.7 dB) and psr_peak (at most -6 dB: -12.9 dB worst), every corner and load, psr_100k_margin (-54.6 dB worst) (psr bench, drawn core extracted, i13-comp, 2026-12-24); the FFC's gain rows ffc_gain_100k and ffc_gain_200k pending (the FFC's term came from the Miller Cc; three attempts in docs/failures.md) |
| R4-4 | PG's thresholds judged by no row; the falling trip is PTAT (91.2 % at ss_cold); a fast dip is missed at ff_hot | napreg_pgc reworked: source-degenerated pair with two tails and Rd, hysteresis from Rg (rppd, falls with temperature) and I_ref/8 (rises), built-in offset in the mirror; pgc bench in CI with the real bias cell; tran prints pg_raw's least value through the load step and release | covered: rows pgc_rise (95.41 to 95.53 %), pgc_fall (86.62 to 86.96 %), pgc_dip (a 1 us dip to 84 % pulls pg_raw low at every corner), pg_holds_step, and their 30-sample rows at ss_cold (rise 95.09 to 95.75 %, fall 86.26 to 86.90 %); a dip to 88 % stays above the falling trip by design (the trip is under 89 %) |
| R4-5 | the rejection rows read 10 mA only; the peak is larger at light load | psr runs at 0.1, 1 and 10 mA for psr_1m_band and psr_peak (gating) and the stretch rows psr_1m and psr_max | covered: the worst peak is at 0.1 mA, tt (-12.9 dB; was +1.9 to +2.6 dB at 0.1 mA) |
| R4 lesser | iq judged at tt only; ff_hot may pass 220 uA | iq_core bench (napreg_core, 0.1 mA, after a cold enable) at every corner, row iq_corners; the bleeder became a resistor (rppd) so that it no longer follows I_ref's spread | covered: 139.7 (ss_cold) to 214.6 uA (ff_hot), was 232 uA at ff_hot |
| R4 lesser | no current limit | napreg_pass: a 1:300 sense copy at the pass's V_SG, threshold 16 I_ref, the excess x8 pulls the gate up; short bench (overload ramp, 1 ohm short for 20 us from 10 mA, release) at every corner and both VIN ends | covered: ilim 17.8 to 35.8 mA (mismatch 15.7 mA least), isc 19.1 to 36.8 mA, t_recover 0.91 to 2.63 us, PG falls in every case; open: the overshoot after the short's release (vout_peak_short, 1.30 to 1.50 V) and the short's lv stress at ss_hot (lv_stress_short 1.325 V) are pending |
| R4 lesser | docs/crossings.md predates the filter and the comparator's change; no ff/-40 C/1.9 V crossing | crossing x_ff_cold_1v9 added; make crossings rerun on this round's circuit (405c563, 37 min on 8 cores) | covered: every bench ran at all seven crossings; every binding row met but the pending ffc_gain_1m and vout_peak_short (psr_100k -46.01 dB worst, at ss/-40 C/1.45 V; docs/crossings.md) |

## Found while building (this project's own)

| id | finding | covered by | state |
|----|---------|-----------|-------|
| B-1 | the load release (10 -> 0.1 mA, 1 us edge) dips after its overshoot: the gate, slewing up through the edge, runs past its light-load level and the pass gives less than load and bleeder for ~100 ns; no row measured it | tran bench prints release_dip_mv (VOUT before the step less its least value after the 1 us release) at every corner, VIN 1.5 and 1.9 V; the current buffer and nc's decoupling | covered for 1 us edges: row release_dip (at most 80 mV), 36 to 62 mV (CI on dd20568, the same ea2; was 101 mV at tt, VIN 1.9 V). Open for 100 ns edges: fast_release_dip (at most 200 mV), 208 mV at ss_cold, VIN 1.9 V; a smaller boost (MBP 1.5u) met it in scratch runs but its CI stopped in 9 runs (docs/failures.md); pending |
| B-2 | Cc no longer set the load step's undershoot with the Miller Cc: without it the step dropped 65.2 mV (65.7 mV with it) at tt | issue 13's current buffer: on a step VOUT's fall pulls XM9's source down through Cc and XM9 pulls the gate down with more than the sink's 20 uA; the fault no_inner_cc is aimed at phase_margin since issue 19 (without Cc, Cd and Cn kept, vout_peak_tran holds) | covered: row undershoot_budget (at most 80 mV); without Cc the 100 ns step drops 436 mV against 200 (fast_drop, tt, schematic) |
| B-3 | the vdet and vref0 benches left the enable lines without the wire load napreg_core puts on them (40 fF each); ngspice stopped at the lockout's trip at ss_cold sample 17 (CI on 03ba317) | the same 40 fF in both benches | covered: all 30 samples ran in CI on 405c563 (mc_uvlo_rise 1.367 to 1.401 V, mc_uvlo_fall 1.316 to 1.352 V) |
| B-4 | with Cc fed back through the buffer the FFC's s^2 injection no longer meets an s^2 term to cancel: as built (C_o 0.4 pF) it cost 14 dB at 100 kHz at tt (schematic) | C_o 40 fF (a tenth), the model's lever table and search (docs/failures.md, issue 13); core.toml's ffc_y_100k window follows C_o and the fault ffc_co_half is judged there | open: ffc_gain_100k and ffc_gain_200k pending (0.7 to 4.2 dB, three attempts) while psr_100k is met with margin (-54.6 dB worst) |
| B-5 | the AC benches' ramped op failed at 10 mA once Cc fed XM9's source (the 10 mA load source pulled VOUT far below ground while VIN ramped) | the op's load is a B source that fades out below VOUT = 0, set after the check transient (psr, stab, noise) | covered: every op of the psr and stab runs at four corners and three loads converged (extracted, i13-comp) |
| B-6 | the benches' transients sit on a numerical edge: with ea2's boost MBP at 1.5u (f30a17e) 9 of CI's runs stopped in ngspice (timestep too small in iq, pd, psr and stab at the soft start's pass of VREF and in vinlast at the lockout's trip; no operating point in one wake run), none of which stopped with 4u | scratch reruns of the stopped decks: gmin 1e-11 mends the two psr decks, stab sample 8 at 0.1 mA and pd ss_cold, not vinlast or wake; trtol 1 mends psr sample 12 and pd ss_cold, not wake (docs/failures.md, CI on f30a17e) | open: MBP kept at 4u/1u (CI on 6d91d85 ran every run); fast_release_dip pending until the benches' numerics hold under a resized boost |
| B-7 | the RTL's clear acted on an edge only: EN and pg_raw low from time zero, with no event, left PG unknown for good | reset copies e and f in rtl/tb (declared low; CLK running, stopped); clr_n from always_comb | covered: pgf_reset 0 unknowns (666 before); routed netlist unchanged |
| B-8 | stab left Cc's path closed; opened at the pass device's drain the fast loop had 30 to 40 deg | break pd in stab; Cd 1.5 pF, Cc 6 pF, XM9 128u | covered: phase_margin 47.1, mc 46.7 deg (CI, 3a2805b) |
