"""The model bench: napreg's model against its transistors at one corner.

Run by signoff as a command bench (signoff/napreg.toml, bench "model"), from
the project's root, once a corner, with $SIGNOFF_HEADER (corner models,
options, temperature, .params), $SIGNOFF_NETLIST (the listed cells, the drawn
ones as extracted netlists) and $SIGNOFF_DIR (its folder). It runs, at most
two ngspice at once, each deck with set num_threads=1:
  psr/    benches/psr.sp as signoff runs it, plus prints of the operating
          point of its run 1 (10 mA, FFC connected) and both AC curves as
          complex tables; its own figures are kept as they are
  noise/  benches/noise.sp, plus its output spectrum as a table
  dc/     benches/dc.sp (VOUT at 0.1 and 10 mA, from a settled transient)
  blocks/ the model benches benches/model_{div,pass,ea2,ea1,ffc,bias,pgc}.sp at
          psr's operating point (the DC chain runs div, pass, ea2, ea1 in turn)
Then it reads the parameters (model/params.py), writes them to
$SIGNOFF_DIR/model_params.json, reads that file back (a missing or garbled
file stops the bench), and prints, from the model and the transistors:
  psr_err_db           |model - transistors| VOUT/VIN at 100 kHz, 10 mA
  psr_model_100k_db, psr_tran_100k_db, and the same with the FFC off
  psr_curve_err_db     the largest |model - transistors| from 10 kHz to 10 MHz
  vout_err_model_pct   the model's largest |VOUT - 1.2 V| / 1.2 V at 0.1, 10 mA
  vout_err_diff_pct    the largest |VOUT model - VOUT dc bench| / 1.2 V
  vn_model_uvrms, vn_tran_uvrms, vn_err_db (10 Hz - 1 MHz, against .noise)
  psr_closed_100k_db   the re-derived closed form (model/closed_form.py)
  lever_<name>_<fig>   the levers' table (model/levers.py): VOUT/VIN at
                       100 kHz, 1 MHz, its peak and where, the loop's f_u and
                       phase margin, each lever beside the model as built
and writes psr_curves.csv (10 Hz - 10 MHz: model with the FFC, with
g_mf3 = 0, with the FFC disconnected; transistors with it and without it)
and noise_curves.csv. Any failed simulation, unread figure or bad
parameter prints an ERROR line and exits 1.
"""
import csv
import math
import os
import sys
import threading
import time

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.wrdata import read_table  # noqa: E402
from model import closed_form, decks, levers, params, regulator  # noqa: E402

ROOT = decks.ROOT
I_LOAD = 10e-3     # the psr bench's load (its .param iload)
I_LIGHT = 0.1e-3   # the dc bench's lightest load
VNOM = 1.2

# whole-regulator nodes whose operating point the model benches take
OP_NODES = {
    "vin": "vin", "vout": "vout", "fb": "fb", "n1": "n1", "vref": "vref",
    "gate": "xdut.gate", "pb": "xdut.pb", "nb": "xdut.nb", "nc": "xdut.nc",
    "pc": "xdut.pc", "vrok": "xdut.vrok", "ssr": "xdut.ssr", "en_hv": "xdut.en_hv",
    "enb_hv": "xdut.enb_hv", "n1d": "xdut.xea.x1.n1d", "cs": "xdut.xea.x1.cs",
    "d5": "xdut.xea.x2.d5", "s8": "xdut.xea.x2.s8", "gp": "xdut.xffc.gp", "d3": "xdut.xffc.d3",
    "pgtap": "xdut.pgtap", "pgc_cs": "xdut.xpgc.cs", "pgc_out": "xdut.xpgc.out",
    "pgc_gb": "xdut.xpgc.gb",
}


# the model's nodes whose AC voltages the psr deck writes beside VOUT's
AC_NODES = ["vref", "pb", "nb", "nc", "n1d", "n1", "d5", "s8", "gate", "pgtap", "fb", "gp", "d3"]


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set (run through signoff)")
    return v


def read_curve(path):
    t = read_table(path, ["h_re", "h_im"])
    return np.array(t["frequency"]), np.array(t["h_re"]) + 1j * np.array(t["h_im"])


