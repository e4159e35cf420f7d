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
# lanes far apart and narrow: their coupling loads the outputs and weakens the differential injection
LANE_Y = [26.0, 27.0, 28.0, 29.0, 30.5, 33.5]
HALF = 20.34
PLATE_MARGIN = 0.14
# load capacitors 10.9 um wide and 9.17 um tall: 200 fF, so that with the drawn wiring the output node keeps the
# schematic's self-oscillation
LOAD_WIDTH = 10.9
LOAD_HEIGHT = 9.17


def latch():
    """One cml_div2_latch; returns its cell and the x of the risers that reach the lanes above it."""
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
    for side in (-1, 1):
        cell.rect("m1", box(channel_tap.left if side > 0 else side * 8.75, channel_tap.bottom,
                            side * 8.75 if side > 0 else channel_tap.right, channel_tap.top))
        cell.via("m1", "m3", side * 8.5, channel_tap.center().y)
        cell.rect("m3", box(side * 8.25, channel_tap.center().y - 0.25, side * (HALF - 11.0), channel_tap.center().y + 0.25))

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
    qn_riser, qp_riser = -6.0, 6.0
    for regen, sense, level, riser, name in ((mr1, ms1, QN_Y, qn_riser, "qn"), (mr2, ms2, QP_Y, qp_riser, "qp")):
        cell.via("m2", "m3", regen.drain.center().x, level)
        cell.via("m2", "m3", sense.drain.center().x, level)
        cell.wire("m3", regen.drain.center().x, level, riser, level)
        risers[name] = (riser, level)
    for sense, regen, riser in ((ms1, mr2, qn_riser), (ms2, mr1, qp_riser)):
        side = -1 if riser < 0 else 1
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
    for side, sense, riser in ((-1, ms1, qn_riser), (1, ms2, qp_riser)):
        x = side * 8.0 - 0.5
        load = Resistor(cell, 1.0, 3.0, x, STRAP_Y - 1.0)
        Resistor.implants(cell, [load])
        loads.append(load)
        cell.wire("m2", sense.drain.center().x, STRAP_Y, side * 8.0, STRAP_Y, 0.3)
        cell.via("m1", "m2", side * 8.0, STRAP_Y)
        cell.rect("m1", box(load.top.left, load.top.bottom, load.top.right, rail.top))

    # load capacitors outside the resistors, bottom plates on vss
    for side, riser in ((-1, qn_riser), (1, qp_riser)):
        left = -HALF + PLATE_MARGIN if side < 0 else HALF - PLATE_MARGIN - LOAD_WIDTH
        capacitor = Mim(cell, LOAD_WIDTH, LOAD_HEIGHT, left, STRAP_Y + 0.8 - LOAD_HEIGHT, fingers=2)
        edge = capacitor.top.right if side < 0 else capacitor.top.left
        tab_y = capacitor.top.center().y
        cell.rect("m4", box(edge, tab_y - 0.25, riser - side * 0.25, tab_y + 0.25))
        cell.via("m3", "m4", riser, tab_y)
        plate_x = capacitor.bottom.left if side < 0 else capacitor.bottom.right - 1.0
        cell.rect("m3", box(plate_x, substrate.bottom - 0.2, plate_x + 1.0, capacitor.bottom.bottom))
        cell.via("m1", "m3", plate_x + 0.5, TAP_Y, columns=2)

    # gate risers for the inputs and the clock
    for name, device in (("dp", ms1), ("dn", ms2), ("track", mc1), ("hold", mc2)):
        x = device.gate.center().x
        cell.via("m1", "m3", x, device.gate.center().y)
        risers[name] = (x, device.gate.center().y)
    return cell, risers


MASTER = {"qn": "in", "qp": "ip", "dp": "qn", "dn": "qp", "track": "gate", "hold": "gateb"}
SLAVE = {"qn": "qn", "qp": "qp", "dp": "ip", "dn": "in", "track": "gateb", "hold": "gate"}
LANES = ["ip", "in", "qp", "qn", "gate", "gateb"]


