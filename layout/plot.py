# Layout pictures
#
# Generates doc/layout_tav_lshift.png, doc/layout_tav_mutex.png and doc/layout_tav_chains.png
# from the GDS files that layout/draw.py writes into build/gds. Run it with KLayout's Python
# ($PYTHON_EXE), which has the klayout module.

import os
import pathlib

import klayout.lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["tav_lshift", "tav_mutex", "tav_chains"]
PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    for cell in CELLS:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.exists():
            raise SystemExit(f"plot: {gds.relative_to(ROOT)} is missing, run make layout first")
        view = klayout.lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.load_layout(str(gds), True)
        view.load_layer_props(str(PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        picture = ROOT / "doc" / f"layout_{cell}.png"
        view.save_image(str(picture), 1200, 400)
        print(f"plot: {picture.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
