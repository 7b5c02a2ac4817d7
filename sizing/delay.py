#!/usr/bin/env python3
"""Inverter delay table for napreg's comparator and level-shifter stages (IHP SG13G2).

One sg13_hv inverter per (supply, size, load), each on its own supply and input
source, all in one transient deck per corner. Sizes: 1x = PMOS w=1u l=0.45u,
NMOS w=0.5u l=0.45u; 4x = PMOS w=4u, NMOS w=2u, same l; ng = 1, junction areas
from the kit's wrapper. Loads: 5 fF and 50 fF (bench capacitors). Input: an
ideal ramp from 0 to the supply, 100 ps from 0 to 100 % on each edge; the
inverter's own input capacitance is not loaded on a previous stage.

Columns: corner, supply_v, size, load_ff, tpd_rise_ps (output rising, input
falling), tpd_fall_ps (output falling, input rising); both 50 % to 50 % of the
supply, each from a fully settled start (checked).

Usage: python3 sizing/delay.py [--work sizing/work] [--out sizing/tables] [--jobs 2]
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngrun import (CORNERS, SizingError, check_log, corner_header, crossing,  # noqa: E402
                   generated_header, parse_wrdata, run_decks, setup_run)

SUPPLIES = (1.08, 1.2, 1.32, 1.5, 1.9)  # V: VDDD -10 %, nominal, +10 %; VIN low and high
SIZES = {"1x": (1.0, 0.5), "4x": (4.0, 2.0)}  # (PMOS w, NMOS w) in um
L_UM = 0.45
LOADS_FF = (5.0, 50.0)
EDGE_PS = 100.0
T_RISE_NS = 1.0    # input starts rising
T_HOLD_NS = 10.0   # input high for this long (every case settles well within it: checked)
T_STOP_NS = 2 * T_RISE_NS + 2 * T_HOLD_NS + 2 * EDGE_PS * 1e-3
MAX_STEP_PS = 2.0
SETTLED = 0.05     # output within 5 % of a rail before each input edge and at the end
COLUMNS = ("corner", "supply_v", "size", "load_ff", "tpd_rise_ps", "tpd_fall_ps")


def inverter_delays(t, vin, vout, vdd, settled=SETTLED):
    """Propagation delays of one inverter from one transient.

    The input makes one rising and one falling edge, in either order. Returns
    (tpd_rise, tpd_fall) in s: tpd_rise from the input's falling 50 % crossing
    to the output's rising one, tpd_fall from the input's rising crossing to the
    output's falling one. The output must sit within settled*vdd of the right
    rail before each input edge and at the end, and must cross between that
    input edge and the next one; otherwise SizingError.
    """
    t = np.asarray(t, float)
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if not vdd > 0:
        raise SizingError("supply must be > 0")
    if not (t.shape == vin.shape == vout.shape) or t.size < 3:
        raise SizingError("t, vin, vout must be equal arrays of 3 or more samples")
    half = 0.5 * vdd
    t_in_rise = crossing(t, vin, half, "rise")
    t_in_fall = crossing(t, vin, half, "fall")
    edges = sorted([(t_in_rise, "rise"), (t_in_fall, "fall")])
    tol = settled * vdd
    out = {}
    for n, (te, kind) in enumerate(edges):
        t_next = edges[n + 1][0] if n + 1 < len(edges) else t[-1]
        # before the edge the output sits at the rail opposite to the input's new level
        i_before = int(np.searchsorted(t, te - EDGE_PS * 0.5e-12)) - 1
        if i_before < 0:
            raise SizingError("no sample before the input edge at %g s" % te)
        v0 = vout[i_before]
        want0 = vdd if kind == "rise" else 0.0
        if abs(v0 - want0) > tol:
            raise SizingError("output %.3g V not settled at %g V before the input %s edge"
                              % (v0, want0, kind))
        out_dir = "fall" if kind == "rise" else "rise"
        tc = crossing(t, vout, half, out_dir, t_from=te - EDGE_PS * 0.5e-12, t_to=t_next)
        out[out_dir] = tc - te
    want_end = 0.0 if edges[-1][1] == "rise" else vdd
    if abs(vout[-1] - want_end) > tol:
        raise SizingError("output %.3g V not settled at %g V at the end" % (vout[-1], want_end))
    return out["rise"], out["fall"]


def case_list():
    return [(s, z, c) for s in SUPPLIES for z in SIZES for c in LOADS_FF]


def node(prefix, k):
    return "%s%d" % (prefix, k)


def build_deck(corner, models_dir, out_name):
    """One transient deck holding every (supply, size, load) inverter of a corner."""
    lines = ["* inverter delays at corner %s (written by sizing/delay.py)" % corner,
             corner_header(models_dir, corner).rstrip()]
    vecs = []
    for k, (s, z, c) in enumerate(case_list()):
        wp, wn = SIZES[z]
        sup, inp, out = node("vdd", k), node("in", k), node("out", k)
        lines += [
            "* case %d: supply %g V, size %s, load %g fF" % (k, s, z, c),
            "vs%d %s 0 %g" % (k, sup, s),
            "vi%d %s 0 pulse(0 %g %gn %gp %gp %gn %gn)"
            % (k, inp, s, T_RISE_NS, EDGE_PS, EDGE_PS, T_HOLD_NS, 4 * T_STOP_NS),
            # hv inverter: PMOS twice the NMOS width for roughly equal rise and fall
            "xp%d %s %s %s %s sg13_hv_pmos w=%gu l=%gu ng=1" % (k, out, inp, sup, sup, wp, L_UM),
            "xn%d %s %s 0 0 sg13_hv_nmos w=%gu l=%gu ng=1" % (k, out, inp, wn, L_UM),
            "cl%d %s 0 %gf" % (k, out, c),
        ]
        vecs += ["v(%s)" % inp, "v(%s)" % out]
    lines += [".control",
              "set num_threads=1",
              "option method=gear reltol=1e-4",
              "save " + " ".join(vecs),
              "tran 1p %gn 0 %gp" % (T_STOP_NS, MAX_STEP_PS),
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata %s %s" % (out_name, " ".join(vecs)),
              ".endc", ".end", ""]
    return "\n".join(lines), vecs


def rows_from_data(corner, data):
    t = data["__scale__"]
    if t[-1] < T_STOP_NS * 1e-9 * (1 - 1e-6):
        raise SizingError("%s: transient ended at %g s, before %g ns" % (corner, t[-1], T_STOP_NS))
    rows = []
    for k, (s, z, c) in enumerate(case_list()):
        vin = data["v(%s)" % node("in", k)]
        vout = data["v(%s)" % node("out", k)]
        try:
            tr, tf = inverter_delays(t, vin, vout, s)
        except SizingError as e:
            raise SizingError("%s, %g V, %s, %g fF: %s" % (corner, s, z, c, e))
        rows.append(dict(corner=corner, supply_v=s, size=z, load_ff=c,
                         tpd_rise_ps=tr * 1e12, tpd_fall_ps=tf * 1e12))
    return rows


def write_table(path, rows, command):
    lines = [generated_header("sizing/delay.py", command).rstrip(),
             "# sg13_hv inverter, l = %g um, 1x = PMOS 1u / NMOS 0.5u, 4x = 4u / 2u, ng = 1; "
             "input ramp %g ps 0-100 %%; delays 50 %% to 50 %% in ps; "
             "tpd_rise = output rising" % (L_UM, EDGE_PS),
             ",".join(COLUMNS)]
    for r in rows:
        lines.append("%s,%g,%s,%g,%.1f,%.1f" % (r["corner"], r["supply_v"], r["size"], r["load_ff"],
                                               r["tpd_rise_ps"], r["tpd_fall_ps"]))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    a, models, work = setup_run(argv, __doc__.split("\n")[0], "delay")

    jobs, meta = [], []
    for corner in CORNERS:
        text, vecs = build_deck(corner, models, "inv_%s.dat" % corner)
        jobs.append(("inv_%s.sp" % corner, text, "inv_%s.dat" % corner))
        meta.append((corner, vecs))
    results = run_decks(jobs, work, workers=a.jobs)
    rows = []
    for (corner, vecs), (log, out) in zip(meta, results):
        check_log(log, temp_c=CORNERS[corner][1])
        rows += rows_from_data(corner, parse_wrdata(out, vecs, min_rows=100))
    path = os.path.join(a.out, "delay_inv_hv.csv")
    write_table(path, rows, "python3 sizing/delay.py")
    print("wrote %s (%d rows)" % (path, len(rows)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as e:
        print("delay.py: ERROR: %s" % e, file=sys.stderr)
        sys.exit(1)
