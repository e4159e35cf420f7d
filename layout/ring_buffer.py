import os
import sys

import klayout.db as db

from devices import Canvas, Mosfet, box, tap

layout = db.Layout()
layout.dbu = 0.001
top = Canvas(layout, "ring_buffer")

# the outp half above the substrate tap on the axis, the outn half mirrored below it
NFET_Y = 0.0
PFET_Y = 2.3
NTAP_Y = 4.8
INPUT_X = 0.0
OUTPUT_X = 2.05
LEFT = -0.18
RIGHT = 5.9

n_input = Mosfet(layout, "n", 0.9, 0.15, 2, threshold="lvt")
p_input = Mosfet(layout, "p", 2.5, 0.35, 2, threshold="lvt")
n_output = Mosfet(layout, "n", 3, 0.15, 4, threshold="lvt")
p_output = Mosfet(layout, "p", 5, 0.35, 4, threshold="lvt")

# supplies
substrate = tap(top, "p", 0.0, -0.205, RIGHT - 0.7, 0.205)
well_taps = [tap(top, "n", 0.0, sign * NTAP_Y - 0.205, RIGHT, sign * NTAP_Y + 0.205, well=False) for sign in (1, -1)]
rail = top.rect("m1", box(well_taps[0].right - 0.4, well_taps[1].bottom, well_taps[0].right, well_taps[0].top))
for sign in (1, -1):
    top.rect("nwell", box(LEFT, sign * (PFET_Y + 0.37), RIGHT + 0.18, sign * (NTAP_Y + 0.385)))


def shift(nfet, pfet):
    return pfet.columns[-2].center().x - nfet.columns[-2].center().x


def half(sign, input_name, output_name):
    """One input inverter into one output inverter; sign -1 mirrors the half below the axis."""

    def place(device, x, distance, flip):
        if sign > 0:
            return device.place(top, x, distance, flip_y=flip)
        return device.place(top, x, -distance - device.bbox.height(), flip_y=not flip)

    # each inverter's nfet lines up with its pfet on their last drain columns
    first_n = place(n_input, INPUT_X + shift(n_input, p_input), NFET_Y, False)
    first_p = place(p_input, INPUT_X, PFET_Y, True)
    second_n = place(n_output, OUTPUT_X + shift(n_output, p_output), NFET_Y, False)
    second_p = place(p_output, OUTPUT_X, PFET_Y, True)

    # gates of each inverter joined between the rows
    joins = []
    for nfet, pfet in ((first_n, first_p), (second_n, second_p)):
        low, high = sorted((nfet.gate, pfet.gate), key=lambda rect: rect.center().y)
        left = max(nfet.gate.left, pfet.gate.left)
        right = min(nfet.gate.right, pfet.gate.right)
        joins.append(top.rect("m1", box(left, low.bottom, right, high.top)))
    middle = joins[0].center().y

    # input from the left edge
    entry = top.rect("m1", box(LEFT, first_p.gate.bottom, first_p.gate.left + 0.1, first_p.gate.top))
    top.label("m1", input_name, box(LEFT, entry.bottom, LEFT + 0.3, entry.top))

    # first drains up to the output inverter's gates
    drain_x = first_n.drain.center().x
    top.wire("m2", drain_x, first_n.drain.center().y, drain_x, first_p.drain.center().y, 0.26)
    via_x = joins[1].left + 0.25
    top.wire("m2", drain_x, middle, via_x, middle, 0.26)
    top.via("m1", "m2", via_x, middle)

    # output drains out to the right edge over the supply rail
    out_x = second_n.drain.right - 0.16
    top.wire("m2", out_x, second_n.drain.center().y, out_x, second_p.drain.center().y, 0.26)
    stub = top.rect("m2", box(out_x - 0.13, middle - 0.13, RIGHT + 0.18, middle + 0.13))
    top.label("m2", output_name, box(stub.right - 0.3, stub.bottom, stub.right, stub.top))
    return (first_n, second_n), (first_p, second_p)


# both halves, each row under one implant because the gaps between devices are narrower than the implant spacing
for sign, input_name, output_name in ((1, "inp", "outp"), (-1, "inn", "outn")):
    for row, implant in zip(half(sign, input_name, output_name), ("nsdm", "psdm")):
        extent = db.DBox()
        for device in row:
            extent += device.diff
        top.rect(implant, box(extent.left - 0.125, extent.bottom - 0.125, extent.right + 0.125, extent.top + 0.125))

# ports
top.label("m1", "vss", substrate)
top.label("m1", "vreg", rail)

os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
layout.write(sys.argv[1])