def build(output):
    top = Canvas(layout, "cml_div2")
    cell, risers = latch()
    pitch = 2 * HALF + 0.62
    master, slave = HALF + 0.3, HALF + 0.3 + pitch
    for centre in (master, slave):
        top.cell.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans(centre, 0)))

    # joins between the latches: tap, rail, nbias and the shared vss plates
    inner, outer = master + HALF - 0.1, slave - HALF + 0.1
    top.rect("m1", box(inner, TAP_Y - 0.115, outer, TAP_Y + 0.115))
    top.rect("psdm", box(inner, TAP_Y - 0.33, outer, TAP_Y + 0.33))
    top.rect("m1", box(inner, VDD_Y - 0.25, outer, VDD_Y + 0.25))
    top.rect("m2", box(inner, 11.915, outer, 12.215))
    top.rect("m3", box(inner, STRAP_Y + 0.8 - LOAD_HEIGHT - 0.14, outer, STRAP_Y + 0.8 + 0.14))

    # bias column: injection capacitors above the vcm capacitor, then the resistors and the replica device
    column = slave + HALF + 1.46
    end = column + 28.0
    substrate = tap(top, "p", slave + HALF + 0.5, TAP_Y - 0.205, end, TAP_Y + 0.205)
    top.rect("m1", box(slave + HALF - 0.1, TAP_Y - 0.115, substrate.left + 0.1, TAP_Y + 0.115))
    top.rect("psdm", box(slave + HALF - 0.1, TAP_Y - 0.33, substrate.left + 0.1, TAP_Y + 0.33))
    rail = top.rect("m1", box(slave + HALF - 0.1, VDD_Y - 0.25, end, VDD_Y + 0.25))

    hold = Mim(top, 10, 10, column + 0.14, 1.0)
    top.rect("m3", box(column, substrate.bottom - 0.2, column + 1.0, hold.bottom.bottom))
    top.via("m1", "m3", column + 0.5, TAP_Y, columns=2)
    vcm_x = column + 11.9
    top.rect("m4", box(hold.capm.right, 1.5, vcm_x + 0.25, 2.5))
    top.via("m2", "m4", vcm_x, 2.0)

    clock = {}
    for net, left, strip in (("gate", column + 0.14, column + 2.64), ("gateb", column + 6.7, column + 9.2)):
        capacitor = Mim(top, 5, 5, left, 19.5)
        lane = LANE_Y[LANES.index(net)]
        top.rect("m3", box(strip - 0.5, capacitor.bottom.top - 0.1, strip + 0.5, lane + 0.25))
        top.via("m2", "m3", strip, lane)
        clock[net] = [strip, capacitor]

    array = column + 13.2
    pitch_r = 0.8
    chains = {}
    segments = []
    for name, lengths, offset in (("rb1", [20] * 3, 0), ("rb2", [20] * 3, 3), ("rtop", [16] * 5, 6), ("rrep", [12.5] * 4, 11)):
        chains[name] = resistor_chain(top, 0.35, lengths, array + offset * pitch_r, 0.5, pitch_r)
        segments += chains[name]
    Resistor.implants(top, segments)

    replica = Mosfet(layout, "n", 1, 0.15, 1).place(top, array + 13.0, 0.3)

    # vcm: replica diode, the vcm capacitor and the three resistors that meet there
    top.wire("m2", vcm_x, 2.0, replica.drain.right, 2.0, 0.3)
    for name in ("rb1", "rb2", "rtop"):
        head = chains[name][0].bottom
        top.via("m1", "m2", head.center().x, 2.0)
    gate_x = replica.gate.center().x
    top.via("m1", "m2", gate_x, replica.gate.center().y)
    top.rect("m2", box(gate_x - 0.13, replica.drain.bottom, replica.drain.right, replica.gate.center().y + 0.16))

    # replica source, vss and vdd ends of the chains
    last = chains["rrep"][-1].bottom
    top.rect("m1", box(last.left, 0.3, replica.source.right, 0.9))
    first = chains["rrep"][0].bottom
    top.rect("m1", box(first.left, substrate.bottom, first.right, first.top))
    supply = chains["rtop"][-1].top
    top.rect("m1", box(supply.left, supply.bottom, supply.right, rail.top))

    # gate and gateb ends of the bias resistors up to their lanes
    for net, name in (("gate", "rb1"), ("gateb", "rb2")):
        head = chains[name][-1].top
        lane = LANE_Y[LANES.index(net)]
        top.via("m1", "m3", head.center().x, head.center().y)
        top.wire("m3", head.center().x, head.center().y, head.center().x, lane)
        top.via("m2", "m3", head.center().x, lane)
        clock[net].append(head.center().x)

    # lanes between the latches
    for net in LANES:
        lane = LANE_Y[LANES.index(net)]
        xs = []
        for centre, names in ((master, MASTER), (slave, SLAVE)):
            for pin, (x, y) in risers.items():
                if names[pin] == net:
                    top.wire("m3", centre + x, y, centre + x, lane)
                    top.via("m2", "m3", centre + x, lane)
                    xs.append(centre + x)
        if net in clock:
            xs += [clock[net][0], clock[net][2]]
        wire = top.wire("m2", min(xs), lane, max(xs), lane, 0.2)
        top.label("m2", net, wire)

    # ports
    top.label("m1", "vss", substrate)
    top.label("m1", "vdd", rail)
    top.label("m2", "nbias", box(inner, 11.915, outer, 12.215))
    top.label("m4", "clk", clock["gate"][1].top)
    top.label("m4", "clkb", clock["gateb"][1].top)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)


build(sys.argv[1])
