#!/usr/bin/env python3
# ==============================================================================
# make_layout_plot.py    Writes doc/plots/cv_layout.png from build/gds/cv.gds
# ==============================================================================

from pathlib import Path

import klayout.lay as lay

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# Drawing layers shown, with their colours
SHOWN = [
    ((64, 20), 0xB0D0B0, "nwell"),
    ((65, 20), 0x40A040, "diff"),
    ((65, 44), 0x208020, "tap"),
    ((66, 20), 0xD03030, "poly"),
    ((67, 20), 0xA060C0, "li"),
    ((68, 20), 0x3070D0, "met1"),
    ((69, 20), 0xD09020, "met2"),
    ((70, 20), 0x20A0A0, "met3"),
    ((71, 20), 0x906030, "met4"),
    ((89, 44), 0x808080, "capm"),
]


def main():
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "gds" / "cv.gds"), False)
    view.clear_layers()
    for (layer, datatype), colour, name in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 5 if layer in (70, 71, 89) else 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(HERE / "cv_layout.png"), 700, 700)


if __name__ == "__main__":
    main()
