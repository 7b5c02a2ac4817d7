#!/usr/bin/env bash
# napreg_pgf's bench (rtl/tb/napreg_pgf_tb.sv) in Icarus, on the RTL and on
# the routed netlist (build/pgf/.../6_final.v, make pgf), each with the kit's
# Verilog cell models. Prints the sums of both runs for signoff:
#   failures = N
#   checks = N
#   unknown_after_reset = N
# and exits non-zero if a run could not be made (missing tool or file,
# compile error, no result line): a check that can't run never prints 0.
set -euo pipefail
cd "$(dirname "$0")/.."
W=build/pgf/sim
CELLS=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
NETLIST=${PGF_NETLIST:-build/pgf/results/ihp-sg13g2/pgf/base/6_final.v}

die() { echo "ERROR: pgf sim: $*"; exit 1; }
for t in iverilog vvp; do command -v $t >/dev/null || die "$t is not installed"; done
for f in rtl/napreg_pgf.sv rtl/tb/napreg_pgf_tb.sv $CELLS/sg13g2_stdcell.v $CELLS/sg13g2_udp.v "$NETLIST"; do
  test -s "$f" || die "$f missing (make pgf builds the netlist)"
done
mkdir -p $W

run() {  # view, defines, design file
  local view=$1 def=$2 src=$3
  rm -f $W/$view.vvp $W/$view.log
  # the kit's models draw "sorry: ifnone with an edge-sensitive path" for
  # their specify blocks, which Icarus does not use without -gspecify
  if ! iverilog -g2012 $def -s napreg_pgf_tb -o $W/$view.vvp \
       rtl/tb/napreg_pgf_tb.sv "$src" $CELLS/sg13g2_stdcell.v $CELLS/sg13g2_udp.v \
       > $W/$view.compile.log 2>&1; then
    grep -v 'ifnone with an edge-sensitive path' $W/$view.compile.log | head -20
    die "$view: compile failed"
  fi
  grep -v 'ifnone with an edge-sensitive path' $W/$view.compile.log | grep -i 'error' && die "$view: compile errors"
  vvp -n $W/$view.vvp > $W/$view.log 2>&1 || die "$view: vvp failed ($W/$view.log)"
  grep '^FAIL' $W/$view.log | head -5 || true
  line=$(grep '^PGF_RESULT ' $W/$view.log) || die "$view: no result line ($W/$view.log)"
  echo "pgf sim: $line"
  sed -n 's/^PGF_COVER /pgf sim: '$view': /p' $W/$view.log
  for k in checks failures unknown_after_reset; do
    v=$(sed -n "s/.* $k=\([0-9][0-9]*\).*/\1/p" <<<"$line")
    [[ -n "$v" ]] || die "$view: can't read $k"
    eval "tot_$k=\$(( \${tot_$k:-0} + v ))"
  done
}
run rtl "" rtl/napreg_pgf.sv
run netlist "-DNETLIST" "$NETLIST"

echo "failures = $tot_failures"
echo "checks = $tot_checks"
echo "unknown_after_reset = $tot_unknown_after_reset"
