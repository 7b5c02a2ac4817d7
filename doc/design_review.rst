Second review of the plan: cases and what was done
===================================================

Three cases from a second reading of the plan, each checked here by the
shortest simulation that shows it (the schematic, ``signoff sim``). The
project's review table is docs/review.md.

R2-1  The FFC as planned cannot move the rejection zeros
--------------------------------------------------------

Held for the plan. At the plan's size (an injection of v_in/20 Mohm plus
80 fF) the FFC changes the PSR by well under 1 dB. Simulation of this
topology also shows that the native VOUT/VIN is negative at low frequency
and then rises as -a2 w^2 (40 dB per decade), so a first-order high-pass
injection into fb either leaves 100 kHz alone or makes it worse, at any
size. What was built: a flat transconductance (112 to 146 nS, benches/ffc.sp) that
pulls current out of fb as VIN rises, the technique's DC term; it puts the
zero pair near 100 kHz and gains 6.6 to 20 dB there over the corners
(project row ffc_gain_100k). At 1 MHz it gains nothing (0.05 to 0.12 dB):
the project row ffc_gain_1m (at least 3 dB) stays open and listed. Moving
the zeros at 1 MHz needs an s^2 injection (two cascaded differentiators),
which is not built.

R2-2  PG rises far below 1.2 V when VREF comes up slowly after EN
----------------------------------------------------------------

Held. Wake case F (VREF ramping over 50 us after EN) shows PG 20 to 25 us
before VOUT is within 2 %. Fix taken: the pin table requires VREF to have
settled before EN rises (README). A VREF-ready input that holds the soft
start and PG low is the circuit fix and is not built: listed in
signoff/pending (vref_ramp). Case F stays in the wake bench and prints
pg_vref_ramp_lag_ns.

R2-3  With EN high and CLK stopped, PG can stay high on a dead output
--------------------------------------------------------------------

Not built yet: the PG filter (napreg_pgf) does not exist. Its rule, in its
pending entry and the pin table: PG is cleared without CLK (an
asynchronous clear from pg_raw falling and at VDDD power-up), and EN stays
low until VDDD and CLK are up and goes low before CLK stops.