# ------------------------------------------------------------------ runs
class Runner:
    def __init__(self, out, header, netlist):
        self.out, self.header, self.netlist = out, header, netlist

    def folder(self, name):
        d = os.path.join(self.out, name)
        os.makedirs(d, exist_ok=True)
        return d

    def psr(self):
        d = self.folder("psr")
        add = ["* added by the model bench: run 1's operating point, both curves as tables",
               "setplot op1"]
        add += [f"let op_{k} = v({v})" for k, v in OP_NODES.items()]
        add += ["print " + " ".join(f"op_{k}" for k in OP_NODES),
                "set wr_vecnames", "set wr_singlescale"]
        for plot, name in (("ac1", "psr_tran_ffc"), ("ac2", "psr_tran_noffc")):
            add += [f"setplot {plot}", "let h_re = real(v(vout))", "let h_im = imag(v(vout))",
                    f"wrdata {name} h_re h_im"]
            # the model's inner nodes, for a node-by-node comparison
            cols = []
            for k in AC_NODES:
                add += [f"let {k}_re = real(v({OP_NODES[k]}))",
                        f"let {k}_im = imag(v({OP_NODES[k]}))"]
                cols += [f"{k}_re", f"{k}_im"]
            add += [f"wrdata {name}_nodes " + " ".join(cols)]
        deck = decks.assemble(os.path.join(ROOT, "benches", "psr.sp"),
                              os.path.join(d, "run.sp"), self.header, self.netlist, add)
        fig = decks.figures(decks.run(deck, d))
        op = {k: fig.get(f"op_{k}") for k in OP_NODES}
        missing = [k for k, v in op.items() if v is None]
        if missing or "psr_100k_db" not in fig:
            raise BenchError(f"psr: no figure or operating point for {missing or 'psr_100k_db'}")
        return fig, op

    def noise(self):
        d = self.folder("noise")
        add = ["* added by the model bench: the output spectrum as a table",
               "set wr_vecnames", "set wr_singlescale", "setplot noise1",
               "wrdata noise_tran onoise_spectrum"]
        deck = decks.assemble(os.path.join(ROOT, "benches", "noise.sp"),
                              os.path.join(d, "run.sp"), self.header, self.netlist, add)
        fig = decks.figures(decks.run(deck, d))
        if "vn_uvrms" not in fig:
            raise BenchError("noise: no vn_uvrms")
        t = read_table(os.path.join(d, "noise_tran"), ["onoise_spectrum"])
        return fig, np.array(t["frequency"]), np.array(t["onoise_spectrum"])

    def dc(self):
        d = self.folder("dc")
        deck = decks.assemble(os.path.join(ROOT, "benches", "dc.sp"),
                              os.path.join(d, "run.sp"), self.header, self.netlist)
        fig = decks.figures(decks.run(deck, d))
        for k in ("vout_0m1_v", "vout_10m_v"):
            if k not in fig:
                raise BenchError(f"dc: no {k}")
        return fig

    def block(self, name, values):
        d = self.folder("blocks")
        lines = [f".param {k}={v:.12g}" for k, v in values.items()]
        deck = decks.assemble(os.path.join(ROOT, "benches", f"model_{name}.sp"),
                              os.path.join(d, f"{name}.sp"), self.header, self.netlist,
                              params=lines)
        return decks.figures(decks.run(deck, d, f"{name}.log"))


def in_parallel(*chains):
    """Run each chain (a function) in its own thread: at most len(chains) ngspice at once."""
    errors, threads = [], []

    def wrap(fn):
        try:
            fn()
        except Exception as exc:  # noqa: BLE001 (every failure stops the bench below)
            errors.append(exc)

    for fn in chains:
        t = threading.Thread(target=wrap, args=(fn,))
        t.start()
        threads.append(t)
    for t in threads:
        t.join()
    if errors:
        raise errors[0]


