"""Generate doc/cdac_layout.png, a picture of the drawn DAC, from build/layout/cdac.gds.

Run with a Python that has the klayout module (make layout-png uses $PYTHON_EXE).
"""

import argparse
import os
import pathlib

import klayout.lay as lay

# drawn metal and mim only, in the kit's colours
SHOWN = {f"{name}.drawing" for name in ("Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1")}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1100)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"no layout: {arguments.gds}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds))
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    for layer in view.each_layer():
        layer.visible = layer.name in SHOWN

        # the kit draws topmetal1 in a pale yellow that vanishes over the mims
        if layer.name == "TopMetal1.drawing":
            layer.fill_color = layer.frame_color = 0x7b1fa2
            layer.dither_pattern = 5
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2, 2))
    height = round(arguments.width * (box.height() + 4) / (box.width() + 4))
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
