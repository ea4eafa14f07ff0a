# brace_latch layout: the latch of one brace_output slice, which stands above its switch pair
import os

import pya

WIDTH = 18.0
HEIGHT = 19.9

# Metal3 tracks joined by abutment along the row (bottom, top)
TRACKS = {
    "VSS": (0.5, 1.5),
    "VDD": (2.0, 3.0),
    "OPEN": (3.5, 3.9),
    "VDDL": (4.4, 4.8),
    "DUMP": (5.3, 5.7),
    "VSWL": (6.2, 6.6),
    "VBD": (7.1, 7.5),
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("brace_latch")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def dbu(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def pad(name, x, y, width, height):
    rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hwire(name, y, x1, x2, width=0.2):
    rect(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(name, x, y1, y2, width=0.2):
    rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


# Each via draws its two landing pads, long along the wire they belong to:
# Metal2 and Metal4 run vertically, Metal3 and Metal5 horizontally, Metal1 as asked.
def via(cut, x, y, m1="v"):
    level = int(cut[-1])
    pad(cut, x, y, 0.19, 0.19)
    for metal in (level, level + 1):
        vertical = m1 == "v" if metal == 1 else metal % 2 == 0
        side = 0.21 if metal == 1 else 0.2
        pad(f"Metal{metal}", x, y, *((side, 0.29) if vertical else (0.29, side)))


def stack(x, y, first, last, m1="v"):
    """Vias from Metal`first` to Metal`last`; the metals in between get pads of the minimum area."""
    for level in range(first, last):
        via(f"Via{level}", x, y, m1)
    for level in range(first + 1, last):
        pad(f"Metal{level}", x, y, 0.38, 0.38)


def tab(x, y, direction):
    """Metal1 from a Via1 at (x, y), long enough for the minimum area of 0.09 um2."""
    if direction in ("up", "down"):
        y1, y2 = (y - 0.145, y + 0.305) if direction == "up" else (y - 0.305, y + 0.145)
        rect("Metal1", x - 0.105, y1, x + 0.105, y2)
    else:
        rect("Metal1", x - 0.145, y - 0.105, x + 0.305, y + 0.105)


def label(net, metal, x, y, box):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(pya.Vector(dbu(x), dbu(y)))))
    top.shapes(layout.layer(number, 2)).insert(pya.Box(*[dbu(v) for v in box]))


def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {kind} in SG13_dev; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


class Device:
    """A kit PCell placed with its active area from (x, y).

    A native MOS has a vertical gate between two source/drain strips along x;
    a turned one (turn=True) has a horizontal gate, strips below and above."""

    def __init__(self, kind, params, x, y, turn=False):
        cell = pcell(kind, params)
        rotation = pya.Trans.R90 if turn else pya.Trans.R0
        active = pya.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().transformed(rotation)
        shift = pya.Vector(dbu(x) - active.left, dbu(y) - active.bottom)
        trans = pya.Trans(shift) * rotation
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        self.turn = turn
        self.active = self._um(active.moved(shift))
        along = (lambda box: box[1]) if turn else (lambda box: box[0])
        metal = pya.Region(cell.begin_shapes_rec(layer["Metal1"])).merged()
        self.strips = sorted((self._um(p.bbox().transformed(trans)) for p in metal.each()), key=along)
        poly = pya.Region(cell.begin_shapes_rec(layer["GatPoly"])).merged()
        self.gates = sorted((self._um(p.bbox().transformed(trans)) for p in poly.each()), key=along)

    @staticmethod
    def _um(box):
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def strip_x(self, index):
        return (self.strips[index][0] + self.strips[index][2]) / 2

    def strip_y(self, index):
        return (self.strips[index][1] + self.strips[index][3]) / 2

    def span(self, index):
        return self.strips[index][0], self.strips[index][2]

    def gate_contact(self, side="top", at=None):
        """Poly tab with one contact 0.14 um beyond the active edge; returns the contact centre."""
        left, bottom, right, top_ = self.gates[0]
        a_left, a_bottom, a_right, a_top = self.active
        if not self.turn:
            x = (left + right) / 2 if at is None else at
            x1, x2 = (left, right) if right - left < 1 else (x - 0.15, x + 0.15)
            if side == "top":
                y = a_top + 0.22
                rect("GatPoly", x1, top_ - 0.01, x2, a_top + 0.37)
            else:
                y = a_bottom - 0.22
                rect("GatPoly", x1, a_bottom - 0.37, x2, bottom + 0.01)
        else:
            y = (bottom + top_) / 2 if at is None else at
            y1, y2 = (bottom, top_) if top_ - bottom < 1 else (y - 0.15, y + 0.15)
            if side == "right":
                x = a_right + 0.22
                rect("GatPoly", right - 0.01, y1, a_right + 0.37, y2)
            else:
                x = a_left - 0.22
                rect("GatPoly", a_left - 0.37, y1, left + 0.01, y2)
        pad("Cont", x, y, 0.16, 0.16)
        pad("Metal1", x, y, *((0.16, 0.26) if side in ("top", "bottom") else (0.26, 0.16)))
        return x, y


def nmos(w, l, x, y, turn=False):
    return Device("nmosHV", {"w": w, "l": l, "ng": "1"}, x, y, turn)


def pmos(w, l, x, y, turn=False):
    return Device("pmosHV", {"w": w, "l": l, "ng": "1"}, x, y, turn)


def ntap(x, y):
    return Device("ntap1", {"w": "1u", "l": "1u"}, x, y)


def mim(x, y, strap_x):
    """cap_cmim of 5.2 um with its MIM from (x, y). The top plate leaves on a
    TopMetal1 strap over the upper edge to a TopVia1 island; returns the island's y."""
    cell = pcell("cmim", {"w": "5.2u", "l": "5.2u"})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(dbu(x), dbu(y)))))
    island = y + 6.35
    rect("TopMetal1", strap_x - 0.82, y + 4.9, strap_x + 0.82, island + 0.63)
    pad("Metal5", strap_x, island, 0.62, 0.62)
    pad("TopVia1", strap_x, island, 0.42, 0.42)
    via("Via4", strap_x, island)
    return island