# ------------------------------------------------------------------ parameters
def block_chain(run, op, got):
    """The model benches at psr's operating point; the DC chain in its order."""
    vals = {f"op_{k}": v for k, v in op.items()}
    folder = run.folder("blocks")
    fd = run.block("div", vals)
    i_div = -fd["op_iout"]            # current VOUT gives the divider
    got["i_div"] = i_div
    fp = run.block("pass", vals)
    if abs(fp["op_iout"] - (I_LOAD + i_div)) > 0.01 * I_LOAD:
        raise BenchError(f"model_pass: {fp['op_iout']:.4g} A into VOUT at the operating point, "
                         f"not the load and divider's {I_LOAD + i_div:.4g} A")
    g10 = params.gate_for_load(folder, I_LOAD + i_div)
    g01 = params.gate_for_load(folder, I_LIGHT + i_div)
    fe2 = run.block("ea2", dict(vals, dc_gate_10m=g10, dc_gate_0m1=g01))
    n10 = params.zero_of(folder, "ea2_dc_10m", "ig")
    n01 = params.zero_of(folder, "ea2_dc_0m1", "ig")
    fe1 = run.block("ea1", dict(vals, dc_n1_10m=n10, dc_n1_0m1=n01))
    got.update(gate_10m=g10, gate_0m1=g01, n1_10m=n10, n1_0m1=n01,
               fb_10m=params.zero_of(folder, "ea1_dc_10m", "in1"),
               fb_0m1=params.zero_of(folder, "ea1_dc_0m1", "in1"),
               fb_open=params.zero_of(folder, "div_dc", "ifb"),
               ops={"div": fd, "pass": fp, "ea2": fe2, "ea1": fe1})
    got["ops"]["ffc"] = run.block("ffc", vals)
    got["ops"]["bias"] = run.block("bias", vals)
    got["ops"]["pgc"] = run.block("pgc", vals)


def build_params(folder, op, got, temp):
    p = {}
    p["pass"], _ = params.pass_params(folder)
    p["ea2"], _ = params.ea2_params(folder)
    p["ea1"], _ = params.ea1_params(folder)
    p["ffc"], _ = params.ffc_params(folder)
    p["div"], _ = params.div_params(folder)
    p["bias"] = params.bias_params(folder)
    p["pgc"] = params.pgc_params(folder)
    p["noise"] = params.noise_params(folder)
    # the psr and noise benches' load and VREF network (benches/psr.sp, env.inc)
    p["bench"] = {"C_L": 50e-12, "R_ref": 1e3, "C_ref": 10e-12, "i_load": I_LOAD,
                  "temp": float(temp)}
    w = params.wire_loads()
    p["wire"] = {net: w[net] for net in ("vout", "fb", "pgtap", "pb", "nb", "nc", "gate")}
    p["dc"] = {"beta": got["fb_open"] / op["vout"], "vref": op["vref"],
               "fb_10m": got["fb_10m"], "fb_0m1": got["fb_0m1"],
               "gate_10m": got["gate_10m"], "gate_0m1": got["gate_0m1"],
               "n1_10m": got["n1_10m"], "n1_0m1": got["n1_0m1"], "i_div": got["i_div"]}
    p["op"] = op
    # each to plain floats for JSON
    for b in p:
        if isinstance(p[b], dict):
            p[b] = {k: (float(v) if isinstance(v, (float, np.floating, int)) else v)
                    for k, v in p[b].items()}
    return p


def check_op(p, op, got):
    """The model benches must sit at the regulator's operating point."""
    e1, e2 = got["ops"]["ea1"], got["ops"]["ea2"]
    checks = [
        ("ea1's n1 current at the point, as an fb offset", e1["op_in1"] / p["ea1"]["g_m1"], 50e-6),
        ("ea2's gate current at the point, as an n1 offset",
         e2["op_igate"] / closed_form.lump(p)["g_m2"], 50e-6),
        ("n1d: ea1 bench against the regulator", e1["op_n1d"] - op["n1d"], 1e-3),
        ("d5: ea2 bench against the regulator", e2["op_d5"] - op["d5"], 1e-3),
        ("s8: ea2 bench against the regulator", e2["op_s8"] - op["s8"], 1e-3),
        ("gp: ffc bench against the regulator", got["ops"]["ffc"]["op_gp"] - op["gp"], 1e-3),
        ("d3: ffc bench against the regulator", got["ops"]["ffc"]["op_d3"] - op["d3"], 1e-3),
        ("the DC chain's gate at 10 mA against the regulator's", p["dc"]["gate_10m"] - op["gate"], 2e-3),
        ("the DC chain's n1 at 10 mA against the regulator's", p["dc"]["n1_10m"] - op["n1"], 1e-3),
        ("the DC chain's fb at 10 mA against the regulator's", p["dc"]["fb_10m"] - op["fb"], 0.2e-3),
    ]
    for what, dv, lim in checks:
        if not abs(dv) <= lim:
            raise BenchError(f"operating point: {what}: {dv:.3g} V (limit {lim:g} V)")


