import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
named = "--pins" in sys.argv[3:]

colors = {
    (64, 20): 0x9090ff,   # nwell
    (65, 20): 0x40c040,   # diff
    (66, 20): 0xd03030,   # poly
    (67, 20): 0xa0a0a0,   # li
    (68, 20): 0x3050f0,   # met1
    (69, 20): 0xd040d0,   # met2
    (70, 20): 0x30c0c0,   # met3
    (71, 20): 0xe0c020,   # met4
    (72, 20): 0x208040,   # met5
    (89, 44): 0xff8000,   # capm
}

view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
layout = view.active_cellview().layout()
top = layout.top_cell()
box = top.dbbox()

# picture follows the block's shape, 900 pixels across its longer side
scale = 900 / max(box.width(), box.height())
margin_x = margin_y = 30

# pin names: the top cell's labels, spread along their side of the block and led out to it
if named:
    margin_x, margin_y = 90, 30
    pitch = 14 / scale
    pins = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype not in (5, 16):
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.append((shape.text.string, shape.dtext.x, shape.dtext.y))
    sides = {}
    for name, x, y in sorted(set(pins)):
        gaps = {"west": x - box.left, "east": box.right - x, "south": y - box.bottom, "north": box.top - y}
        side = min(gaps, key=gaps.get)
        along = y if side in ("west", "east") else x
        sides.setdefault(side, []).append((along, name, x, y))

    names = layout.layer(1000, 0)
    leaders = layout.layer(1001, 0)
    for side, items in sides.items():
        items.sort()

        # clusters closer than the pitch are centred on their mean, merged until none overlap
        groups = [[item] for item in items]
        while True:
            places = []
            for group in groups:
                middle = sum(item[0] for item in group) / len(group)
                places.append(middle - pitch * (len(group) - 1) / 2)
            clash = next((i for i in range(1, len(groups))
                          if places[i] < places[i - 1] + pitch * len(groups[i - 1])), None)
            if clash is None:
                break
            groups[clash - 1:clash + 1] = [groups[clash - 1] + groups[clash]]

        # leader out of the edge, a jog to the name's place, and the name beyond it
        edge = {"west": box.left, "east": box.right, "south": box.bottom, "north": box.top}[side]
        sign = -1 if side in ("west", "south") else 1

        def point(along, distance):
            if side in ("west", "east"):
                return db.DPoint(edge + sign * distance, along)
            return db.DPoint(along, edge + sign * distance)

        align = {"west": (db.HAlign.HAlignRight, db.VAlign.VAlignCenter),
                 "east": (db.HAlign.HAlignLeft, db.VAlign.VAlignCenter),
                 "south": (db.HAlign.HAlignCenter, db.VAlign.VAlignTop),
                 "north": (db.HAlign.HAlignCenter, db.VAlign.VAlignBottom)}[side]
        out = 12 / scale
        for group, first in zip(groups, places):
            for k, (along, name, x, y) in enumerate(group):
                spot = first + k * pitch
                path = [point(along, 0), point(along, out / 2), point(spot, out)]
                for a, b in zip(path, path[1:]):
                    top.shapes(leaders).insert(db.DEdge(a, b))
                text = db.DText(name, db.DTrans(point(spot, out + 3 / scale) - db.DPoint()))
                text.halign, text.valign = align
                top.shapes(names).insert(text)
    colors[(1000, 0)] = 0x000000
    colors[(1001, 0)] = 0x000000
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")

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

width = max(300, round(box.width() * scale) + 2 * margin_x)
height = max(300, round(box.height() * scale) + 2 * margin_y)
if named:
    view.zoom_box(box.enlarged(margin_x / scale, margin_y / scale))
else:
    view.zoom_fit()
view.save_image(png, width, height)