def link(lower, upper, y1, y2):
    """Metal1 from a strip or gate pad of the NMOS row straight up to its partner."""
    rect("Metal1", min(lower[0], upper[0]), y1, max(lower[1], upper[1]), y2)


def jog(lower, upper, y1, y2, at):
    """As link, for partners that are not in line: steps sideways at y = at."""
    rect("Metal1", lower[0], y1, lower[1], at + 0.1)
    rect("Metal1", min(lower[0], upper[0]), at - 0.1, max(lower[1], upper[1]), at + 0.1)
    rect("Metal1", upper[0], at - 0.1, upper[1], y2)


def gate_span(contact):
    return contact[0] - 0.08, contact[0] + 0.08


# Band under the tracks: the source followers, each in a well of its own with
# its tie, and the NMOS halves of the gate drivers
m29 = pmos("8u", "0.5u", 1.62, 1.62, turn=True)
nlp_tap = ntap(10.2, 1.71)
rect("NWell", 1.0, 1.0, 11.82, 3.42)
m31 = pmos("8u", "0.5u", 3.2, 5.84, turn=True)
nln_tap = ntap(1.62, 5.93)
rect("NWell", 1.0, 5.22, 11.82, 7.64)

sub_tap = Device("ptap1", {"w": "4.2u", "l": "0.8u"}, 12.5, 1.27)
m21 = nmos("2u", "0.45u", 12.5, 2.6)
m22 = nmos("2u", "0.45u", 13.33, 2.6)      # shares GP1 with M21
m26 = nmos("1u", "0.45u", 14.74, 2.6)
m25 = nmos("1u", "0.45u", 15.57, 2.6)      # shares GN with M26

# NMOS row: level shifter stacks, keeper, inverters
m3 = nmos("0.5u", "0.45u", 1.30, 8.6)
m4 = nmos("0.5u", "0.45u", 2.13, 8.6)      # shares B1 with M3
m2 = nmos("2u", "0.45u", 3.68, 8.6)
m1 = nmos("2u", "0.45u", 4.51, 8.6)        # shares A1 with M2
m8 = nmos("0.3u", "0.45u", 6.06, 8.6)
m9 = nmos("0.3u", "1u", 7.61, 8.6)
m12 = nmos("0.3u", "0.8u", 9.71, 8.6)
m14 = nmos("0.5u", "0.45u", 11.61, 8.6)
m16 = nmos("0.3u", "0.45u", 13.16, 8.6)
m18 = nmos("0.3u", "0.45u", 14.71, 8.6)
m20 = nmos("0.3u", "0.45u", 15.54, 8.6)

