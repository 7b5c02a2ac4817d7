#!/usr/bin/env bash
# napreg_pgf through the stock OpenROAD flow ($FLOW_HOME, ihp-sg13g2), in
# build/pgf/, then the routed design timed at the slow and at the fast corner,
# one at a time (OpenSTA, the kit's Liberty of that corner, the flow's SPEF,
# constraint.sdc with its 5 % derate). The flow is make's: a second run with
# nothing changed only times again. Prints, for signoff:
#   violations, period_ns, derate_pct, setup/hold_slack_slow/fast_ns
# and exits non-zero when a step fails or a figure can't be read.
set -euo pipefail
cd "$(dirname "$0")/../.."
ROOT=$PWD
W=build/pgf
R=$W/results/ihp-sg13g2/pgf/base
LOGS=$W/logs/ihp-sg13g2/pgf/base
LIB=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
SDC=flow/pgf/constraint.sdc
export TMPDIR=/tmp NUM_CORES=${NUM_CORES:-2}

die() { echo "ERROR: pgf flow: $*"; exit 1; }
for t in make yosys openroad sta; do command -v $t >/dev/null || die "$t is not installed"; done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || die "FLOW_HOME is not the stock flow"

mkdir -p $W
# the stock flow's make follows the RTL but not its configuration: start
# over when the configuration, constraints or RTL are newer than its result
if [ -f $R/6_final.odb ]; then
  for f in flow/pgf/config.mk flow/pgf/constraint.sdc flow/pgf/make_tracks.tcl flow/pgf/fastroute.tcl rtl/napreg_pgf.sv; do
    if [ $f -nt $R/6_final.odb ]; then
      echo "pgf flow: $f changed: the flow starts over"
      rm -rf $W/results $W/logs $W/reports $W/objects
      break
    fi
  done
fi
echo "pgf flow: OpenROAD flow in $W (log $W/flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/pgf/config.mk" PGF_ROOT="$ROOT" \
     WORK_HOME="$ROOT/$W" > $W/flow.log 2>&1; then
  tail -30 $W/flow.log
  die "the flow stopped (see $W/flow.log)"
fi
for f in 6_final.v 6_final.spef 6_final.odb; do test -s $R/$f || die "$R/$f missing"; done

# CLK must reach the AND gate that EN stops it with, and nothing else (no
# buffer before it, or CLK would move a cell with EN low)
python3 - "$R/6_final.v" <<'EOF' || die "CLK is not stopped at its pin"
import re, sys
v = open(sys.argv[1]).read()
loads = re.findall(r"\.(\w+)\(clk\)", v)
gate = re.search(r"sg13g2_(and2|nand2)_\d+\s+u_clk_en\s*\(([^;]*)\);", v)
if loads != ["A"] or not gate or ".A(clk)" not in gate.group(2):
    print(f"clk drives {loads}; u_clk_en: {gate.group(0) if gate else 'missing'}")
    sys.exit(1)
print("pgf flow: CLK drives only u_clk_en/A (" + gate.group(1) + ")")
EOF

# routing DRC: the detailed router's last count and its final report
drc=$(grep -o 'DRT-0199\]  *Number of violations = [0-9]*' $LOGS/5_2_route.log | tail -1 | grep -o '[0-9]*$') \
  || die "no violation count in $LOGS/5_2_route.log"
test -f $W/reports/ihp-sg13g2/pgf/base/5_route_drc.rpt || die "no 5_route_drc.rpt"
rpt=$(grep -c 'violation type' $W/reports/ihp-sg13g2/pgf/base/5_route_drc.rpt || true)
violations=$(( drc > rpt ? drc : rpt ))

# derate: the SDC's, as the timing runs read it
late=$(awk '$1=="set_timing_derate" && $2=="-late" {print $3}' $SDC)
early=$(awk '$1=="set_timing_derate" && $2=="-early" {print $3}' $SDC)
test -n "$late" && test -n "$early" || die "no set_timing_derate -late/-early in $SDC"
derate=$(python3 -c "print(round(min($late - 1, 1 - $early) * 100, 3))")

sta_run() {  # corner liberty
  PGF_CORNER=$1 PGF_LIB=$LIB/$2 PGF_NETLIST=$R/6_final.v PGF_SPEF=$R/6_final.spef PGF_SDC=$SDC \
    sta -no_init -exit flow/pgf/sta.tcl > $W/sta_$1.log 2>&1 || die "OpenSTA failed at $1 ($W/sta_$1.log)"
  grep -q '^PGF_STA ' $W/sta_$1.log || die "no result line in $W/sta_$1.log"
  if grep -E '^(Error|Warning: .*(not found|unannotated|no liberty))' $W/sta_$1.log; then
    die "OpenSTA reported the above at $1"
  fi
}
sta_run slow sg13g2_stdcell_slow_1p08V_125C.lib
sta_run fast sg13g2_stdcell_fast_1p32V_m40C.lib
val() { sed -n "s/^PGF_STA .*$2=\([-0-9.eE+]*\).*/\1/p" $W/sta_$1.log; }
period=$(sed -n 's/^PGF_STA .*period=\([0-9.]*\).*/\1/p' $W/sta_slow.log)
for x in "$period" "$(val slow setup)" "$(val slow hold)" "$(val fast setup)" "$(val fast hold)"; do
  [[ "$x" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || die "a timing figure can't be read: '$x'"
done
# every net of the routed design carries the flow's parasitics
for c in slow fast; do
  grep -q '^Found 0 unannotated drivers' $W/sta_$c.log && grep -q '^Found 0 partially unannotated drivers' $W/sta_$c.log \
    || { grep -i 'annotated' $W/sta_$c.log; die "nets without parasitics at $c"; }
done

# idle power estimate (information only): typical Liberty, EN and pg_raw
# high, PG high, CLK at 156.25 MHz, the filter's gated clock stopped
PGF_POWER=1 PGF_CORNER=typ PGF_LIB=$LIB/sg13g2_stdcell_typ_1p20V_25C.lib PGF_NETLIST=$R/6_final.v \
  PGF_SPEF=$R/6_final.spef PGF_SDC=$SDC sta -no_init -exit flow/pgf/sta.tcl > $W/power_idle.log 2>&1 \
  && awk '$1=="Total" && NF==6 {printf "pgf flow: OpenSTA idle power estimate (typ, 1.2 V, 156.25 MHz): %.3g uW (%.3g uA from VDDD)\n", $5*1e6, $5*1e6/1.2}' $W/power_idle.log \
  || echo "pgf flow: no power estimate ($W/power_idle.log)"

echo "violations = $violations"
echo "period_ns = $period"
echo "derate_pct = $derate"
echo "setup_slack_slow_ns = $(val slow setup)"
echo "hold_slack_slow_ns = $(val slow hold)"
echo "setup_slack_fast_ns = $(val fast setup)"
echo "hold_slack_fast_ns = $(val fast hold)"
