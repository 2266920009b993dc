"""Generates docs/ota_cfc_layout.png: a plot of ota_cfc's layout (build/layout/ota_cfc.gds) in the kit's
KLayout colours, with the implant and marker layers hidden. Run by `make layout-png` with $PYTHON_EXE
(the Python that has the klayout module)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown (GDS layer/datatype): wells, diffusion, taps, poly, contacts, li, metals, vias.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (68, 5), (69, 5), (70, 5)}


def main(gds, png, pixels=700):
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(0).layout()
    shown = 0
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        shown += node.visible
    if not shown:
        sys.exit("plot.py: none of the drawn layers is in the layout")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(pixels * box.height() / box.width())
    view.resize(pixels, height)
    view.zoom_box(box)
    view.save_image(png, pixels, height)
    print(f"wrote {png} ({pixels} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