# PMOS row, gates in line with their NMOS partners. The DUMP pair sits 0.22 um
# left of its partners so that its well stays 1 um inside the right edge.
vdd_tap = ntap(1.7, 11.9)
m7 = pmos("0.5u", "0.4u", 6.085, 11.9)
m10 = pmos("0.3u", "1u", 7.61, 11.9)
m11 = pmos("0.5u", "0.8u", 9.71, 11.9)
m13 = pmos("1u", "0.4u", 11.635, 11.9)
m15 = pmos("0.5u", "0.4u", 13.185, 11.9)
m17 = pmos("0.5u", "0.4u", 14.52, 11.9)
m19 = pmos("0.5u", "0.4u", 15.3, 11.9)     # shares VDD with M17

# Long PMOS turned on their side, sources down on the VDD rail. The six VBD
# gates overlap into one poly plate with a single contact.
m5 = pmos("0.3u", "3u", 1.9, 13.6, turn=True)
m6 = [pmos("1u", "4u", 3.0 + 1.3 * k, 13.6, turn=True) for k in range(4)]
m32 = pmos("1u", "4u", 8.2, 13.6, turn=True)
m30 = pmos("1u", "4u", 9.5, 13.6, turn=True)
m23 = pmos("0.3u", "3u", 11.3, 13.6, turn=True)
m24 = pmos("0.3u", "3u", 13.0, 13.6, turn=True)
m28 = pmos("0.3u", "3u", 14.25, 13.6, turn=True)
m27 = pmos("1u", "0.4u", 15.38, 13.6, turn=True)

rect("NWell", 1.0, 11.28, 17.0, 18.9)
rect("pSD", 5.9, 11.5, 16.8, 13.42)        # closes the gaps between the PCells' own pSD
rect("pSD", 1.5, 13.42, 16.6, 18.46)
rect("ThickGateOx", 1.0, 1.0, 17.0, 18.9)

# Gate contacts
vddl_gate = m3.gate_contact()
open_gates = [m4.gate_contact(), m2.gate_contact(), m8.gate_contact(), m7.gate_contact("bottom"),
              m10.gate_contact("bottom", at=8.2)]
sel_gate = m1.gate_contact()
openn_gate = m9.gate_contact()
a_gates = [m12.gate_contact(), m11.gate_contact("bottom")]
d_gates = [m14.gate_contact(), m13.gate_contact("bottom"), m14.gate_contact("bottom"), m21.gate_contact()]
e_gates = [m16.gate_contact(), m15.gate_contact("bottom"), m25.gate_contact(), m28.gate_contact("right")]
dump_gates = [m18.gate_contact(), m17.gate_contact("bottom"), m26.gate_contact()]
dumpn_gates = [m20.gate_contact(), m19.gate_contact("bottom"), m22.gate_contact(), m24.gate_contact("right")]
vswl_gates = [m29.gate_contact("right"), m31.gate_contact("right")]
vbd_gate = m6[0].gate_contact("left", at=15.94)
b_gate = m5.gate_contact("left")
f_gate = m23.gate_contact("right")
dumpd_gate = m27.gate_contact("right")

# Partners joined through the gap between the rows
for lower, upper in ((m8, m7), (m9, m10), (m12, m11), (m14, m13), (m16, m15)):
    link(lower.span(1), upper.span(1), 8.8, 12.2)
for lower, upper in (open_gates[2:4], a_gates, d_gates[:2], e_gates[:2]):
    link(gate_span(lower), gate_span(upper), lower[1], upper[1])
jog(m18.span(0), m17.span(0), 8.8, 12.2, 9.7)                                 # DUMPN
jog(gate_span(dump_gates[0]), gate_span(dump_gates[1]), 9.12, 11.68, 10.1)     # DUMP
jog(gate_span(dumpn_gates[0]), gate_span(dumpn_gates[1]), 9.12, 11.68, 10.5)   # DUMPN
jog(m20.span(1), m19.span(1), 8.8, 12.2, 10.9)                                 # DUMPD
rect("Metal1", m3.strips[1][0], 8.5, m3.strips[1][2], 9.1)                     # B1, for its area

