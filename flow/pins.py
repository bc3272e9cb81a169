import sys
import klayout.db as db

# the flow draws pins on datatype 16 alone, where the kit's deck sees no metal

layout = db.Layout()
layout.read(sys.argv[1])
copied = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != 16:
        continue
    target = layout.layer(info.layer, 20)
    for cell in layout.each_cell():
        shapes = cell.shapes(index)
        for shape in shapes.each():
            if shape.is_text():
                continue
            cell.shapes(target).insert(shape)
            copied += 1
layout.write(sys.argv[2])
print(f"pins: {copied} shapes copied from datatype 16 to 20")