# ------------------------------------------------------------------ figures
def at(freq, x, f0):
    i = int(np.argmin(abs(np.log(freq / f0))))
    if abs(freq[i] / f0 - 1) > 1e-3:
        raise BenchError(f"{f0:g} Hz not on the grid")
    return x[i]


def compare(p, freq, h_tran, h_off):
    """PSR figures and curves, model against transistors."""
    on = regulator.psr(p, freq, "on")
    g0 = regulator.psr(p, freq, "gmf3_0")
    off = regulator.psr(p, freq, "off")
    db = regulator.db
    fig = {
        "psr_model_100k_db": at(freq, db(on), 1e5),
        "psr_tran_100k_db": at(freq, db(h_tran), 1e5),
        "psr_model_gmf3_0_100k_db": at(freq, db(g0), 1e5),
        "psr_model_off_100k_db": at(freq, db(off), 1e5),
        "psr_tran_off_100k_db": at(freq, db(h_off), 1e5),
    }
    fig["psr_err_db"] = abs(fig["psr_model_100k_db"] - fig["psr_tran_100k_db"])
    fig["psr_off_err_db"] = abs(fig["psr_model_off_100k_db"] - fig["psr_tran_off_100k_db"])
    band = (freq >= 1e4 * 0.999) & (freq <= 1e7 * 1.001)
    err = db(on) - db(h_tran)
    fig["psr_curve_err_db"] = float(np.max(abs(err[band])))
    fig["psr_curve_err_off_db"] = float(np.max(abs((db(off) - db(h_off))[band])))
    dph = np.angle(on / h_tran, deg=True)
    fig["psr_curve_phase_err_deg"] = float(np.max(abs(dph[band])))
    for f0, tag in ((1e4, "10k"), (1e6, "1m")):
        fig[f"psr_model_{tag}_db"] = at(freq, db(on), f0)
        fig[f"psr_tran_{tag}_db"] = at(freq, db(h_tran), f0)
    c = closed_form.lump(p)
    fig["psr_closed_100k_db"] = float(db(closed_form.psr(c, [1e5]))[0])
    fig["closed_err_db"] = abs(fig["psr_closed_100k_db"] - fig["psr_model_100k_db"])
    return fig, {"on": on, "gmf3_0": g0, "off": off}


def write_psr_csv(path, freq, model, h_tran, h_off):
    db = regulator.db
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["freq_hz", "model_ffc_db", "model_ffc_deg", "model_gmf3_0_db",
                    "model_gmf3_0_deg", "model_ffc_off_db", "model_ffc_off_deg",
                    "tran_ffc_db", "tran_ffc_deg", "tran_ffc_off_db", "tran_ffc_off_deg"])
        for i, f in enumerate(freq):
            row = [f]
            for h in (model["on"], model["gmf3_0"], model["off"], h_tran, h_off):
                row += [db(h[i]), np.angle(h[i], deg=True)]
            w.writerow([f"{x:.6g}" for x in row])


