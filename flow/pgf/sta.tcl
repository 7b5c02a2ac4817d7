# Times the routed napreg_pgf at one corner: the kit's Liberty of that corner,
# the flow's netlist and parasitics (OpenRCX), the same SDC (5 % derate).
# Environment: PGF_LIB, PGF_NETLIST, PGF_SPEF, PGF_SDC, PGF_CORNER; with
# PGF_POWER=1 it prints the idle power estimate instead.
foreach v {PGF_LIB PGF_NETLIST PGF_SPEF PGF_SDC PGF_CORNER} {
  if {![info exists ::env($v)] || ![file exists $::env($v)] && $v ne "PGF_CORNER"} {
    puts "ERROR: $v missing"; exit 1
  }
}
set c $::env(PGF_CORNER)
read_liberty $::env(PGF_LIB)
read_verilog $::env(PGF_NETLIST)
link_design napreg_pgf
read_sdc $::env(PGF_SDC)
read_spef $::env(PGF_SPEF)
set_propagated_clock [all_clocks]
# the reset synchroniser's output clears the counter and PG: time its
# release (recovery, removal), and the clock-gating cell's enable
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

if {[info exists ::env(PGF_POWER)] && $::env(PGF_POWER)} {
  # idle: EN and pg_raw high, PG high, CLK running. The inputs and every
  # flop are still; the filter's gated clock (u_clk_run/GCLK) is stopped.
  set_power_activity -input -activity 0
  foreach p [get_pins -hierarchical */Q] { set_power_activity -pins $p -activity 0 }
  set_power_activity -pins [get_pins u_clk_run/GCLK] -activity 0
  report_power
  report_power -instances [get_cells *] -digits 3
  exit 0
}

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [worst_slack -max]
set hold  [worst_slack -min]
report_check_types -max_slew -max_capacitance -max_fanout -violators
set period [get_property [get_clocks clk] period]
puts [format "PGF_STA corner=%s period=%g setup=%.4f hold=%.4f" $c $period $setup $hold]
exit 0
