"""meas/noiseshare.py: each block's share of the output noise."""
import math

import pytest

from meas import noiseshare


def raw(tmp_path, vectors, npts=3, total_scale=1.0):
    """An ascii raw file: frequency 0, 1, 2 Hz; each vector a flat density."""
    names = ["frequency"] + list(vectors) + ["onoise_spectrum"]
    dev = [v for k, v in vectors.items()
           if not any(k.startswith(m + "_") for m in vectors if m != k)]
    tot = math.sqrt(sum(d * d for d in dev)) * total_scale
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines.append("Values:")
    for p in range(npts):
        vals = [float(p)] + list(vectors.values()) + [tot]
        lines.append(f" {p}\t{vals[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in vals[1:]]
    path = tmp_path / "noise_dev.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


VECS = {
    "onoise_n.xdut.xea.x1.xm1.nsg13_lv_pmos": 3e-6,
    "onoise_n.xdut.xea.x1.xm1.nsg13_lv_pmos_flicker": 2.9e-6,   # a part: not counted again
    "onoise_n.xdut.xea.x2.x7.nsg13_hv_nmos": 1e-6,              # an extracted device
    "onoise_n.xdut.xdiv.xrb1.nr1": 4e-6,
    "onoise_n.xdut.xdiv.xrb1.nr1_body thermal noise": 4e-6,
    "onoise_rref": 2e-6,
}


def test_known_shares(tmp_path):
    names, cols = noiseshare.read_raw_ascii(raw(tmp_path, VECS))
    out, total = noiseshare.shares(names, cols)
    # flat densities over 2 Hz: power = 2 d^2
    assert out["ea1"] == pytest.approx(2 * 9e-12)
    assert out["ea2"] == pytest.approx(2 * 1e-12)
    assert out["div"] == pytest.approx(2 * 16e-12)
    assert out["bench"] == pytest.approx(2 * 4e-12)
    assert total == pytest.approx(2 * 30e-12)
    # unequal shares land in their own blocks, not swapped
    assert out["div"] > out["ea1"] > out["bench"] > out["ea2"]


def test_blocks_that_do_not_add_up_fail(tmp_path):
    names, cols = noiseshare.read_raw_ascii(raw(tmp_path, VECS, total_scale=2.0))
    with pytest.raises(ValueError):
        noiseshare.shares(names, cols)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        noiseshare.read_raw_ascii(tmp_path / "none.raw")
    bad = tmp_path / "bad.raw"
    bad.write_text("No. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tf\nValues:\n 0\t1\n")
    with pytest.raises(ValueError):
        noiseshare.read_raw_ascii(bad)


def test_no_device_vectors_fail(tmp_path):
    names, cols = noiseshare.read_raw_ascii(raw(tmp_path, {}))
    with pytest.raises(ValueError):
        noiseshare.shares(names, cols)
