# napreg

napreg is a capless low-dropout regulator hard macro on IHP SG13G2. It turns a
noisy 1.5 to 1.9 V analog rail (VIN) into a clean 1.2 V supply (VOUT) for 0.1
to 10 mA into 50 pF of on-die load, for the clock and CDR blocks of an
optical-link transceiver. Its headline is supply rejection at 100 kHz and
10 mA, raised by feedback-factor control (FFC) around a nested-Miller error
amplifier. An enable powers everything down; power-good (PG) marks the end of
wake-up.

Every analog block is transistors. The error amplifier's two stages (with
their Miller capacitors and the soft start), the FFC and the divider are drawn
(layout/cells.py) and pass DRC and LVS; the whole-regulator benches simulate
their extracted netlists, with the pass device, bias cell, VREF detector,
comparator and level shifter as schematics. The model and the PG filter are not
built yet (signoff/pending lists them).

## Block diagram

```
  VIN ──┬──────────┬──────────────┬────────────────┬──────────────────┐
        │          │              │                │                  │
 EN─[ls]─en_hv─>[bias]─pb,nb─>[ea1]──n1──>[ea2]──gate──>[pass]─────────┴──> VOUT ── 50 pF
 (VDDD→VIN)  β-mult +   PMOS lv pair   hv NMOS CS +    sg13_hv PMOS 6 mm      │
             start-up   fb: diode side PMOS mirror,    + 70 uA bleeder        │
             (5 uA)     VREF, ss: out  pull-up boost   Cc 16 pF: gate→VOUT    │
                           ^n1 <──────── Cm 16 pF: VOUT→n1 ──────────────────┤
                           ^fb <──────────── [div] rppd 2 x 60 kohm, PG tap <─┤
                           ^fb <── C_o ── [ffc] C_f on a sense diode: -w^2 k VIN
   VREF ─> [vdet] ─ vrok/ssr: enables ea1, ea2, pass, releases the soft start
                                  pgtap ──> [pgc] ── (1.2 us rising delay) ──> PG (VDDD)
```

| cell (spice/) | drawn | what it is |
|---|---|---|
| napreg_ea1 | yes | PMOS lv input pair 32u/2u (common centroid, fb on the mirror's diode side), soft-start lv input beside VREF with its 3 pF ramp, clamp and reset, hv NMOS mirror 40u/2u, hv tail, Cm 16 pF (VOUT to n1), power-down clamps |
| napreg_ea2 | yes | hv NMOS common source, PMOS mirror 1:2 into the gate, cascoded 20 uA sink, pull-up boost for load releases, Cc 16 pF (gate to VOUT) |
| napreg_ea | | wires ea1 and ea2 |
| napreg_ffc | yes | FFC: C_f 2 pF on a PMOS sense diode, a 1:4 copy into a second diode, C_o 0.4 pF into fb: an injection -w^2 k v_in, k ~2e-19 A s^2/V, no DC path |
| napreg_div | yes | 38 equal rppd units, interleaved with dummies: fb = VOUT/2, PG tap = 20/38 VOUT |
| napreg_pass | | 6 mm / 0.4 um hv PMOS, gate pull-up and 22 to 65 uA VOUT discharge for EN low, 70 uA bleeder |
| napreg_bias | | beta multiplier with rppd (separate loop diode, cascoded K side), start-up, power-down; lines pb, nb, nc, pc carry VIN's ripple at -43 dB or less |
| napreg_vdet | | VREF-present detector (VIN domain, threshold 0.26 to 0.42 V): enables the loop and the soft start, and holds PG low, until VREF is there |
| napreg_pgc | | hv PMOS comparator with built-in offset and hysteresis, rising-edge delay, down-shift to VDDD gated by EN and the detector |
| napreg_ls | | EN up-shift VDDD to VIN; resolves to off without VDDD |
| napreg (napreg.sp) | | top; napreg_core brings out the loop's joints for the benches |

## Pins and conditions of use

| pin | range | note |
|---|---|---|
| VIN | 1.5 to 1.9 V | analog rail |
| VSS | 0 | one ground |
| VDDD | 1.2 V +-10 % | EN and PG logic |
| VREF | 0.6 V, gate input (pA) | a VREF that arrives after EN starts the loop as EN does (the detector); a VREF that rises slowly (tens of us) lets PG rise before VOUT is within 2 %, so VREF must have settled (within 1 %) before EN rises, or PG must be ignored until it has (signoff/pending: vref_ramp) |
| EN | VDDD logic | high: on; low: off, VOUT discharged, PG low. With the PG filter: EN stays low until VDDD and CLK are up, and goes low before CLK stops |
| CLK | 156.25 MHz | for the PG filter (not built; not connected yet); must come from a block napreg does not supply |
| VOUT | 1.2 V, 0.1 to 10 mA | 50 pF on-die load outside the macro |
| PG | VDDD logic | high once VOUT is within 2 % after wake-up |

## Results

All figures: the worst over the row's corners (and loads, or 30 mismatch
samples at ss_cold), from the schematic (no layout is extracted yet), made by
`signoff run signoff/napreg.toml` inside `.ci/run` on a clean clone of commit
1da79e4 (2026-12-22, with shared/ beside it; verdict SIGNOFF OPEN, every
failing item on signoff/pending; earlier runs on 0c35b5a and 4d9dbbf, the
same circuit, gave the same table). Rows marked extracted by the specification are judged on the
schematic until the drawn core lands (signoff/pending: core_layout).

