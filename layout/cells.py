"""napreg drawn core: one function a cell, written to build/gds/CELL.gds.

    python3 layout/cells.py [CELL ...]        (make layout; default: every cell)

Kit devices are IHP SG13_dev PCells, written one variant a GDS file by KLayout
in batch (layout/pcells.py) under build/pcells/, then read and placed here.
Wires are drawn explicitly for each cell: rectangles on the metals and the
kit's via_stack. Ports are labelled on metal in the top cell (pin shape and
text on the metal's pin purpose); inner nets that benches probe are named by
text on the metal's text purpose. Units are um.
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
M1_TXT, M2_TXT = (8, 25), (10, 25)   # net names that are no ports
M3, M5, TM1 = (30, 0), (67, 0), (126, 0)
POLY, NWELL, PSD, TGO = (5, 0), (31, 0), (14, 0), (44, 0)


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


def tap_ring(top, dev_v, dev_h, x0, y0, x1, y1, w=0.78, m1=(0.14, 0.64)):
    """Tap guard ring (ptap1 or ntap1 strips w wide) whose inner edge is the
    box (x0, y0, x1, y1): the horizontal strips across the corners, the
    vertical ones between them, and one Metal1 ring over the strips' Metal1
    (m1: its span across a strip). Returns the Metal1 ring's centre lines
    (left, bottom, right, top)."""
    place(top, dev_h, x1 + w, y0 - w, rotation=math.pi / 2)
    place(top, dev_h, x1 + w, y1, rotation=math.pi / 2)
    place(top, dev_v, x0 - w, y0)
    place(top, dev_v, x1, y0)
    a, b = m1
    rect(top, M1, x0 - w + a, y0 - w + a, x1 + b, y0 - w + b)
    rect(top, M1, x0 - w + a, y1 + a, x1 + b, y1 + b)
    rect(top, M1, x0 - w + a, y0 - w + a, x0 - w + b, y1 + b)
    rect(top, M1, x1 + a, y0 - w + a, x1 + b, y1 + b)
    c = (a + b) / 2
    return x0 - w + c, y0 - w + c, x1 + c, y1 + c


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

    rl, rb, rr, rt = tap_ring(top, dev["ringv"], dev["ringh"], bx0, by0, bx1, by1)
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


def napreg_ffc(lib):
    """FFC (spice/napreg_ffc.sp): PMOS sense diode Mp1 and its 1:4 copy Mp3,
    their limiters ML1 and ML3 with the bias diode MLB, the nb-biased NMOS
    sinks MB1 and MLBS, the d3 load R_d3 (ten rppd units), C_f, C_o and C_d3
    (cap_cmim).

    Every transistor is drawn as unit fingers, each unit its own PCell (one
    gate between a source strip and a drain strip, all in the same
    orientation), so that each unit sees the same diffusion ends and the
    ratios are ratios of identical units:
      PMOS block (one n-well, ntap ring on vin), two rows:
        Mp row, 4u/1u units at 2.4 um, "DBBABBD" (A Mp1, B Mp3, D dummy):
          Mp1 in the centre of Mp3's four fingers, common centroid; the
          dummies (all terminals on vin) give the outer Mp3 fingers the same
          neighbours as the inner ones. Gate heads up, gp bar on Metal1.
        limiter row below it, 2u/1u units at 2.4 um,
          "D3333" "1B1" "3333D" (3 ML3, 1 ML1, B MLB): ML1 and ML3 both
          centred on MLB, common centroid (8:2:1). Gate heads down, lb bar on
          Metal2 under the row; sources down to the ring.
        Between the rows three Metal2 tracks: d3 (Mp3's drains), s3 (Mp3's
        sources and ML3's drains), s1 (Mp1's source and ML1's drains).
      NMOS row (ptap ring on vss), 0.5u/2u units at 3 um, "DDABDD" (A MB1,
        B MLBS): the two quarter-unit sinks side by side, dummies on vss.
      R_d3: ten rppd units w=1u l=30u, vertical at a 2 um pitch, in series by
        Metal1 links at alternate ends, two shorted dummies at each end, in a
        ptap ring (vss) of its own.
    gp, d3 and lb run as Metal3 verticals in the channel between C_f and the
    rows; C_f (36.5 um square, top plate gp through TopMetal1, bottom plate
    Metal5 on vss) on the left, C_o (5.2 um square, top plate fb, bottom
    plate d3) above the rows, C_d3 (18.4 x 36.7 um, top plate d3 from the d3
    track on TopMetal1, bottom plate vss) right of R_d3. Ports: vin (ntap
    ring), vss (ptap ring) on Metal1, nb and fb on Metal2; gp, d3 and lb
    named by text on Metal2."""
    CO = 5.2                             # C_o's side (um): 40 fF
    pp, np_ = 2.4, 3.0                   # PMOS and NMOS unit pitch
    ox_n, oy_n = 43.6, 2.8               # NMOS unit 0's Activ corner
    ox_p, oy_p = 52.5, 17.0              # Mp unit 0's Activ corner
    x_gp, x_d3, x_lb = 38.6, 40.2, 41.8  # Metal3 verticals in the channel
    ly0, ly1 = -5.0, -3.0                # limiter row's Activ (Mp row coordinates)
    y_d3, y_s3, y_s1 = -0.6, -1.4, -2.2  # centres of the tracks between the rows
    y_lb = ly0 - 0.45                    # the limiters' gate heads and lb bar
    # ring inner boxes (local to each block), 1.3 um clear of the devices
    pbox = (-3 * pp - 1.3, -7.0, 9 * pp + 1.68 + 1.3, 5.6)
    nbox = (-1.3, -2.6, 5 * np_ + 2.68 + 1.3, 3.6)
    # R_d3: unit k's left edge at ox_r + 2k, body oy_r .. oy_r + LR
    LR, rp = 30.0, 2.0
    ox_r, oy_r = 88.0, 2.5
    hb, ht = (-0.43, -0.13), (LR + 0.13, LR + 0.43)  # head Metal1 (from the PCell)
    rbox = (-2 * rp - 1.5, hb[0] - 0.57 - 1.3, 11 * rp + 1 + 1.5, ht[1] + 0.57 + 1.3)
    dev = pcells("napreg_ffc", {
        "pu": ("pmosHV", {"w": "4u", "l": "1u", "ng": 1}),
        "lu": ("pmosHV", {"w": "2u", "l": "1u", "ng": 1}),
        "nu": ("nmosHV", {"w": "0.5u", "l": "2u", "ng": 1}),
        "rppd": ("rppd", {"w": "1u", "l": f"{LR:g}u", "b": 0}),
        "cf": ("cmim", {"w": "36.5u", "l": "36.5u"}),
        "co": ("cmim", {"w": f"{CO:g}u", "l": f"{CO:g}u"}),
        "cd": ("cmim", {"w": "18.4u", "l": "36.7u"}),
        "gc": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                             "vn_columns": 1, "vn_rows": 1}),
        "v12": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                              "vn_columns": 1, "vn_rows": 1}),
        "v23": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3",
                              "vn_columns": 1, "vn_rows": 1}),
        "v15": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                              "vn_columns": 2, "vn_rows": 2}),
        "v35": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5",
                              "vn_columns": 2, "vn_rows": 2}),
        "v3t": ("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1",
                              "vn_columns": 2, "vn_rows": 2}),
        "v2t": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                              "vn_columns": 2, "vn_rows": 2}),
        "nringv": ("ntap1", {"w": "1u", "l": f"{pbox[3] - pbox[1]:.2f}u"}),
        "nringh": ("ntap1", {"w": "1u", "l": f"{pbox[2] - pbox[0] + 2:.2f}u"}),
        "pringv": ("ptap1", {"w": "0.78u", "l": f"{nbox[3] - nbox[1]:.2f}u"}),
        "pringh": ("ptap1", {"w": "0.78u", "l": f"{nbox[2] - nbox[0] + 1.56:.2f}u"}),
        "rringv": ("ptap1", {"w": "0.78u", "l": f"{rbox[3] - rbox[1]:.2f}u"}),
        "rringh": ("ptap1", {"w": "0.78u", "l": f"{rbox[2] - rbox[0] + 1.56:.2f}u"}),
    })
    for d in dev.values():
        lib.add(d)
    top = lib.new_cell("napreg_ffc")

    def at(ox, oy):
        """Drawing helpers in a row's own coordinates."""
        def r(layer, x0, y0, x1, y1):
            rect(top, layer, ox + x0, oy + y0, ox + x1, oy + y1)

        def p(name, x, y):
            place(top, dev[name], ox + x, oy + y)
        return r, p

    # ---- PMOS block: Mp row; unit Activ 1.68 x 4, poly 0.34..1.34, strips'
    # Metal1 at 0.07..0.23 (source) and 1.45..1.61 (drain)
    r, p = at(ox_p, oy_p)
    prow = "DBBABBD"
    for k, role in enumerate(prow):
        x = k * pp
        p("pu", x, 0)
        r(POLY, x + 0.34, 4.0, x + 1.34, 4.62)       # gate head
        p("gc", x + 0.84, 4.45)
        if role == "D":          # dummy: gate, drain and source joined on top;
            # the source strip runs down onto the limiter below (vin too)
            r(M1, x + 0.07, 3.9, x + 0.23, 4.6)
            r(M1, x + 1.45, 3.9, x + 1.61, 4.6)
            r(M1, x + 0.07, 4.3, x + 1.61, 4.6)
            r(M1, x + 0.07, ly1 - 0.3, x + 0.23, 0.1)
        elif role == "B":        # Mp3: drain onto d3, source onto s3
            r(M1, x + 1.45, y_d3 - 0.1, x + 1.61, 0.1)
            p("v12", x + 1.53, y_d3)
            r(M1, x + 0.07, y_s3 - 0.1, x + 0.23, 0.1)
            p("v12", x + 0.15, y_s3)
        else:                    # Mp1: drain up to gp, source onto s1
            r(M1, x + 1.45, 3.9, x + 1.61, 4.6)
            r(M1, x + 0.07, y_s1 - 0.1, x + 0.23, 0.1)
            p("v12", x + 0.15, y_s1)
    r(M1, pp + 0.71, 4.3, 5 * pp + 0.97, 4.6)         # gp gate bar
    p("v12", pp + 0.84, 4.45)                         # gp off the bar
    r(M2, x_gp - ox_p - 0.15, 4.3, pp + 0.99, 4.6)

    # limiter row; unit Activ 1.68 x 2 at ly0..ly1, gate heads below
    lrow = "D33331B13333D"
    for i, role in enumerate(lrow):
        x = (i - 3) * pp
        p("lu", x, ly0)
        r(POLY, x + 0.34, ly0 - 0.62, x + 1.34, ly0)
        p("gc", x + 0.84, y_lb)
        r(M1, x + 0.07, pbox[1] - 0.08, x + 0.23, ly0 + 0.1)   # source to vin
        if role == "D":                               # drain and gate to vin
            r(M1, x + 1.45, pbox[1] - 0.08, x + 1.61, ly0 + 0.1)
            r(M1, x + 0.07, y_lb - 0.15, x + 0.97, y_lb + 0.15)
            continue
        p("v12", x + 0.84, y_lb)                      # gate onto the lb bar
        r(M1, x + 0.64, y_lb - 0.15, x + 1.04, y_lb + 0.15)  # M1.d: pad area
        if role == "B":                               # MLB: drain down to lb
            r(M1, x + 1.45, y_lb - 0.1, x + 1.61, ly0 + 0.1)
            p("v12", x + 1.53, y_lb)
        else:                                         # ML3 / ML1: drain up
            yt = y_s3 if role == "3" else y_s1
            r(M1, x + 1.45, ly1 - 0.1, x + 1.61, yt + 0.1)
            p("v12", x + 1.53, yt)
    # tracks between the rows and the lb bar
    r(M2, x_d3 - ox_p - 0.15, y_d3 - 0.15, ox_r + 0.5 - ox_p + 0.35, y_d3 + 0.15)
    r(M2, -2 * pp + 1.18, y_s3 - 0.15, 8 * pp + 1.88, y_s3 + 0.15)
    r(M2, 0.0, y_s1 - 0.15, 4 * pp + 1.88, y_s1 + 0.15)
    r(M2, x_lb - ox_p - 0.15, y_lb - 0.15, 8 * pp + 1.19, y_lb + 0.15)
    # thick oxide and pSD over both rows; the ntap ring (vin) and the n-well
    r(TGO, -3 * pp - 0.62, ly0 - 0.62, 9 * pp + 2.3, 4.62)
    r(PSD, -3 * pp - 0.18, ly0 - 0.4, 9 * pp + 1.86, 4.4)
    x0, y0, x1, y1 = ox_p + pbox[0], oy_p + pbox[1], ox_p + pbox[2], oy_p + pbox[3]
    _, _, pr, pt = tap_ring(top, dev["nringv"], dev["nringh"], x0, y0, x1, y1,
                            w=1.0, m1=(0.08, 0.92))
    rect(top, NWELL, x0 - 1.24, y0 - 1.24, x1 + 1.24, y1 + 1.24)
    port(top, "vin", M1, M1_PIN, pr - 0.3, pt - 0.3, pr + 0.3, pt + 0.3)
    for net, xl, yl in (("gp", x_gp, oy_p + 4.45), ("lb", x_lb + 0.5, oy_p + y_lb),
                        ("s1", ox_p + 4 * pp + 1.5, oy_p + y_s1),
                        ("s3", ox_p + 8 * pp + 1.5, oy_p + y_s3)):
        top.add(gdstk.Label(net, (xl, yl), layer=M2_TXT[0], texttype=M2_TXT[1]))

    # ---- NMOS row; unit Activ 2.68 x 0.5, poly 0.34..2.34, strips' Metal1
    # at 0.07..0.23 (source) and 2.45..2.61 (drain)
    r, p = at(ox_n, oy_n)
    nrow = "DDABDD"
    ring_top = nbox[1] - 0.14          # top of the ptap ring's bottom Metal1
    for k, role in enumerate(nrow):
        x = k * np_
        p("nu", x, 0)
        r(POLY, x + 0.34, 0.5, x + 2.34, 1.05)
        p("gc", x + 1.34, 0.9)
        r(M1, x + 0.07, ring_top, x + 0.23, 0.1)     # source strip to vss
        if role == "D":                               # drain and gate to vss
            r(M1, x + 2.45, ring_top, x + 2.61, 0.1)
            r(M1, x + 0.07, 0.75, x + 1.47, 1.05)
            r(M1, x + 0.07, 0.4, x + 0.23, 1.05)
        elif role == "A":                             # MB1: onto the gp track
            r(M1, x + 2.45, -1.3, x + 2.61, 0.1)
            p("v12", x + 2.53, -1.2)
        else:                                         # MLBS: onto the lb track
            r(M1, x + 2.45, -1.9, x + 2.61, 0.1)
            p("v12", x + 2.53, -1.8)
    r(M1, 2 * np_ + 1.19, 0.75, 3 * np_ + 1.49, 1.05)  # nb gate bar
    r(M2, x_gp - ox_n - 0.15, -1.35, 2 * np_ + 2.68, -1.05)  # gp track
    r(M2, x_lb - ox_n - 0.15, -1.95, 3 * np_ + 2.68, -1.65)  # lb track
    r(TGO, -0.27, -0.52, 5 * np_ + 2.95, 1.1)
    x0, y0, x1, y1 = ox_n + nbox[0], oy_n + nbox[1], ox_n + nbox[2], oy_n + nbox[3]
    nl, nb_, nr, _ = tap_ring(top, dev["pringv"], dev["pringh"], x0, y0, x1, y1)
    port(top, "vss", M1, M1_PIN, nl - 0.25, nb_ - 0.25, nl + 0.25, nb_ + 0.25)
    p("v12", 3 * np_ + 1.34, 0.9)                     # nb off the bar, out right
    xo = nr + 1.5 - ox_n
    r(M2, 3 * np_ + 1.19, 0.75, xo, 1.05)
    port(top, "nb", M2, M2_PIN, ox_n + xo - 0.6, oy_n + 0.75, ox_n + xo, oy_n + 1.05)

    # ---- channel: gp, d3 and lb on Metal3, Via2 at the tracks' ends
    for xv, y in ((x_gp, oy_p + 4.45), (x_gp, oy_n - 1.2),
                  (x_d3, oy_p + y_d3), (x_lb, oy_p + y_lb), (x_lb, oy_n - 1.8)):
        place(top, dev["v23"], xv, y)
    rect(top, M3, x_gp - 0.15, oy_n - 1.3, x_gp + 0.15, oy_p + 4.55)
    rect(top, M3, x_lb - 0.15, oy_n - 1.9, x_lb + 0.15, oy_p + y_lb + 0.1)
    y_co = 25.5                                       # C_o's MIM bottom
    rect(top, M3, x_d3 - 0.15, oy_p + y_d3 - 0.1, x_d3 + 0.15, y_co + 1.35)

    # ---- C_f: MIM (0..36.5)^2; top plate (gp) out on TopMetal1 to the gp
    # vertical; bottom plate (Metal5, vss) down to the ptap ring's Metal1
    place(top, dev["cf"], 0, 0)
    y_tab = 5.0
    rect(top, TM1, 36.0, y_tab - 0.82, x_gp + 0.82, y_tab + 0.82)
    place(top, dev["v3t"], x_gp, y_tab)
    place(top, dev["v15"], 37.2, nb_)
    rect(top, M1, 36.85, nb_ - 0.25, nl, nb_ + 0.25)

    # ---- C_o: MIM at (x_co, y_co), CO square; bottom plate (Metal5, d3)
    # to the d3 vertical, top plate (fb) out right on TopMetal1, down to Metal2
    x_co = ox_p - 1.0
    place(top, dev["co"], x_co, y_co)
    place(top, dev["v35"], x_d3, y_co + 1.0)
    rect(top, M5, x_d3 - 0.35, y_co + 0.7, x_co - 0.3, y_co + 1.3)
    xf, yf = x_co + CO + 1.8, y_co + CO / 2
    rect(top, TM1, x_co + CO - 1.3, yf - 0.82, xf + 0.82, yf + 0.82)
    place(top, dev["v2t"], xf, yf)
    rect(top, M2, xf - 0.35, yf - 0.3, xf + 1.5, yf + 0.3)
    port(top, "fb", M2, M2_PIN, xf + 0.9, yf - 0.3, xf + 1.5, yf + 0.3)

    # ---- R_d3: units 0..9 in series (0-1 linked at the top, 1-2 at the
    # bottom, ...); unit 0's bottom head is d3, unit 9's bottom head vss;
    # dummies at places -2, -1, 10, 11 with both heads on the ring
    def xr(k):
        return ox_r + k * rp
    for k in range(-2, 12):
        place(top, dev["rppd"], xr(k), oy_r)
    for k in range(9):
        h0, h1 = ht if k % 2 == 0 else hb
        rect(top, M1, xr(k) + 0.02, oy_r + h0, xr(k + 1) + 0.98, oy_r + h1)
    bx0, by0, bx1, by1 = ox_r + rbox[0], oy_r + rbox[1], ox_r + rbox[2], oy_r + rbox[3]
    rl, rb, rr, _ = tap_ring(top, dev["rringv"], dev["rringh"], bx0, by0, bx1, by1)
    for h0, h1 in (hb, ht):
        rect(top, M1, rl, oy_r + h0, xr(-1) + 0.98, oy_r + h1)
        rect(top, M1, xr(10) + 0.02, oy_r + h0, rr, oy_r + h1)
    rect(top, M1, xr(9) + 0.02, oy_r + hb[0], xr(10) + 0.98, oy_r + hb[1])  # unit 9 to vss
    # d3: the track between the rows runs right, down onto unit 0's bottom head
    xd = xr(0) + 0.5
    place(top, dev["v12"], xd, oy_r + sum(hb) / 2)
    rect(top, M2, xd - 0.35, oy_r + sum(hb) / 2 - 0.15, xd + 0.35, oy_p + y_d3 + 0.15)
    top.add(gdstk.Label("d3", (xd, oy_p + y_d3), layer=M2_TXT[0], texttype=M2_TXT[1]))
    # vss: the ring joins the NMOS row's ring along their bottom lines
    rect(top, M1, nr, nb_ - 0.25, rl, nb_ + 0.25)

    # ---- C_d3: right of R_d3's ring; top plate (d3) by TopMetal1 from the
    # d3 track, which continues over the ring; bottom plate (Metal5) to the ring
    x_cd = rr + 0.39 + 1.5
    place(top, dev["cd"], x_cd, 0)
    xt = x_cd - 1.8                                   # its Metal5 pad clear of the plate
    rect(top, M2, xd - 0.35, oy_p + y_d3 - 0.15, xt + 0.35, oy_p + y_d3 + 0.15)
    place(top, dev["v2t"], xt, oy_p + y_d3)
    rect(top, TM1, xt - 0.82, oy_p + y_d3 - 0.82, x_cd + 1.0, oy_p + y_d3 + 0.82)
    place(top, dev["v15"], x_cd - 0.7, rb)
    rect(top, M1, rr, rb - 0.25, x_cd - 0.35, rb + 0.25)
    return top



def napreg_ea1(lib):
    """First stage (spice/napreg_ea1.sp): lv PMOS input pair M1 (fb) / M2
    (vref) with the soft-start input MSS (ss), hv NMOS mirror M3/M4, tail XMT,
    soft start (XMSI, XMCL, XMSR, CSS), clamps XMC1-3 and the three Cm MIMs.

    The matched transistors are unit fingers, each unit its own PCell, all
    with the source on the left and the drain on the right; the upper row of
    each array is the lower one mirrored about x (gate heads face a channel
    between the rows), so the current runs the same way in every unit.
      lv pair (one n-well on cs, ntap ring on cs), 4u/2u units at 3 um, two
        rows "DCCABBAABBACCD" / "DCCBAABBAABCCD" (A M1, B M2, C MSS, D
        dummy): A and B interleaved ABBA against BAAB, both centroids at
        the array's centre, C on the outside of the A/B core (its centroid
        there too); dummies with gate, source and drain on cs.
      mirror (ptap ring on vss), 5u/2u units at 3 um, "DABBAABBAD" /
        "DBAABBAABD" (A M3, B M4), common centroid; dummies all on vss.
        The clamps XMC1-3 and the reset XMSR sit in the same ring, each
        under the Metal3 riser of its drain's net; XMCL in its own n-well
        (on ss, with an ntap on ss) in that ring too.
      tail (n-well and ntap ring on vin), 4u/2u units "DTTTTD" and XMSI.
    Gates: lv gates reach three Metal2 tracks (ss, fb, vref) in the channel
    by Metal1 stubs, the lower row's at the gate's left, the upper row's at
    its right; the mirror's gates share one Metal1 bar (n1d); the tail's a
    bar (pb). Drains through Via1 onto Metal2 tracks over the rows, to
    Metal3 risers right of the arrays (n1, n1d, cs, ss, left to right).
    Sources to the rings' Metal1. Cm: three 51.6 um squares in an L (two
    in the bottom row, one above the left one), the transistors in the
    fourth place, top plates (n1) joined on TopMetal1 and reached from the
    n1 riser on Metal3, bottom plates one Metal5 sheet (vout). CSS
    (44.7 um) right of Cm's bottom row, under the transistors' right end:
    top plate (ss) to the ss riser, bottom plate to the ptap ring. Ports on metal: vin, vss, enb_hv, ssr, pb, fb,
    vref, vout, n1; cs, n1d and ss named by text."""
    M3_PIN, M5_PIN = (30, 2), (67, 2)
    P = 53.6                             # Cm pitch (2 um between MIMs)
    # Cm's three squares form an L (columns 0 and 1 at the bottom, column 0
    # on top); the transistor column sits in the free top-right place, 8 um
    # higher than beside a full array so its mirror ring clears the bottom
    # squares, and CSS right of the bottom row, under the column's right end
    X0 = P + 2.8                         # the transistor column's left
    XC = 2 * P + 3.3                     # CSS's left
    # mirror, lv pair and tail blocks, bottom to top; the tail's ring sits
    # 3.6 um above the pair's: both rings' ntap1 carry nBuLay, and nBuLay of
    # different nets needs 3.2 um of p-well between (NBL.c)
    yN, yP, yH = 56.0, 73.2, 93.5
    xr = {"n1": 46.0, "n1d": 48.0, "cs": 50.0, "ss": 52.0}   # Metal3 risers
    xport = 58.5                         # right end of the Metal2 ports
    pp = 3.0                             # unit pitch in every row
    dev = pcells("napreg_ea1", {
        "lv": ("pmos", {"w": "4u", "l": "2u", "ng": 1}),
        "nm": ("nmosHV", {"w": "5u", "l": "2u", "ng": 1}),
        "pt": ("pmosHV", {"w": "4u", "l": "2u", "ng": 1}),
        "psi": ("pmosHV", {"w": "0.5u", "l": "2u", "ng": 1}),
        "pcl": ("pmosHV", {"w": "1u", "l": "2u", "ng": 1}),
        "nc": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}),
        "nsr": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}),
        "cm": ("cmim", {"w": "51.6u", "l": "51.6u"}),
        "css": ("cmim", {"w": "44.7u", "l": "44.7u"}),
        "gc": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                             "vn_columns": 1, "vn_rows": 1}),
        "v12": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                              "vn_columns": 1, "vn_rows": 1}),
        "v23": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3",
                              "vn_columns": 1, "vn_rows": 1}),
        "v13": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3",
                              "vn_columns": 1, "vn_rows": 1}),
        "v15": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                              "vn_columns": 2, "vn_rows": 2}),
        "v3t": ("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1",
                              "vn_columns": 2, "vn_rows": 2}),
        "ntcl": ("ntap1", {"w": "1u", "l": "2.68u"}),
        # rings: lv pair (cs), tail (vin): ntap 1 um wide; mirror: ptap
        "lrv": ("ntap1", {"w": "1u", "l": "14.20u"}),
        "lrh": ("ntap1", {"w": "1u", "l": "46.28u"}),
        "hrv": ("ntap1", {"w": "1u", "l": "7.22u"}),
        "hrh": ("ntap1", {"w": "1u", "l": "26.28u"}),
        "nrv": ("ptap1", {"w": "0.78u", "l": "14.10u"}),
        "nrh": ("ptap1", {"w": "0.78u", "l": "59.31u"}),
    })
    for d in dev.values():
        lib.add(d)
    top = lib.new_cell("napreg_ea1")

    def blk(ox, oy):
        """Drawing helpers in a block's own coordinates."""
        def r(layer, x0, y0, x1, y1):
            rect(top, layer, X0 + ox + x0, oy + y0, X0 + ox + x1, oy + y1)

        def p(name, x, y, mirror=False, rotation=0):
            top.add(gdstk.Reference(dev[name], (X0 + ox + x, oy + y),
                                    rotation=rotation, x_reflection=mirror))
        return r, p

    def riser(net, y0, y1):
        rect(top, M3, X0 + xr[net] - 0.15, y0, X0 + xr[net] + 0.15, y1)

    def v13(x, y):
        """Metal1 to Metal3, with Metal2 enough for its minimum area."""
        place(top, dev["v13"], X0 + x, y)
        rect(top, M2, X0 + x - 0.15, y - 0.25, X0 + x + 0.15, y + 0.25)

    # ---------------- lv pair: rows at y 0..4 and Y2..Y2+4 (block coords)
    r, p = blk(0, yP)
    Y2 = 7.6
    rows = ("DCCABBAABBACCD", "DCCBAABBAABCCD")
    gate_net = {"A": "fb", "B": "vref", "C": "ss"}
    t_gate = {"ss": 5.3, "fb": 5.95, "vref": 6.6}            # channel tracks
    t_drn = ({"A": 1.2, "B": 2.8, "C": 2.8}, {"A": 10.4, "B": 8.8, "C": 8.8})
    lbox = (-1.3, -1.3, 13 * pp + 2.68 + 1.3, Y2 + 4 + 1.3)
    ring_b, ring_t = lbox[1] - 0.08, lbox[3] + 0.08        # ring Metal1 edges
    for row, pat in enumerate(rows):
        for k, role in enumerate(pat):
            x = k * pp
            if row == 0:
                p("lv", x, 0)
                hy0, hy1, gy, sy0, sy1 = 4.0, 4.62, 4.45, ring_b, 0.1
            else:
                p("lv", x, Y2 + 4, mirror=True)
                hy0, hy1, gy, sy0, sy1 = Y2 - 0.62, Y2, Y2 - 0.45, Y2 + 3.9, ring_t
            r(POLY, x + 0.34, hy0, x + 2.34, hy1)             # gate head
            r(M1, x + 0.07, sy0, x + 0.23, sy1)              # source strip to cs
            if role == "D":                                   # dummy: all on cs
                p("gc", x + 0.75, gy)
                r(M1, x + 2.45, sy0, x + 2.61, sy1)
                r(M1, x + 0.07, gy - 0.15, x + 0.88, gy + 0.15)
                if row == 0:
                    r(M1, x + 0.07, 3.9, x + 0.23, gy + 0.15)
                else:
                    r(M1, x + 0.07, gy - 0.15, x + 0.23, Y2 + 0.1)
                continue
            t = t_gate[gate_net[role]]
            if row == 0:                                      # stub up at the left
                gx = x + 0.75
                r(M1, gx - 0.13, gy - 0.08, gx + 0.13, t + 0.105)
            else:                                             # stub down at the right
                gx = x + 1.93
                r(M1, gx - 0.13, t - 0.105, gx + 0.13, gy + 0.08)
            p("gc", gx, gy)
            p("v12", gx, t)
            p("v12", x + 2.53, t_drn[row][role])             # drain onto its track
    x_first = pp + 2.38
    for row in (0, 1):
        r(M2, x_first, t_drn[row]["A"] - 0.15, xr["n1d"] + 0.15, t_drn[row]["A"] + 0.15)
        r(M2, x_first, t_drn[row]["B"] - 0.15, xr["n1"] + 0.15, t_drn[row]["B"] + 0.15)
        p("v23", xr["n1d"], t_drn[row]["A"])
        p("v23", xr["n1"], t_drn[row]["B"])
    r(M2, pp + 0.6, t_gate["ss"] - 0.15, xr["ss"] + 0.15, t_gate["ss"] + 0.15)
    p("v23", xr["ss"], t_gate["ss"])
    for net in ("fb", "vref"):
        r(M2, pp + 0.6, t_gate[net] - 0.15, xport, t_gate[net] + 0.15)
        port(top, net, M2, M2_PIN, X0 + xport - 0.6, yP + t_gate[net] - 0.15,
             X0 + xport, yP + t_gate[net] + 0.15)
    top.add(gdstk.Label("ss", (X0 + xr["ss"] - 1.0, yP + t_gate["ss"]),
                        layer=M2_TXT[0], texttype=M2_TXT[1]))
    # one n-well over the pair and its ntap ring (cs), pSD over the rows
    r(PSD, -0.18, -0.3, 13 * pp + 2.86, 4.3)
    r(PSD, -0.18, Y2 - 0.3, 13 * pp + 2.86, Y2 + 4.3)
    x0, y0, x1, y1 = X0 + lbox[0], yP + lbox[1], X0 + lbox[2], yP + lbox[3]
    _, _, lr, _ = tap_ring(top, dev["lrv"], dev["lrh"], x0, y0, x1, y1, w=1.0, m1=(0.08, 0.92))
    rect(top, NWELL, x0 - 1.24, y0 - 1.24, x1 + 1.24, y1 + 1.24)
    # cs: ring to its riser on Metal2
    y_cs = 4.0
    p("v12", lr - X0, y_cs)
    r(M2, lr - X0 - 0.15, y_cs - 0.15, xr["cs"] + 0.15, y_cs + 0.15)
    p("v23", xr["cs"], y_cs)
    top.add(gdstk.Label("cs", (X0 + xr["cs"] - 1.0, yP + y_cs), layer=M2_TXT[0], texttype=M2_TXT[1]))
    # n1: riser west on Metal3 to the Cm array's top plates
    y_w = yP + 6.0
    rect(top, M3, X0 - 3.35, y_w - 0.15, X0 + xr["n1"] + 0.15, y_w + 0.15)
    port(top, "n1", M3, M3_PIN, X0 - 2.0, y_w - 0.15, X0 - 1.4, y_w + 0.15)

    # ---------------- mirror, clamps and XMCL: ptap ring on vss
    r, p = blk(0, yN)
    Y2 = 6.5
    rows = ("DABBAABBAD", "DBAABBAABD")
    t_drn = ({"A": 1.6, "B": 3.4}, {"A": 9.9, "B": 8.1})
    nbox = (-1.3, -1.3, 56.45, Y2 + 5 + 1.3)
    ring_b, ring_t = nbox[1] - 0.14, nbox[3] + 0.14
    for row, pat in enumerate(rows):
        for k, role in enumerate(pat):
            x = k * pp
            if row == 0:
                p("nm", x, 0)
                hy0, hy1, gy, sy0, sy1 = 5.0, 5.62, 5.45, ring_b, 0.1
            else:
                p("nm", x, Y2 + 5, mirror=True)
                hy0, hy1, gy, sy0, sy1 = Y2 - 0.62, Y2, Y2 - 0.45, Y2 + 4.9, ring_t
            r(POLY, x + 0.34, hy0, x + 2.34, hy1)
            r(M1, x + 0.07, sy0, x + 0.23, sy1)              # source strip to vss
            if role == "D":
                p("gc", x + 0.75, gy)
                r(M1, x + 2.45, sy0, x + 2.61, sy1)
                r(M1, x + 0.07, gy - 0.15, x + 0.88, gy + 0.15)
                if row == 0:
                    r(M1, x + 0.07, 4.9, x + 0.23, gy + 0.15)
                else:
                    r(M1, x + 0.07, gy - 0.15, x + 0.23, Y2 + 0.1)
                continue
            p("gc", x + 1.34, gy)
            p("v12", x + 2.53, t_drn[row][role])
    r(M1, pp + 1.21, 5.32, 8 * pp + 1.47, 6.18)              # n1d gate bar, both rows
    p("v12", 8 * pp + 1.34, 5.75)
    r(M2, 8 * pp + 1.19, 5.6, xr["n1d"] + 0.15, 5.9)
    p("v23", xr["n1d"], 5.75)
    top.add(gdstk.Label("n1d", (X0 + xr["n1d"] - 1.5, yN + 5.75), layer=M2_TXT[0], texttype=M2_TXT[1]))
    x_first = pp + 2.38
    for row in (0, 1):
        r(M2, x_first, t_drn[row]["A"] - 0.15, xr["n1d"] + 0.15, t_drn[row]["A"] + 0.15)
        r(M2, x_first, t_drn[row]["B"] - 0.15, xr["n1"] + 0.15, t_drn[row]["B"] + 0.15)
        p("v23", xr["n1d"], t_drn[row]["A"])
        p("v23", xr["n1"], t_drn[row]["B"])
    # clamps XMC2 (n1), XMC3 (n1d), XMC1 (cs) and the reset XMSR (ss), each
    # drain under its riser; gates enb_hv on one Metal1 bar, ssr alone
    for net, d, h in (("n1", "nc", 1.0), ("n1d", "nc", 1.0), ("cs", "nc", 1.0), ("ss", "nsr", 4.0)):
        x = xr[net] - 0.98
        p(d, x, 0)
        r(POLY, x + 0.34, h, x + 0.79, h + 0.62)
        p("gc", x + 0.565, h + 0.45)
        r(M1, x + 0.07, ring_b, x + 0.23, 0.1)
        v13(xr[net], yN + (h / 2 if h < 2 else 2.5))
    r(M1, xr["n1"] - 0.545, 1.30, xr["cs"] - 0.285, 1.60)     # enb_hv bar
    p("v12", xr["cs"] - 0.415, 1.45)
    r(M2, xr["cs"] - 0.56, 1.30, xport, 1.60)
    port(top, "enb_hv", M2, M2_PIN, X0 + xport - 0.6, yN + 1.30, X0 + xport, yN + 1.60)
    p("v12", xr["ss"] - 0.415, 4.45)                          # ssr
    r(M1, xr["ss"] - 0.565, 4.3, xr["ss"] - 0.265, 4.6)
    r(M2, xr["ss"] - 0.56, 4.30, xport, 4.60)
    port(top, "ssr", M2, M2_PIN, X0 + xport - 0.6, yN + 4.30, X0 + xport, yN + 4.60)
    # XMCL: hv PMOS 1u/2u, source and n-well on ss (ntap below it), gate
    # and drain to the ring's top (vss)
    xc, yc = xr["ss"] - 0.15, 9.0
    p("pcl", xc, yc)
    r(POLY, xc + 0.34, yc + 1.0, xc + 2.34, yc + 1.62)
    p("gc", xc + 1.34, yc + 1.45)
    r(M1, xc + 1.21, yc + 1.30, xc + 2.61, yc + 1.60)
    r(M1, xc + 2.45, yc + 0.9, xc + 2.61, ring_t)
    p("ntcl", xc + 2.68, 7.0, rotation=math.pi / 2)
    r(M1, xc + 0.07, 7.5, xc + 0.23, yc + 0.1)
    v13(xr["ss"], yN + yc + 0.5)
    r(NWELL, xc - 0.62, 6.76, xc + 3.3, yc + 1.62)
    # thick oxide over the mirror and the clamps
    r(TGO, -0.27, -0.52, 9 * pp + 2.95, Y2 + 5.52)
    r(TGO, xr["n1"] - 1.25, -0.52, xr["ss"] + 0.42, 4.52)
    x0, y0, x1, y1 = X0 + nbox[0], yN + nbox[1], X0 + nbox[2], yN + nbox[3]
    nl, nb_, nr, _ = tap_ring(top, dev["nrv"], dev["nrh"], x0, y0, x1, y1)
    port(top, "vss", M1, M1_PIN, nl - 0.25, nb_ - 0.25, nl + 0.25, nb_ + 0.25)

    # ---------------- tail and XMSI: n-well and ntap ring on vin
    r, p = blk(0, yH)
    for k, role in enumerate("DTTTTD"):
        x = k * pp
        p("pt", x, 0)
        r(POLY, x + 0.34, 4.0, x + 2.34, 4.62)
        r(M1, x + 0.07, -1.38, x + 0.23, 0.1)
        if role == "D":
            p("gc", x + 0.75, 4.45)
            r(M1, x + 2.45, -1.38, x + 2.61, 0.1)
            r(M1, x + 0.07, 4.3, x + 0.88, 4.6)
            r(M1, x + 0.07, 3.9, x + 0.23, 4.6)
        else:
            p("gc", x + 1.34, 4.45)
            p("v12", x + 2.53, 2.0)
    r(M1, pp + 1.21, 4.3, 4 * pp + 1.47, 4.6)                # pb bar
    r(M2, pp + 2.38, 1.85, xr["cs"] + 0.15, 2.15)             # tail drains: cs
    p("v23", xr["cs"], 2.0)
    xs = 6 * pp + 1.0                                         # XMSI
    p("psi", xs, 0)
    r(POLY, xs + 0.34, 0.5, xs + 2.34, 1.12)
    p("gc", xs + 1.34, 0.95)
    r(M1, xs + 0.07, -1.38, xs + 0.23, 0.1)
    r(M1, xs + 1.21, 0.82, xs + 1.47, 5.2)                    # its gate up and over
    r(M1, 4 * pp + 1.21, 4.9, xs + 1.47, 5.2)
    r(M1, 4 * pp + 1.21, 4.5, 4 * pp + 1.47, 5.2)
    p("v12", xs + 2.53, 0.25)
    r(M2, xs + 2.38, 0.1, xr["ss"] + 0.15, 0.4)               # its drain: ss
    p("v23", xr["ss"], 0.25)
    p("v12", 2 * pp + 1.34, 4.45)                             # pb out at the top
    r(M2, 2 * pp + 1.19, 4.3, 2 * pp + 1.49, 8.4)
    port(top, "pb", M2, M2_PIN, X0 + 2 * pp + 1.19, yH + 7.8, X0 + 2 * pp + 1.49, yH + 8.4)
    r(TGO, -0.62, -0.62, xs + 3.3, 4.62)
    r(PSD, -0.18, -0.4, xs + 2.86, 4.4)
    hbox = (-1.3, -1.3, xs + 2.68 + 1.3, 5.92)
    x0, y0, x1, y1 = X0 + hbox[0], yH + hbox[1], X0 + hbox[2], yH + hbox[3]
    _, _, hr, ht = tap_ring(top, dev["hrv"], dev["hrh"], x0, y0, x1, y1, w=1.0, m1=(0.08, 0.92))
    rect(top, NWELL, x0 - 1.24, y0 - 1.24, x1 + 1.24, y1 + 1.24)
    port(top, "vin", M1, M1_PIN, hr - 0.3, ht - 0.3, hr + 0.3, ht + 0.3)

    # ---------------- risers (Metal3), bottom to top
    y_ss0 = 40.0
    riser("n1", yN + 0.3, yP + 9.0)
    riser("n1d", yN + 0.3, yP + 10.6)
    riser("cs", yN + 0.3, yH + 2.2)
    riser("ss", y_ss0, yH + 0.45)

    # ---------------- CSS right of Cm's bottom row, under the column's right
    # end: top plate (ss) left to the ss riser, which passes between CSS and
    # Cm; bottom plate (Metal5) up to the ptap ring
    place(top, dev["css"], XC, 0)
    rect(top, TM1, X0 + xr["ss"] - 0.82, y_ss0 - 0.82, XC + 0.7, y_ss0 + 0.82)
    place(top, dev["v3t"], X0 + xr["ss"], y_ss0)
    rect(top, M5, XC + 1.0, 44.0, XC + 2.0, nb_)
    place(top, dev["v15"], XC + 1.5, nb_)

    # ---------------- Cm: three squares in an L, top plates joined on
    # TopMetal1, bottom plates one L-shaped Metal5 sheet (vout)
    for i, j in ((0, 0), (1, 0), (0, 1)):
        place(top, dev["cm"], i * P, j * P)
    rect(top, M5, -0.6, -0.6, P + 52.2, 52.2)
    rect(top, M5, -0.6, -0.6, 52.2, P + 52.2)
    rect(top, TM1, 51.0, 20.8, P + 0.6, 30.8)                  # across the columns
    rect(top, TM1, 20.8, 51.0, 30.8, P + 0.6)                  # across the rows
    rect(top, TM1, 51.0, y_w - 0.82, X0 - 2.18, y_w + 0.82)    # n1 tab
    place(top, dev["v3t"], X0 - 3.0, y_w)
    port(top, "vout", M5, M5_PIN, -0.6, -0.6, 0.6, 0.6)
    return top


