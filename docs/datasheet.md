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
| VIN | 1.5 to 1.9 V | analog rail; everything analog runs from it |
| VSS | 0 | one ground |
| VDDD | 1.2 V +-10 % | always-on logic supply: EN, PG, CLK, the PG filter |
| VREF | 0.6 V, gate input | from the SoC's bandgap; must have settled (within 1 %) before EN rises; a VREF that arrives after EN starts the loop as EN does (the VREF detector holds the loop and PG until it is there) |
| EN | VDDD logic | high: on; low: every block off, VOUT discharged (22 to 65 uA), PG low at once. EN stays low until VDDD and CLK are up, and goes low before CLK stops |
| CLK | 156.25 MHz, VDDD logic | the PG filter's clock; must come from a block that napreg does not supply. With CLK stopped PG stays low (or falls without CLK when VOUT fails) |
| VOUT | 1.2 V, 0.1 to 10 mA | 50 pF on-die load outside the macro; no output capacitor pin |
| PG | VDDD logic | high once VOUT is within 2 % after wake-up: the comparator trips at 95 % of VOUT and the filter holds PG low until that has lasted 320 CLK periods (2.048 to 2.054 us); falls at once, without CLK, at 90 % or when EN falls |

Temperature -40 to 105 C. No trim: every error is untrimmed.

## Figures

<!-- table -->
<!-- /table -->

The model's agreement with the transistors at each corner (model_psr is
|model - transistors| of VOUT/VIN at 100 kHz, 10 mA):

<!-- model -->
<!-- /model -->

Open items (signoff/pending): ffc_gain_1m (an injection at fb cannot act
above the loop's unity-gain frequency; three attempts recorded), psr_1m and
psr_max (stretch; the pass device's own output conductance above f_u),
vref_ramp (a slowly rising VREF lets PG rise early; VREF must settle before
EN), iq_filter (iq does not yet carry the filter's cell transistors),
pgf_leakage (the filter's EN-low leakage budget of 0.3 uA is missed at ff,
105 C; ipd holds), pgc_fb_coupling (the comparator couples VIN into fb,
~1 dB of psr_100k at ss_cold).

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

Wake-up from EN with PG (the filter co-simulated from its RTL):

![wake](ds_wake.png)

Output noise density (.noise):

![noise](ds_noise.png)

## Layout

The drawn core (layout/cells.py, built from source by `make layout`; DRC and
LVS by `signoff run signoff/core.toml`):

| cell | picture |
|---|---|
| napreg_ea1 (input pair in common centroid, Cm, soft start) | ![ea1](layout_ea1.png) |
| napreg_ea2 (second stage, Cc) | ![ea2](layout_ea2.png) |
| napreg_ffc (C_f, C_o, sense diodes) | ![ffc](layout_ffc.png) |
| napreg_div (rppd units with dummies) | ![div](layout_div.png) |

The PG filter goes through the kit's stock OpenROAD flow (`make pgf`,
flow/pgf/run.sh): 29 cells on a 60 x 60 um core.