| row | figure (worst) | where | limit | state |
|---|---|---|---|---|
| vout_min | 1.1990 V | ff_hot, VIN 1.5 V | >= 1.164 V (extracted) | met on the schematic |
| vout_max | 1.2015 V | ss_cold, VIN 1.5 V | <= 1.236 V (extracted) | met on the schematic |
| psr_100k | -49.4 dB (-61.1 to -49.4) | ss_hot | <= -36 dB (extracted) | met on the schematic |
| psr_100k_stretch | -49.4 dB | ss_hot | <= -40 dB | met (stretch) |
| phase_margin | 51.6 deg (51.6 to 73.6) | ff_hot, 0.1 mA | >= 45 deg | met |
| undershoot | 84.9 mV | ss_hot | <= 120 mV (extracted) | met on the schematic |
| iq | 157.6 uA | tt | <= 220 uA | met |
| ipd | 0.245 uA | ff, 105 C | <= 2 uA | met |
| wake_settle | 4.34 us | ss_cold, 0.1 mA | <= 10 us | met |
| wake_pg | 5.73 us | ss_cold, 0.1 mA | <= 10 us | met |
| pg_marks_wake | +424 ns | ss_hot, 10 mA | >= 0 ns | met (PG's rising delay until the filter lands) |
| mc_vout_min | 1.1912 V | ss_cold, sample 6 of 30 | >= 1.152 V | met |
| mc_vout_max | 1.2154 V | ss_cold, sample 9 of 30 | <= 1.248 V | met |
| mc_phase_margin | 59.4 deg | ss_cold, 0.1 mA, sample 30 | >= 40 deg | met |
| noise_stretch | 119.6 uVrms (91 to 120) | ss_hot | <= 100 uVrms | missed (stretch; pending: noise) |
| lv_stress | 0.769 V | ff_hot, VIN 1.9 V | <= 1.32 V | met |
| bias_start | 3.75 uA | ss_cold | >= 1 uA | met |
| bias_start_time | 0.41 us | ss_cold | <= 2 us | met |
| function_tt | 0.23 % | tt | <= 3 % | met |
| function | 0.23 % (0.13 to 0.23) | tt | <= 3 % | met |
| model_psr | not measured | | <= 3 dB | pending: the model is not built |
| pgf_bench, pgf_bench_checks, pgf_reset, pgf_route, pgf_period, pgf_derate, pgf_setup/hold_slow/fast | not measured | | | pending: the PG filter is not built |
| vout_peak (project) | 1.406 V | tt, 10 mA, VREF late | <= 1.26 V | missed, pending (EN step and re-pulse: 1.20 to 1.23 V) |
| vout_peak_tran (project) | 1.263 V | ss_hot | <= 1.26 V | missed, pending |
| ffc_gain_100k (project) | +6.6 dB (6.6 to 20.3) | ff_hot | >= 3 dB | met |
| ffc_gain_1m (project) | +0.05 dB | ss_hot | >= 3 dB | missed, pending |
| planted fault no_inner_miller | caught by phase_margin | | | passed |

Block benches run outside the CI check (`signoff sim`, schematic, the same
commit's circuit, 2026-12-22): FFC (benches/ffc.sp) r_of2 65 Mohm to 1.7 Gohm,
output node 2 to 11 fF, DC current into fb at most 47 nA, 112 to 146 nS;
comparator (benches/pgc.sp) rising trip 604.9 mV, falling 568.2 mV at tt,
rising delay 1.2 us; bias lines carry VIN's ripple at -43.5 to -64 dB. PSR at
100 kHz with the FFC disconnected: -39.4 to -46.8 dB (psr bench).

## Commands

`signoff` is a tool this project needs (it is installed on this kind of
machine; `signoff help`). It is the project's sign-off: its last line is the
verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every
failing item is on signoff/pending).

- `make test`: what .ci/run calls: build the sizing tables and the drawn
  core's GDS from source (`make tables`, `make layout`), run pytest on the
  project's own code, run `signoff run` on every configuration in signoff/
  (napreg.toml: the whole regulator; core.toml: DRC, LVS and extraction of the
  drawn cells), and print signoff/pending. It exits 0 when every verdict is
  PASS or OPEN.
- `make sim`: the whole regulator at the typical corner, printing the figures
  of every main bench (`signoff sim ... --corner tt --samples 0`). Its exit
  status is 1 whenever any row it runs misses, pending rows included: at tt
  today ffc_gain_1m (psr bench) misses, so `make sim` ends with
  "make: *** [Makefile: sim] Error 1" although every binding row is met. Read
  the "row ..." lines and signoff/pending: a miss that is listed there is
  known and open; any other miss is a regression.
- `make layout`: build/gds/CELL.gds for every drawn cell (layout/cells.py,
  gdstk; kit PCells through KLayout in batch). The GDS is never committed.
- `make layout-png`: the layout pictures in docs/ (layout/png.py).
- `make crossings`: each block's shortest bench once at the crossings of
  crossings/napreg_crossings.toml, outside CI; writes docs/crossings.md
  (crossings/table.py), failures included.
- `make tables`: the gm/ID and delay tables in sizing/tables/ (generated by
  sizing/gmid.py and sizing/delay.py from ngspice sweeps of the kit).

## Layout of the repository

- spice/: one block a file, hand-written SPICE, each size's reason beside it.
- layout/: the drawn core: cells.py (one function a drawn cell), pcells.py
  (writes the kit's PCell variants), png.py (pictures).
- benches/: plain ngspice decks, one for each row (env.inc holds the supplies
  and driven pins); meas/: the project's own measurements (stab margins, lv
  stress), tested in tests/.
- signoff/: napreg.toml (the whole regulator, kind models), core.toml (the
  drawn cells, kind analog), napreg.limits.toml (the locked rows, an equal
  copy), pending (what is not met or not built, with reasons).
- crossings/: the crossing corners and the table generator for docs/crossings.md.
- tests/: pytest of meas/, sizing/ and crossings/; tests/faults/: planted
  faults (patches).
- docs/: failures.md (design failures, cause and fix), review.md (each review
  finding and the test that covers it), design_review.rst, crossings.md,
  layout pictures.
