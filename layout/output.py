"""brace_output: the latches' clock and 19 latch and switch slices in a row, drawn with KLayout."""

import os
from pathlib import Path

import pya

OUT = Path(os.environ.get("LAYOUT_DIR", "build/layout"))
SECTIONS = 19
UNITS = [1, 2, 4, 8] + [16] * 15

# switch pair, one 0.3 um finger a unit
SWITCH_L = "0.6u"
FINGER_W = 0.3
GATE_PITCH = 0.98

# layers
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = \
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
TEXT_LAYERS = [(layer, 25) for layer in (8, 10, 30, 50, 67, 126)]

# Heights in the switch region below each latch, y = 0 at the latches' bottom edge. SWP's gate
# bar is on top, towards GP; SWN's is below, and the source bus S runs between the two rows. Each
# bar stands 0.5 um off its diffusion, so that the gate contact's Metal1 clears the strips there.
Y_IOUT_TRACK = (-1.2, -0.6)
Y_IOUT_BUS = (-1.9, -1.6)
Y_SWP = -3.4
Y_S_BUS = (-4.3, -4.0)
Y_SWN = -4.9
Y_VSS_BUS = (-6.4, -6.1)
Y_TAP = (-7.6, -6.6)
Y_VDD_TRACK = (-7.5, -6.7)
Y_VSS_TRACK = (-8.8, -8.0)
Y_NWELL = (-7.9, -2.3)
Y_THICK_OXIDE = (-5.6, -2.3)
Y_BOTTOM = -9.4

# the latches' Metal3 tracks that the straps in Metal4 reach
Y_LATCH_VSS = 1.0
Y_LATCH_VDD = 2.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(spec):
    return layout.layer(*spec)


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, spec, text, x, y):
    cell.shapes(layer(TEXT[spec])).insert(pya.DText(text, pya.DTrans(x, y)))


def via(cell, cut, lower, upper, x, y, pad=0.2):
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        rect(cell, metal, x - pad, y - pad, x + pad, y + pad)


def read_cell(name):
    """One drawn leaf from its own GDS, its labels taken off: the top cell carries the ports, and
    Magic would join equal labels of the 19 latches once the row is flattened."""
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(OUT / f"{name}.gds"), options)
    cell = layout.cell(name)
    if cell is None or cell.cell_index() in before:
        raise RuntimeError(f"{OUT / name}.gds holds no cell {name}")
    for spec in TEXT_LAYERS:
        cell.shapes(layer(spec)).clear()
    return cell


def pins(found):
    """Each label of the leaf's GDS with the box of its pin shape, or else of the metal under it."""
    source = pya.Layout()
    source.read(str(OUT / f"{found}.gds"))
    top = source.cell(found)
    boxes = {}
    for metal, text in TEXT.items():
        index = source.find_layer(*text)
        if index is None:
            continue
        shapes = []
        for purpose in (2, 0):
            drawn = source.find_layer(metal[0], purpose)
            if drawn is not None:
                shapes.append([polygon for polygon in pya.Region(top.begin_shapes_rec(drawn)).each_merged()])
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            for polygons in shapes:
                under = [polygon.bbox() for polygon in polygons if polygon.inside(point)]
                if under:
                    boxes[shape.text.string] = (metal, under[0].to_dtype(source.dbu))
                    break
    return boxes


def place(fingers, target, low, high):
    """Origin and crossing side of a switch device inside [low, high] whose gate bar can take a
    contact at `target`: on the bar, and clear of the strips whose stubs cross the bar. The stubs
    of one parity cross it; the other parity's leave the other way. Nearest the middle wins."""
    width = 0.3 + fingers * GATE_PITCH
    span = (fingers - 1) * GATE_PITCH + 0.6
    best = None
    for step in range(round((high - width - low) / 0.005) + 1):
        origin = round(low + step * 0.005, 3)
        if not origin + 0.49 <= target <= origin + 0.19 + span:
            continue
        for crossing in (0, 1):
            centres = [x + 0.08 for x, side in strips(origin, fingers) if side == crossing]
            if min(abs(target - centre) for centre in centres) < 0.46:
                continue
            distance = abs(origin + width / 2 - (low + high) / 2)
            if best is None or distance < best[2]:
                best = (origin, crossing, distance)
    if best is None:
        raise RuntimeError(f"no {fingers}-finger switch can take its gate contact at x = {target:.2f}")
    return best[0], best[1]


def free_spot(start, taken, low, high):
    """The first x on either side of `start`, 1.2 um steps, at least 0.8 um from every riser taken."""
    for step in range(1, 12):
        for x in (start + 1.2 * step, start - 1.2 * step):
            if low <= x <= high and min(abs(x - other) for other in taken) >= 0.8:
                return x
    raise RuntimeError(f"no room for a riser near x = {start:.2f}")


