import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

colors = {
    (64, 20): 0x9090ff,   # nwell
    (65, 20): 0x40c040,   # diff
    (66, 20): 0xd03030,   # poly
    (67, 20): 0xa0a0a0,   # li
    (68, 20): 0x3050f0,   # met1
    (69, 20): 0xd040d0,   # met2
    (70, 20): 0x30c0c0,   # met3
    (71, 20): 0xe0c020,   # met4
    (89, 44): 0xff8000,   # capm
}

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
layout = view.active_cellview().layout()
view.clear_layers()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in colors:
        continue
    props = lay.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = colors[key]
    props.frame_color = colors[key]
    props.dither_pattern = 1 if key[0] >= 68 else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# picture follows the block's shape, 900 pixels across its longer side
box = layout.top_cell().dbbox()
scale = 900 / max(box.width(), box.height())
width = max(300, round(box.width() * scale) + 60)
height = max(300, round(box.height() * scale) + 60)
view.save_image(png, width, height)
