"""Routed pll_ctrl from a flow run folder, as a PNG: $PYTHON_EXE tools/plot_routed.py RUN_DIR OUT.png"""

import sys
from pathlib import Path

import klayout.lay as lay

# asap7 GDS layers, lowest first: cell outline, M1 to M7
LAYERS = [("boundary", 100, "#9a9a9a"), ("M1", 19, "#4a78c0"), ("M2", 20, "#d0453a"),
          ("M3", 30, "#3f9a4a"), ("M4", 40, "#c08a1c"), ("M5", 50, "#8a4fb0"),
          ("M6", 60, "#2a9fa8"), ("M7", 70, "#5a5a5a")]
WIDTH = 640


def main(folder, target):
    gds = Path(folder) / "results/asap7/pll_ctrl/base/6_final.gds"
    if not gds.is_file():
        sys.exit(f"no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.clear_layers()
    for name, layer, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/0@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5 if name == "boundary" else 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), WIDTH, WIDTH)


if __name__ == "__main__":
    main(*sys.argv[1:])