# VSS: follower drains, substrate tie, NMOS row rail
for x in (2.6, 5.2, 8.6):
    via("Via1", x, m29.strip_y(0), m1="h")
    vwire("Metal2", x, 1.0, m29.strip_y(0))
    via("Via2", x, 1.0)
via("Via1", 5.2, m31.strip_y(0), m1="h")
vwire("Metal2", 5.2, 1.0, 7.875)
via("Via1", 5.2, 7.875)
for x in (14.0, 16.2):
    via("Via1", x, 1.67)
    vwire("Metal2", x, 1.0, 1.67)
    via("Via2", x, 1.0)
rect("Metal1", 1.3, 7.7, 16.7, 8.05)
for device, index in ((m2, 0), (m8, 0), (m12, 0), (m14, 0), (m16, 0), (m18, 1)):
    left, _, right, _ = device.strips[index]
    rect("Metal1", left, 8.0, right, 8.7)

# VDD: PMOS rail, sources on both sides of it, well tie, riser from the track
rect("Metal1", 1.3, 13.1, 16.7, 13.45)
for device, index in ((m7, 0), (m11, 0), (m13, 0), (m15, 0), (m17, 1)):
    left, _, right, top_ = device.strips[index]
    rect("Metal1", left, top_ - 0.1, right, 13.2)
for device in (m5, *m6, m32, m30, m23, m24, m27):
    left, bottom, right, _ = device.strips[0]
    rect("Metal1", left, 13.4, right, bottom + 0.1)
rect("Metal1", 2.0, 12.8, 2.4, 13.2)
via("Via2", 5.95, 2.5)
vwire("Metal2", 5.95, 2.5, 13.275)
via("Via1", 5.95, 13.275)

# VDDL
via("Via1", *vddl_gate)
tab(*vddl_gate, "up")
vwire("Metal2", vddl_gate[0], 4.6, vddl_gate[1])
via("Via2", vddl_gate[0], 4.6)

# OPEN: one riser to the M7/M8 gates, a Metal3 run over to M2, M4 and M10
stack(6.625, 3.7, 2, 5)
vwire("Metal2", 6.625, 3.7, 11.4)
via("Via1", 6.625, 10.3)
via("Via2", 6.625, 11.4)
for x, y in open_gates[:2]:
    via("Via1", x, y)
    tab(x, y, "up")
    vwire("Metal2", x, y, 11.4)
    via("Via2", x, 11.4)
via("Via1", *open_gates[4])
tab(*open_gates[4], "down")
rect("Metal2", 8.07, 11.255, 8.33, 11.825)
via("Via2", 8.2, 11.4)
hwire("Metal3", 11.4, open_gates[0][0], 8.2)

# DUMP
via("Via2", 15.29, 5.5)
vwire("Metal2", 15.29, dump_gates[2][1], dump_gates[0][1])
via("Via1", *dump_gates[0])
via("Via1", *dump_gates[2])
tab(*dump_gates[2], "up")

# VSWL
via("Via1", *vswl_gates[0], m1="h")
pad("Metal1", *vswl_gates[0], 0.26, 0.35)
vwire("Metal2", vswl_gates[0][0], vswl_gates[0][1], 6.4)
via("Via2", vswl_gates[0][0], 6.4)
stack(*vswl_gates[1], 1, 3, m1="h")
pad("Metal1", *vswl_gates[1], 0.3, 0.3)

# VBD: one riser to the left end of the shared gate plate
via("Via2", 3.55, 7.3)
vwire("Metal2", 3.55, 7.3, vbd_gate[1])
via("Via1", 3.55, vbd_gate[1], m1="h")
rect("Metal1", vbd_gate[0], vbd_gate[1] - 0.1, 3.55, vbd_gate[1] + 0.1)

# SEL: M4 source and M1 gate, pin at the top edge
via("Via1", m4.strip_x(1), 8.85)
vwire("Metal2", m4.strip_x(1), 8.85, 11.85)
via("Via2", m4.strip_x(1), 11.85)
via("Via1", *sel_gate)
tab(*sel_gate, "up")
vwire("Metal2", sel_gate[0], sel_gate[1], HEIGHT)
via("Via2", sel_gate[0], 11.85)
hwire("Metal3", 11.85, m4.strip_x(1), sel_gate[0])

