import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

LIBRARY = "sky130_fd_sc_hd"
CELLS = [f"{LIBRARY}__{name}" for name in ("inv_1", "nand2_1", "and4_1", "a21o_1", "o22a_1", "tapvpwrvgnd_1")]
DIFF = (65, 20)
NWELL = (64, 20)
RAISE = 20


class CaseError(Exception):
    pass


def copy_cells(source, names):
    target = db.Layout()
    target.dbu = source.dbu
    for name in names:
        target.create_cell(name).copy_tree(source.cell(name))
    return target


def remove_diffusion(layout, name):
    index = layout.find_layer(*DIFF)
    if index is None or layout.cell(name).shapes(index).is_empty():
        raise CaseError(f"{name} has no diffusion to remove")
    layout.cell(name).shapes(index).clear()


def raise_ndiff_top(layout, name):
    # Move the top edge of the n diffusion up, keeping every other edge in place.
    cell = layout.cell(name)
    diffusion = cell.shapes(layout.find_layer(*DIFF))
    nwell = db.Region(cell.shapes(layout.find_layer(*NWELL)))
    top = (db.Region(diffusion) - nwell).bbox().top
    moved = 0
    for shape in list(diffusion.each()):
        polygon = shape.polygon
        if polygon.bbox().top != top or polygon.holes():
            continue
        points = [db.Point(point.x, point.y + RAISE if point.y == top else point.y) for point in polygon.each_point_hull()]
        shape.polygon = db.Polygon(points)
        moved += 1
    if moved == 0:
        raise CaseError(f"{name} has no n diffusion edge to move")


def main():
    parser = argparse.ArgumentParser(description="Write the GDS cases of tests/rules.test.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--kit", default="sky130A")
    arguments = parser.parse_args()

    try:
        if not os.environ.get("PDK_ROOT"):
            raise CaseError("PDK_ROOT is not set")
        kit_gds = Path(os.environ["PDK_ROOT"]) / arguments.kit / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"
        source = db.Layout()
        source.read(str(kit_gds))
        for name in CELLS:
            if source.cell(name) is None:
                raise CaseError(f"cell {name} is not in the kit GDS")
        arguments.folder.mkdir(parents=True, exist_ok=True)

        # one logic cell missing
        copy_cells(source, [name for name in CELLS if name != f"{LIBRARY}__a21o_1"]).write(str(arguments.folder / "missing_cell.gds"))

        # a logic cell without diffusion
        layout = copy_cells(source, CELLS)
        remove_diffusion(layout, f"{LIBRARY}__nand2_1")
        layout.write(str(arguments.folder / "no_diffusion.gds"))

        # n diffusion top of the last and of the first logic cell at 0.905
        for case, name in (("ndiff_last", "o22a_1"), ("ndiff_first", "inv_1")):
            layout = copy_cells(source, CELLS)
            raise_ndiff_top(layout, f"{LIBRARY}__{name}")
            layout.write(str(arguments.folder / f"{case}.gds"))
    except (CaseError, RuntimeError, OSError) as error:
        print(f"make_rule_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
