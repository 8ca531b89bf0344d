# Layout picture of leaves side by side

import os
import sys

import klayout.db as db
import klayout.lay as lay

TX_LEAVES = ["slvs_tx_driver", "slvs_cmfb_ota", "slvs_bias", "slvs_tx_predriver"]
GAP = 15.0
WIDTH = 1600


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: render_layout.py GDS_FOLDER PNG [LEAF ...]")
    folder, png = sys.argv[1], sys.argv[2]
    names = sys.argv[3:] or TX_LEAVES

    # place the leaves side by side in one picture
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x = 0.0
    for name in names:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            sys.exit(f"render_layout: {path} is missing")
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        print(f"render_layout: {name} {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP

    # draw with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, WIDTH, int(WIDTH * 1.1 * box.height() / box.width()))
    print(f"render_layout: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()
