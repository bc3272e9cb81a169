import re
import sys
import klayout.db as db

# the flow draws pins on datatype 16 alone, where the kit's deck sees no metal. The top cell's
# labels are written as the SPICE netlist's pins (d[7] as D7), so that the layout's ports carry the
# schematic's names.

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell().cell_index()
copied = 0
renamed = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    for cell in layout.each_cell():
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if shape.is_text():
                if cell.cell_index() == top:
                    name = re.sub(r"\[(\d+)\]$", r"\1", shape.text_string).upper()
                    if name != shape.text_string:
                        shape.text_string = name
                        renamed += 1
                continue
            if info.datatype == 16:
                cell.shapes(layout.layer(info.layer, 20)).insert(shape)
                copied += 1
layout.write(sys.argv[2])
print(f"pins: {copied} shapes copied from datatype 16 to 20, {renamed} labels renamed")