# OPENN: M7/M8 output over to the keeper gate
rect("Metal1", m8.strips[1][0], 9.08, openn_gate[0], 9.28)

# A: level shifter output, keeper, M11/M12 gates, M5 drain
via("Via1", m1.strip_x(1), 9.8)
vwire("Metal2", m1.strip_x(1), 9.8, 12.3)
via("Via1", m9.strip_x(0), 8.75)
tab(m9.strip_x(0), 8.75, "down")
via("Via1", m10.strip_x(0), 12.05)
tab(m10.strip_x(0), 12.05, "up")
vwire("Metal2", m9.strip_x(0), 8.75, 12.3)
rect("Metal1", 9.495, 10.895, a_gates[0][0] + 0.08, 11.105)
via("Via1", 9.6, 11.0)
vwire("Metal2", 9.6, 11.0, 12.3)
via("Via1", m5.strip_x(1), m5.strip_y(1))
rect("Metal1", m5.strips[1][0], 16.985, m5.strips[1][2], 17.3)
vwire("Metal2", m5.strip_x(1), 12.3, m5.strip_y(1))
for x in (m5.strip_x(1), m1.strip_x(1), m9.strip_x(0), 9.6):
    via("Via2", x, 12.3)
hwire("Metal3", 12.3, m5.strip_x(1), 9.6)

# B: M3 drain, M6 drains, M5 gate
via("Via1", m3.strip_x(0), 8.85)
vwire("Metal2", m3.strip_x(0), 8.85, m6[0].strip_y(1))
via("Via1", m3.strip_x(0), b_gate[1], m1="h")
via("Via1", m3.strip_x(0), m6[0].strip_y(1), m1="h")
rect("Metal1", m3.strip_x(0), m6[0].strips[1][1], m6[3].strips[1][2], m6[0].strips[1][3])

# E: keeper, inverters, GN driver gates. M28 is reached on Metal4 because the
# Metal2 columns under the PMOS row are taken.
rect("Metal1", m9.strips[1][0], 9.895, 9.5, 10.105)
rect("Metal1", m14.strips[1][0], 9.895, e_gates[0][0], 10.105)
stack(9.5, 10.0, 1, 3, m1="h")
via("Via1", 13.2, 10.0, m1="h")
via("Via2", 13.2, 10.0)
hwire("Metal3", 10.0, 9.5, 13.2)
via("Via1", *e_gates[2])
tab(*e_gates[2], "up")
vwire("Metal2", e_gates[2][0], e_gates[2][1], 7.85)
via("Via2", e_gates[2][0], 7.85)
via("Via2", 13.2, 7.85)
hwire("Metal3", 7.85, 13.2, e_gates[2][0])
vwire("Metal2", 13.2, 7.85, 10.0)
rect("Metal3", 13.055, 9.9, 13.345, 10.5)
via("Via3", 13.2, 10.35)
vwire("Metal4", 13.2, 10.35, e_gates[3][1] + 0.1)
hwire("Metal4", e_gates[3][1], 13.1, e_gates[3][0])
stack(*e_gates[3], 1, 4, m1="h")
tab(*e_gates[3], "right")

# D: M11/M12 output to the M13/M14 gates; M21 through a second contact under M14
rect("Metal1", m12.strips[1][0], 10.4, d_gates[0][0], 10.6)
via("Via1", *d_gates[2])
tab(*d_gates[2], "up")
vwire("Metal2", d_gates[2][0], 5.2, d_gates[2][1])
via("Via1", d_gates[2][0], 5.2, m1="h")
rect("Metal1", d_gates[2][0] - 0.1, 5.1, d_gates[3][0] + 0.08, 5.3)
rect("Metal1", d_gates[3][0] - 0.08, d_gates[3][1], d_gates[3][0] + 0.08, 5.3)

