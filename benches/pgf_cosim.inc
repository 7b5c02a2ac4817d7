* napreg_cosim: the analog side of the macro for benches that co-simulate
* its PG filter (wake, func): napreg_core (every analog block as
* transistors) with the filter's bridges, on the pins of napreg plus three
* digital nodes: den and dpr (EN and pg_raw as the filter's inputs read them)
* and dpq (the filter's PG as its RTL gives it, before the output flop's
* clock-to-Q and edge). The bench connects those to a d_cosim instance of the
* RTL rtl/napreg_pgf.sv (`make pgf` compiles it for Icarus into build/pgf/):
* Icarus runs one simulation in an ngspice process, so a bench with several
* regulators puts all their filters into one instance (benches/pgf_wake.v).
* Why not the cell transistors here: CLK at 156.25 MHz as an analog node
* holds ngspice to ~20 to 30 steps a period (its pulse breakpoints), measured
* at ~30 s a simulated microsecond for one regulator (tt, working tree,
* 2026-12-23), and wake runs eight regulators for 60 us. The event-driven
* clock (the bench's dclk) costs no analog step: that run took the time of
* one without a clock (13 s for 30 us, one regulator). iq and pd carry the
* filter's cell transistors with CLK through 50 ohm at 156.25 MHz (napreg,
* env.inc).
* Bridges, from the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C):
* - inputs en, pg_raw: read at VDDD/2 +-5 % (a kit CMOS input switches near
*   VDDD/2), 100 ps late: the first gate they meet (and2_1, buf_1 with
*   ~20 ps input slew: 66 to 135 ps rise, 56 to 112 ps fall for 1 to 23 fF);
*   5 fF of input load each;
* - PG: the flop's clock-to-Q (dfrbp_1 into ~23 fF: 249 ps rise, 224 ps
*   fall) as a digital delay, then an edge of 105 ps rise, 80 ps fall
*   (buf_1's transition into 23 fF) from 0 to the corner's VDDD.
.subckt napreg_cosim vin vss vddd vref en vout pg den dpr dpq
X0 vin vss vddd vref en vss vout pg_raw vout fb fb n1 n1 vout napreg_core
XCEN en vss cparasitic c=5f
XCPR pg_raw vss cparasitic c=5f
AIN [en pg_raw] [den dpr] pgf_in
ADQ dpq dpd pgf_ckq
AOUT [dpd] [pg] pgf_out
.model pgf_in adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=100p fall_delay=100p)
.model pgf_ckq d_buffer(rise_delay=249p fall_delay=224p)
.model pgf_out dac_bridge(out_low=0 out_high={vddd} t_rise=105p t_fall=80p)
.ends napreg_cosim