def strips(origin, fingers):
    """x of each source and drain strip's Metal1, left edge, and which side it is."""
    return [(origin + 0.07 + k * GATE_PITCH, k % 2) for k in range(fingers + 1)]


def switch(cell, k, x0, width, gp_x, gn_x):
    units = UNITS[k]
    device = layout.create_cell("pmosHV", "SG13_dev",
                                {"w": f"{units * FINGER_W:.2f}u", "l": SWITCH_L, "ng": str(units)})
    if device is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH")
    low, high = x0 + 1.0, x0 + width - 1.0
    swp, gp_side = place(units, gp_x, low, high)
    swn, gn_side = place(units, gn_x, low, high)
    for origin, y in ((swp, Y_SWP), (swn, Y_SWN)):
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(origin, y)))
    span = (units - 1) * GATE_PITCH + 0.6
    swp_strips = [(x, "IOUT" if side == gp_side else "S") for x, side in strips(swp, units)]
    swn_strips = [(x, "VSS" if side == gn_side else "S") for x, side in strips(swn, units)]

    # SWP: sources down to S, drains up over the gate bar to IOUT
    for x, net in swp_strips:
        if net == "S":
            rect(cell, METAL1, x, Y_S_BUS[0], x + 0.16, Y_SWP + 0.3)
        else:
            rect(cell, METAL1, x, Y_SWP, x + 0.16, Y_IOUT_BUS[1])
    rect(cell, GATPOLY, swp + 0.34, Y_SWP + 0.48, swp + 0.34 + span, Y_SWP + 1.1)

    # SWN: sources up to S, drains down over the gate bar to VSS
    for x, net in swn_strips:
        if net == "S":
            rect(cell, METAL1, x, Y_SWN, x + 0.16, Y_S_BUS[1])
        else:
            rect(cell, METAL1, x, Y_VSS_BUS[0], x + 0.16, Y_SWN + 0.3)
    rect(cell, GATPOLY, swn + 0.34, Y_SWN - 0.8, swn + 0.34 + span, Y_SWN - 0.18)

    # buses in Metal1, stretched to where their risers stand
    s_x = free_spot(gn_x, [gp_x, gn_x], low, high)
    iout_x = free_spot(gp_x, [gp_x, gn_x], low, high)
    vss_x = free_spot(s_x, [s_x], low, high)
    ends = [x + 0.08 for x, _ in swp_strips + swn_strips]
    rect(cell, METAL1, min(ends + [s_x]) - 0.2, Y_S_BUS[0], max(ends + [s_x]) + 0.2, Y_S_BUS[1])
    ends = [x + 0.08 for x, net in swp_strips if net == "IOUT"]
    rect(cell, METAL1, min(ends + [iout_x]) - 0.2, Y_IOUT_BUS[0], max(ends + [iout_x]) + 0.2, Y_IOUT_BUS[1])
    ends = [x + 0.08 for x, net in swn_strips if net == "VSS"]
    rect(cell, METAL1, min(ends + [vss_x]) - 0.2, Y_VSS_BUS[0], max(ends + [vss_x]) + 0.2, Y_VSS_BUS[1])

    # gates: a contact on each bar under the latch's GP or GN pin, and a Metal2 riser up to it
    for y, x, name in ((Y_SWP + 0.95, gp_x, f"GP{k}"), (Y_SWN - 0.65, gn_x, f"GN{k}")):
        rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        via(cell, VIA1, METAL1, METAL2, x, y)
        rect(cell, METAL2, x - 0.13, y, x + 0.13, 0.3)
        label(cell, METAL2, name, x, y / 2)

    # S down to the section pin at the bottom edge
    via(cell, VIA1, METAL1, METAL2, s_x, sum(Y_S_BUS) / 2)
    rect(cell, METAL2, s_x - 0.13, Y_BOTTOM, s_x + 0.13, sum(Y_S_BUS) / 2)
    label(cell, METAL2, f"S{k}", s_x, Y_BOTTOM + 0.2)

    # IOUT and VSS up and down to their tracks
    via(cell, VIA1, METAL1, METAL2, iout_x, sum(Y_IOUT_BUS) / 2)
    via(cell, VIA2, METAL2, METAL3, iout_x, sum(Y_IOUT_TRACK) / 2)
    rect(cell, METAL2, iout_x - 0.13, sum(Y_IOUT_BUS) / 2, iout_x + 0.13, sum(Y_IOUT_TRACK) / 2)
    via(cell, VIA1, METAL1, METAL2, vss_x, sum(Y_VSS_BUS) / 2)
    via(cell, VIA2, METAL2, METAL3, vss_x, sum(Y_VSS_TRACK) / 2)
    rect(cell, METAL2, vss_x - 0.13, sum(Y_VSS_TRACK) / 2, vss_x + 0.13, sum(Y_VSS_BUS) / 2)

    # well tie on VDD along the slice, and the well and thick oxide made one strip
    tap_width = width - 2.4
    tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_width:.2f}u", "l": "1u"})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x0 + 1.2, Y_TAP[0])))
    rect(cell, NWELL, x0, Y_NWELL[0], x0 + width, Y_NWELL[1])
    rect(cell, THICK_OXIDE, x0, Y_THICK_OXIDE[0], x0 + width, Y_THICK_OXIDE[1])
    taken = [s_x, vss_x]
    for x in (x0 + 2.0, x0 + width / 2, x0 + width - 2.0):
        if min(abs(x - other) for other in taken) > 0.8:
            via(cell, VIA1, METAL1, METAL2, x, sum(Y_TAP) / 2)
            via(cell, VIA2, METAL2, METAL3, x, sum(Y_TAP) / 2)

    # tracks along the row, and straps in Metal4 up to the latch's VSS and VDD
    for track in (Y_IOUT_TRACK, Y_VDD_TRACK, Y_VSS_TRACK):
        rect(cell, METAL3, x0, track[0], x0 + width, track[1])
    for x, track, top in ((x0 + 1.5, Y_VSS_TRACK, Y_LATCH_VSS), (x0 + width - 1.5, Y_VDD_TRACK, Y_LATCH_VDD)):
        via(cell, VIA3, METAL3, METAL4, x, sum(track) / 2)
        via(cell, VIA3, METAL3, METAL4, x, top)
        rect(cell, METAL4, x - 0.2, sum(track) / 2, x + 0.2, top)


