"""The datasheet's table of rows (docs/datasheet.md, between the markers
'<!-- table -->' and '<!-- /table -->'), from a finished signoff run.

Usage: python3 docs/ds_table.py VALUES_CSV RUN > table.md
  VALUES_CSV  spec/values.csv of a `signoff run signoff/napreg.toml`
  RUN         the words that name that run (printed in the table's caption)

For each row of the configuration (signoff/napreg.toml and the locked
limits it includes): its limit, its figure at tt where it has one, its worst
figure and where, and the view it was judged on. A row with no figure in the
file is printed as "not measured". Rows are read with tomllib; a missing file
stops the script.
"""
import csv
import sys
import tomllib

VIEW = {
    "model": "model against transistors (drawn core extracted)",
    "pgf_sim": "RTL and routed netlist, Icarus",
    "pgf_flow": "routed layout, OpenSTA (slow and fast Liberty)",
}
DEFAULT_VIEW = "transistors: drawn core extracted, rest schematic"


def rows_of(path):
    with open(path, "rb") as fh:
        cfg = tomllib.load(fh)
    rows = []
    for inc in ([cfg["include"]] if "include" in cfg else []):
        rows += rows_of(inc)
    return rows + cfg.get("spec", [])


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    values = {}
    with open(argv[1]) as fh:
        for r in csv.DictReader(fh):
            values.setdefault(r["row"], []).append(r)
    rows = rows_of("signoff/napreg.toml")
    print(f"Figures from {argv[2]}. Worst is over the row's corners (and its loads or 30 mismatch samples).")
    print()
    print("| row | limit | tt | worst (where) | unit | view |")
    print("|---|---|---|---|---|---|")
    for s in rows:
        name = s["name"]
        lim = " and ".join(x for x in (f">= {s['min']}" if "min" in s else "",
                                       f"<= {s['max']}" if "max" in s else "") if x)
        if s.get("stretch"):
            lim += " (stretch)"
        bench = s["figure"].split(".")[0]
        view = VIEW.get(bench, DEFAULT_VIEW)
        got = values.get(name, [])
        if not got:
            print(f"| {name} | {lim} | | not measured | {s.get('unit', '')} | {view} |")
            continue
        vals = [(float(r["value"]), r["where"]) for r in got]
        tt = [v for v, w in vals if w.split()[0] == "tt"]
        if "max" in s:
            worst = max(vals)
        else:
            worst = min(vals)
        ttv = f"{tt[0]:.4g}" if tt else ""
        print(f"| {name} | {lim} | {ttv} | {worst[0]:.4g} ({worst[1]}) | {s.get('unit', '')} | {view} |")


if __name__ == "__main__":
    main(sys.argv)
