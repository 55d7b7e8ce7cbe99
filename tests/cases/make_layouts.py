"""Writes small GDS files into a folder, one that meets the kit rules of tools/kit_rules.py and one that breaks each."""
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for pair, (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(folder / f"{name}.gds"))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)), (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # an n+ area 10 um from its tie, wide lines at their least legal space, narrow lines closer
    clean = [(ACTIV, (0, 0, 2, 2))] + tie(12, 0)
    clean += [(METAL1, (0, 10, 0.5, 15)), (METAL1, (0.72, 10, 1.0, 15))]
    clean += [(METAL1, (3, 10, 3.2, 15)), (METAL1, (3.4, 10, 3.6, 15))]
    clean += [(METAL3, (0, 20, 0.5, 25)), (METAL3, (0.74, 20, 1.0, 25))]
    clean += [(METAL2, (0, 30, 12, 42)), (METAL2, (12.6, 30, 13, 42))]
    clean += [(TOPMETAL2, (0, 50, 6, 110)), (TOPMETAL2, (11, 50, 13, 110))]
    write(folder, "clean", clean)

    write(folder, "untied", [(ACTIV, (0, 0, 2, 2))] + tie(30, 0))
    write(folder, "metal1_wide", [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.0, 5))])
    write(folder, "metal3_wide", [(METAL3, (0, 0, 0.5, 5)), (METAL3, (0.72, 0, 1.0, 5))])
    write(folder, "metal2_very_wide", [(METAL2, (0, 0, 12, 12)), (METAL2, (12.4, 0, 13, 12))])
    write(folder, "topmetal2_wide", [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 12, 60))])
    (folder / "garbled.gds").write_bytes(b"not a stream file\n")


if __name__ == "__main__":
    main(sys.argv[1])
