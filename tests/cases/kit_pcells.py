#!/usr/bin/env python3
# ==============================================================================
# kit_pcells.py  Kit PCells drawn for the LU.b test
# ==============================================================================
# Usage: kit_pcells.py OUT.gds TIE_X TIE_Y

import os
import sys

import klayout.db as db


def load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_pcells: PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("kit_pcells: library SG13_dev did not register")


def main(path, tie_x, tie_y):
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")

    def place(name, params, x, y):
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"kit_pcells: no PCell {name}")
        origin = db.Trans(round(x / layout.dbu), round(y / layout.dbu))
        top.insert(db.CellInstArray(cell.cell_index(), origin))

    # The nmos N+ Activ spans (0, 0) to (1.32, 1.0) and the ptap1 Activ is its
    # 1 um square from the placement point.
    place("nmos", {"w": "2u", "l": "0.13u", "ng": 2}, 0, 0)
    place("ptap1", {"w": "1u", "l": "1u"}, tie_x, tie_y)
    place("ntap1", {"w": "1u", "l": "1u"}, 0, 60)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]))
