import argparse
import os

import gdstk
import klayout.db as db
import klayout.lay as lay

from gaulay.blocks import xcp
from gaulay.errors import InputError

# drawn layers shown, with their fill colours
SHOWN = {
    (64, 20): 0x4040ff,
    (65, 20): 0x00cc66,
    (65, 44): 0x66ffcc,
    (66, 20): 0xff3030,
    (69, 20): 0xb0b0b0,
    (70, 20): 0xd0a000,
    (71, 20): 0xa060ff,
    (72, 20): 0xff80c0,
    (89, 44): 0x20a0a0,
}
OUTLINE = (250, 0)


def area_by_part(drawn):
    """Square micrometres of each part of the floorplan, the channels and routing being the rest."""
    box = drawn.extent
    total = box.width * box.height
    parts = {"flying capacitor array with its dummy ring": drawn.parts["array"].width * drawn.parts["array"].height}
    parts["switches and boost capacitors of the stages"] = sum(
        part.width * part.height for name, part in drawn.parts.items() if name.startswith("stage"))
    parts["tap gates"] = sum(part.width * part.height for name, part in drawn.parts.items() if name.startswith("tap"))
    parts["channels and routing"] = total - sum(parts.values())
    parts["bounding box"] = total
    return parts


def render(gds, drawn, png, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    outline = layout.layer(*OUTLINE)
    for name, part in drawn.parts.items():
        top.shapes(outline).insert(db.DBox(part.x0, part.y0, part.x1, part.y1))
        top.shapes(outline).insert(db.DText(name, db.DTrans(part.x0 + 1.0, part.y1 - 4.0)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "3")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    for (number, datatype), colour in SHOWN.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{OUTLINE[0]}/{OUTLINE[1]}@{index + 1}"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 1
    node.width = 2
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = drawn.extent
    view.save_image(png, width, round(width * box.height / box.width))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/floorplan.py")
    parser.add_argument("gds", nargs="?", default="build/xcp5.gds")
    parser.add_argument("-o", "--output", default="doc/xcp5_floorplan.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--stages", default="3,4,5", help="stages of the call that drew the GDS, default 3,4,5")
    parser.add_argument("--cfly", default="5p", help="cfly of the call that drew the GDS, default 5p")
    options = parser.parse_args(argv)
    try:
        stages = tuple(int(stage) for stage in options.stages.split(","))
    except ValueError:
        parser.error(f"argument --stages: {options.stages!r} is not a list of stage counts")
    try:
        drawn = xcp(stages=stages, cfly=options.cfly)
    except InputError as error:
        parser.error(str(error))
    if not os.path.isfile(options.gds):
        parser.error(f"{options.gds} is not a file")
    # the parts come from the call, so a GDS that another call drew is refused by its outline
    (x0, y0), (x1, y1) = gdstk.read_gds(options.gds).top_level()[0].bounding_box()
    if max(abs(a - b) for a, b in zip((x0, y0, x1, y1), (drawn.extent.x0, drawn.extent.y0, drawn.extent.x1,
                                                          drawn.extent.y1))) > 1e-3:
        parser.error(f"{options.gds} is not the pump that xcp(stages={stages}, cfly={options.cfly!r}) draws")
    render(options.gds, drawn, options.output, options.width)
    for part, area in area_by_part(drawn).items():
        print(f"{part} = {area:.0f} um2")


if __name__ == "__main__":
    main()
