"""flow/pgf/netlist_sp.py: a routed gate-level netlist as the kit's cell subcircuits."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow", "pgf"))
import netlist_sp  # noqa: E402

CELLS = """\
* a kit-like library: port order differs from the Verilog's pin order
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XP0 X net4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN1 Q CLK D VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN1 Q CLK D VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1u l=130.00n ng=1
.ends
"""

VERILOG = """\
module napreg_pgf (clk,
    en,
    pg,
    pg_raw);
 input clk;
 input en;
 output pg;
 input pg_raw;
 wire \\cnt[0] ;
 wire net1;
 sg13g2_and2_1 u_clk_en (.B(en),
    .A(clk),
    .X(net1));
 sg13g2_dfrbpq_1 \\cnt[0]$_DFF_PN0_  (.RESET_B(pg_raw),
    .D(\\cnt[0] ),
    .Q(pg),
    .CLK(net1));
 sg13g2_dfrbp_1 two (.RESET_B(pg_raw),
    .D(1'b1),
    .Q(\\cnt[0] ),
    .Q_N(),
    .CLK(net1));
 sg13g2_fill_1 FILLER_0 ();
 sg13g2_tiehi tie (.L_HI(net2));
endmodule
"""

EXPECTED = """\
* napreg_pgf: the routed netlist as the kit's cells (flow/pgf/netlist_sp.py)
* 4 cells, dropped without devices: 1 sg13g2_fill_1
.include "kit.spice"
.subckt napreg_pgf vddd vss clk en pg_raw pg
Xu_clk_en net1 clk en vddd vss sg13g2_and2_1
Xcnt_0___DFF_PN0_ pg net1 cnt_0_ pg_raw vddd vss sg13g2_dfrbpq_1
Xtwo cnt_0_ nc_two_Q_N net1 vddd pg_raw vddd vss sg13g2_dfrbp_1
Xtie net2 vddd vss sg13g2_tiehi
.ends
"""


def test_known_netlist():
    assert netlist_sp.convert(VERILOG, CELLS, include="kit.spice") == EXPECTED


@pytest.mark.parametrize("bad, what", [
    (VERILOG.replace("endmodule", ""), "not found"),
    (VERILOG.replace("napreg_pgf (clk", "other (clk"), "not found"),
    (VERILOG.replace("sg13g2_and2_1", "sg13g2_and9_1"), "not in the kit"),
    (VERILOG.replace(".B(en)", ".Z(en)"), "not a port"),
    (VERILOG.replace(".B(en),", ""), "unconnected"),
    (VERILOG.replace(".A(clk),", ".A(clk,"), "can't read"),
    (VERILOG.replace(" input pg_raw;", " input pg_raw;\n assign pg = en;"), "assign"),
    (VERILOG.replace("module napreg_pgf (clk,", "module napreg_pgf (clk, extra,"), "ports"),
])
def test_garbled_netlist_fails(bad, what):
    with pytest.raises(netlist_sp.NetlistError, match=what):
        netlist_sp.convert(bad, CELLS)


def test_garbled_cells_fail():
    with pytest.raises(netlist_sp.NetlistError):
        netlist_sp.convert(VERILOG, "* nothing here\n")


def test_missing_input_exits_nonzero(tmp_path):
    out = tmp_path / "out.sp"
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    script = os.path.join(ROOT, "flow", "pgf", "netlist_sp.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "missing.v"), str(cells), str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "ERROR" in r.stderr and not out.exists()
    v = tmp_path / "pgf.v"
    v.write_text(VERILOG)
    r = subprocess.run([sys.executable, script, str(v), str(cells), str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.read_text().splitlines()[3] == ".subckt napreg_pgf vddd vss clk en pg_raw pg"