# DUMPN: M17/M18 output, M19/M20 gates, M22 and M24 gates
via("Via1", *dumpn_gates[2])
tab(*dumpn_gates[2], "up")
vwire("Metal2", dumpn_gates[2][0], dumpn_gates[2][1], 7.3)
via("Via1", dumpn_gates[2][0], 7.3, m1="h")
rect("Metal1", dumpn_gates[2][0], 7.2, m18.strip_x(0), 7.4)
via("Via1", m18.strip_x(0), 7.3, m1="h")
vwire("Metal2", m18.strip_x(0), 7.3, 8.75)
via("Via1", m18.strip_x(0), 8.75)
stack(m17.strip_x(0), 11.2, 1, 3)
via("Via1", dumpn_gates[1][0], 11.2)
via("Via2", dumpn_gates[1][0], 11.2)
rect("Metal2", dumpn_gates[1][0] - 0.1, 11.055, dumpn_gates[1][0] + 0.1, 11.775)
via("Via2", dumpn_gates[3][0], 11.2)
hwire("Metal3", 11.2, dumpn_gates[3][0], dumpn_gates[1][0])
vwire("Metal2", dumpn_gates[3][0], 11.2, dumpn_gates[3][1])
via("Via1", *dumpn_gates[3], m1="h")
tab(*dumpn_gates[3], "right")

# F: M15/M16 output to the M23 gate
via("Via1", m15.strip_x(1), 12.15)
vwire("Metal2", m15.strip_x(1), 12.15, 14.0)
via("Via2", m15.strip_x(1), 14.0)
via("Via2", f_gate[0], 14.0)
hwire("Metal3", 14.0, f_gate[0], m15.strip_x(1))
vwire("Metal2", f_gate[0], 14.0, f_gate[1])
via("Via1", *f_gate, m1="h")
tab(*f_gate, "right")

# DUMPD: M19/M20 output to the M27 gate
via("Via1", m19.strip_x(1), 12.15)
vwire("Metal2", m19.strip_x(1), 12.15, dumpd_gate[1])
via("Via1", m19.strip_x(1), dumpd_gate[1], m1="h")
rect("Metal1", m19.strip_x(1), dumpd_gate[1] - 0.105, dumpd_gate[0], dumpd_gate[1] + 0.105)

# GN1: M28 source to M27 drain
rect("Metal1", m28.strips[0][0], m28.strips[0][1], 15.0, m28.strips[0][3])
rect("Metal1", 14.8, m28.strips[0][1], 15.0, m27.strips[1][3])
rect("Metal1", 14.8, m27.strips[1][1], m27.strips[1][0] + 0.1, m27.strips[1][3])

# NLP: follower source, its well tie, M22 source, M30 drain
rect("Metal1", 9.5, 2.57, 10.4, 2.73)
rect("Metal1", 10.9, 2.2, m22.strips[1][2], 2.4)
rect("Metal1", m22.strips[1][0], 2.2, m22.strips[1][2], 2.7)
via("Via1", 10.7, 2.2)
vwire("Metal2", 10.7, 2.2, m30.strip_y(1))
rect("Metal1", m30.strips[1][0], m30.strips[1][1], 10.85, m30.strips[1][3])
via("Via1", 10.7, m30.strip_y(1), m1="h")

# NLN: follower source, its well tie, M25/M26 sources, M32 drain
rect("Metal1", m31.strips[1][0] - 1.0, m31.strips[1][1], m31.strips[1][0], m31.strips[1][3])
rect("Metal1", m31.strips[1][2] - 0.2, 6.78, m25.strips[1][2], 6.96)
rect("Metal1", m25.strips[1][0], 2.2, m25.strips[1][2], 6.96)
rect("Metal1", m26.strips[0][0], 2.2, m25.strips[1][2], 2.4)
rect("Metal1", m26.strips[0][0], 2.2, m26.strips[0][2], 2.7)
via("Via1", 8.75, m31.strip_y(1), m1="h")
vwire("Metal2", 8.75, m31.strip_y(1), m32.strip_y(1))
via("Via1", 8.75, m32.strip_y(1), m1="h")

# GP and GN: pins at the bottom edge, straight up under the tracks, then
# Metal4 above y = 10 um to the pull-ups and the caps
for x, net in ((12.65, "GP"), (15.72, "GN")):
    vwire("Metal2", x, 0.0, 10.7)
    label(net, "Metal2", x, 0.3, (x - 0.1, 0.0, x + 0.1, 0.6))
    stack(x, 10.7, 2, 4)
for y in (3.1, 4.1):
    via("Via1", 12.65, y)
