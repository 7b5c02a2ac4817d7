"""Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
import math
import os
import sys


def read_table(path, columns):
    """Return {name: [floats]} for the scale and the named columns.

    The file must have a header line of vector names, whose first entry is the
    scale, and rows of as many numbers. A missing file, a missing or repeated
    column, a row of the wrong length, a non-number, nan or inf, or fewer than
    two rows raises ValueError.
    """
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc})") from exc
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    header = lines[0]
    for name in columns:
        if name not in header:
            raise ValueError(f"{path}: no column {name!r} in {header}")
        if header.count(name) > 1:
            # wrdata writes a complex vector as two columns of one name
            raise ValueError(f"{path}: column {name!r} appears {header.count(name)} times")
    out = {name: [] for name in [header[0]] + list(columns)}
    for row in lines[1:]:
        if len(row) != len(header):
            raise ValueError(f"{path}: row of {len(row)} fields, header has {len(header)}")
        try:
            values = [float(x) for x in row]
        except ValueError as exc:
            raise ValueError(f"{path}: not a number in {row}") from exc
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise ValueError(f"{path}: nan or inf in {row}")
        for name in out:
            out[name].append(values[header.index(name)])
    return out


def run_post(name, main):
    """Run a bench's post script: main(folder) on argv[1] or $SIGNOFF_DIR.

    Any ValueError (unreadable or garbled input, no folder) prints
    "ERROR: <name>: ..." and exits 1, so no figure is printed for it.
    """
    try:
        folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("no folder: give one or set SIGNOFF_DIR")
        main(folder)
    except ValueError as exc:
        print(f"ERROR: {name}: {exc}")
        sys.exit(1)
