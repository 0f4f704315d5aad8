# Add EXTBlock to rppd cells
import sys

import pya

path = sys.argv[1]
layout = pya.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Cover each rppd's pSD, which Magic writes without EXTBlock
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = pya.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert(region)
        count += 1

layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
