# napreg

napreg is a capless low-dropout regulator hard macro on IHP SG13G2. It turns a
noisy 1.5 to 1.9 V analog rail (VIN) into a clean 1.2 V supply (VOUT) for 0.1
to 10 mA into 50 pF of on-die load, for the clock and CDR blocks of an
optical-link transceiver. Its headline is supply rejection at 100 kHz and
10 mA, raised by feedback-factor control (FFC) around a nested-Miller error
amplifier whose inner compensation is fed back mostly through a current
buffer, with a small direct share for the fast loop around the pass device. An
enable powers everything down; power-good (PG) marks the end of wake-up.

Every analog block is transistors. The error amplifier's two stages (with
their Miller capacitors and the soft start), the FFC and the divider are drawn
(layout/cells.py) and pass DRC and LVS; the whole-regulator benches simulate
their extracted netlists, with the pass device, bias cell, VREF detector,
comparator and level shifter as schematics. The PG filter napreg_pgf is
synthesisable SystemVerilog (rtl/) through the kit's stock OpenROAD flow;
the whole-circuit benches carry it as the routed netlist's cell transistors
(pd) or as its RTL co-simulated in ngspice (wake, func). A Python model
(model/) of rejection, output error and noise takes its parameters from block
benches at the same corner and agrees with the transistors (model bench).
The datasheet is docs/datasheet.md.

## Block diagram

```
  VIN ──┬──────────┬──────────────┬────────────────┬──────────────────┐
        │          │              │                │                  │
 EN─[ls]─en_hv─>[bias]─pb,nb─>[ea1]──n1──>[ea2]──gate──>[pass]─────────┴──> VOUT ── 50 pF
 (VDDD→VIN)  β-mult +   PMOS lv pair   hv NMOS CS +    sg13_hv PMOS 6 mm      │
             start-up   fb: diode side PMOS mirror,    + 70 uA bleeder        │
             (5 uA)     VREF, ss: out  pull-up boost   + 20 pF on VOUT        │
                        Cn 3 pF on n1  Cc 6 pF VOUT→s8  current limit          │
                                       Cd 1 pF VOUT→gate                      │
                           ^n1 <──────── Cm 12 pF: VOUT→n1 ──────────────────┤
                           ^fb <──────────── [div] rppd 2 x 60 kohm, PG tap <─┤
                           ^fb <── C_o ── [ffc] C_f on a sense diode: -w^2 k VIN
   VREF, VIN ─> [vdet] ─ vrok/ssr (VREF present, VIN above its lockout): enables ea1, ea2, pass, releases the soft start
                                  pgtap ──> [pgc] ── pg_raw ──> [pgf] ──> PG (VDDD)
                                                          CLK ──> (stopped by EN)
```

