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

Figures from `signoff sim signoff/napreg.toml BENCH --corner C --samples 0`
runs on 2026-12-23 while designing (commits 086e9ae to 148c890; each run
named below), worst over the four corners unless said. "extracted" means the
four drawn cells (napreg_ea1, napreg_ea2, napreg_ffc, napreg_div) were
simulated from their extracted layouts (C only) with the other cells as
schematics; "schematic" means every cell was a schematic. The CI run of
b4c0567 (`.ci/run`, clean clone) judges every row at every corner on the
extracted core; its verdict is in the closing note of that session, and the
next README update copies its table.

| row | figure (worst) | where | limit | view, run |
|---|---|---|---|---|
| vout_min / vout_max | 1.1993 / 1.2015 V | ff_hot / ss_cold | 1.164 / 1.236 V | schematic, dc at the four corners; extracted at tt 1.2000 V |
| psr_100k | -48.7 dB | ss_cold | <= -36 dB | extracted, psr ss_cold (schematic -48.8) |
| psr_10k (project) | -66.6 dB | ss_cold | <= -50 dB | schematic, psr |
| ffc_gain_100k / 200k (project) | +8.0 / +7.6 dB | ss_cold | >= 3 dB | extracted, psr ss_cold |
| mc_psr_100k (project) | -47.0 dB | ss_cold, 28 of 30 samples (two stopped before the comparator's rework) | <= -36 dB | schematic, psr --samples 30 |
| phase_margin | 51.5 deg | ff_hot, 0.1 mA | >= 45 deg | schematic, stab (extracted at tt: 55.9 deg) |
| undershoot | 87.4 mV | ss_hot | <= 120 mV | schematic, tran |
| vout_peak_tran (project) | 1.229 V | tt | <= 1.26 V | schematic, tran |
| vout_peak (project) | 1.215 V | ss_cold | <= 1.26 V | schematic, wake (VREF late 1.2015 V) |
| wake_settle / wake_pg | 4.62 / 5.97 us | ss_cold | <= 10 us | schematic, wake |
| iq | 167.7 uA | tt | <= 220 uA | schematic, iq |
| vref0_pg_low (project) | 3.0 mV | ss_cold, 30 samples | <= 0.1 V | schematic, vdet |
| vdet_threshold (project) | 0.26 to 0.42 V | ss_cold to ff_hot | 0.2 to 0.5 V | schematic, vdet |
| noise_stretch | 97.4 uVrms (tt 81.0) | ss_hot | <= 100 uVrms | extracted ea1, noise |
| ffc_gain_1m (project) | +0.2 dB | ss_hot | >= 3 dB | schematic, psr; missed, pending |
| psr_1m, psr_max (stretch) | -4.2 dB, +0.86 dB | ss_hot, ss_cold | -20, -10 dB | schematic, psr; missed, pending |
| core: div_ratio_err, ffc_y_100k, ea1_gain, ea2_gm | 0.239 %, 74 to 126 nS, 38.3 to 39.0 dB, 224 to 292 uS | 30 samples; four corners | 0.3 %; 40-160 nS; 35-42 dB; 190-340 uS | extracted, signoff run signoff/core.toml (SIGNOFF PASS, DRC and LVS clean) |

Noise at tt by block (noise bench, meas/noiseshare.py, extracted): ea1 49 %,
divider 25 %, bias cell 21 %, FFC 2.4 %, ea2 1.8 %. The crossings are in
docs/crossings.md.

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
  crossings/napreg_crossings.toml, outside CI (XJOBS=N sets its cores, 4 by
  default; about 20 min on 8 cores); writes docs/crossings.md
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
