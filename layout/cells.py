"""napreg drawn core: one function a cell, written to build/gds/CELL.gds.

    python3 layout/cells.py [CELL ...]        (make layout; default: every cell)

Kit devices are IHP SG13_dev PCells, written one variant a GDS file by KLayout
in batch (layout/pcells.py) under build/pcells/, then read and placed here.
Wires are drawn explicitly for each cell: rectangles on Metal1/Metal2 and the
kit's via_stack. Ports are labelled on metal in the top cell (pin shape and
text on the metal's pin purpose). Units are um.
"""
import json
import math
import os
import subprocess
import sys

import gdstk

BUILD = "build"
# IHP SG13G2 layers (GDS layer, datatype)
M1, M1_PIN = (8, 0), (8, 2)
M2, M2_PIN = (10, 0), (10, 2)


def pcells(cell, variants):
    """variants: {key: (pcell, {params})} -> {key: gdstk.Cell}. KLayout writes
    each variant once into build/pcells/CELL_KEY.gds (CELL keeps the names of
    different cells' variants apart)."""
    os.makedirs(f"{BUILD}/pcells", exist_ok=True)
    paths = {k: f"{BUILD}/pcells/{cell}_{k}.gds" for k in variants}
    job = f"{BUILD}/pcells/{cell}.json"
    with open(job, "w") as f:
        json.dump({paths[k]: list(v) for k, v in variants.items()}, f, indent=1)
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    r = subprocess.run(["klayout", "-zz", "-rd", f"job={job}", "-r", "layout/pcells.py"],
                       env=env, capture_output=True, text=True)
    if r.returncode != 0 or any(not os.path.exists(p) for p in paths.values()):
        sys.exit(f"ERROR: KLayout PCells for {cell} failed:\n{r.stdout}{r.stderr}")
    return {k: gdstk.read_gds(p).top_level()[0] for k, p in paths.items()}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def port(cell, name, metal, pin, x0, y0, x1, y1):
    """A labelled port: metal, pin shape and text on the pin purpose."""
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=pin[0], texttype=pin[1]))


def place(top, dev, x, y, rotation=0):
    top.add(gdstk.Reference(dev, (x, y), rotation=rotation))


def ptap_ring(top, dev_v, dev_h, x0, y0, x1, y1):
    """ptap guard ring whose inner edge is the box (x0, y0, x1, y1): 0.78 um
    ptap1 strips, the horizontal ones across the corners, the vertical ones
    between them, and one Metal1 ring over the strips' Metal1. Returns the
    Metal1 ring's centre lines (left, bottom, right, top)."""
    w = 0.78
    place(top, dev_h, x1 + w, y0 - w, rotation=math.pi / 2)
    place(top, dev_h, x1 + w, y1, rotation=math.pi / 2)
    place(top, dev_v, x0 - w, y0)
    place(top, dev_v, x1, y0)
    a, b = 0.14, 0.64  # the strips' Metal1 across their 0.78 um width
    rect(top, M1, x0 - w + a, y0 - w + a, x1 + b, y0 - w + b)
    rect(top, M1, x0 - w + a, y1 + a, x1 + b, y1 + b)
    rect(top, M1, x0 - w + a, y0 - w + a, x0 - w + b, y1 + b)
    rect(top, M1, x1 + a, y0 - w + a, x1 + b, y1 + b)
    return x0 - w / 2, y0 - w / 2, x1 + w / 2, y1 + w / 2


