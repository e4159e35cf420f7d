import os
import sys

import klayout.db as db

from devices import Canvas, Mim, Mosfet, Resistor, box, resistor_chain, tap

layout = db.Layout()
layout.dbu = 0.001

# rows of the latch, in its own coordinates about its axis of symmetry
TAP_Y = -0.695
SENSE_Y = 12.95
REGEN_Y = 13.7
ROW_Y = 14.2
STRAP_Y = ROW_Y + 4.0
QN_Y = STRAP_Y - 0.4
QP_Y = STRAP_Y + 0.4
VDD_Y = 25.25
HALF = 14.0
# load capacitors beside the tail, 5.96 by 16.77 um: 200 fF, the area of the former 10.9 by 9.17 um plate
LOAD_WIDTH = 5.96
LOAD_HEIGHT = 16.77
LOAD_INNER = 7.75
LOAD_BOTTOM = 0.1
TAB_X = 6.0

# riser columns of the pins that the latches join. The slave is the master turned about the channel between them,
# so its pin at x rises at -x. No two nets may share a column, and qp + dn = -(qn + dp) makes ip as long as in and
# qp as long as qn.
PIN_X = {"qp": 3.63, "qn": -5.43, "dp": -4.53, "dn": 6.33}


def latch():
    """One cml_div2_latch; returns its cell and the foot of each pin's riser to the channel above it."""
    cell = Canvas(layout, "cml_div2_latch")
    risers = {}

    # tail, folded into ten fingers, on the substrate tap
    tail = Mosfet(layout, "n", 110, 1, 10, short_drains=True)
    tail_width = tail.diff.width()
    tail = tail.place(cell, -tail_width / 2, 0)
    substrate = tap(cell, "p", -HALF, TAP_Y - 0.205, HALF, TAP_Y + 0.205)
    cell.rect("m1", box(tail.source.left, substrate.bottom, tail.source.right, tail.source.top))

    # row of the pairs, each half mirrored about the axis: sense, regeneration and injection devices
    ms = Mosfet(layout, "n", 12, 0.15, 2)
    single = Mosfet(layout, "n", 8, 0.15, 1)
    gap = 0.8
    mc_left = -0.5 - single.diff.width()
    mr_left = mc_left - gap - single.diff.width()
    ms_left = mr_left - gap - ms.diff.width()
    ms1 = ms.place(cell, ms_left, ROW_Y + 1.0 - 0.7)
    ms2 = ms.place(cell, -ms_left - ms.diff.width(), ROW_Y + 1.0 - 0.7, flip_x=True)
    mr2 = single.place(cell, mr_left, ROW_Y - 0.7)
    mr1 = single.place(cell, -mr_left - single.diff.width(), ROW_Y - 0.7, flip_x=True)
    mc1 = single.place(cell, mc_left, ROW_Y - 0.7)
    mc2 = single.place(cell, -mc_left - single.diff.width(), ROW_Y - 0.7, flip_x=True)
    extent = db.DBox()
    for device in (ms1, ms2, mr1, mr2, mc1, mc2):
        extent += device.diff
    cell.rect("nsdm", box(extent.left - 0.125, extent.bottom - 0.125, extent.right + 0.125, extent.top + 0.125))

    # tail node up to the injection pair
    for device in (mc1, mc2):
        x = device.columns[0].center().x
        cell.wire("m2", x, tail.drain.center().y, x, REGEN_Y, 0.26)
        cell.via("m1", "m2", x, REGEN_Y)

    # nbias leaves on met2 at both sides, clear of the tail risers
    bias_y = tail.gate.center().y
    cell.rect("m1", box(-tail_width / 2 - 1.2, tail.gate.bottom, tail_width / 2 + 1.2, tail.gate.top))
    for side in (-1, 1):
        x = side * (tail_width / 2 + 0.9)
        cell.via("m1", "m2", x, bias_y)
        cell.wire("m2", x, bias_y, side * HALF, bias_y, 0.3)

    # substrate tap under the row, tied to the vss plates of the load capacitors
    channel_tap = tap(cell, "p", -7.0, SENSE_Y - 0.5, 7.0, SENSE_Y - 0.09)
    tap_y = channel_tap.center().y
    cell.rect("m1", box(-7.55, channel_tap.bottom, 7.55, channel_tap.top))
    for side in (-1, 1):
        cell.via("m1", "m3", side * 7.3, tap_y)
        cell.rect("m3", box(side * 7.05, tap_y - 0.25, side * LOAD_INNER, tap_y + 0.25))

    # sense and regeneration trunks below the row
    cell.wire("m3", ms1.source.center().x, SENSE_Y, ms2.source.center().x, SENSE_Y)
    for device in (ms1, ms2):
        x = device.source.center().x
        cell.via("m1", "m3", x, device.source.center().y)
        cell.wire("m3", x, SENSE_Y, x, device.source.center().y)
    cell.wire("m3", mr2.columns[0].center().x, REGEN_Y, mr1.columns[0].center().x, REGEN_Y)
    for device in (mr1, mr2):
        cell.via("m1", "m3", device.columns[0].center().x, REGEN_Y)
    for device, level in ((mc1, SENSE_Y), (mc2, REGEN_Y)):
        x = device.drain.center().x
        cell.wire("m2", x, STRAP_Y, x, level, 0.26)
        cell.via("m2", "m3", x, level)

    # outputs: each regeneration device sits beside the sense device that drives its gate, so its drain
    # crosses to the far side on met3 while its gate is reached on the near side
    for regen, sense, level, side, name in ((mr1, ms1, QN_Y, -1, "qn"), (mr2, ms2, QP_Y, 1, "qp")):
        cell.via("m2", "m3", regen.drain.center().x, level)
        cell.via("m2", "m3", sense.drain.center().x, level)
        cell.wire("m3", regen.drain.center().x, level, side * TAB_X, level)
        risers[name] = (PIN_X[name], level)
    for sense, regen, side in ((ms1, mr2, -1), (ms2, mr1, 1)):
        strap_x = sense.drain.center().x
        jog_x = (sense.diff.right + regen.diff.left) / 2 if side < 0 else (sense.diff.left + regen.diff.right) / 2
        cell.wire("m2", strap_x, STRAP_Y, jog_x, STRAP_Y, 0.3)
        gate_y = regen.gate.center().y
        cell.wire("m2", jog_x, STRAP_Y, jog_x, gate_y, 0.26)
        cell.wire("m2", jog_x, gate_y, regen.gate.center().x, gate_y, 0.26)
        cell.via("m1", "m2", regen.gate.center().x, gate_y)

    # load resistors beside the row, supply rail above
    rail = cell.rect("m1", box(-HALF, VDD_Y - 0.25, HALF, VDD_Y + 0.25))
    loads = []
    for side, sense in ((-1, ms1), (1, ms2)):
        x = side * 8.0 - 0.5
        load = Resistor(cell, 1.0, 3.0, x, STRAP_Y - 1.0)
        Resistor.implants(cell, [load])
        loads.append(load)
        cell.wire("m2", sense.drain.center().x, STRAP_Y, side * 8.0, STRAP_Y, 0.3)
        cell.via("m1", "m2", side * 8.0, STRAP_Y)
        cell.rect("m1", box(load.top.left, load.top.bottom, load.top.right, rail.top))

    # load capacitors beside the tail, bottom plates on vss
    for side, level in ((-1, QN_Y), (1, QP_Y)):
        left = -LOAD_INNER - LOAD_WIDTH if side < 0 else LOAD_INNER
        # one met4 finger, at the spacing that two had on the wider plate, because each finger adds about 2 fF of
        # extracted wiring to the output
        capacitor = Mim(cell, LOAD_WIDTH, LOAD_HEIGHT, left, LOAD_BOTTOM, fingers=1)
        edge = capacitor.top.right if side < 0 else capacitor.top.left
        tab_y = capacitor.top.center().y
        cell.rect("m4", box(edge, tab_y - 0.25, side * (TAB_X - 0.25), tab_y + 0.25))
        cell.via("m3", "m4", side * TAB_X, tab_y)
        cell.wire("m3", side * TAB_X, tab_y, side * TAB_X, level)
        plate_x = capacitor.bottom.left if side < 0 else capacitor.bottom.right - 1.0
        cell.rect("m3", box(plate_x, substrate.bottom - 0.2, plate_x + 1.0, capacitor.bottom.bottom))
        cell.via("m1", "m3", plate_x + 0.5, TAP_Y, columns=2)

    # gate risers for the inputs and the clock, the inputs moved out along met1 to their columns
    for name, device in (("dp", ms1), ("dn", ms2)):
        x, y = device.gate.center().x, device.gate.center().y
        if abs(PIN_X[name] - x) > 0.01:
            cell.rect("m1", box(x, device.gate.bottom, PIN_X[name], device.gate.top))
        cell.via("m1", "m3", PIN_X[name], y)
        risers[name] = (PIN_X[name], y)
    for name, device in (("track", mc1), ("hold", mc2)):
        x = device.gate.center().x
        cell.via("m1", "m3", x, device.gate.center().y)
        risers[name] = (x, device.gate.center().y)
    return cell, risers