via("Via1", 15.72, 3.1)
vwire("Metal4", 12.65, 10.7, m23.strip_y(1))
rect("Metal1", m23.strips[1][0], m23.strips[1][1], m24.strips[1][2], m23.strips[1][3])
stack(12.65, m23.strip_y(1), 1, 4, m1="h")
vwire("Metal4", 15.72, 10.7, 17.55)
rect("Metal4", 15.3, 17.305, 15.82, 17.595)
rect("Metal1", m28.strips[1][0], m28.strips[1][1], 15.86, m28.strips[1][3])
stack(15.72, m28.strip_y(1), 1, 4, m1="h")

# Gate caps over the PMOS: CGP (VDD over GP) on the left, CGN (GN over VSS) on the right
vdd_island = mim(1.8, 11.1, 5.95)
mim(11.1, 11.1, 15.4)

# CGP bottom plate on a Metal4 branch of GP, run under CGN where it sees VSS
hwire("Metal4", 10.7, 7.35, 12.65)
via("Via4", 7.35, 10.7)

# A VDD plate in Metal4 under CGP's bottom plate. Without it, OPEN, SEL and A in Metal3 below
# coupled 0.18 fF into GP, and each OPEN edge kicked the held GP of every section on by about
# 9 mV, which the section lines turned into a 0.9 LSB step on VOUT (doc/notes, layout-output-open-kick).
# It covers the whole plate but a notch round the plate's own via.
rect("Metal4", 1.2, 11.11, 7.6, 16.9)
rect("Metal4", 1.2, 10.5, 6.94, 11.11)

# CGN bottom plate from the VSS rail, CGP top plate from the VDD rail
via("Via1", 11.4, 7.875)
vwire("Metal2", 11.4, 7.875, 11.5)
stack(11.4, 11.5, 2, 5)
stack(5.95, 13.275, 2, 4)
vwire("Metal4", 5.95, 13.275, vdd_island)

# Tracks and pins. OPEN runs on Metal5 over a Metal4 VDD shield, so that the risers of GP, NLP
# and the bias lines, which cross it in Metal2, see the shield and not the clock (doc/notes,
# layout-output-open-kick). The shield reaches over DUMP, VSWL and VBD too, which OPEN's fringe
# reached past a narrower one, and is cut open round OPEN's own via stack.
for name, (bottom, top_) in TRACKS.items():
    metal = "Metal5" if name == "OPEN" else "Metal3"
    rect(metal, 0.0, bottom, WIDTH, top_)
    label(name, metal, 0.5, (bottom + top_) / 2, (0.0, bottom, WIDTH, top_))
rect("Metal4", 0.0, 2.2, 6.225, 7.8)
rect("Metal4", 6.225, 2.2, 7.025, 3.3)
rect("Metal4", 6.225, 4.1, 7.025, 7.8)
rect("Metal4", 7.025, 2.2, WIDTH, 7.8)
for x in (2.0, 9.0, 15.0):
    pad("Via3", x, 2.5, 0.19, 0.19)

# A VDD strip on Metal5 between OPEN and CGP's bottom plate, which is GP and also on Metal5: the
# extraction put 0.05 fF between the two across the 6.6 um gap.
rect("Metal5", 0.0, 4.3, WIDTH, 7.6)
for x in (2.0, 9.0, 15.0):
    pad("Via4", x, 6.0, 0.19, 0.19)

# and one below OPEN, towards the switch pairs' IOUT bus, which OPEN otherwise reached with 0.6 fF
rect("Metal5", 0.0, 0.0, WIDTH, 3.1)
for x in (2.0, 9.0, 15.0):
    pad("Via4", x, 2.65, 0.19, 0.19)
label("SEL", "Metal2", sel_gate[0], HEIGHT - 0.3, (sel_gate[0] - 0.1, HEIGHT - 0.6, sel_gate[0] + 0.1, HEIGHT))

# Flat, so that the kit's cell names (nmosHV, pmosHV$1, ...) cannot clash with
# those of other cells read into the same layout. Written under a temporary
# name first, so that a failed run leaves no partial file.
top.flatten(True)
out = os.path.join(os.environ.get("LAYOUT_DIR", "build/layout"), "brace_latch.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(out + ".part", options)
os.replace(out + ".part", out)
