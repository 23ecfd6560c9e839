"""bulrail core layout picture"""

import argparse
import os
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

CELLS = ("pairs", "comparator", "rref")
GAP_UM = 20.0


def main():
    parser = argparse.ArgumentParser(description="draws the drawn leaves side by side into one PNG")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    arguments = parser.parse_args()

    # place the drawn leaves in a row
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = Path(arguments.gds) / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"plot: {path} is missing; run make layout first")
        source = kdb.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    # render with the kit's layer colours
    merged = Path(arguments.gds) / "core_view.gds"
    layout.write(str(merged))
    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    merged.unlink()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                                       "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.out, 1600, 500)
    print(f"plot: {arguments.out} from {arguments.gds}")


if __name__ == "__main__":
    main()
