# ==============================================================================
# pins.py    Copy of the GDS with pins on drawing layers
# ==============================================================================

import pya

PIN_DATATYPE = 16
DRAWING_DATATYPE = 20
METALS = [67, 68, 69, 70, 71, 72]

layout = pya.Layout()
layout.read(in_gds)

for number in METALS:
    pin = layout.find_layer(number, PIN_DATATYPE)
    if pin is None:
        continue
    drawing = layout.layer(number, DRAWING_DATATYPE)
    for cell in layout.each_cell():
        cell.shapes(drawing).insert(cell.shapes(pin))

layout.write(out_gds)
