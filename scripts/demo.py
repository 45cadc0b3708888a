# ----------------------------------------------------------------------------
# demo.py   draw every YOMDEL primitive and cell, with pictures
# ----------------------------------------------------------------------------

import os
import sys

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from yomdel import library  # noqa: E402

BUILD = os.path.join(ROOT, "build", "demo")

# Parameters as KLayout passes them, strings throughout
SAMPLES = [
    ("MCML_TAIL",   {"units": "3"}),
    ("MCML_PAIR",   {"w": "3.6u", "l": "0.13u", "ng": "4"}),
    ("MCML_LOAD",   {"units": "3"}),
    ("MCML_KEEPER", {"w": "1.8u", "l": "0.13u", "ng": "2"}),
    ("mcml_buf",    {"itail": "30u", "swing": "0.42"}),
    ("mcml_bias",   {}),
]


def picture(path, cell_name, gds):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.select_cell(view.active_cellview().layout().cell(cell_name).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1600, 600)


def main():
    os.makedirs(BUILD, exist_ok=True)
    library.register()

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("yomdel_demo")
    x = 0
    for name, parameters in SAMPLES:
        variant = layout.create_cell(name, library.LIBRARY_NAME, parameters)
        if variant is None:
            raise RuntimeError(f"{name} did not build")
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(x - variant.bbox().left, 0)))
        x += variant.bbox().width() + 2000

        single = pya.Layout()
        single.dbu = layout.dbu
        copy = single.create_cell(name)
        copy.copy_tree(variant)
        gds = os.path.join(BUILD, f"{name}.gds")
        single.write(gds)
        picture(os.path.join(BUILD, f"{name}.png"), name, gds)
        print(f"demo: {name} {variant.bbox().width() / 1000:.2f} x {variant.bbox().height() / 1000:.2f} um")

    layout.write(os.path.join(BUILD, "yomdel_demo.gds"))


main()
