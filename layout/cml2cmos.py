import os
import sys

import klayout.db as db

from devices import Canvas, Mosfet, box, tap

layout = db.Layout()
layout.dbu = 0.001
top = Canvas(layout, "cml2cmos")

# tail, then the pair and the first and second inverters' nfets in one row
tail = Mosfet(layout, "n", 30, 1, 3).place(top, 0, -0.7)
row = 5.5 - 0.7
m1 = Mosfet(layout, "n", 4, 0.15, 1).place(top, 5.2, row)
m2 = Mosfet(layout, "n", 4, 0.15, 1).place(top, 6.67, row)
mn1 = Mosfet(layout, "n", 1, 0.15, 1).place(top, 8.34, row)
mn2 = Mosfet(layout, "n", 2, 0.15, 1).place(top, 9.81, row)

# pfets above, flipped so that their gates face the nfets' gates
prow = 10.8
m3 = Mosfet(layout, "p", 8, 0.15, 1).place(top, 5.2, prow, flip_y=True)
m4 = Mosfet(layout, "p", 8, 0.15, 1).place(top, 6.67, prow, flip_y=True)
mp1 = Mosfet(layout, "p", 5, 0.15, 1).place(top, 8.34, prow, flip_y=True)
mp2 = Mosfet(layout, "p", 6, 0.15, 1).place(top, 9.81, prow, flip_y=True)
pfets = (m3, m4, mp1, mp2)

# one implant over each row, because the gaps between devices are narrower than the implant spacing
for devices, implant in (((m1, m2, mn1, mn2), "nsdm"), (pfets, "psdm")):
    extent = db.DBox()
    for device in devices:
        extent += device.diff
    top.rect(implant, box(extent.left - 0.125, extent.bottom - 0.125, extent.right + 0.125, extent.top + 0.125))

# supplies
right = mn2.bbox.right
substrate = tap(top, "p", 0, -1.15, right, -0.74)
top.rect("m1", box(tail.source.left, substrate.bottom, tail.source.right, tail.source.top))
for device in (mn1, mn2):
    column = device.columns[0]
    top.rect("m1", box(column.left, substrate.bottom, column.right, device.source.top))
ntap_bottom = max(device.source.top for device in pfets) + 0.3
well_tap = tap(top, "n", m3.bbox.left, ntap_bottom, right, ntap_bottom + 0.41, well=False)
for device in pfets:
    column = device.columns[0]
    top.rect("m1", box(column.left, device.source.bottom, column.right, well_tap.top))
top.rect("nwell", box(m3.bbox.left - 0.3, min(d.diff.bottom for d in pfets) - 0.18, right + 0.3, ntap_bottom + 0.59))

# tail node
pair_source = top.rect("m1", box(m1.source.left, m1.source.bottom, m2.source.right, m1.source.top))
tail_x = (m1.source.right + m2.source.left) / 2
top.via("m1", "m2", tail_x, pair_source.center().y, columns=1, rows=1)
top.rect("m2", box(tail.drain.left, tail.drain.bottom, tail_x + 0.13, tail.drain.top))

# mirror: m1 and m3 drains, both pfet gates
mirror_x = m1.drain.center().x
top.wire("m2", mirror_x, m1.drain.center().y, mirror_x, m3.drain.center().y, 0.26)
gates = top.rect("m1", box(m3.gate.left, m3.gate.bottom, m4.gate.right, m3.gate.top))
top.via("m1", "m2", mirror_x, gates.center().y)


def drive(nfet, pfet, next_nfet, next_pfet, stub_offset, y):
    """One stage's joined drains into the next stage's joined gates, over a stub at height y."""
    drain_x = nfet.drain.center().x
    top.wire("m2", drain_x, nfet.drain.center().y, drain_x, pfet.drain.center().y, 0.26)
    gate_x = next_nfet.gate.center().x
    top.wire("m1", gate_x, next_nfet.gate.center().y, gate_x, next_pfet.gate.center().y, 0.29)
    stub_x = gate_x - stub_offset
    top.wire("m1", stub_x, y, gate_x, y, 0.3)
    top.via("m1", "m2", stub_x, y)
    top.wire("m2", drain_x, y, stub_x, y, 0.26)


# amp into the first inverter, square into the second
drive(m2, m4, mn1, mp1, 0.575, 8.5)
drive(mn1, mp1, mn2, mp2, 0.645, 9.0)

# output
out_x = mn2.drain.center().x
output = top.wire("m2", out_x, mn2.drain.center().y, out_x, mp2.drain.center().y, 0.26)

# ports
top.label("m1", "vss", substrate)
top.label("m1", "vdd", well_tap)
top.label("m1", "inp", m1.gate)
top.label("m1", "inn", m2.gate)
top.label("m1", "nbias", tail.gate)
top.label("m2", "out", output)

os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
layout.write(sys.argv[1])