def main():
    t0 = time.time()
    out = env("SIGNOFF_DIR")
    run = Runner(out, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"))
    temp = float(env("SIGNOFF_TEMP"))
    got = {}

    def chain_a():
        got["psr"], got["op"] = run.psr()
        block_chain(run, got["op"], got)

    def chain_b():
        got["noise"], got["nfreq"], got["ndens"] = run.noise()
        got["dc"] = run.dc()

    in_parallel(chain_a, chain_b)

    op = got["op"]
    pfile = os.path.join(out, "model_params.json")
    params.save(build_params(run.folder("blocks"), op, got, temp), pfile)
    p = params.load(pfile)          # the model reads the file, as any user of it does
    check_op(p, op, got)

    # ---- PSR
    freq, h_tran = read_curve(os.path.join(out, "psr", "psr_tran_ffc"))
    freq2, h_off = read_curve(os.path.join(out, "psr", "psr_tran_noffc"))
    if len(freq2) != len(freq) or np.any(abs(freq2 / freq - 1) > 1e-9):
        raise BenchError("psr: the two curves are on different grids")
    fig, model = compare(p, freq, h_tran, h_off)
    if abs(fig["psr_tran_100k_db"] - got["psr"]["psr_100k_db"]) > 0.01:
        raise BenchError("psr: the written curve is not the deck's own psr_100k_db")
    write_psr_csv(os.path.join(out, "psr_curves.csv"), freq, model, h_tran, h_off)

    # ---- output error
    oe = regulator.output_error(p)
    vt = {"vout_10m_v": got["dc"]["vout_10m_v"], "vout_0m1_v": got["dc"]["vout_0m1_v"]}
    fig["vout_model_10m_v"] = oe["vout_10m_v"]
    fig["vout_model_0m1_v"] = oe["vout_0m1_v"]
    fig["vout_tran_10m_v"] = vt["vout_10m_v"]
    fig["vout_tran_0m1_v"] = vt["vout_0m1_v"]
    fig["vout_err_model_pct"] = max(abs(oe[k] - VNOM) for k in vt) / VNOM * 100
    fig["vout_err_tran_pct"] = max(abs(vt[k] - VNOM) for k in vt) / VNOM * 100
    fig["vout_err_diff_pct"] = max(abs(oe[k] - vt[k]) for k in vt) / VNOM * 100
    fig["ratio_err_pct"] = oe["ratio_err_pct"]
    fig["offset_10m_mv"] = oe["offset_10m_mv"]
    fig["loadreg_model_mv"] = oe["loadreg_mv"]
    fig["loadreg_tran_mv"] = (vt["vout_0m1_v"] - vt["vout_10m_v"]) * 1e3

    # ---- noise
    nf = got["nfreq"]
    dens, parts = regulator.output_noise(p, nf, "on")
    fig["vn_model_uvrms"] = regulator.rms(nf, dens) * 1e6
    fig["vn_tran_uvrms"] = got["noise"]["vn_uvrms"]
    fig["vn_tran_trap_uvrms"] = regulator.rms(nf, got["ndens"]) * 1e6
    fig["vn_err_db"] = abs(20 * math.log10(fig["vn_model_uvrms"] / fig["vn_tran_uvrms"]))
    fig["vn_model_1k_nv"] = float(np.interp(math.log(1e3), np.log(nf), dens)) * 1e9
    fig["vn_tran_1k_nv"] = got["noise"].get("vn_1k_nv", float("nan"))
    for name, d in parts.items():
        fig[f"vn_model_{name}_uvrms"] = regulator.rms(nf, d) * 1e6
    with open(os.path.join(out, "noise_curves.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["freq_hz", "model_nv_rthz", "tran_nv_rthz"] + [f"model_{k}" for k in parts])
        for i, f in enumerate(nf):
            w.writerow([f"{x:.6g}" for x in [f, dens[i] * 1e9, got["ndens"][i] * 1e9]
                        + [parts[k][i] * 1e9 for k in parts]])

    # ---- a few parameters, for the datasheet and the review
    fig["g_m1_us"] = p["ea1"]["g_m1"] * 1e6
    fig["g_m2_us"] = closed_form.lump(p)["g_m2"] * 1e6
    fig["g_mp_ms"] = p["pass"]["g_mp"] * 1e3
    fig["c_m_pf"] = p["ea1"]["C_m"] * 1e12
    fig["c_c_pf"] = p["ea2"]["C_c"] * 1e12          # gate to VOUT
    fig["c_c8_pf"] = p["ea2"]["C_c8"] * 1e12        # VOUT to s8 (through XM9)
    fig["g_m9_us"] = p["ea2"]["g_m9"] * 1e6
    fig["c_s8_ff"] = p["ea2"]["C_s8"] * 1e15
    fig["g_mf3_us"] = p["ffc"]["g_mf3"] * 1e6
    fig["c_f_pf"] = p["ffc"]["C_f"] * 1e12
    fig["c_o_pf"] = p["ffc"]["C_o"] * 1e12
    v = regulator.circuit(p, 1e5).solve()     # the lines' ripple in the regulator, model
    fig["ripple_nb_100k_db"] = float(regulator.db(v["nb"]))
    fig["ripple_vin_pb_100k_db"] = float(regulator.db(1 - v["pb"]))

    # ---- the levers above the crossover (model/levers.py), 10 mA: the model's
    # AC parameters are read at the psr bench's 10 mA point only
    tab, ks = levers.table(p)
    fig.update(levers.printable(tab, ks, p))

    for k, v in fig.items():
        if not math.isfinite(v):
            raise BenchError(f"figure {k} is not a number ({v})")
        print(f"{k} = {v:.6g}")
    print(f"model: {os.environ.get('SIGNOFF_CORNER', '?')}: run time {time.time() - t0:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, decks.DeckError, params.ParamError, ValueError, KeyError,
            OSError) as exc:
        print(f"ERROR: model: {exc}")
        sys.exit(1)