# each net between the latches: its master pin, its slave pin and the channel level of its met2 run. Both clock
# runs leave to the right, past one side of each pair, and this order of levels was chosen on the extracted layout
# to balance what they add.
NETS = {
    "gate": ("track", "hold", 23.1),
    "qn": ("dp", "qn", 23.85),
    "qp": ("dn", "qp", 24.6),
    "gateb": ("hold", "track", 26.1),
    "ip": ("qp", "dp", 27.4),
    "in": ("qn", "dn", 27.4),
}


def build(output):
    top = Canvas(layout, "cml_div2")
    cell, risers = latch()

    # master below, slave turned about the shared supply rail above it
    axis = HALF + 0.15
    turn = 2 * VDD_Y
    top.cell.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans(axis, 0)))
    top.cell.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans(db.DTrans.R180, db.DVector(axis, turn))))

    # channel between the latches: met3 risers from both, met2 runs across. Pads closer than their spacing are
    # filled to one piece, because the notch between them is a spacing error.
    columns = {}
    for net, (master_pin, slave_pin, level) in NETS.items():
        x0, master_y = risers[master_pin]
        x1, y1 = risers[slave_pin]
        master_x, slave_x, slave_y = axis + x0, axis - x1, turn - y1
        if abs(master_x - slave_x) < 0.01:
            top.wire("m3", master_x, master_y, master_x, slave_y)
            pad = top.via("m2", "m3", master_x, level)[-1]
            foot = master_y if level - master_y < slave_y - level else slave_y
            top.rect("m3", box(pad.left, foot, pad.right, level))
            columns[net] = [master_x]
            continue
        top.wire("m3", master_x, master_y, master_x, level)
        top.wire("m3", slave_x, slave_y, slave_x, level)
        pads = [top.via("m2", "m3", x, level)[-1] for x in (master_x, slave_x)]
        if abs(master_x - slave_x) < 1.0:
            run = top.rect("m3", box(master_x, pads[0].bottom, slave_x, pads[0].top))
            top.label("m3", net, run)
        else:
            run = top.wire("m2", master_x, level, slave_x, level, 0.2)
            top.label("m2", net, run)
        columns[net] = [master_x, slave_x]

    # vss: the left plates of both latches joined up the edge, nbias beside them on met2
    edge = axis - HALF
    plate_top = LOAD_BOTTOM + LOAD_HEIGHT
    top.rect("m3", box(edge, plate_top - 1.0, edge + 1.0, turn - plate_top + 1.0))
    bias_y = 12.065
    nbias = top.wire("m2", edge + 0.35, bias_y, edge + 0.35, turn - bias_y, 0.3)
    top.label("m2", "nbias", nbias)

    # bias column: resistors beside the master, coupling and vcm capacitors beside the slave
    array = axis + HALF + 0.8
    pitch_r = 0.8
    chains = {}
    segments = []
    for name, lengths, offset in (("rb1", [20] * 3, 0), ("rtop", [16] * 5, 3), ("rb2", [20] * 3, 8), ("rrep", [12.5] * 4, 11)):
        chains[name] = resistor_chain(top, 0.35, lengths, array + offset * pitch_r, 0.5, pitch_r)
        segments += chains[name]
    Resistor.implants(top, segments)
    replica = Mosfet(layout, "n", 1, 0.15, 1).place(top, array + 13.0, 0.3)
    end = array + 15.0

    # taps and rail joined to the latches'
    bottom_tap = tap(top, "p", array - 0.3, TAP_Y - 0.205, end, TAP_Y + 0.205)
    top_tap = tap(top, "p", array - 0.3, turn - TAP_Y - 0.205, end, turn - TAP_Y + 0.205)
    for y in (TAP_Y, turn - TAP_Y):
        top.rect("m1", box(axis + HALF - 1.0, y - 0.115, array + 0.5, y + 0.115))
        top.rect("psdm", box(axis + HALF - 0.1, y - 0.33, array - 0.2, y + 0.33))
    supply = chains["rtop"][-1].top
    rail = top.rect("m1", box(axis + HALF - 0.1, VDD_Y - 0.25, supply.right + 0.1, VDD_Y + 0.25))
    top.rect("m1", box(supply.left, supply.bottom, supply.right, rail.top))

    # replica source and the vss end of its resistor
    last = chains["rrep"][-1].bottom
    top.rect("m1", box(last.left, 0.3, replica.source.right, 0.9))
    first = chains["rrep"][0].bottom
    top.rect("m1", box(first.left, bottom_tap.bottom, first.right, first.top))

    # vcm: replica diode and the heads of the three resistors that meet there, up the column's edge on met4
    vcm_x = array + 14.3
    top.wire("m2", array, 2.0, vcm_x, 2.0, 0.3)
    for name in ("rb1", "rb2", "rtop"):
        head = chains[name][0].bottom
        top.via("m1", "m2", head.center().x, 2.0)
    gate_x = replica.gate.center().x
    top.via("m1", "m2", gate_x, replica.gate.center().y)
    top.rect("m2", box(gate_x - 0.13, replica.drain.bottom, replica.drain.right, replica.gate.center().y + 0.16))
    top.via("m2", "m4", vcm_x, 2.0)
    hold = Mim(top, 10, 10, array + 3.5, 35.7)
    top.rect("m4", box(vcm_x - 0.25, 1.75, vcm_x + 0.25, hold.top.center().y + 0.25))
    top.rect("m4", box(hold.top.right, hold.top.center().y - 0.25, vcm_x + 0.25, hold.top.center().y + 0.25))
    plate = hold.bottom
    top.rect("m3", box(plate.right - 1.0, plate.top, plate.right, top_tap.top + 0.2))
    top.via("m1", "m3", plate.right - 0.5, turn - TAP_Y, columns=2)

    # gate and gateb: the bias resistors' far heads, the channel runs and the coupling capacitors' bottom plates
    clock = {}
    for net, name, left in (("gate", "rb1", array + 0.7), ("gateb", "rb2", array + 7.25)):
        head = chains[name][-1].top
        x, level = head.center().x, NETS[net][2]
        capacitor = Mim(top, 5, 5, left, 29.1)
        if head.bottom < level < head.top:
            top.via("m1", "m3", x, level)
        else:
            top.via("m1", "m3", x, head.center().y)
            top.via("m2", "m3", x, level)
        top.wire("m3", x, min(level, head.center().y), x, capacitor.bottom.bottom + 0.1)
        run = top.wire("m2", columns[net][0], level, x, level, 0.2)
        top.label("m2", net, run)
        clock[net] = capacitor

    # ports
    top.label("m1", "vss", bottom_tap)
    top.label("m1", "vdd", rail)
    top.label("m4", "clk", clock["gate"].top)
    top.label("m4", "clkb", clock["gateb"].top)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


build(sys.argv[1])
