# ============================================================================
#  picture.py              PNG views of the drawn cells
# ============================================================================
# Usage: $PYTHON_EXE layout/picture.py GDS_FOLDER OUTPUT_FOLDER CELL [CELL ...]

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800


def main(gds_folder, output_folder, cells):
    os.makedirs(output_folder, exist_ok=True)
    for cell in cells:
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(os.path.join(gds_folder, f"{cell}.gds"))
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        box = view.cellview(0).layout().top_cell().dbbox()
        height = max(200, int(WIDTH * box.height() / box.width()))
        view.resize(WIDTH, height)
        view.zoom_fit()
        view.save_image(os.path.join(output_folder, f"layout_{cell}.png"), WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