def napreg_div(lib):
    """Output divider (spice/napreg_div.sp): 38 equal rppd units w=1u l=12u,
    vss - 19 - fb - 1 - pgtap - 18 - vout, two shorted dummies at each end.

    One row of 42 vertical units at a 2 um pitch (SalBlock space 0.42 um needs
    1.82). The string is interleaved: vss..fb runs through the even places
    0, 2, .., 36 and fb..vout back through the odd places 37, 35, .., 1, so
    the lower and upper halves have their centroids one pitch apart in a
    row of 38 (a linear sheet-resistance gradient moves the ratio 19 times
    less than with the halves side by side). Dummies at places -2, -1, 38, 39.
    Even-chain links are Metal1 tracks just outside the heads (they pass the
    odd unit between on its outside); odd-chain links are Metal2 over the heads
    through via_stacks. ptap guard ring (vss) around all."""
    pitch, L = 2.0, 12.0
    hb, ht = (-0.43, -0.13), (L + 0.13, L + 0.43)   # head Metal1 (from the PCell)
    # guard ring's inner box, 1.3 um clear of the units and the tracks
    bx0, bx1 = -2 * pitch - 1.5, 39 * pitch + 2.5
    by0, by1 = hb[0] - 0.57 - 1.3, ht[1] + 0.57 + 1.3
    dev = pcells("napreg_div", {
        "rppd": ("rppd", {"w": "1u", "l": f"{L:g}u", "b": 0}),
        "via": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                              "vn_columns": 2, "vn_rows": 1}),
        "ringv": ("ptap1", {"w": "0.78u", "l": f"{by1 - by0:.2f}u"}),
        "ringh": ("ptap1", {"w": "0.78u", "l": f"{bx1 - bx0 + 1.56:.2f}u"}),
    })
    for d in dev.values():
        lib.add(d)
    top = lib.new_cell("napreg_div")

    def x(k):          # left edge of the unit at place k
        return k * pitch

    def xc(k):         # centre of its head
        return x(k) + 0.5

    def via(xv, yv):
        place(top, dev["via"], xv, yv)

    for k in range(-2, 40):
        place(top, dev["rppd"], x(k), 0)

    order = list(range(0, 38, 2)) + list(range(37, 0, -2))  # vss end first
    trk = 0.27  # Metal1 track: 0.27 um outside the heads, 0.3 um wide
    for i, (a, b) in enumerate(zip(order, order[1:])):
        at_top = i % 2 == 0
        h0, h1 = ht if at_top else hb
        ym = (h0 + h1) / 2
        lo, hi = min(a, b), max(a, b)
        if hi - lo == 1:                      # fb: units 36 and 37 side by side
            rect(top, M1, x(lo) + 0.02, h0, x(hi) + 0.98, h1)
        elif a % 2 == 0:                      # even chain: Metal1 outside the heads
            t0, t1 = (h1 + trk, h1 + trk + 0.3) if at_top else (h0 - trk - 0.3, h0 - trk)
            for k in (lo, hi):
                rect(top, M1, x(k) + 0.02, min(h0, t0), x(k) + 0.98, max(h1, t1))
            rect(top, M1, x(lo) + 0.02, t0, x(hi) + 0.98, t1)
        else:                                 # odd chain: Metal2 over the heads
            for k in (lo, hi):
                via(xc(k), ym)
            rect(top, M2, xc(lo) - 0.35, ym - 0.15, xc(hi) + 0.35, ym + 0.15)

    rl, rb, rr, rt = ptap_ring(top, dev["ringv"], dev["ringh"], bx0, by0, bx1, by1)
    # dummies: both heads to the ring; unit 0's free (bottom) head is vss too
    for h0, h1 in (hb, ht):
        rect(top, M1, rl, h0, x(0 if h0 < 0 else -1) + 0.98, h1)
        rect(top, M1, x(38) + 0.02, h0, rr, h1)
    # ports: vss on the ring; vout, fb, pgtap on Metal2 across it, out of the cell
    port(top, "vss", M1, M1_PIN, rl - 0.25, rb - 0.25, rl + 0.25, rb + 0.25)
    out_b, out_t = rb - 1.0, rt + 1.0
    via(xc(1), sum(hb) / 2)                                  # vout: unit 1, bottom
    rect(top, M2, xc(1) - 0.35, out_b, xc(1) + 0.35, sum(hb) / 2)
    port(top, "vout", M2, M2_PIN, xc(1) - 0.35, out_b, xc(1) + 0.35, out_b + 0.7)
    xf = (x(36) + x(37) + 1) / 2                              # fb: between 36 and 37, top
    via(xf, sum(ht) / 2)
    rect(top, M2, xf - 0.35, sum(ht) / 2, xf + 0.35, out_t)
    port(top, "fb", M2, M2_PIN, xf - 0.35, out_t - 0.7, xf + 0.35, out_t)
    xp = xc(36)                                               # pgtap: 37-35 link, bottom
    rect(top, M2, xp - 0.35, out_b, xp + 0.35, sum(hb) / 2)
    port(top, "pgtap", M2, M2_PIN, xp - 0.35, out_b, xp + 0.35, out_b + 0.7)
    return top


CELLS = {"napreg_div": napreg_div}

if __name__ == "__main__":
    os.makedirs(f"{BUILD}/gds", exist_ok=True)
    for name in sys.argv[1:] or CELLS:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        CELLS[name](lib)
        lib.write_gds(f"{BUILD}/gds/{name}.gds")
        print(f"layout: {BUILD}/gds/{name}.gds")
