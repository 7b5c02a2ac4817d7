# KLayout batch side of the napreg layout: writes IHP SG13_dev PCell variants,
# one variant a GDS file, for layout/cells.py to read and place. It draws
# nothing of its own.
#   klayout -zz -rd job=build/pcells/CELL.json -r layout/pcells.py
# (with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout). The job file maps
# an output GDS path to [pcell, {parameters as strings with units}]; each
# variant is flattened into one cell named like its file.
import json
import os
import pya

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("ERROR: pcells: library SG13_dev not found (KLAYOUT_PATH?)")
for out, (pcell, params) in json.load(open(job)).items():  # noqa: F821 (job from -rd)
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise SystemExit(f"ERROR: pcells: no PCell {pcell} in SG13_dev")
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    var = ly.add_pcell_variant(lib, decl.id(), params)
    top = ly.create_cell(os.path.splitext(os.path.basename(out))[0])
    top.insert(pya.CellInstArray(var, pya.Trans()))
    top.flatten(True)
    ly.write(out)
