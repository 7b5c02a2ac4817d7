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
             (5 uA)     VREF, ss: out  pull-up boost   Cc 16 pF: gate→VOUT    │
                                                       current limit          │
                           ^n1 <──────── Cm 16 pF: VOUT→n1 ──────────────────┤
                           ^fb <──────────── [div] rppd 2 x 60 kohm, PG tap <─┤
                           ^fb <── C_o ── [ffc] C_f on a sense diode: -w^2 k VIN
   VREF, VIN ─> [vdet] ─ vrok/ssr (VREF present, VIN above its lockout): enables ea1, ea2, pass, releases the soft start
                                  pgtap ──> [pgc] ── pg_raw ──> [pgf] ──> PG (VDDD)
                                                          CLK ──> (stopped by EN)
```

| cell (spice/) | drawn | what it is |
|---|---|---|
| napreg_ea1 | yes | PMOS lv input pair 32u/2u (common centroid, fb on the mirror's diode side), soft-start lv input beside VREF with its 3 pF ramp, clamp and reset, hv NMOS mirror 40u/2u, hv tail, Cm 16 pF (VOUT to n1), power-down clamps |
| napreg_ea2 | yes | hv NMOS common source, PMOS mirror 1:2 into the gate, cascoded 20 uA sink, pull-up boost for load releases, Cc 16 pF (gate to VOUT) |
| napreg_ea | | wires ea1 and ea2 |
| napreg_ffc | yes | FFC: C_f 2 pF on a PMOS sense diode, a 1:4 copy into R_d3 (76 kohm rppd) and C_d3 1 pF, C_o 0.4 pF into fb: an injection -w^2 k v_in, k ~2.4e-19 A s^2/V, no DC path, rolled off at ~1.3 and ~1.5 MHz; limiters at twice the quiescent current on both PMOS (symmetric slewing on line edges) |
| napreg_div | yes | 38 equal rppd units, interleaved with dummies: fb = VOUT/2, PG tap = 20/38 VOUT |
| napreg_pass | | 6 mm / 0.4 um hv PMOS, gate pull-up and 22 to 65 uA VOUT discharge for EN low, ~70 uA bleeder (rppd, switched by the loop's enable); current limit: a 1:300 sense copy at the pass's V_SG against 16 I_ref, the excess pulls the gate up (18 to 37 mA over the corners) |
| napreg_bias | | beta multiplier with rppd (separate loop diode, cascoded K side), start-up, power-down; lines pb, nb, nc, pc carry VIN's ripple at -43 dB or less |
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

Made by `.ci/run` (`make test`) on a clean clone of commit 01fb4b2 with shared/
beside it and an empty HOME, 2026-12-23, in 31 min (1870 s) on 8 cores, exit 0:
`signoff run signoff/napreg.toml` ended SIGNOFF OPEN (42 of 43 spec items
met; ffc_gain_1m missed and on signoff/pending; faults 3 of 3 caught) and
`signoff run signoff/core.toml` ended SIGNOFF PASS. The tables are signoff's own (build/signoff/*/spec/table.md
of that run), copied unchanged: each row's worst figure over its corners
(and loads, or 30 mismatch samples), where it was found, and its status.
"On the schematic" is signoff's word for a run in which some cells are
schematics: in napreg.toml the four drawn cells (napreg_ea1, napreg_ea2,
napreg_ffc, napreg_div) are simulated from their extracted layouts (C only)
and napreg_pass, napreg_bias, napreg_vdet, napreg_pgc and napreg_ls are
schematics; the PG filter is the routed netlist's cell transistors in pd and iq and
its RTL co-simulated (Verilator) in wake and func, pgf_* rows judge its RTL,
routed netlist and routed layout, and model_* rows compare the model with
the transistors. So vout_min, vout_max, psr_100k and undershoot, which the
specification judges extracted, are judged with the drawn core extracted and
the rest schematic. Rows missed and not met are on signoff/pending with their
reasons; stretch rows gate nothing.

### The whole regulator (signoff/napreg.toml)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least settled output over loads 0.1 to 10 mA, VIN 1.5 V | at least 1.164 | 1.1993 | V | ff_hot vdd=1.5 | 1.1993 | 1.2 | met on the schematic |
| greatest settled output over loads 0.1 to 10 mA, VIN 1.5 V | at most 1.236 | 1.2 | V | ss_cold vdd=1.5 | 1.1995 | 1.2 | met on the schematic |
| VOUT/VIN at 100 kHz, 10 mA load, 50 pF | at most -36 | -48.699 | dB | ss_cold | -58.478 | -48.699 | met on the schematic |
| stretch: VOUT/VIN at 100 kHz, 10 mA load, 50 pF | at most -40 | -48.699 | dB | ss_cold | -58.478 | -48.699 | met on the schematic (stretch) |
| main loop phase margin, 50 pF load | at least 45 | 51.264 | deg | ff_hot iload=100u | 51.264 | 68.534 | met on the schematic |
| output drop for a 0.1 to 10 mA load step with a 1 us edge, 50 pF | at most 120 | 88.514 | mV | ss_hot | 62.694 | 88.514 | met on the schematic |
| VIN current less load current plus VDDD current, 0.1 mA load, enabled, settled | at most 220 | 173.22 | uA | tt | 173.22 | 173.22 | met on the schematic |
| VIN plus VDDD current with EN low, at 105 C | at most 2 | 0.88635 | uA | ff_hot temp=105 | 0.053211 | 0.88635 | met on the schematic |
| EN rising to VOUT staying within 2 % of 1.2 V | at most 10 | 4.9044 | us | ss_cold iload=100u | 3.1481 | 4.9044 | met on the schematic |
| EN rising to PG high | at most 10 | 7.023 | us | ss_cold iload=100u | 5.154 | 7.023 | met on the schematic |
| PG rises no earlier than VOUT is within 2 %: t_pg minus t_settle | at least 0 | 1914.2 | ns | ss_cold iload=10m | 1914.2 | 2055 | met on the schematic |
| mismatch: least output, within -4 % of 1.2 V | at least 1.152 | 1.1939 | V | ss_cold vdd=1.5 sample 1 | 1.1939 | 1.2058 | met on the schematic |
| mismatch: greatest output, within +4 % of 1.2 V | at most 1.248 | 1.2058 | V | ss_cold vdd=1.5 sample 27 | 1.1939 | 1.2058 | met on the schematic |
| mismatch: main loop phase margin | at least 40 | 58.631 | deg | ss_cold iload=100u vdd=1.5 sample 12 | 58.631 | 67.936 | met on the schematic |
| stretch: output noise 10 Hz to 1 MHz at 10 mA, from .noise | at most 100 | 98.621 | uVrms | ss_hot | 76.228 | 98.621 | met on the schematic (stretch) |
| largest voltage across any terminal pair of any sg13_lv device through enable, disable, load and line steps | at most 1.32 | 0.76894 | V | ff_hot vdd=1.9 | 0.73481 | 0.76894 | met on the schematic |
| least reference current reached after each start-up case: EN step, slow VIN ramp with EN high, EN re-pulse | at least 1 | 3.7539 | uA | ss_cold | 3.7539 | 7.1933 | met on the schematic |
| EN rising to the reference current within 10 % of its settled value | at most 2 | 0.39812 | us | ss_cold | 0.27222 | 0.39812 | met on the schematic |
| whole circuit: worst output error while PG is high, 100 kHz ripple on VIN, 10 mA | at most 3 | 0.013184 | % | tt | 0.013184 | 0.013184 | met on the schematic |
| whole circuit: worst output error while PG is high, 100 kHz ripple on VIN, 10 mA | at most 3 | 0.066437 | % | ff_hot | 0.013184 | 0.066437 | met on the schematic |
| \|model - transistors\| PSR at 100 kHz, 10 mA, same corner | at most 3 | 0.14027 | dB | ss_hot | 0.054792 | 0.14027 | met on the schematic |
| self-checking bench around the reference model, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| comparisons the bench made against its reference model | at least 200 | 3.4914e+05 |  | tt | 3.4914e+05 | 3.4914e+05 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing DRC violations of the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| clock period the slack is measured at: 156.25 MHz | at most 6.4 | 6.4 | ns | tt | 6.4 | 6.4 | met |
| on-chip-variation derate applied in the slack figures | at least 5 | 5 | % | tt | 5 | 5 | met |
| pgf_setup_slow | at least 0 | 5.2762 | ns | tt | 5.2762 | 5.2762 | met |
| pgf_hold_slow | at least 0 | 0.2951 | ns | tt | 0.2951 | 0.2951 | met |
| pgf_setup_fast | at least 0 | 5.9335 | ns | tt | 5.9335 | 5.9335 | met |
| pgf_hold_fast | at least 0 | 0.1229 | ns | tt | 0.1229 | 0.1229 | met |
| project row: greatest VOUT through wake-up (EN step, EN re-pulse, VREF late), 50 pF | at most 1.26 | 1.2049 | V | ss_hot iload=100u | 1.1997 | 1.2049 | met on the schematic |
| project row: greatest VOUT after a 10 to 0.1 mA load release with a 1 us edge, 50 pF | at most 1.26 | 1.2309 | V | ss_hot | 1.2098 | 1.2309 | met on the schematic |
| project row: PSR gained at 100 kHz, 10 mA, FFC connected against disconnected, on transistors | at least 3 | 7.989 | dB | ss_cold | 7.989 | 11.545 | met on the schematic |
| project row: PSR gained at 200 kHz, 10 mA, FFC connected against disconnected, on transistors | at least 3 | 7.6155 | dB | ss_cold | 7.6155 | 10.263 | met on the schematic |
| project row: VOUT/VIN at 10 kHz, 10 mA load, 50 pF: the FFC costs no low-frequency rejection | at most -50 | -73.35 | dB | ss_cold | -80.031 | -73.35 | met on the schematic |
| project row: VOUT/VIN at 100 kHz, 10 mA, under mismatch (the FFC's doublet against the native zeros) | at most -36 | -46.165 | dB | ss_cold sample 10 | -51.198 | -46.165 | met on the schematic |
| project stretch row: VOUT/VIN at 1 MHz, 10 mA; above the loop's f_u the pass's own output conductance sets it | at most -20 | -4.1771 | dB | ss_hot | -10.732 | -4.1771 | missed on the schematic (stretch) |
| project stretch row: worst VOUT/VIN from 10 Hz to 10 MHz, 10 mA | at most -10 | 0.86469 | dB | ss_cold | 0.7626 | 0.86469 | missed on the schematic (stretch) |
| project row: PSR gained at 1 MHz, 10 mA, FFC connected against disconnected, on transistors | at least 3 | -0.13748 | dB | ss_hot | -0.13748 | 1.4267 | missed on the schematic |
| project row: greatest PG after EN with VREF at 0 and the comparator's inputs set to read good (10 % of VDDD 1.08 V); the VREF-present detector alone holds PG low | at most 0.1 | 0.0029449 | V | ss_cold sample 21 | 0.0026183 | 0.0029449 | met on the schematic |
| project row: VREF level at which the detector releases the loop and the soft-start reset (rising); at most 0.5 V so a VREF 5 % low (0.57 V) starts with margin, at least 0.2 V, twice the ~0.1 V at which an absent VREF (the bandgap's buffer off) may sit, so that it is never taken as present | at least 0.2, at most 0.5 | 0.26373 | V | ss_cold | 0.26373 | 0.41815 | met on the schematic |
| project row: psr_100k at slow devices, -40 C, VIN 1.9 V, VDDD 1.08 V (the psr bench's AC operating point stopped there once) | at most -36 | -50.014 | dB | ss_cold vdd=1.9 | -50.014 | -50.014 | met on the schematic |
| project row: wake_settle at slow devices, -40 C, VIN 1.9 V, VDDD 1.08 V (wake runs stopped there at the comparator's output: 0.1 mA with abstol 1 pA, 10 mA with 10 pA) | at most 10 | 4.8886 | us | ss_cold iload=100u vdd=1.9 | 4.8483 | 4.8886 | met on the schematic |
| project row: largest \|model - transistors\| VOUT/VIN from 10 kHz to 10 MHz, 10 mA, same corner: the datasheet prints the model's curves over that band, so the 3 dB of model_psr holds across it | at most 3 | 0.1455 | dB | ss_hot | 0.13163 | 0.1455 | met on the schematic |
| project row: largest \|VOUT from the model's DC chain (block benches) - VOUT from the dc bench\| at 0.1 and 10 mA, in % of 1.2 V: a tenth of the +-3 % window, so that the model's error budget (offset, divider ratio, load regulation) can be read against that window | at most 0.3 | 0.00042179 | % | ff_hot | 7.7519e-05 | 0.00042179 | met on the schematic |
| project row: \|model - .noise\| output noise 10 Hz to 1 MHz, 10 mA, same corner: within 1 dB, since the stretch row's 100 uVrms stands 1 to 2 dB above the worst corner and the model's split by block is read against it | at most 1 | 0.020712 | dB | tt | 0.0099584 | 0.020712 | met on the schematic |

### The drawn cells alone (signoff/core.toml: DRC, LVS, extraction)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|fb/VOUT - 1/2\| / (1/2) at VOUT 1.2 V, divider alone, unloaded, every one of 30 mismatch samples | at most 0.3 | 0.23873 | % | tt sample 23 | 0.0084484 | 0.23873 | met |
| \|i(FFC into fb)/v(VIN)\| at 100 kHz, FFC alone, nb from a 5 uA diode unit, fb held at 0.6 V | at least 40, at most 160 | 125.89 | nS | ss_hot | 74.16 | 125.89 | met |
| \|v(n1)/v(fb)\| at 1 Hz, ea1 alone: pb from a 5 uA diode unit, VREF 0.6 V, VOUT 1.2 V, n1 held at ea2's input level by a DC servo on fb and loaded by ea2's input stand-in (schematic 38.3 to 39.0 dB over the corners) | at least 35, at most 42 | 39.032 | dB | ss_hot | 38.285 | 39.032 | met |
| \|i(ea2 into gate)/v(n1)\| at 1 kHz, ea2 alone: nb from a 5 uA diode unit, nc from the bias cell's cascode-gate pair at 1.25 uA, n1 at ea1's n1d level (10 uA into a replica of M5), gate held at VIN - 0.6 V, VOUT 1.2 V (schematic 224 to 292 uS over the corners) | at least 190, at most 340 | 223.51 | uS | ss_hot | 223.51 | 291.74 | met |

Earlier figures from single-corner runs while designing
(`signoff sim ... --samples 0`, commits named in docs/failures.md): noise at tt
by block (meas/noiseshare.py): ea1 49 %, divider 25 %, bias cell 21 %, FFC
2.4 %, ea2 1.8 %; the crossings are in docs/crossings.md.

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
  takes about 6 minutes on 8 cores. Quiescent current there is iq_core's
  (the analog macro; the PG filter adds 5.3 uA at tt); the iq bench, whose
  filter cell transistors count at 156.25 MHz for ~19 minutes, runs in
  `make test`. Its exit status is 1 whenever any row it runs misses, pending
  rows included: at tt today ffc_gain_1m, psr_1m, psr_max (psr bench),
  line_vout_max and line_ffc_extra (line bench) miss, so `make sim` ends with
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
  converter; tests/faults/: planted faults (patches: no_inner_miller and
  ffc_co_half in circuits, div_pgtap_off in the layout, pgf_window_short in
  the logic).
- docs/: datasheet.md with its plots (docs/plots.py, ds_table.py),
  failures.md (design failures, cause and fix), review.md (each review
  finding and the test that covers it), design_review.rst, crossings.md,
  layout pictures.
