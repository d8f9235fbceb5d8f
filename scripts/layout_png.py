"""docs/layout.png: the logic's routed layout (the flow's 6_final.gds), drawn by KLayout.

    $PYTHON_EXE scripts/layout_png.py GDS PNG "RUN"     (make layout-png; needs the klayout module)

Loads the GDS with the kit's layer properties (asap7.lyp under $FLOW_HOME/platforms/asap7/KLayout), shows every level
of the hierarchy and writes an image of the whole die, with three title lines above it that say what it is and RUN
(which run made it). Of the layers only the routing metals M3 to M6 are drawn, each filled in one colour of its own
(the kit's hatched fills of every layer at once make a grey field at the size of the whole die). Exits non-zero when
the GDS or the layer file is missing, a routing layer is absent from the layer file, or the image comes out empty.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = HEIGHT = 1100
# The routing metals drawn (GDS layer/datatype of their drawing in the kit's layer file) and their colours.
METALS = {"M3": ((30, 0), 0xd62728), "M4": ((40, 0), 0x1f77b4), "M5": ((50, 0), 0x2ca02c), "M6": ((60, 0), 0x9467bd)}

def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    gds, png, run = Path(argv[1]), Path(argv[2]), argv[3]
    lyp = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for need in (gds, lyp):
        if not need.is_file():
            print(f"layout_png: no {need}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    shown = set()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        metal = next((name for name, (ld, _) in METALS.items() if ld == key), None)
        props.visible = metal is not None
        if metal is not None:
            colour = METALS[metal][1]
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 0          # solid
            props.transparent = False
            shown.add(metal)
        view.set_layer_properties(it, props)
        it.next()
    if shown != set(METALS):
        print(f"layout_png: the layer file has no drawing layer for {sorted(set(METALS) - shown)}", file=sys.stderr)
        return 1
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    box = top.dbbox()
    if box.empty():
        print("layout_png: the GDS's top cell is empty", file=sys.stderr)
        return 1
    lines = (f"halswing_top: the logic's routed layout, {box.width():.1f} x {box.height():.1f} um "
             f"(the kit's stock OpenROAD flow, asap7)",
             "M3 red, M4 blue, M5 green, M6 purple (the power grid on M5 and M6)",
             run)
    for k, text in enumerate(lines):
        title = lay.Annotation()
        title.style = lay.Annotation.StyleLine
        title.outline = lay.Annotation.OutlineDiag
        y = box.top + (0.11 - 0.035 * k) * box.height()
        title.p1 = db.DPoint(box.left, y)
        title.p2 = db.DPoint(box.right, y)
        title.fmt = text
        title.main_position = lay.Annotation.PositionCenter
        title.main_yalign = lay.Annotation.AlignBottom
        view.insert_annotation(title)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(db.DBox(box.left - 0.02 * box.width(), box.bottom - 0.02 * box.height(),
                          box.right + 0.02 * box.width(), box.top + 0.15 * box.height()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    if not png.is_file() or png.stat().st_size == 0:
        print(f"layout_png: no image written to {png}", file=sys.stderr)
        return 1
    print(f"layout_png: {png} ({png.stat().st_size} bytes) from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
