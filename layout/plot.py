# Picture of a drawn block from its GDS file

import os
import pathlib
import re
import sys

import klayout.lay as lay

PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers shown, lowest first; implants, markers and cuts are left out so the picture stays legible
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (71, 13),
         (89, 44)}


def picture(gds, png, height=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()

    # hide what is not listed
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current().dup()
        source = re.match(r"(\d+)/(\d+)", properties.source)
        properties.visible = bool(source) and (int(source[1]), int(source[2])) in SHOWN
        view.set_layer_properties(node, properties)
        node.next()

    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(1, 1)
    width = max(200, int(height * box.width() / box.height()))

    # keep a wide block's picture as small as a tall one's
    if width > height:
        width, height = height, max(200, int(height * box.height() / box.width()))
    print(f"plot: {box.width():.1f} x {box.height():.1f} um into {width} x {height} pixels")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"plot: wrote {png}, {pathlib.Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    picture(sys.argv[1], sys.argv[2])
