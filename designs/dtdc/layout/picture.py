import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

def layer_properties() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set: no kit to take the layer colours from")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def picture(gds: Path, png: Path, width: int = 900, height: int = 600) -> None:
    if not gds.is_file():
        raise SystemExit(f"{gds}: no layout")
    layers = layer_properties()
    if not layers.is_file():
        raise SystemExit(f"{layers}: no layer properties of the kit")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main() -> None:
    parser = argparse.ArgumentParser(description="render a block's GDS to PNG with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()
    picture(args.gds, args.png, args.width, args.height)


if __name__ == "__main__":
    main()
