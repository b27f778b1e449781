import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
ARMS = ("trsw_arm_tx", "trsw_arm_rx", "trsw_arm_sh")
OUTPUT = ROOT / "doc" / "arms.png"

# layers shown, with their colours; names go on a layer of their own
NAMES = (255, 0)
SHOWN = {(1, 0): 0x3fa03f, (5, 0): 0xd03030, (8, 0): 0x4060e0, (10, 0): 0x40b0e0, (30, 0): 0xa060d0,
         (67, 0): 0xe0a030, (126, 0): 0xc0c0c0, (36, 0): 0x806040, (31, 0): 0x90d090}


def main():
    layout = db.Layout()
    top = layout.create_cell("arms")
    x = 0.0
    for name in ARMS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            sys.exit(f"no {path}: run make layout first")
        part = db.Layout()
        part.read(str(path))
        cell = part.cell(name)
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        top.shapes(layout.layer(*NAMES)).insert(db.DText(name, db.DTrans(x, -25.0)))
        x += box.width() + 40.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "12")
    view.set_config("text-font", "1")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour in {**SHOWN, NAMES: 0x000000}.items():
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    box = top.dbbox()
    height = round(1200 * box.height() / box.width()) + 40
    view.zoom_box(box.enlarged(10.0, 10.0))
    view.save_image(str(OUTPUT), 1200, height)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
