"""Pictures of the built layouts for the documents, drawn with KLayout's layer colours of the kit."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 600


def picture(gds, png):
    kit = os.environ.get("PDK", "sky130A")
    properties = Path(os.environ.get("PDK_ROOT", "")) / kit / f"libs.tech/klayout/tech/{kit}.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"the kit's layer properties {properties} do not exist")
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout {gds}: run make layouts first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m ammonite_ramp.pictures FOLDER GDS...")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for gds in argv[1:]:
        try:
            picture(gds, folder / (Path(gds).stem + ".png"))
        except FileNotFoundError as error:
            sys.exit(f"pictures: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
