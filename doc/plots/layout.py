import datetime
import hashlib
import json
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) not in (5, 6):
    sys.exit("usage: $PYTHON_EXE layout.py GDS REPORT_JSON TABLE_FOLDER NAME [SPAN_UM]")
gds, report, tables, name = sys.argv[1:5]
span = float(sys.argv[5]) if len(sys.argv) == 6 else None
os.makedirs(tables, exist_ok=True)

view = lay.LayoutView()
view.load_layout(gds, True)
# the kit's layer colours; KLayout's own where the file is missing
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
    view.set_config(key, value)
box = view.active_cellview().cell.dbbox()
whole = box.width()
# a long row is shown by its left end
if span is not None and span < whole:
    box = db.DBox(box.left, box.bottom, box.left + span, box.top)
scale = min(800 / box.height(), 1600 / box.width())
width, height = round(scale * box.width()), round(scale * box.height())
view.save_image_with_options(os.path.join(tables, name + ".png"), width, height, 0, 0, 0, box, False)

# the run is named only when this gds is the one it read
with open(gds, "rb") as f:
    digest = hashlib.sha256(f.read()).hexdigest()
with open(report) as f:
    inputs = json.load(f).get("inputs", {})
run = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc).strftime("%Y-%m-%d, ended %H:%M UTC")
built = datetime.datetime.fromtimestamp(os.path.getmtime(gds), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
if inputs.get(os.path.relpath(gds, os.path.join(os.path.dirname(report), "..", "..", ".."))) == digest:
    caption = f"the layout of the sign-off run of {run}"
else:
    caption = f"make layout of {built} UTC; the sign-off run of {run} read another build"
if box.width() < whole:
    caption += f"; the left {box.width():.0f} of {whole:.0f} um"
with open(os.path.join(tables, name + ".dims"), "w") as f:
    f.write(f"left = {box.left}; bottom = {box.bottom}; step = {box.height() / height}\n")
    f.write(f"across = {box.width()}; up = {box.height()}\n")
    f.write(f'caption = "{caption}"\n')
