import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/ihp-sg13g2/wastro_logic/base/6_final.gds"
LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img/wastro_logic.png")
    parser.add_argument("--size", type=int, default=600)
    options = parser.parse_args()
    for path in (options.gds, LAYERS):
        if not path.is_file():
            sys.exit(f"plot: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # a white background, since the kit's layer colours are chosen for a dark one
    view.set_config("background-color", "#ffffff")
    options.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.out), options.size, options.size)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
