"""Layout plot of the drawn core"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["vtoi", "quad"]
GAP_UM = 10.0


def main(folder, png):
    # place the blocks side by side in one layout, bottoms aligned
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(folder, name + ".gds")
        print(f"reading {path}")
        block = db.Layout()
        block.read(path)
        source = block.cell(name)
        if source is None:
            sys.exit(f"{path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DCplxTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM

    # draw with the kit's layer colours, every level
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 1000)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
