* napreg bench environment, .included by the decks after they set .param ten
* (time of EN's rising edge).
* VDDD from the corner's {vddd}. VREF: 0.6 V through 1 kohm (a bandgap
* buffer's output impedance) with 10 pF of routing to the gate input.
* EN: VDDD logic through 1 kohm with 1 ns edges; its DC value is low, so the
* transient's initial operating point is the powered-down macro and "EN at
* {ten}" is a cold enable (ngspice takes a source's dc value for that op). Its
* PWL rises at {ten}, falls at {toff} and rises again at {ton2} (both default
* to after any run here). Benches that need EN high for .op or .ac alter it
* (dc and PWL) first.
.param toff=1 ton2=2 tclk=1
* CLK: VDDD logic at 156.25 MHz (6.4 ns, 100 ps edges) through 50 ohm with
* 20 fF of routing, from {tclk} on; the default {tclk} is after any run here,
* so CLK is held low. Only benches whose run has the PG filter acting set
* {tclk}: iq and pd (napreg with the filter's cell transistors); wake and
* func clock their co-simulated filter in the event-driven domain
* (benches/pgf_cosim.inc). The others instantiate napreg_core, which has no
* logic, and CLK's node only ends there.
VVDDD vddd 0 dc {vddd}
VVREF vref_s 0 dc 0.6
RREF vref_s vref 1k
CREF vref 0 10p
VEN en_s 0 dc 0 pwl(0 0 {ten} 0 {ten+1n} {vddd} {toff} {vddd} {toff+1n} 0 {ton2} 0 {ton2+1n} {vddd})
REN en_s en 1k
CEN en 0 20f
VCLK clk_s 0 dc 0 pulse(0 {vddd} {tclk} 100p 100p 3.1n 6.4n)
RCLK clk_s clk 50
CCLK clk 0 20f
