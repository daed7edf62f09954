import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LAYOUT = os.path.join(ROOT, "build", "layout", "alkid_core.gds")
PICTURE = os.path.join(ROOT, "doc", "core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1400
HEIGHT = 620

# Device and routing layers only; the PCells' own texts and the fill markers hide the drawing at this scale.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}


def main():
    view = pya.LayoutView()
    view.load_layout(LAYOUT, False)
    view.load_layer_props(PROPERTIES)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # CAPTION
    caption = layout.layer(63, 0)
    text = pya.DText(f"alkid_core  {box.width():.1f} x {box.height():.1f} um  (doc/core_layout.png, drawn by scripts/layout/plot_core.py)",
                     box.left, box.bottom - 6.0)
    text.size = 4.0
    top.shapes(caption).insert(text)

    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        source = (node.source_layer, node.source_datatype)
        node.visible = source in SHOWN
        view.set_layer_properties(properties, node)
        properties.next()
    label = pya.LayerProperties()
    label.source = "63/0@1"
    label.frame_color = 0x000000
    label.fill_color = 0x000000
    view.insert_layer(view.end_layers(), label)

    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(pya.DBox(box.left - 4.0, box.bottom - 12.0, box.right + 4.0, box.top + 4.0))
    view.save_image(PICTURE, WIDTH, HEIGHT)
    print(f"wrote {os.path.relpath(PICTURE, ROOT)} from {os.path.relpath(LAYOUT, ROOT)}")


# KLayout swallows SystemExit and returns 0, so a failure must leave by os._exit.
try:
    main()
except Exception as problem:
    print(f"plot_core: {problem}", file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)
