"""Draws brace_clock, the latches' clock shifter and OPEN buffer, at the left end of the output row."""

import os
import sys
from pathlib import Path

import pya

# Outline and row tracks, um
WIDTH = 14.2
HEIGHT = 10.45
TRACKS = {"VSS": (0.5, 1.5), "VDD": (2.0, 3.0), "OPEN": (3.5, 3.9), "VDDL": (4.4, 4.8)}

# Device rows: NMOS tops and PMOS bottoms face the gap that the OPEN track crosses.
# M2 is 4 um tall, and its gate oxide reaches 0.52 um below it, which sets the NMOS top.
NMOS_TOP = 4.55
PMOS_BOTTOM = 5.8
GAP = (NMOS_TOP + PMOS_BOTTOM) / 2
PTAP_BOTTOM = 0.3
NTAP_BOTTOM = PMOS_BOTTOM + 2.35

# Device columns
X_SHIFT = 1.3  # M2 under M4
X_SHIFT_N = 3.3  # M1 under M3
X_FIRST = 5.0  # M6 under M5
X_SECOND = 7.1  # M8 under M7
X_OUTPUT = 8.9  # M10 under M9
PITCH = 0.83  # finger pitch of a 0.45 um gate

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
    "Metal2.pin": (10, 2), "Metal2.label": (10, 25), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("brace_clock")


def dbu(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, dbu(x), dbu(y))))


def contact(x, y):
    """A poly contact and its Metal1 pad, centred on (x, y). The caller draws the poly."""
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(name, w, l, x, y, ng=1):
    place(name, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)


def nmos(w, l, x, ng=1):
    mos("nmosHV", w, l, x, NMOS_TOP - w / ng, ng)


def pmos(w, l, x, ng=1):
    mos("pmosHV", w, l, x, PMOS_BOTTOM, ng)


