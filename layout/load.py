"""Draws brace_load, the 47 kOhm rppd and 1 pF cmim at the output, as build/layout/brace_load.gds."""

import os
from pathlib import Path

import pya

CELL = "brace_load"

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

# cut size and space (um)
CUTS = {VIA1: (0.19, 0.22), VIA2: (0.19, 0.22), VIA3: (0.19, 0.22), VIA4: (0.19, 0.22), TOP_VIA1: (0.42, 0.42)}

# resistor strips and their substrate ties
BODY_Y = 3.8
BODY_LENGTH = 91.2
R1_X = 2.2
R2_X = 4.2
TAP_LEFT_X = 0.2
TAP_RIGHT_X = 6.2
TAP_Y = 3.2
TAP_LENGTH = 92.4

# buses at the near end
VSS_BUS = (0.0, 0.0, 14.0, 1.0)
VOUT_BUS = (0.0, 1.5, 9.84, 2.5)
PIN_LENGTH = 1.0

# lower left corner of the MIM, whose Metal5 plate reaches 0.6 um further
MIM_X = 7.9
MIM_Y = 3.6
MIM_SIDE = 25.8


def device(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def cuts(layer, x1, y1, x2, y2):
    """Fills the box with as many cuts as fit, centred."""
    size, space = CUTS[layer]
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    left = (x1 + x2 - (columns - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * pitch, 3)
            y = round(bottom + j * pitch, 3)
            rect(layer, x, y, x + size, y + size)


def pin(name, x1, y1, x2, y2):
    rect(METAL3_PIN, x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(*METAL3_TEXT)).insert(text)


def riser(x, head_y, bus_y, top_y):
    """Metal2 from a 1 um wide Metal1 head at head_y down to the Metal3 bus at bus_y."""
    rect(METAL2, x + 0.1, bus_y - 0.3, x + 0.9, top_y)
    cuts(VIA1, x + 0.1, head_y - 0.15, x + 0.9, head_y + 0.15)
    cuts(VIA2, x + 0.1, bus_y - 0.2, x + 0.9, bus_y + 0.2)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

# folded resistor
resistor = device("rppd", {"w": "1u", "l": f"{BODY_LENGTH}u", "b": "0"})
place(resistor, R1_X, BODY_Y)
place(resistor, R2_X, BODY_Y)

# The substrate under both strips is the resistors' body (VSS), so a ptap1 runs the full length
# on each side rather than one tie at the near end.
tap = device("ptap1", {"w": "1u", "l": f"{TAP_LENGTH}u"})
place(tap, TAP_LEFT_X, TAP_Y)
place(tap, TAP_RIGHT_X, TAP_Y)

# capacitor
mim = device("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})
place(mim, MIM_X, MIM_Y)

# buses
rect(METAL3, *VSS_BUS)
rect(METAL3, *VOUT_BUS)
vss_middle = (VSS_BUS[1] + VSS_BUS[3]) / 2
vout_middle = (VOUT_BUS[1] + VOUT_BUS[3]) / 2

# near heads and taps
near_head = BODY_Y - 0.28
riser(R1_X, near_head, vout_middle, BODY_Y - 0.13)
riser(R2_X, near_head, vss_middle, BODY_Y - 0.13)
for x in (TAP_LEFT_X, TAP_RIGHT_X):
    riser(x, TAP_Y + 0.35, vss_middle, TAP_Y + 0.6)

# far heads joined as MID
# The label only names the net in the extraction (Magic writes it as mid).
far_head = BODY_Y + BODY_LENGTH
rect(METAL1, R1_X + 0.02, far_head + 0.13, R2_X + 0.98, far_head + 0.43)
top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.DText("MID", pya.DTrans((R1_X + R2_X) / 2 + 0.5, far_head + 0.28)))

# top plate to the VOUT bus
# TopMetal1 leaves the plate downward to a Metal5 island below the bottom plate, so that the
# capacitor can stand right next to the tap column with nothing between them.
plate_left = MIM_X + 0.3
island = (plate_left, VOUT_BUS[1], plate_left + 1.64, MIM_Y - 0.9)
rect(TOP_METAL1, island[0], island[1] - 0.1, island[2], MIM_Y + 0.8)
cuts(TOP_VIA1, island[0] + 0.42, island[1] + 0.1, island[2] - 0.42, island[3] - 0.1)
rect(METAL5, *island)
rect(METAL4, island[0], VOUT_BUS[1], island[2], VOUT_BUS[3])
cuts(VIA4, island[0] + 0.1, VOUT_BUS[1] + 0.1, island[2] - 0.1, VOUT_BUS[3] - 0.1)
cuts(VIA3, island[0] + 0.1, VOUT_BUS[1] + 0.1, island[2] - 0.1, VOUT_BUS[3] - 0.1)

# bottom plate down to the VSS bus
tab = (VSS_BUS[2] - 3.0, VSS_BUS[1], VSS_BUS[2], MIM_Y - 0.6)
rect(METAL5, *tab)
rect(METAL4, tab[0], VSS_BUS[1], tab[2], VSS_BUS[3])
cuts(VIA4, tab[0] + 0.1, VSS_BUS[1] + 0.1, tab[2] - 0.1, VSS_BUS[3] - 0.1)
cuts(VIA3, tab[0] + 0.1, VSS_BUS[1] + 0.1, tab[2] - 0.1, VSS_BUS[3] - 0.1)

# pins on the left edge
pin("VOUT", VOUT_BUS[0], VOUT_BUS[1], VOUT_BUS[0] + PIN_LENGTH, VOUT_BUS[3])
pin("VSS", VSS_BUS[0], VSS_BUS[1], VSS_BUS[0] + PIN_LENGTH, VSS_BUS[3])

# outline and write
outline = top.dbbox()
if abs(outline.left) > 1e-9 or abs(outline.bottom) > 1e-9:
    raise RuntimeError(f"{CELL} starts at {outline.p1}, not at the origin")

folder = Path(os.environ.get("LAYOUT_DIR", "build/layout"))
folder.mkdir(parents=True, exist_ok=True)
target = folder / f"{CELL}.gds"
partial = folder / f"{CELL}.gds.partial"
options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(str(partial), options)
# renamed only once complete, so that a failed write leaves no partial GDS under the real name
os.replace(partial, target)
print(f"{CELL}: {outline.width():.3f} x {outline.height():.3f} um, written to {target}")
