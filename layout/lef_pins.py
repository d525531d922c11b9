import sys

import klayout.db as db

gds, hidden, out = sys.argv[1:4]
layers = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
scale = 1 / layout.dbu

# pins and obstructions as magic wrote them
lines = open(hidden).read().splitlines()
pins = {}
ends = {}
covered = {name: db.Region() for name in layers}
pin = layer = None
for number, line in enumerate(lines):
    words = line.split()
    if words[:1] == ["PIN"]:
        pin = words[1]
    elif words[:1] == ["OBS"]:
        pin = None
    elif words[:1] == ["LAYER"]:
        layer = words[1]
    elif words == ["END"] and pin is not None:
        ends[pin] = number
    elif words[:1] == ["RECT"] and layer in layers:
        box = db.Box(*(round(float(value) * scale) for value in words[1:5]))
        covered[layer].insert(box)
        if pin is not None:
            pins.setdefault((pin, layer), db.Region()).insert(box)

# magic's hidden pin stops at the first via and the obstruction keeps a spacing from it, which
# leaves the via's pad and the metal just past it under neither: that metal joins the pin
added = {}
for name, (number, datatype) in layers.items():
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    left = db.Region(top.begin_shapes_rec(index)) - covered[name]
    for piece in left.merged().each():
        touching = [pin for (pin, layer), region in pins.items()
                    if layer == name and not region.interacting(db.Region(piece).sized(1)).is_empty()]
        if len(touching) != 1:
            sys.exit(f"{name} at {piece.bbox().to_dtype(layout.dbu)} is under no pin or obstruction")
        for part in db.Region(piece).decompose_trapezoids_to_region().each():
            added.setdefault(touching[0], []).append((name, part.bbox().to_dtype(layout.dbu)))

for pin, parts in added.items():
    text = [f"      LAYER {name} ;\n        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"
            for name, box in parts]
    lines[ends[pin]] = "\n".join(text + [lines[ends[pin]]])
with open(out, "w") as file:
    file.write("\n".join(lines) + "\n")
