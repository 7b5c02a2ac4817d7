# napreg_pgf through the stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2).
# PGF_ROOT (the project's root) and WORK_HOME (build/pgf) come from run.sh.
export DESIGN_NAME     = napreg_pgf
export DESIGN_NICKNAME = pgf
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PGF_ROOT)/rtl/napreg_pgf.sv
export SDC_FILE      = $(PGF_ROOT)/flow/pgf/constraint.sdc

# 12 flops, two clock gates and a 9-bit LFSR: 29 cells, 726 um2 after
# synthesis. The core is 60 x 60 um (the TopMetal1 straps need more than 54 um)
# inside the platform's TopMetal power ring (20 um around it).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60

# slow and fast: the stock flow repairs only the corners it is given
export CORNERS = slow fast
# some hold margin over the 5 % derate of the sign-off timing (run.sh)
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment for routing
export MAKE_TRACKS   = $(PGF_ROOT)/flow/pgf/make_tracks.tcl
export FASTROUTE_TCL = $(PGF_ROOT)/flow/pgf/fastroute.tcl

# no buffers on the ports: EN and pg_raw drive two gates each and PG is a
# level; with EN low every cell's leakage counts against 0.3 uA, and the three
# port buffers leaked 34 nA at ff, 105 C, 1.32 V
export DONT_BUFFER_PORTS = 1

# fill without decap: decap cells add gate leakage on VDDD (the EN-low budget
# is 0.3 uA) and, placed after routing, break its rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# EN gates the clock ahead of the clock-gating check's reference pin, where
# the flow's own report_checks -from is known not to end (the tool notes);
# run.sh times the routed design itself
export SKIP_REPORT_METRICS = 1
