# Review table

One line for each finding of the plan's design review (DR-1 to DR-10), with
the test or run in this project that covers it, or why it is still pending.
The second review's cases (R2-1 to R2-3) are in docs/design_review.rst.
"Run" means `signoff sim signoff/napreg.toml BENCH` on the schematic, or
the whole `signoff run` in CI; a figure names its bench.

| id | finding | covered by | state |
|----|---------|-----------|-------|
| DR-1 | outer Miller into the mirror's diode node flattens the loop near crossover | classic nested-Miller signs (spice/napreg_ea1.sp, napreg_ea2.sp: fb on the diode side, ea2 non-inverting, Cm VOUT to n1, Cc gate to VOUT); stab breaks the loop at the divider's input and at ea2's input and pm_deg is the least margin over every crossing of both; the planted fault no_inner_miller (Cc left out) reads 87 deg at the divider but 7 deg at ea2's input, and fails phase_margin | covered (rows phase_margin, fault no_inner_miller); mc_phase_margin runs in CI |
| DR-2 | f_u too high for the 0.1 mA output pole | f_u set at 0.5 to 0.8 MHz (stab fu_main_hz) (Cm 16 pF), Cc 16 pF, 70 uA bleeder, sized from 0.1 mA at 105 C and ff_hot (docs/failures.md); stab prints gm_db at both loads | covered (phase_margin at 0.1 and 10 mA, every corner) |
| DR-3 | FFC output resistance; FFC adds error at 100 kHz; g_mf3 = 0 is not "no FFC" | benches/ffc.sp prints r_of2 (65 Mohm to 1.7 Gohm), its output node capacitance (2 to 11 fF), DC current into fb (at most 47 nA) and its own contribution at 100 kHz; psr compares the regulator with the FFC connected and disconnected (psr_100k_noffc_db, ffc_gain_100k_db) | covered on transistors; the model's g_mf3 = 0 curve is pending (model not built) |
| DR-4 | AC benches can pass a ringing regulator | psr, stab and noise first run a transient after EN with a load kick and stop with an error if VOUT is not regulated or rings > 1 mV pp 1 us after it; stab's margin is over every crossing; the planted fault | covered |
| DR-5 | a model on the paper's small-signal circuit misses 3 dB | model not built | pending (napreg:spec:model_psr, model) |
| DR-6 | re-enable or late VREF slams the gate and VOUT runs high | ea2's pull-down is its 20 uA sink; soft start on an lv input, reset while EN is low; wake prints vout_peak_v for EN step, EN re-pulse and VREF late; tran for the load release | EN step and re-pulse covered (1.20 to 1.23 V); VREF late and the load release at ss_hot miss 1.26 V: pending (vout_peak, vout_peak_tran) |
| DR-7 | power-down kicks n1 below ground under a live tail | ea1's clamps on enb_hv, soft-start reset as fast, VOUT discharge 22 to 65 uA; stress steps EN low from 10 mA at 1.9 V every corner | covered (lv_stress, 0.77 V worst) |
| DR-8 | the PG filter's clock draws current; a d_cosim filter draws nothing | the filter is not built; CLK is held low in every bench | pending (napreg_pgf); iq and pd will carry its cells |
| DR-9 | PG high with VOUT dead | comparator with built-in offset (pgc bench: equal and absent inputs read low); down-shift reads low with VIN absent; wake cases D (VREF 0) and E (VIN 0) stop the bench if PG rises | VREF 0 and VIN 0 covered; CLK stopped pending with the filter |
| DR-10 | hv thresholds at ss_cold; level shifter at 1.9 V / 1.08 V | comparator PMOS pair in weak inversion (pgc bench at ss_cold and the crossings); level shifter run at ss, -40 C, VIN 1.9 V, VDDD 1.08 V (bias bench, outside signoff: 2.4 ns); stress, pd and wake stop with an error unless the enable took place | covered for the blocks' benches; the whole-macro crossings are pending (crossings) |
