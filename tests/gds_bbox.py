# Prints the bounding box in um of the top cell of each GDS file named in
# the variable gds (separated by spaces), one "path x0 y0 x1 y1" line each.
# Run as: klayout -b -rd gds="a.gds b.gds" -r tests/gds_bbox.py
import klayout.db as db

for path in gds.split():
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("gds_bbox: %s has %d top cells" % (path, len(tops)))
    box = tops[0].dbbox()
    print("%s %.3f %.3f %.3f %.3f" % (path, box.left, box.bottom, box.right, box.top))
