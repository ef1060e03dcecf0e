"""Picture of the drawn core for the datasheet.

    $PYTHON_EXE layout/png.py build/layout/phosc_core.gds docs/layout_core.png
"""
import os
import sys

import klayout.lay as lay

# diffusion, poly, metal 1 to 4 and the MIM; implants, wells and cuts hidden
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"), True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