| cell (spice/) | drawn | what it is |
|---|---|---|
| napreg_ea1 | yes | PMOS lv input pair 32u/2u (common centroid, fb on the mirror's diode side), soft-start lv input beside VREF with its 3 pF ramp, clamp and reset, hv NMOS mirror 40u/2u, hv tail, Cm 12 pF (VOUT to n1), power-down clamps |
| napreg_ea2 | yes | hv NMOS common source, PMOS mirror 1:2 into the gate, cascoded 20 uA sink whose cascode XM9 (128u/0.5u, weak inversion) is the current buffer of the inner compensation: Cc 6 pF from VOUT to XM9's source, Cd 1 pF from VOUT to the gate (the fast loop around the pass device above the buffer's pole), Cn 3 pF from n1 to VSS; pull-up boost for load releases |
| napreg_ea | | wires ea1 and ea2 |
| napreg_ffc | yes | FFC: C_f 2 pF on a PMOS sense diode, a 1:4 copy into R_d3 (76 kohm rppd) and C_d3 1 pF, C_o 40 fF into fb: an injection -w^2 k v_in, k ~2.4e-20 A s^2/V, no DC path, rolled off at ~1.3 and ~1.5 MHz; limiters at twice the quiescent current on both PMOS (symmetric slewing on line edges) |
| napreg_div | yes | 38 equal rppd units, interleaved with dummies: fb = VOUT/2, PG tap = 20/38 VOUT |
| napreg_pass | | 6 mm / 0.4 um hv PMOS, gate pull-up and 22 to 65 uA VOUT discharge for EN low, ~70 uA bleeder (rppd, switched by the loop's enable); current limit: a 1:300 sense copy at the pass's V_SG against 16 I_ref, the excess pulls the gate up (18 to 37 mA over the corners); 20 pF of MIM on VOUT (on-die decoupling for 100 ns load edges) |
| napreg_bias | | beta multiplier with rppd (separate loop diode, cascoded K side), start-up, power-down; lines pb, nb, nc, pc carry VIN's ripple at -43 dB or less; nc decoupled by 2 pF (MIM), since above f_u VOUT follows it through the current buffer |
| napreg_vdet | | supervisor (VIN domain): VREF present (threshold 0.26 to 0.42 V) and VIN above its lockout (rppd divider against VREF: rising 1.38 to 1.40 V, 41 to 46 mV of hysteresis); enables the loop and the soft start, and holds PG low, until both hold |
| napreg_pgc | | hv PMOS comparator, source-degenerated pair: rising trip 95.4 to 95.5 % of 1.2 V, falling 86.6 to 87.0 %, flat over temperature (hysteresis from rppd and I_ref); built-in offset; down-shift to VDDD gated by EN and the detector (pg_raw) |
| napreg_pgf (rtl/napreg_pgf.sv) | stock flow | PG filter on VDDD: CLK stopped at its pin by one AND gate on EN, cleared without CLK by EN low or pg_raw low (also through VDDD's rise), a clock-gating cell clocks it only while pg_raw differs from PG, PG after 320 periods (2.048 us) of pg_raw high, falls at once; 9-bit LFSR, reset synchroniser; 29 cells |
| napreg_ls | | EN up-shift VDDD to VIN; resolves to off without VDDD |
| napreg (napreg.sp) | | top; napreg_core brings out the loop's joints for the benches |

## Pins and conditions of use

| pin | range | note |
|---|---|---|
| VIN | 1.5 to 1.9 V | analog rail; may rise last (EN, VDDD, VREF up): the lockout holds the loop, the soft start and PG until VIN passes 1.38 to 1.40 V (falls back under 1.34 to 1.36 V) |
| VSS | 0 | one ground |
| VDDD | 1.2 V +-10 % | EN and PG logic |
| VREF | 0.6 V, gate input (pA) | a VREF that arrives after EN starts the loop as EN does (the detector); a VREF that rises slowly (tens of us) lets PG rise before VOUT is within 2 %, so VREF must have settled (within 1 %) before EN rises, or PG must be ignored until it has (signoff/pending: vref_ramp) |
| EN | VDDD logic | high: on; low: off, VOUT discharged, PG low. With the PG filter: EN stays low until VDDD and CLK are up, and goes low before CLK stops |
| CLK | 156.25 MHz | for the PG filter; must come from a block napreg does not supply; with CLK stopped PG stays low |
| VOUT | 1.2 V, 0.1 to 10 mA | 50 pF on-die load outside the macro; a short to VSS is limited to 19 to 37 mA (settled) and survived, VOUT back within 2 % in under 3 us after it (overshoot after the release: signoff/pending vout_peak_short) |
| PG | VDDD logic | high once VOUT is within 2 % after wake-up (the comparator trips at 95.4 to 95.5 % and the filter waits 2.048 us); low once VOUT falls under 86.6 to 87.0 % (a dip to 84 % for 1 us is flagged at every corner) |

## Results

Figures from `.ci/run` on a clean clone of 3a2805b with shared/ beside it and
an empty HOME, 2026-12-25 ("CI on 3a2805b"; the fast loop around the pass
device damped, issue 19): 58 min on 8 cores, rc 2, signoff/core.toml
SIGNOFF PASS, signoff/napreg.toml SIGNOFF FAIL on two operating points that
ngspice did not find: spec 71 of 78 items (iq had no figure: "timestep too
small" at node vref; the six rows missed are all on signoff/pending), and
faults 1 of 2 (with no_inner_cc applied, stab's op at ff_hot, 0.1 mA
failed, so its row had an error, not a miss; pending). The iq bench now
runs with gmin 1e-11 and gives 177.0 uA at tt (`signoff sim` on the working
tree after 3a2805b); gmin 1e-11 in stab mended the fault's run but stopped
a mismatch sample and was withdrawn (docs/failures.md); CI was not rerun.
Drawn core extracted (C
only); napreg_pass, napreg_bias, napreg_vdet, napreg_pgc and napreg_ls
schematic. Worst is over the four corners (and the row's loads, VIN ends or
30 mismatch samples at ss_cold) unless said. The phase margin is read with
the loop broken at the pass device's drain (every loop opened), the least
over every unity crossing.

| row | limit | tt | worst (where) | unit |
|---|---|---|---|---|
| vout_min / vout_max (VIN 1.5 V) | 1.164 / 1.236 | 1.2 / 1.2 | 1.199 (ff_hot) / 1.2 | V |
| mc_vout_min / mc_vout_max (30 samples) | 1.152 / 1.248 | | 1.196 / 1.205 | V |
| psr_100k (10 mA) / psr_100k_margin | <= -36 / <= -46 | -62.05 | -53.19 (ss_hot) | dB |
| mc_psr_100k / mc_psr_100k_margin (30 samples, ss_cold) | <= -36 / <= -40 | | -55.01 | dB |
| psr_10k | <= -50 | -77.39 | -72.12 (ss_hot) | dB |
| psr_1m_band (0.1, 1, 10 mA) | <= -10 | -22.64 | -17.37 (ss_hot, 10 mA) | dB |
| psr_peak (0.1, 1, 10 mA) | <= -6 | -7.66 | -7.28 (ss_cold, 0.1 mA) | dB |
| psr_1m / psr_max (stretch) | <= -20 / <= -10 | -22.64 / -7.66 | -17.37 / -7.28: missed (pending psr_hf) | dB |
| ffc_gain_100k / ffc_gain_200k | >= 3 | 2.97 / 3.45 | 2.20 (ss_cold) / 2.64 (ss_hot): pending | dB |
| ffc_gain_1m | >= 3 | -0.61 | -0.61 (tt): pending | dB |
| phase_margin (0.1 / 10 mA) | >= 45 | 47.3 | 47.1 (ss_hot, 0.1 mA) | deg |
| mc_phase_margin (30 samples, both loads) | >= 40 | | 46.7 | deg |
| undershoot (1 us edges) / undershoot_budget | <= 120 / <= 80 | 33.9 | 45.7 (ss_hot) | mV |
| release_dip (1 us release, VIN 1.5, 1.9 V) | <= 80 | 19.2 | 75.5 (ff_hot, 1.9 V) | mV |
| vout_peak_tran | <= 1.26 | 1.220 | 1.230 (ss_hot) | V |
| fast_vout_max (100 ns edges) | <= 1.32 | 1.256 | 1.314 (ss_hot, 1.5 V) | V |
| fast_drop (100 ns step) | <= 200 | 131.8 | 159.4 (ss_hot, 1.5 V) | mV |
| fast_release_dip (100 ns release) | <= 200 | 135.3 | 234.3 (ss_cold, 1.9 V): pending | mV |
| pg_holds_step / mc_pg_holds_step | >= 0.9 | 1 | 1 | |
| iq (tt, whole macro with the filter's cells) | <= 220 | 177.0 (signoff sim, see above) | | uA |
| iq_corners (analog macro, 0.1 mA) | <= 220 | 170.9 | 215.3 (ff_hot) | uA |
| ipd (105 C) | <= 2 | 0.187 | 0.878 (ff_hot) | uA |
| wake_settle / wake_pg | <= 10 | 3.98 / 6.15 | 5.35 / 7.59 (ss_cold) | us |
| pg_marks_wake | >= 0 | 2149 | 2104 (ff_hot, 10 mA) | ns |
| vout_peak (wake) / vout_peak_vinlast | <= 1.26 | 1.200 / 1.200 | 1.200 / 1.203 | V |
| pg_marks_vinlast | >= 0 | 2147 | 2080 (ff_hot, 10 mA) | ns |
| uvlo_rise / uvlo_fall | 1.30..1.46 / 1.25..1.42 | 1.390 / 1.345 | up to 1.400 / 1.356 | V |
| mc_uvlo_rise / mc_uvlo_fall (30 samples) | 1.30..1.46 / 1.25..1.42 | | up to 1.410 / 1.362 | V |
| ilim / isc / t_recover (VIN 1.5 and 1.9 V) | >= 15 / <= 40 / <= 10 | 24.8 / 26.2 / 0.81 | 17.9 / 36.8 / 1.23 | mA / mA / us |
| mc_ilim (30 samples) | >= 15 | | 16.31 | mA |
| vout_peak_short | <= 1.26 | 1.293 | 1.370 (ss_cold, 1.9 V): pending | V |
| pgc_rise / pgc_fall (% of 1.2 V) | 94..96 / 85..89 | 95.44 / 86.75 | up to 95.53 / 86.96 | % |
| mc_pgc_rise / mc_pgc_fall / mc_pgc_dip (30 samples) | 94..96 / 85..89 / >= 1 | | up to 95.74 / 87.02 / 1 in every sample | % |
| lv_stress / lv_stress_short (VIN 1.9 V) | <= 1.32 | 0.922 / 1.230 | 0.951 (ff_hot) / 1.287 (ss_hot) | V |
| line_vout_max | <= 1.32 | 1.238 | 1.256 (ss_hot, 10 mA) | V |
| line_ffc_extra | <= 5 | 12.3 (0.1 mA) | 17.1 (ss_cold, 0.1 mA): pending | mV |
| line_pg_hold | >= 0.5 | 1.000 | 1.000 | |
| function | <= 3 | 0.0058 | 0.0631 (ff_hot) | % |
| noise_stretch (stretch) | <= 100 | 75.6 | 89.5 (ss_hot) | uVrms |
| model_psr / model_psr_curve / model_noise | <= 3 / <= 3 / <= 1 | 0.068 / 0.141 / 0.033 | 0.115 / 0.190 / 0.041 (ss_cold) | dB |

signoff/core.toml (the drawn cells: DRC, LVS, extraction, their rows and the
faults ffc_co_half and div_pgtap_off) ended SIGNOFF PASS in that run.

## Commands

`signoff` is a tool this project needs (it is installed on this kind of
machine; `signoff help`). It is the project's sign-off: its last line is the
verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every
failing item is on signoff/pending).

- `make test`: what .ci/run calls: build the sizing tables, the drawn
  core's GDS, the PG filter through the stock flow with its cell netlist and
  its co-simulation libraries from source (`make tables`, `make layout`,
  `make pgf`, `make cosim`), run pytest on the
  project's own code, run `signoff run` on every configuration in signoff/
  (napreg.toml: the whole regulator; core.toml: DRC, LVS and extraction of the
  drawn cells), and print signoff/pending. It exits 0 when every verdict is
  PASS or OPEN.
- `make sim`: the whole regulator at the typical corner, printing the figures
  of every main bench (dc psr stab tran iq_core wake func stress line:
  `signoff sim ... --corner tt --samples 0 -j $(nproc)`); it builds what they
  include (the drawn core's GDS, the PG filter's co-simulation library) and
  took 7 minutes on 8 cores on a fresh clone of 79e3105 (2026-12-24); 21
  minutes with SIMJOBS=4 on a fresh clone of 1889544 beside other runs
  (2026-12-25).
  Quiescent current there is iq_core's
  (the analog macro; the PG filter adds 5.3 uA at tt); the iq bench, whose
  filter cell transistors count at 156.25 MHz for ~19 minutes, runs in
  `make test`. Its recipe exits 1 (make itself exits 2) whenever any row it
  runs misses, pending rows included: at tt today ffc_gain_100k, ffc_gain_1m and
  the stretch row psr_max (psr bench) and line_ffc_extra (line bench) miss
  (fresh clone of 1889544), so `make sim` ends with
  "make: *** [Makefile:47: sim] Error 1" although every binding row is met. Read
  the "row ..." lines and signoff/pending: a miss that is listed there is
  known and open; any other miss is a regression.
- `make layout`: build/gds/CELL.gds for every drawn cell (layout/cells.py,
  gdstk; kit PCells through KLayout in batch). The GDS is never committed.
- `make layout-png`: the layout pictures in docs/ (layout/png.py).
- `make crossings`: each block's shortest bench once at the crossings of
  crossings/napreg_crossings.toml, outside CI (XJOBS=N sets its cores, 4 by
  default; 37 min with XJOBS=8 on 405c563); writes docs/crossings.md
  (crossings/table.py), failures included.
- `make pgf`: napreg_pgf through the kit's stock OpenROAD flow in build/pgf
  (flow/pgf/run.sh, about a minute), timed at the slow and fast corners, and
  its routed netlist as the kit's cell transistors with each net's SPEF
  capacitance, build/pgf/napreg_pgf.sp (flow/pgf/netlist_sp.py). `bash
  rtl/sim.sh` is its self-checking Icarus bench and reset test; `make
  pgf-cells` runs its transistors once in ngspice (about 12 min).
- `make cosim`: the filter's RTL for the benches that co-simulate it (wake,
  func) through ngspice's vlnggen (Verilator).
- `make model`: the model bench at the four corners (model/, about 5 min).
- `make datasheet-plots SPEC=... RUN=...`: docs/ds_*.png from a run's spec
  folder (docs/plots.py; needs matplotlib); docs/ds_table.py writes the
  datasheet's table from its values.csv.
- `make tables`: the gm/ID and delay tables in sizing/tables/ (generated by
  sizing/gmid.py and sizing/delay.py from ngspice sweeps of the kit).

## Layout of the repository

- spice/: one block a file, hand-written SPICE, each size's reason beside it.
- layout/: the drawn core: cells.py (one function a drawn cell), pcells.py
  (writes the kit's PCell variants), png.py (pictures).
- benches/: plain ngspice decks, one for each row (env.inc holds the supplies
  and driven pins); meas/: the project's own measurements (stab margins, lv
  stress), tested in tests/.
- rtl/: napreg_pgf.sv (the PG filter), its bench rtl/tb/ and rtl/sim.sh;
  flow/pgf/: the stock-flow script, its configuration and SDC, the netlist
  converter.
- model/: the nodal model (nodal.py, regulator.py), parameter extraction
  (params.py, decks.py), closed forms (closed_form.py), the command bench
  (bench.py); README.md says where the closed forms differ from the
  reference circuit.
- signoff/: napreg.toml (the whole regulator, kind models), core.toml (the
  drawn cells, kind analog), napreg.limits.toml (the locked rows, an equal
  copy), pending (what is not met or not built, with reasons).
- crossings/: the crossing corners and the table generator for docs/crossings.md.
- tests/: pytest of meas/, sizing/, crossings/, model/ and the netlist
  converter; tests/faults/: planted faults (patches: no_inner_cc in the circuit,
  judged by signoff/napreg.toml; ffc_co_half in the FFC and div_pgtap_off in
  the layout, judged by signoff/core.toml; pgf_window_short in the logic).
- docs/: datasheet.md with its plots (docs/plots.py, ds_table.py),
  failures.md (design failures, cause and fix), review.md (each review
  finding and the test that covers it), design_review.rst, crossings.md,
  layout pictures.
