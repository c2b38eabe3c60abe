"""thawstack-pa core GDS split

Magic writes some generated layers (pSD over rppd, EXTBlock over rsil) only in the first GDS of a
session that holds a cell, so layout/core.tcl writes pa_core.gds alone, and each leaf's GDS is
taken from it here: the leaf and every cell below it, as drawn in the core.

    python3 layout/split_gds.py build/layout/pa_core.gds build/layout pa_cs_lv pa_cg_hv pa_bias
"""

import os
import sys

import klayout.db as db


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: split_gds.py CORE_GDS FOLDER CELL ...")
    source, folder, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    layout = db.Layout()
    layout.read(source)

    # Write each leaf with its subcells
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"split: {source} holds no cell {name}")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        target = os.path.join(folder, f"{name}.gds")
        layout.write(target, options)
        print(f"split: wrote {target} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    main()
