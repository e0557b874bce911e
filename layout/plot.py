"""Ring core layout picture"""

import os
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/ring_core.gds")
PNG = Path("doc/ring_core_layout.png")
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200


def main():
    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # hide the fill and marker layers that cover the picture
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if properties.source_layer in (189, 235, 63):
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    # write the picture at the layout's aspect ratio
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    print(f"plot: {GDS} -> {PNG}, {WIDTH} x {height} px")
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, box, False)
    print(f"plot: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
