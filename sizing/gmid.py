#!/usr/bin/env python3
"""gm/ID sizing tables of napreg's MOS devices on IHP SG13G2.

For each device, length and corner, one ngspice DC sweep of V_GS at fixed V_DS
(source and bulk tied to 0; the PMOS is swept at negative V_GS and V_DS) reads
the PSP operating-point outputs of the kit's instance (n.x<k>.nsg13_<dev>):
ids, gm, gds, cgg, cgsol, cgdol, vdss. The rows are interpolated to a gm/ID grid
on the strong-inversion side of the gm/ID peak.

Device: w = 10 um, ng = 1 (one finger), as/ad/ps/pd left to the kit's wrapper.
Columns:
  corner, l_um, gm_id (1/V), id_w (I_D/W in A/m, numerically equal to uA/um),
  gm_gds (intrinsic gain gm/gds), ft_hz (gm / (2 pi (cgg + cgsol + cgdol)), the
  total gate capacitance with overlaps; PSP's own 'fug'), vdsat_v (|V_DSsat|, PSP
  vdss), vgs_v (|V_GS|).
A gm/ID the device cannot reach at that corner (above its weak-inversion limit)
is written as a row of 'nan', never left out.

Usage: python3 sizing/gmid.py [--work sizing/work] [--out sizing/tables] [--jobs 2]
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngrun import (CORNERS, SizingError, check_log, corner_header, generated_header,  # noqa: E402
                   parse_wrdata, run_decks, setup_run)

GMID_GRID = (5.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0, 22.5)
W_UM = 10.0
NG = 1
VGS_STEP = 0.005  # V; linear interpolation error between 5 mV points is far below 0.1 %

# device -> polarity, |V_DS| of the bias, |V_GS| end of the sweep, lengths in um
DEVICES = {
    "sg13_lv_pmos": dict(pol=-1, vds=0.4, vgs_max=1.2, lengths=(0.5, 1.0)),
    "sg13_hv_nmos": dict(pol=+1, vds=0.5, vgs_max=1.8, lengths=(0.45, 1.0, 2.0)),
    "sg13_hv_pmos": dict(pol=-1, vds=0.5, vgs_max=1.8, lengths=(0.4, 1.0, 2.0)),
}
OP_PARAMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")
COLUMNS = ("corner", "l_um", "gm_id", "id_w", "gm_gds", "ft_hz", "vdsat_v", "vgs_v")

# Weak inversion must be shown before a grid value is called unreachable: the
# sweep must hold at least this span of V_GS where gm/ID is within 5 % of its peak.
PLATEAU_SPAN_V = 0.1
# gm from the model must agree with the slope of ids at each row.
GM_SLOPE_TOL = 0.05
# gds from the model must agree with the central difference of twin devices at V_DS -+ DVDS.
DVDS = 0.01
GDS_DIFF_TOL = 0.05


def gmid_rows(vgs, ids, gm, gds, cgg, vdsat, width_m, grid=GMID_GRID, ids_dlo=None, ids_dhi=None,
              dvds=None):
    """Turn one DC sweep into table rows at the gm/ID values of grid.

    vgs: |V_GS| in V, strictly increasing; ids, gm, gds, cgg (total gate
    capacitance, F), vdsat: magnitudes from the device, all > 0. width_m: W in m.
    ids_dlo, ids_dhi: optional |I_D| of twin devices at |V_DS| -+ dvds; when
    given, gds must agree with their central difference at every row.
    Returns a list of dicts with the keys gm_id, id_w, gm_gds, ft_hz, vdsat_v,
    vgs_v. A grid value above the weak-inversion peak gives a row of NaN; any
    other failure raises SizingError.
    """
    arrs = [np.asarray(a, float) for a in (vgs, ids, gm, gds, cgg, vdsat)]
    n = arrs[0].size
    if n < 3 or any(a.shape != (n,) for a in arrs):
        raise SizingError("sweep arrays must be 1-D, of equal length >= 3")
    if not all(np.all(np.isfinite(a)) for a in arrs):
        raise SizingError("sweep holds a non-finite value")
    vgs, ids, gm, gds, cgg, vdsat = arrs
    twins = (ids_dlo, ids_dhi, dvds)
    if any(x is not None for x in twins):
        if any(x is None for x in twins) or not dvds > 0:
            raise SizingError("ids_dlo, ids_dhi and dvds > 0 go together")
        ids_dlo, ids_dhi = np.asarray(ids_dlo, float), np.asarray(ids_dhi, float)
        if ids_dlo.shape != (n,) or ids_dhi.shape != (n,) or not (
                np.all(np.isfinite(ids_dlo)) and np.all(np.isfinite(ids_dhi))):
            raise SizingError("twin-device currents must be finite arrays as long as the sweep")
        gds_num = (ids_dhi - ids_dlo) / (2.0 * dvds)
    else:
        gds_num = None
    if np.any(np.diff(vgs) <= 0):
        raise SizingError("|V_GS| must increase strictly along the sweep")
    for name, a in (("ids", ids), ("gm", gm), ("gds", gds), ("cgg", cgg), ("vdsat", vdsat)):
        if np.any(a <= 0):
            raise SizingError("%s must be > 0 along the sweep (wrong sign or polarity?)" % name)
    if not width_m > 0:
        raise SizingError("width must be > 0")

    gmid = gm / ids
    ft = gm / (2.0 * math.pi * cgg)
    slope = np.gradient(ids, vgs)
    k = int(np.argmax(gmid))
    peak = gmid[k]
    near = vgs[gmid >= 0.95 * peak]
    plateau = near.max() - near.min() >= PLATEAU_SPAN_V

    rows = []
    for g in grid:
        if g > peak:
            if not plateau:
                raise SizingError("gm/ID %g above the sweep's peak %.3g, and the sweep does not "
                                  "reach weak inversion" % (g, peak))
            rows.append(dict(gm_id=g, id_w=float("nan"), gm_gds=float("nan"), ft_hz=float("nan"),
                             vdsat_v=float("nan"), vgs_v=float("nan")))
            continue
        # first point past the peak (towards strong inversion) at or below g
        after = np.nonzero(gmid[k:] <= g)[0]
        if after.size == 0:
            raise SizingError("gm/ID %g not reached: the sweep ends at gm/ID %.3g" % (g, gmid[-1]))
        j = k + int(after[0])
        if j == k:  # g equals the peak exactly
            i0, t = k, 0.0
        else:
            i0 = j - 1
            t = (gmid[i0] - g) / (gmid[i0] - gmid[j])
        i1 = min(i0 + 1, n - 1)

        def lin(a):
            return float(a[i0] + t * (a[i1] - a[i0]))

        def logi(a):
            return float(math.exp(math.log(a[i0]) + t * (math.log(a[i1]) - math.log(a[i0]))))

        gm_row = logi(gm)
        slope_row = lin(slope)
        if not abs(slope_row - gm_row) <= GM_SLOPE_TOL * gm_row:
            raise SizingError("gm %.4g disagrees with d(ids)/d(vgs) %.4g at gm/ID %g"
                              % (gm_row, slope_row, g))
        if gds_num is not None:
            gds_row, gds_num_row = lin(gds), lin(gds_num)
            if not abs(gds_num_row - gds_row) <= GDS_DIFF_TOL * gds_row:
                raise SizingError("gds %.4g disagrees with d(ids)/d(vds) %.4g at gm/ID %g"
                                  % (gds_row, gds_num_row, g))
        rows.append(dict(gm_id=g, id_w=logi(ids) / width_m, gm_gds=lin(gm / gds),
                         ft_hz=logi(ft), vdsat_v=lin(vdsat), vgs_v=lin(vgs)))
    return rows


TWIN_LO, TWIN_HI = 100, 200  # instance number offsets of the twin devices


def inst_name(device, k):
    return "n.x%d.n%s" % (k, device)


def build_deck(device, corner, models_dir, out_name):
    """DC sweep deck of every length of one device at one corner (one gate source)."""
    d = DEVICES[device]
    pol = d["pol"]
    lines = ["* gm/ID sweep of %s at corner %s (written by sizing/gmid.py)" % (device, corner),
             corner_header(models_dir, corner).rstrip(),
             "vg g 0 0",
             "vd d 0 %g" % (pol * d["vds"]),
             "vdlo dlo 0 %g" % (pol * (d["vds"] - DVDS)),
             "vdhi dhi 0 %g" % (pol * (d["vds"] + DVDS))]
    save = []
    for k, l in enumerate(d["lengths"], start=1):
        # drain d, gate g, source and bulk at 0; w = 10 um, ng = 1; as/ad from the wrapper
        lines.append("x%d d g 0 0 %s w=%gu l=%gu ng=%d" % (k, device, W_UM, l, NG))
        save += ["@%s[%s]" % (inst_name(device, k), p) for p in OP_PARAMS]
        # twins at |V_DS| -+ 10 mV: their current difference checks the model's gds
        for off, dn in ((TWIN_LO, "dlo"), (TWIN_HI, "dhi")):
            lines.append("x%d %s g 0 0 %s w=%gu l=%gu ng=%d" % (k + off, dn, device, W_UM, l, NG))
            save.append("@%s[ids]" % inst_name(device, k + off))
    vend = pol * d["vgs_max"]
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(save),
              "dc vg 0 %g %g" % (vend, pol * VGS_STEP),
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata %s %s" % (out_name, " ".join(save)),
              ".endc",
              ".end", ""]
    return "\n".join(lines), save


def sweep_to_rows(device, corner, data):
    """Rows of every length of one device at one corner from parsed wrdata."""
    d = DEVICES[device]
    vgs = d["pol"] * data["__scale__"]
    npts = int(round(d["vgs_max"] / VGS_STEP)) + 1
    if vgs.size != npts:
        raise SizingError("%s %s: sweep has %d points, expected %d" % (device, corner, vgs.size, npts))
    out = []
    for k, l in enumerate(d["lengths"], start=1):
        p = {q: data["@%s[%s]" % (inst_name(device, k), q)] for q in OP_PARAMS}
        cg = p["cgg"] + p["cgsol"] + p["cgdol"]
        lo = data["@%s[ids]" % inst_name(device, k + TWIN_LO)]
        hi = data["@%s[ids]" % inst_name(device, k + TWIN_HI)]
        rows = gmid_rows(vgs, p["ids"], p["gm"], p["gds"], cg, p["vdss"], W_UM * 1e-6,
                         ids_dlo=lo, ids_dhi=hi, dvds=DVDS)
        for r in rows:
            r.update(corner=corner, l_um=l)
            out.append(r)
    return out


def fmt(v):
    if isinstance(v, str):
        return v
    if isinstance(v, float) and math.isnan(v):
        return "nan"
    return "%.4g" % v


def write_table(path, rows, command):
    lines = [generated_header("sizing/gmid.py", command).rstrip(),
             "# w = %g um, ng = %d; id_w is I_D/W in A/m (= uA/um); ft_hz = gm/(2 pi (cgg+cgsol+cgdol)); "
             "vdsat_v, vgs_v are magnitudes; nan = gm/ID above the device's weak-inversion limit"
             % (W_UM, NG),
             ",".join(COLUMNS)]
    for r in rows:
        lines.append(",".join(fmt(r[c]) for c in COLUMNS))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    a, models, work = setup_run(argv, __doc__.split("\n")[0], "gmid")

    jobs, meta = [], []
    for device in DEVICES:
        for corner in CORNERS:
            stem = "%s_%s" % (device, corner)
            text, save = build_deck(device, corner, models, stem + ".dat")
            jobs.append((stem + ".sp", text, stem + ".dat"))
            meta.append((device, corner, save))
    results = run_decks(jobs, work, workers=a.jobs)

    per_device = {dv: [] for dv in DEVICES}
    for (device, corner, save), (log, out) in zip(meta, results):
        check_log(log, temp_c=CORNERS[corner][1])
        data = parse_wrdata(out, save, min_rows=3)
        per_device[device] += sweep_to_rows(device, corner, data)
    command = "python3 sizing/gmid.py"
    for device, rows in per_device.items():
        path = os.path.join(a.out, "gmid_%s.csv" % device)
        write_table(path, rows, command)
        print("wrote %s (%d rows)" % (path, len(rows)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as e:
        print("gmid.py: ERROR: %s" % e, file=sys.stderr)
        sys.exit(1)
