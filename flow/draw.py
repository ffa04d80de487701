import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "mahclk_ctrl" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "plots" / "controller.png"
WIDTH = 600

# GDS layer and colour of each metal drawn, and the caption's layer
METALS = [("M1", 19, 0x9a9a9a, "grey"), ("M2", 20, 0x3d6fd6, "blue"), ("M3", 30, 0x2ca25f, "green"),
          ("M4", 40, 0xe6a23c, "orange"), ("M5", 50, 0xd64541, "red"), ("M6", 60, 0x8e44ad, "purple")]
CAPTION = 1000


def main():
    if not GDS.is_file():
        sys.exit(f"draw: {GDS.relative_to(ROOT)} is missing, run the flow bench first")
    view = lay.LayoutView()
    index = view.load_layout(str(GDS), False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # caption below the die, in the layout held by the view only
    layer = layout.layer(CAPTION, 0)
    lines = ["mahclk_ctrl, 6_final.gds of the flow bench, drawn by flow/draw.py",
             ", ".join(f"{name} {word}" for name, _, _, word in METALS)]
    for row, line in enumerate(lines):
        top.shapes(layer).insert(db.DText(line, box.left, box.bottom - 1.0 - 1.2 * row))

    view.clear_layers()
    for number, colour in [(number, colour) for _, number, colour, _ in METALS] + [(CAPTION, 0x000000)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    window = db.DBox(box.left - 0.5, box.bottom - 1.5 - 1.2 * len(lines), box.right + 0.5, box.top + 0.5)
    height = round(WIDTH * window.height() / window.width())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, window, False)
    print(f"drew {PNG.relative_to(ROOT)} ({WIDTH} x {height} px) from {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
