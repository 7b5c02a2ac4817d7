# napreg_pgf: one clock, CLK at 156.25 MHz; every other pin is asynchronous.
current_design napreg_pgf

set clk_period 6.4
create_clock -name clk -period $clk_period [get_ports clk]
# the bench's CLK: 100 ps edges through 50 ohm
set_input_transition 0.1 [get_ports clk]
set_input_transition 0.2 [get_ports {en pg_raw}]
set_load 0.01 [get_ports pg]

# on-chip variation: 5 % derate, late paths slower and early ones faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# EN and pg_raw are asynchronous to CLK (EN from the SoC's control, pg_raw
# from the analog comparator). They reach only the asynchronous clear of the
# reset synchroniser (whose release two flops take), the clear's own gate, and
# the enables of the two clock gates (EN stops CLK at the pin; their edges
# meet CLK at any phase by design and the synchroniser takes the result). No
# path from them can be timed against CLK.
set_false_path -from [get_ports {en pg_raw}]
# PG is a level that its user reads asynchronously (it synchronises it).
set_false_path -to [get_ports pg]