def build():
    # Level shifter
    nmos(4, 0.45, X_SHIFT)
    nmos(2, 0.45, X_SHIFT_N)
    # M3 and M4 are turned a quarter so that their 3 um gates run upwards, each above
    # the NMOS whose drain it shares.
    place("pmosHV", {"w": "0.3u", "l": "3u", "ng": "1"}, X_SHIFT + 1.13, PMOS_BOTTOM, 1)
    place("pmosHV", {"w": "0.3u", "l": "3u", "ng": "1"}, X_SHIFT_N + 0.3, PMOS_BOTTOM, 1)

    # Buffer chain
    nmos(0.3, 0.8, X_FIRST)
    pmos(0.5, 0.8, X_FIRST)
    nmos(0.7, 0.45, X_SECOND)
    pmos(1.5, 0.45, X_SECOND)
    # The output pair gets four fingers each, so that its drains line up across the gap
    # and reach the OPEN track with one short via stack each.
    nmos(3, 0.45, X_OUTPUT, ng=4)
    pmos(6, 0.45, X_OUTPUT, ng=4)

    # Taps
    tap_left, tap_right = X_SHIFT_N - 0.4, X_OUTPUT + 3.62
    place("ptap1", {"w": f"{tap_right - tap_left:.2f}u", "l": "1u"}, tap_left, PTAP_BOTTOM)
    place("ntap1", {"w": f"{tap_right - X_FIRST:.2f}u", "l": "1u"}, X_FIRST, NTAP_BOTTOM)
    # The taps' Metal1 stops 0.21 um short of their ends; widen it under the end leads
    # to avoid slivers where a lead meets it.
    box("Metal1", tap_right - 0.6, PTAP_BOTTOM + 0.03, tap_right - 0.07, PTAP_BOTTOM + 0.97)
    box("Metal1", X_FIRST + 0.07, NTAP_BOTTOM + 0.03, X_FIRST + 0.6, NTAP_BOTTOM + 0.97)
    box("Metal1", tap_right - 0.6, NTAP_BOTTOM + 0.03, tap_right - 0.07, NTAP_BOTTOM + 0.97)

    # Wells and implants
    box("NWell", 1.5, NMOS_TOP + 0.62, X_OUTPUT + 4.24, PMOS_BOTTOM + 3.68 + 0.62)
    box("ThickGateOx", 1.0, 0.0, WIDTH - 1.0, HEIGHT)
    # One pSD over neighbouring PMOS, whose own implants would leave gaps under 0.31 um
    box("pSD", X_SHIFT + 0.43, PMOS_BOTTOM - 0.18, X_SHIFT_N + 0.7, PMOS_BOTTOM + 3.86)
    box("pSD", X_FIRST - 0.18, PMOS_BOTTOM - 0.4, X_OUTPUT + 3.8, PMOS_BOTTOM + 1.9)

    # Row tracks
    # OPEN runs on Metal5 over a Metal4 VDD shield, so that the row's gate and bias risers, which
    # cross it in Metal2, see the shield and not the clock
    for net, (bottom, top_edge) in TRACKS.items():
        metal = "Metal5" if net == "OPEN" else "Metal3"
        box(metal, 0.0, bottom, WIDTH, top_edge)
        box(f"{metal}.pin", 0.0, bottom, WIDTH, top_edge)
        label(f"{metal}.label", net, WIDTH / 2, (bottom + top_edge) / 2)

    # CLK from the top edge to M2's source and M1's gate
    box("Metal2", 1.0, 1.77, 1.3, HEIGHT)
    box("Metal2.pin", 1.0, HEIGHT - 0.5, 1.3, HEIGHT)
    label("Metal2.label", "CLK", 1.15, HEIGHT - 0.25)
    box("Metal2", 1.0, 1.77, X_SHIFT_N + 0.66, 2.07)
    box("Metal1", X_SHIFT + 0.045, 1.775, X_SHIFT + 0.255, 2.065)
    via1(X_SHIFT + 0.15, 1.92)
    box("GatPoly", X_SHIFT_N + 0.34, 1.69, X_SHIFT_N + 0.79, NMOS_TOP - 2.0)
    contact(X_SHIFT_N + 0.5, 1.92)
    via1(X_SHIFT_N + 0.5, 1.92)

    # VDDL to M2's gate, contacted above the device
    y_vddl = NMOS_TOP + 0.38
    box("GatPoly", X_SHIFT + 0.30, NMOS_TOP + 0.07, X_SHIFT + 0.79, y_vddl + 0.15)
    contact(X_SHIFT + 0.45, y_vddl)
    via1(X_SHIFT + 0.45, y_vddl)
    box("Metal2", X_SHIFT + 0.305, 3.45, X_SHIFT + 0.595, y_vddl + 0.21)
    via2(X_SHIFT + 0.45, 4.6)

    # CLKH: M2's drain up to M4's drain, then on Metal3 to M3's gate and the first inverter
    y_clkh = 5.25
    x_clkh = X_SHIFT + 0.98
    box("Metal1", X_SHIFT + 0.83, NMOS_TOP, X_SHIFT + 1.13, PMOS_BOTTOM + 0.23)
    via1(x_clkh, y_clkh)
    box("Metal2", X_SHIFT + 0.835, y_clkh - 0.25, X_SHIFT + 1.16, y_clkh + 0.25)
    via2(x_clkh, y_clkh)
    box("Metal3", X_SHIFT + 0.8, y_clkh - 0.17, X_FIRST + 0.95, y_clkh + 0.17)

    x_gate3, y_gate3 = X_SHIFT_N - 0.22, PMOS_BOTTOM + 1.15
    box("GatPoly", X_SHIFT_N - 0.37, y_gate3 - 0.15, X_SHIFT_N, y_gate3 + 0.15)
    contact(x_gate3, y_gate3)
    via1(x_gate3, y_gate3)
    box("Metal2", x_gate3 - 0.145, y_clkh - 0.17, x_gate3 + 0.145, y_gate3 + 0.21)
    via2(x_gate3, y_clkh)

    # CLKHN: M1's drain up to M3's drain, then back to M4's gate
    box("Metal1", X_SHIFT_N, NMOS_TOP, X_SHIFT_N + 0.3, PMOS_BOTTOM + 0.23)
    x_gate4, y_gate4 = X_SHIFT + 1.48, PMOS_BOTTOM + 0.55
    box("GatPoly", X_SHIFT + 1.13, y_gate4 - 0.15, x_gate4 + 0.15, y_gate4 + 0.15)
    contact(x_gate4, y_gate4)
    box("Metal1", X_SHIFT + 1.34, PMOS_BOTTOM - 0.1, X_SHIFT + 1.64, y_gate4 + 0.16)
    box("Metal1", X_SHIFT + 1.34, PMOS_BOTTOM - 0.1, X_SHIFT_N + 0.3, PMOS_BOTTOM + 0.2)

    # Inverter gates: each N and P gate is one poly line across the gap
    for x, l in ((X_FIRST, 0.8), (X_SECOND, 0.45)):
        box("GatPoly", x + 0.34, NMOS_TOP, x + 0.34 + l, PMOS_BOTTOM)
    for finger in range(4):
        x = X_OUTPUT + 0.34 + finger * PITCH
        box("GatPoly", x, NMOS_TOP, x + 0.45, PMOS_BOTTOM)
    box("GatPoly", X_OUTPUT - 0.35, GAP - 0.15, X_OUTPUT + 0.34 + 3 * PITCH + 0.45, GAP + 0.15)

    # CLKH onto the first inverter
    x_gate = X_FIRST + 0.74
    contact(x_gate, GAP)
    via1(x_gate, GAP)
    box("Metal2", x_gate - 0.16, GAP - 0.16, x_gate + 0.16, y_clkh + 0.25)
    via2(x_gate, y_clkh)

    # A and B: each drain pair joins across the gap and runs on to the next gate
    drain_a = X_FIRST + 1.25
    box("Metal1", drain_a, NMOS_TOP, drain_a + 0.16, PMOS_BOTTOM)
    contact(X_SECOND + 0.54, GAP)
    box("Metal1", drain_a, GAP - 0.16, X_SECOND + 0.7, GAP + 0.16)

    drain_b = X_SECOND + 0.90
    box("Metal1", drain_b, NMOS_TOP, drain_b + 0.16, PMOS_BOTTOM)
    contact(X_OUTPUT - 0.2, GAP)
    box("Metal1", drain_b, GAP - 0.16, X_OUTPUT - 0.04, GAP + 0.16)

    # OPEN: both output drains drop onto the track
    y_open = sum(TRACKS["OPEN"]) / 2
    holes = []
    for finger in (1, 3):
        x = X_OUTPUT + 0.07 + finger * PITCH
        box("Metal1", x, NMOS_TOP, x + 0.16, PMOS_BOTTOM)
        box("Metal1", x - 0.05, y_open - 0.15, x + 0.21, y_open + 0.15)
        via1(x + 0.08, y_open)
        via2(x + 0.08, y_open)
        for cut, metal in (("Via3", "Metal3"), ("Via4", "Metal4")):
            box(cut, x + 0.08 - 0.095, y_open - 0.095, x + 0.08 + 0.095, y_open + 0.095)
            box(metal, x + 0.08 - 0.19, y_open - 0.19, x + 0.08 + 0.19, y_open + 0.19)
        holes.append(x + 0.08)

    # the shield: VDD on Metal4 from the VDD track up past OPEN, open above each OPEN stack
    left = 0.0
    for x in holes:
        box("Metal4", left, 2.2, x - 0.4, 4.2)
        box("Metal4", x - 0.4, 2.2, x + 0.4, y_open - 0.4)
        left = x + 0.4
    box("Metal4", left, 2.2, WIDTH, 4.2)
    for x in (2.0, 5.0, 12.8):
        box("Via3", x - 0.095, 2.405, x + 0.095, 2.595)
    box("Metal2", X_OUTPUT + 0.85, y_open - 0.15, X_OUTPUT + 2.77, y_open + 0.15)

    # VSS: sources down to the ptap, which meets the track through via stacks
    y_vss = sum(TRACKS["VSS"]) / 2
    sources_n = [X_SHIFT_N + 0.90, X_FIRST + 0.07, X_SECOND + 0.07] + [X_OUTPUT + 0.07 + k * PITCH for k in (0, 2, 4)]
    for x in sources_n:
        box("Metal1", x, PTAP_BOTTOM + 0.9, x + 0.16, NMOS_TOP - 0.2)
    for x in (X_SHIFT_N + 0.5, X_FIRST + 0.74, X_SECOND + 0.54, X_OUTPUT + 0.98, X_OUTPUT + 2.64):
        via1(x, y_vss)
        box("Metal2", x - 0.2, y_vss - 0.2, x + 0.2, y_vss + 0.2)
        via2(x, y_vss)

    # VDD: sources up to the ntap; a Metal2 strap takes it down to the track
    sources_p = [X_FIRST + 0.07, X_SECOND + 0.07] + [X_OUTPUT + 0.07 + k * PITCH for k in (0, 2, 4)]
    for x in sources_p:
        box("Metal1", x, PMOS_BOTTOM + 0.3, x + 0.16, NTAP_BOTTOM + 0.1)
    box("Metal1", X_SHIFT + 0.83, PMOS_BOTTOM + 3.3, X_FIRST + 0.6, PMOS_BOTTOM + 3.68)
    x_strap = X_FIRST + 1.75
    box("Metal2", x_strap - 0.15, 2.1, x_strap + 0.15, NTAP_BOTTOM + 0.9)
    for y in (2.3, 2.71):
        via2(x_strap, y)
    for y in (NTAP_BOTTOM + 0.3, NTAP_BOTTOM + 0.71):
        via1(x_strap, y)


def output_path():
    folder = os.environ.get("LAYOUT_DIR")
    if folder:
        return Path(folder) / "brace_clock.gds"
    return Path.cwd() / "build" / "layout" / "brace_clock.gds"


try:
    build()
    path = output_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    partial.replace(path)
    print(f"wrote {path}: {WIDTH} x {HEIGHT} um")
except Exception as error:
    print(f"clock.py: {error}", file=sys.stderr)
    sys.exit(1)
