# Centroid marks on TEXT

# Add one GROUP:HALF text on 63/0 in the top cell for each line of the marks
# file, which the layout script writes from its placement table. The cell is
# named by the fourth argument, or else it is the layout's only top cell.
import sys

import pya

source, marks, out = sys.argv[1:4]
layout = pya.Layout()
layout.read(source)
top = layout.cell(sys.argv[4]) if len(sys.argv) > 4 else layout.top_cell()
text_layer = layout.layer(63, 0)
count = 0
with open(marks) as handle:
    for line in handle:
        x, y, name = line.split()
        top.shapes(text_layer).insert(pya.DText(name, pya.DTrans(float(x), float(y))))
        count += 1
layout.write(out)
print(f"layout: {count} centroid marks written to {out}")
