"""Render a drawn cell's GDS to a PNG with KLayout in batch mode."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# GDS layer, colour, dither pattern
layers = [
    ((31, 0), 0x40a040, 1), ((1, 0), 0x60c060, 0), ((5, 0), 0xd04040, 0),
    ((8, 0), 0x4060ff, 1), ((10, 0), 0xc0a000, 1), ((30, 0), 0x00b0b0, 1),
    ((50, 0), 0xb000b0, 1), ((67, 0), 0xff8000, 1), ((36, 0), 0x803030, 2),
    ((126, 0), 0x606060, 1),
]

print(f"render: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
# frame the top cell itself, so that a long cell is not drawn in a band
box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
# the longer side of the picture takes the given size
scale = size / max(box.width(), box.height())
width, height = max(1, int(box.width() * scale)), max(1, int(box.height() * scale))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"render: wrote {png}, {width} x {height} pixels")