def main():
    clock = read_cell("brace_clock")
    latch = read_cell("brace_latch")
    clock_pins, latch_pins = pins("brace_clock"), pins("brace_latch")
    for name in ("SEL", "GP", "GN", "VDD", "VSS", "VDDL", "DUMP", "VSWL", "VBD"):
        if name not in latch_pins:
            raise RuntimeError(f"brace_latch.gds has no label {name} on its metal")
    if "CLK" not in clock_pins:
        raise RuntimeError("brace_clock.gds has no label CLK on its metal")
    # the tracks span each leaf's whole width, and nothing lies left of its origin
    for cell in (clock, latch):
        if abs(cell.dbbox().left) > 1e-6:
            raise RuntimeError(f"{cell.name} starts at x = {cell.dbbox().left:.3f}, not at its origin")
    width = latch.dbbox().width()
    clock_width = clock.dbbox().width()

    top = layout.create_cell("brace_output")
    top.insert(pya.DCellInstArray(clock.cell_index(), pya.DTrans(0, 0)))
    metal, box = clock_pins["CLK"]
    rect(top, metal, box.left, box.top - 0.4, box.right, box.top)
    label(top, metal, "CLK", box.center().x, box.top - 0.2)

    # slices left to right in the order of the array's section pins, S0 nearest the clock
    for k in range(SECTIONS):
        x0 = clock_width + k * width
        top.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(x0, 0)))
        metal, box = latch_pins["SEL"]
        rect(top, metal, x0 + box.left, box.top - 0.4, x0 + box.right, box.top)
        label(top, metal, f"SEL{k}", x0 + box.center().x, box.top - 0.2)
        gp_x = x0 + latch_pins["GP"][1].center().x
        gn_x = x0 + latch_pins["GN"][1].center().x
        switch(top, k, x0, width, gp_x, gn_x)

    # row ports: the latches' tracks and IOUT at the load's end
    end = clock_width + SECTIONS * width
    for name in ("VDD", "VSS", "VDDL", "DUMP", "VSWL", "VBD"):
        metal, box = latch_pins[name]
        rect(top, metal, end - 1.0, box.bottom, end, box.top)
        label(top, metal, name, end - 0.5, box.center().y)
    rect(top, METAL3, end, Y_IOUT_TRACK[0], end + 2.0, Y_IOUT_TRACK[1])
    label(top, METAL3, "IOUT", end + 1.0, sum(Y_IOUT_TRACK) / 2)

    bounds = top.dbbox()
    print(f"output {bounds.width():.3f} x {bounds.height():.3f} um, slice {width:.3f} um")
    OUT.mkdir(parents=True, exist_ok=True)
    top.write(str(OUT / "brace_output.gds"))


main()