def napreg_ea2(lib):
    """Second stage (spice/napreg_ea2.sp): hv NMOS common source M5, PMOS
    mirror M6/M7, cascoded sink M8/M9 (M8's gate on nb), the power-down
    pull-up XMPU, the pull-up boost group (XMBC, XMBT, XMBI, XMBD, XMBR,
    XMBP, XMBE) and the compensation MIMs: Cc (two, VOUT to s8: current
    buffer through the cascode M9) and Cd (VOUT to the gate).

    Matched devices are unit fingers, each unit its own PCell in the same
    orientation (source left, drain right, gate head on top):
      NMOS ring (ptap on vss), three rows:
        row 0: M5, 5u/2u units "DAAAAAAAAD": the unit of ea1's mirror M3/M4,
          so that n1 at n1d's level gives ea1's side current; dummies on vss.
        row 1: M8 2u/2u units "D8888D" (dummies on vss), then XMBT, XMBE,
          XMBI; sources on a vss bar joining the ring's sides.
        row 2: M9, sixteen 8u/0.5u units, "D" + 16 x "9" + "D" on an s8 bar
          (dummies shorted on s8); the widest row, it sets the ring's width.
      PMOS ring (ntap and n-well on vin), above the NMOS ring, two rows:
        row 0: XMBR (0.5u/20u), its gate to vss on Metal2.
        row 1: 4u/1u units "DBABD" (A M6, B M7: M6 centred between M7's two
          fingers), then XMPU, XMBC, XMBP, XMBD, top-aligned; sources on a
          vin bar.
    Gates: Metal1 bars over the heads of a group (n1, nb, nc, d5, bd), other
    gates up by Metal1 stubs to Metal2 tracks in the channel above the row.
    Drains: Via1 onto Metal2 tracks over the row. Metal2 tracks end on
    Metal3 risers: gate, nb left of the rings (M8's bar and XMBT's gate join
    on the nb riser, which carries the nb port), d5, bc, bd right of them;
    n1, enb_hv, nc and en_hv run on Metal2 to ports right of the risers.
    s8 jumps from M8's drain track to M9's source bar on Metal3.
    MIMs, left of the rings in one row: Cc, two 44.7 um squares side by
      side, top plates (s8) joined on TopMetal1 and run east on TopMetal1
      below Cd, over the left risers, onto the s8 jumper; then Cd (31.6 um
      square) in a column of its own above that run, top plate (gate) east
      on TopMetal1 onto the gate riser. The bottom plates of Cc and Cd are
      one Metal5 sheet (vout).
    Ports on metal: vin, vss, en_hv, enb_hv, nb, nc, n1, vout, gate; d5, s8,
    bc and bd named by text."""
    # ---- the pull-up boost group's sizes (w, l in um): a resize is one edit
    # here; the rows below are placed from these and the asserts say what
    # the track plan needs.
    MBC = (1.5, 1.0)      # XMBC  PMOS, gate d5, drain bc
    MBT = (2.0, 2.0)      # XMBT  NMOS, gate nb, drain bc
    MBI = (1.0, 2.0)      # XMBI  NMOS, gate bc, drain bd
    MBD = (1.0, 1.0)      # XMBD  PMOS diode bd
    MBR = (0.5, 20.0)     # XMBR  PMOS, gate vss, drain bd (long pull-up)
    MBP = (4.0, 1.0)      # XMBP  PMOS, gate bd, drain gate
    MBE = (1.0, 0.5)      # XMBE  NMOS, gate enb_hv, drain bc
    MPU = (1.0, 0.45)     # XMPU  PMOS, gate en_hv, drain d5
    assert MBT[0] >= 1.5 and max(MBE[0], MBI[0]) <= 1.9
    assert MBI[0] >= 0.8 and MBC[0] >= 1.0
    assert MBP[0] >= 3.5 and max(MBC[0], MBD[0], MPU[0]) <= 2.5

    M3_PIN, M5_PIN = (30, 2), (67, 2)
    CC, CD = 44.7, 31.6                  # MIM sides (um): Cc (each of two), Cd
    CB = 6.8                             # the boost nodes' 70 fF MIMs (CBC, CBD)
    P = CC + 2.0                         # Cc pitch (2 um between MIMs)
    xcd, ycd = 2 * P, 15.0               # Cd: right of Cc, above the s8 tab
    ytop = max(CC, ycd + CD)             # the MIMs' top edge
    x_sh = xcd + CD + 0.6                # vout sheet's right edge
    M9 = (8.0, 0.5)       # XM9 unit (w, l): sixteen of them, 128u/0.5u
    n9 = 16
    p9 = 2.0                             # M9 unit pitch
    NW = max(29.68, (n9 + 1) * p9 + M9[1] + 0.68)  # widest row (M9's)
    xg, xb = x_sh + 2.2, x_sh + 3.8      # left risers: gate, nb
    oxn, oyn = xg + 6.5, 2.5             # NMOS ring: row 0 unit 0's Activ corner
    oxp, oyp = oxn, 22.0 + M9[0]         # PMOS ring: XMBR's Activ corner (over the NMOS ring)
    xr = {"d5": oxn + NW + 3.32, "bc": oxn + NW + 4.12, "bd": oxn + NW + 4.92}  # right risers
    xport = oxn + NW + 6.92              # right end of the Metal2 ports

    def ext(w_l):                        # Activ width of a unit (l + 2 x 0.34)
        return w_l[1] + 0.68

    def gx(x, w_l):                      # gate centre
        return x + 0.34 + w_l[1] / 2

    def dx(x, w_l):                      # drain strip centre
        return x + w_l[1] + 0.53

    V = lambda b, t, n=1: ("via_stack", {"b_layer": b, "t_layer": t,
                                         "vn_columns": n, "vn_rows": n})
    N = lambda w_l: ("nmosHV", {"w": f"{w_l[0]:g}u", "l": f"{w_l[1]:g}u", "ng": 1})
    Pm = lambda w_l: ("pmosHV", {"w": f"{w_l[0]:g}u", "l": f"{w_l[1]:g}u", "ng": 1})
    # ring inner boxes (local to each block)
    nbox = (-1.3, -1.3, NW + 1.3, 12.3 + M9[0] + 2.3)
    yb1 = 2.1 + MBR[0] - 0.5                       # PMOS vin bar's bottom
    T = yb1 + 4.9                                  # PMOS row 1's top
    pbox = (-1.3, -1.3, None, T + 3.2)
    variants = {
        "m5": N((5.0, 2.0)), "m8": N((2.0, 2.0)), "m9": N(M9),
        "mbt": N(MBT), "mbe": N(MBE), "mbi": N(MBI),
        "m6": Pm((4.0, 1.0)), "mpu": Pm(MPU), "mbc": Pm(MBC), "mbp": Pm(MBP),
        "mbd": Pm(MBD), "mbr": Pm(MBR),
        "cc": ("cmim", {"w": f"{CC:g}u", "l": f"{CC:g}u"}),
        "cd": ("cmim", {"w": f"{CD:g}u", "l": f"{CD:g}u"}),
        "cb": ("cmim", {"w": f"{CB:g}u", "l": f"{CB:g}u"}),
        "gc": V("GatPoly", "Metal1"), "v12": V("Metal1", "Metal2"),
        "v23": V("Metal2", "Metal3"), "v13": V("Metal1", "Metal3"),
        "v3t": V("Metal3", "TopMetal1", 2), "v2t": V("Metal2", "TopMetal1", 2),
        "v15": V("Metal1", "Metal5", 2),
    }
    # PMOS row 1, left to right: (role, size); x from the sizes
    prow = [("D", (4.0, 1.0)), ("B", (4.0, 1.0)), ("A", (4.0, 1.0)), ("B", (4.0, 1.0)),
            ("D", (4.0, 1.0)), ("U", MPU), ("C", MBC), ("P", MBP), ("Dd", MBD)]
    px, x = [], 0.0
    for role, s in prow:
        px.append(x)
        x += ext(s) + 0.72
    p_right = max(x - 0.72, ext(MBR))
    pbox = (pbox[0], pbox[1], p_right + 1.3, pbox[3])
    variants.update({
        "nrv": ("ptap1", {"w": "0.78u", "l": f"{nbox[3] - nbox[1]:.2f}u"}),
        "nrh": ("ptap1", {"w": "0.78u", "l": f"{nbox[2] - nbox[0] + 1.56:.2f}u"}),
        "prv": ("ntap1", {"w": "1u", "l": f"{pbox[3] - pbox[1]:.2f}u"}),
        "prh": ("ntap1", {"w": "1u", "l": f"{pbox[2] - pbox[0] + 2:.2f}u"}),
    })
    dev = pcells("napreg_ea2", variants)
    for d in dev.values():
        lib.add(d)
    top = lib.new_cell("napreg_ea2")

    def blk(ox, oy):
        """Drawing helpers in a block's own coordinates."""
        def r(layer, x0, y0, x1, y1):
            rect(top, layer, ox + x0, oy + y0, ox + x1, oy + y1)

        def p(name, x, y, **kw):
            top.add(gdstk.Reference(dev[name], (ox + x, oy + y), **kw))

        def track(y, x0, x1, w=0.3):               # Metal2 track
            r(M2, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)

        def stub(x, y0, y1):                       # Metal1 stub over a gc pad
            r(M1, x - 0.13, min(y0, y1) - 0.08, x + 0.13, max(y0, y1) + 0.105)
        return r, p, track, stub

    def riser(x, y0, y1):
        rect(top, M3, x - 0.15, y0, x + 0.15, y1)

    # ================= NMOS ring (vss)
    r, p, track, stub = blk(oxn, oyn)
    rbn = nbox[1] - 0.14                            # ring's bottom Metal1, top edge
    L, R = nbox[0] - 0.14, nbox[2] + 0.14

    def nunit(name, x, y, w_l, role, src_to):
        """An NMOS unit at (x, y) (Activ corner): head on top, source strip
        down to src_to; dummies ('D') get gate and drain on the source."""
        w, l = w_l
        p(name, x, y)
        r(POLY, x + 0.34, y + w, x + 0.34 + l, y + w + 0.62)
        r(M1, x + 0.07, src_to, x + 0.23, y + 0.1)
        gy = y + w + 0.45
        if role == "D":
            p("gc", x + 0.75 if l >= 1.5 else gx(x, w_l), gy)
            r(M1, x + 0.07, gy - 0.15, gx(x, w_l) + 0.13, gy + 0.15)
            r(M1, x + 0.07, y + w - 0.1, x + 0.23, gy + 0.15)
            r(M1, dx(x, w_l) - 0.08, src_to, dx(x, w_l) + 0.08, y + 0.1)
        else:
            p("gc", gx(x, w_l), gy)

    # row 0: M5
    for k, role in enumerate("DAAAAAAAAD"):
        nunit("m5", 3.0 * k, 0, (5.0, 2.0), role, rbn)
        if role == "A":
            p("v12", 3.0 * k + 2.53, 2.5)
    r(M1, 3.0 + 1.21, 5.3, 24.0 + 1.47, 5.6)                  # n1 bar
    p("v12", 23.84, 5.45)
    track(5.45, 23.69, xport - oxn)                           # n1 out
    port(top, "n1", M2, M2_PIN, xport - 0.6, oyn + 5.3, xport, oyn + 5.6)
    track(2.5, 3.0 + 2.38, xr["d5"] - oxn + 0.15)             # d5
    top.add(gdstk.Label("d5", (oxn + 28.5, oyn + 2.5), layer=M2_TXT[0], texttype=M2_TXT[1]))
    r(M1, L, 6.0, R, 6.4)                                     # vss bar for row 1

    # row 1: M8, XMBT, XMBE, XMBI (top at y1 + 2)
    y1 = 6.9
    t1 = y1 + 2.0
    hy1 = t1 + 0.45                                           # row 1 gc level
    L1, L2, L3 = y1 + 3.0, y1 + 3.55, y1 + 4.1                # channel tracks
    for k, role in enumerate("D8888D"):
        nunit("m8", 3.0 * k, y1, (2.0, 2.0), role, 6.0)
        if role == "8":
            p("v12", 3.0 * k + 2.53, y1 + 1.0)
    r(M1, 2.69, hy1 - 0.15, 12.0 + 1.47, hy1 + 0.15)          # nb bar (M8)
    p("v12", 2.84, hy1)
    track(hy1, 2.99, xb - oxn - 0.15)                         # nb, left
    track(y1 + 1.0, 2.69, 12.0 + 2.68)                        # s8 (M8 drains)
    p("v23", 2.84, y1 + 1.0)
    r(M3, 2.69, y1 + 0.9, 2.99, L3 + 0.75)                    # s8 jumper
    x_bt = 18.3
    x_be = x_bt + ext(MBT) + 0.62
    x_bi = x_be + ext(MBE) + 0.62
    assert x_bi + ext(MBI) <= 29.68
    nunit("mbt", x_bt, t1 - MBT[0], MBT, "G", 6.0)
    nunit("mbe", x_be, t1 - MBE[0], MBE, "G", 6.0)
    nunit("mbi", x_bi, t1 - MBI[0], MBI, "G", 6.0)
    p("v12", dx(x_bt, MBT), y1 + 0.5)                         # XMBT: bc
    track(y1 + 0.5, dx(x_bt, MBT) - 0.15, xr["bc"] - oxn + 0.15)
    yi = t1 - min(MBI[0], 1.0) / 2                            # XMBI: bd
    p("v12", dx(x_bi, MBI), yi)
    track(yi, dx(x_bi, MBI) - 0.15, xr["bd"] - oxn + 0.15)
    # XMBE's drain up and over to XMBI's gate (bc), then onto L3
    r(M1, dx(x_be, MBE) - 0.08, t1 - 0.1, dx(x_be, MBE) + 0.08, L3 + 0.15)
    r(M1, dx(x_be, MBE) - 0.08, L3 - 0.15, gx(x_bi, MBI) + 0.13, L3 + 0.15)
    stub(gx(x_bi, MBI), hy1, L3)
    p("v12", gx(x_bi, MBI) - 0.6, L3)
    track(L3, gx(x_bi, MBI) - 0.75, xr["bc"] - oxn + 0.15)
    stub(gx(x_be, MBE), hy1, L1)                              # XMBE: enb_hv
    p("v12", gx(x_be, MBE), L1)
    track(L1, gx(x_be, MBE) - 0.15, xport - oxn)
    port(top, "enb_hv", M2, M2_PIN, xport - 0.6, oyn + L1 - 0.15, xport, oyn + L1 + 0.15)
    stub(gx(x_bt, MBT), hy1, L2)                              # XMBT: nb, left
    p("v12", gx(x_bt, MBT), L2)
    track(L2, gx(x_bt, MBT) + 0.15, xb - oxn - 0.15)

    # row 2: M9 on the s8 bar, 8u/0.5u units, dummy, n9 units, dummy
    y2 = y1 + 5.4
    hy2 = y2 + M9[0] + 0.45
    C1 = y2 + M9[0] + 1.2                                     # channel: nc
    yb = L3 + 0.6                                             # s8 bar centre
    r(M1, 0.0, yb - 0.15, (n9 + 1) * p9 + ext(M9), yb + 0.15)
    p("v13", 2.84, yb)
    r(M2, 2.69, yb - 0.25, 2.99, yb + 0.25)
    for k, role in enumerate("D" + "9" * n9 + "D"):
        nunit("m9", p9 * k, y2, M9, role, yb - 0.15)
        if role == "9":
            p("v12", dx(p9 * k, M9), y2 + 0.5)
    track(y2 + 0.5, dx(n9 * p9, M9) + 0.15, xg - oxn - 0.15)  # M9 drains: gate, left
    r(M1, gx(p9, M9) - 0.13, hy2 - 0.15, gx(n9 * p9, M9) + 0.13, hy2 + 0.15)  # nc bar
    xnc = gx(n9 // 2 * p9, M9)
    stub(xnc, hy2, C1)
    p("v12", xnc, C1)
    track(C1, xnc - 0.15, xport - oxn)
    port(top, "nc", M2, M2_PIN, xport - 0.6, oyn + C1 - 0.15, xport, oyn + C1 + 0.15)
    # thick oxide over the rows; the ring
    r(TGO, -0.52, -0.52, NW + 0.27, y2 + M9[0] + 0.52)
    x0, y0, x1, y1_ = oxn + nbox[0], oyn + nbox[1], oxn + nbox[2], oyn + nbox[3]
    nl, nbot, _, ntop = tap_ring(top, dev["nrv"], dev["nrh"], x0, y0, x1, y1_)
    port(top, "vss", M1, M1_PIN, nl - 0.25, nbot - 0.25, nl + 0.25, nbot + 0.25)
    # Via2 onto the risers
    for xv, yv in ((xr["d5"], 2.5), (xr["bc"], y1 + 0.5), (xr["bc"], L3),
                   (xr["bd"], yi), (xb, hy1), (xb, L2), (xg, y2 + 0.5)):
        place(top, dev["v23"], xv, oyn + yv)

    # ================= PMOS ring (vin)
    r, p, track, stub = blk(oxp, oyp)
    rbp = pbox[1] - 0.08
    # row 0: XMBR, gate to vss on Metal2 down to the ptap ring
    wr = MBR[0]
    p("mbr", 0, 0)
    r(POLY, 0.34, wr, 0.34 + MBR[1], wr + 0.62)
    p("gc", 1.0, wr + 0.45)
    r(M1, 0.07, rbp, 0.23, 0.1)
    stub(1.0, wr + 0.45, wr + 1.1)
    p("v12", 1.0, wr + 1.1)
    track(wr + 1.1, 1.15, -0.75)
    r(M2, -0.75, ntop - oyp, -0.45, wr + 1.25)
    place(top, dev["v12"], oxp - 0.6, ntop)
    p("v12", dx(0, MBR), wr / 2)                              # drain: bd
    track(wr / 2, dx(0, MBR) - 0.15, xr["bd"] - oxp + 0.15, w=min(0.3, wr))
    r(M1, pbox[0] - 0.08, yb1, pbox[2] + 0.08, yb1 + 0.4)    # vin bar for row 1
    # row 1 (top at T), heads on top
    hy = T + 0.45
    T1, T2, T3 = T + 1.3, T + 1.85, T + 2.4                   # channel: d5, bd, en_hv
    ygt = T - 3.0                                             # gate track
    pos = {}
    for (role, s), x in zip(prow, px):
        w, l = s
        name = {"U": "mpu", "C": "mbc", "P": "mbp", "Dd": "mbd"}.get(role, "m6")
        yd = T - w
        p(name, x, yd)
        r(POLY, x + 0.34, T, x + 0.34 + l, T + 0.62)
        r(M1, x + 0.07, yb1, x + 0.23, yd + 0.1)
        pos[role] = (x, s)
        if role == "D":
            p("gc", gx(x, s), hy)
            r(M1, x + 0.07, hy - 0.15, gx(x, s) + 0.13, hy + 0.15)
            r(M1, x + 0.07, T - 0.1, x + 0.23, hy + 0.15)
            r(M1, dx(x, s) - 0.08, yb1, dx(x, s) + 0.08, yd + 0.1)
            continue
        p("gc", gx(x, s), hy)
        if role in ("B", "P"):                                # drains: gate
            p("v12", dx(x, s), ygt)
        elif role in ("A", "Dd"):                             # diodes: up to the bar
            r(M1, dx(x, s) - 0.08, T - 0.1, dx(x, s) + 0.08, hy + 0.15)
    xa = [x for (role, _), x in zip(prow, px) if role == "B"]
    r(M1, gx(xa[0], (4, 1)) - 0.13, hy - 0.15, gx(xa[1], (4, 1)) + 0.13, hy + 0.15)  # d5 bar
    xA = pos["A"][0]
    xm = (gx(xA, (4, 1)) + gx(xa[1], (4, 1))) / 2
    stub(xm, hy, T1)
    p("v12", xm, T1)
    track(T1, xm - 0.15, xr["d5"] - oxp + 0.15)
    track(ygt, pos["P"][0] + ext(MBP), xg - oxp - 0.15)       # gate, left
    # XMPU's drain up and over to XMBC's gate (d5), on T1
    xu, xc = pos["U"][0], pos["C"][0]
    r(M1, dx(xu, MPU) - 0.08, T - 0.1, dx(xu, MPU) + 0.08, T1 + 0.15)
    r(M1, dx(xu, MPU) - 0.08, T1 - 0.15, gx(xc, MBC) + 0.13, T1 + 0.15)
    stub(gx(xc, MBC), hy, T1)
    p("v12", (dx(xu, MPU) + gx(xc, MBC)) / 2, T1)
    stub(gx(xu, MPU), hy, T3)                                 # XMPU: en_hv
    p("v12", gx(xu, MPU), T3)
    track(T3, gx(xu, MPU) - 0.15, xport - oxp)
    port(top, "en_hv", M2, M2_PIN, xport - 0.6, oyp + T3 - 0.15, xport, oyp + T3 + 0.15)
    yc = T - MBC[0] / 2                                       # XMBC: bc
    p("v12", dx(xc, MBC), yc)
    track(yc, dx(xc, MBC) - 0.15, xr["bc"] - oxp + 0.15)
    xp_, xd_ = pos["P"][0], pos["Dd"][0]
    r(M1, gx(xp_, MBP) - 0.13, hy - 0.15, dx(xd_, MBD) + 0.08, hy + 0.15)  # bd bar
    xm = (gx(xp_, MBP) + gx(xd_, MBD)) / 2
    stub(xm, hy, T2)
    p("v12", xm, T2)
    track(T2, xm - 0.15, xr["bd"] - oxp + 0.15)
    # n-well, thick oxide and pSD over the rows; the ring
    r(TGO, -0.62, -0.62, p_right + 0.62, T + 0.62)
    r(PSD, -0.18, -0.4, p_right + 0.18, wr + 0.4)
    r(PSD, -0.18, T - 4.4, p_right + 0.18, T + 0.4)
    x0, y0, x1, y1_ = oxp + pbox[0], oyp + pbox[1], oxp + pbox[2], oyp + pbox[3]
    _, _, pr, pt = tap_ring(top, dev["prv"], dev["prh"], x0, y0, x1, y1_, w=1.0, m1=(0.08, 0.92))
    rect(top, NWELL, x0 - 1.24, y0 - 1.24, x1 + 1.24, y1_ + 1.24)
    port(top, "vin", M1, M1_PIN, pr - 0.3, pt - 0.3, pr + 0.3, pt + 0.3)
    for xv, yv in ((xr["d5"], T1), (xr["bc"], yc), (xr["bd"], T2), (xr["bd"], wr / 2),
                   (xg, ygt)):
        place(top, dev["v23"], xv, oyp + yv)

    # ================= risers
    riser(xr["d5"], oyn + 2.35, oyp + T1 + 0.1)
    riser(xr["bc"], oyn + y1 + 0.35, oyp + yc + 0.1)
    riser(xr["bd"], oyn + yi - 0.1, oyp + T2 + 0.1)
    # the boost's inner nets, named for the benches' nodesets
    for net, ya, yb in (("bc", oyn + y1 + 0.35, oyp + yc + 0.1), ("bd", oyn + yi - 0.1, oyp + T2 + 0.1)):
        top.add(gdstk.Label(net, (xr[net], (ya + yb) / 2), layer=M3[0], texttype=25))
    riser(xg, oyn + y2 + 0.4, oyp + ygt + 0.1)
    riser(xb, oyn + hy1 - 0.1, oyn + L2 + 0.1)                # nb: M8's bar, XMBT
    port(top, "nb", M3, M3_PIN, xb - 0.15, oyn + hy1 + 0.2, xb + 0.15, oyn + L2 - 0.2)

    # ================= Cc: two squares in a row, top plates (s8) joined on
    # TopMetal1 and run east below Cd, over the left risers, onto the s8
    # jumper (Metal3, M8's drain track to M9's source bar)
    for i in (0, 1):
        place(top, dev["cc"], i * P, 0)
    rect(top, TM1, CC - 0.6, CC / 2 - 5.0, P + 0.6, CC / 2 + 5.0)  # across the columns
    y_s8 = oyn + (y1 + 0.9 + L3 + 0.75) / 2                    # the jumper's middle
    assert y_s8 + 0.82 < ycd - 0.6
    rect(top, TM1, P + CC - 0.6, y_s8 - 0.82, oxn + 2.84 + 0.82, y_s8 + 0.82)  # s8 tab
    place(top, dev["v3t"], oxn + 2.84, y_s8)
    top.add(gdstk.Label("s8", (oxn + 2.84, y_s8), layer=M3[0], texttype=25))
    # Cd at the top of its column; top plate (gate) east onto the gate riser,
    # above the gate port
    place(top, dev["cd"], xcd, ycd)
    y_gd = oyp + ygt + 2.6
    assert ycd + 1.0 < y_gd < ycd + CD - 1.0
    rect(top, TM1, xcd + CD - 0.6, y_gd - 0.82, xg + 0.82, y_gd + 0.82)
    place(top, dev["v3t"], xg, y_gd)
    port(top, "gate", M3, M3_PIN, xg - 0.15, oyp + ygt + 0.5, xg + 0.15, oyp + ygt + 1.1)
    riser(xg, oyp + ygt - 0.1, y_gd + 0.1)
    # bottom plates of Cc and Cd: one Metal5 sheet (vout), none under the
    # s8 tab below Cd
    rect(top, M5, -0.6, -0.6, P + CC + 0.6, CC + 0.6)
    rect(top, M5, P + CC + 0.6, ycd - 0.6, x_sh, ytop + 0.6)
    port(top, "vout", M5, M5_PIN, -0.6, -0.6, 0.6, 0.6)

    # ================= CBC (bc to vss) and CBD (bd to vin) right of the
    # ports: each top plate on TopMetal1 from a Metal2 track that runs on east
    # of the risers (bc: XMBT's drain track; bd: XMBR's), each bottom plate on
    # a Metal5 strap to its ring's Metal1 (vss: the NMOS ring's bottom side;
    # vin: the PMOS ring's top side)
    xe = xport + 1.5                                          # via stacks to TopMetal1
    xm = xe + 2.5                                             # the MIMs' left edge
    for net, yt, yrail, xrail in (("bc", oyn + y1 + 0.5, nbot, oxn + NW + 0.8),
                                  ("bd", oyp + wr / 2, pt, pr)):
        rect(top, M2, xr[net] - 0.15, yt - 0.15, xe + 0.35, yt + 0.15)
        place(top, dev["v2t"], xe, yt)
        ym = yt - CB / 2
        place(top, dev["cb"], xm, ym)
        rect(top, TM1, xe - 0.82, yt - 0.82, xm + 1.0, yt + 0.82)
        place(top, dev["v15"], xrail, yrail)
        rect(top, M5, xrail - 0.35, yrail - 0.4, xm + 2.0, yrail + 0.4)
        lo, hi = sorted((yrail, ym + CB / 2))
        rect(top, M5, xm + 1.0, lo - 0.4, xm + 2.0, hi)
    return top


CELLS = {"napreg_div": napreg_div, "napreg_ffc": napreg_ffc,
         "napreg_ea1": napreg_ea1, "napreg_ea2": napreg_ea2}

if __name__ == "__main__":
    os.makedirs(f"{BUILD}/gds", exist_ok=True)
    for name in sys.argv[1:] or CELLS:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        CELLS[name](lib)
        lib.write_gds(f"{BUILD}/gds/{name}.gds")
        print(f"layout: {BUILD}/gds/{name}.gds")
