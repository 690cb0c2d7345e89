# gerstrip first integrator layout

import sys

import gdstk

from devices import (Mim, Mos, Resistors, isolated_follower, join_segments, label, rect,
                     supply_stubs, tap, tie_dummy, via, wire, write)

CELL = "gerstrip_integrator1"

# devices: kind, finger width, length, fingers
INPUT = ("nfet_01v8_lvt", 5, 0.15, 4)
INJECTOR = ("pfet_01v8_lvt", 5.8, 1, 1)
CASCODE = ("nfet_01v8_lvt", 5, 0.15, 1)
LOAD = ("pfet_01v8", 5, 1, 4)
FOLLOWER = ("nfet_01v8_lvt", 5, 0.15, 4)
SINK = ("nfet_01v8", 5, 1, 2)
NETWORK_CAP = ("pfet_01v8", 9.85, 5, 6)  # each of three rows: two for XCA, one for XCB
FILTER_P = ("pfet_01v8", 10, 10, 1)
FILTER_I = ("pfet_01v8", 10, 10, 1)
FILTER_C = ("nfet_01v8", 10, 10, 1)
FILTER_N = ("nfet_01v8", 10, 10, 1)

# MIM side
NODE_CAP = 5.0

# res_high_po lengths: T-network pairs in parallel, Ri and the filters as series segments
NETWORK_RES_A = 3.05
NETWORK_RES_B = 7.08
NETWORK_RES_C = 7.08
FEEDBACK_RES = [19.66] * 2
FILTER_RES = [24.65] * 2  # each of the four filters

ROW_N = 4.0
ROW_P = 12.4
RAIL_Y = 1.77


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # place the T-network and Ri in one bank: dummy, RA x2, RB x2, RC x2, Ri x2, dummy
    lengths = ([NETWORK_RES_B] + [NETWORK_RES_A] * 2 + [NETWORK_RES_B] * 2 + [NETWORK_RES_C] * 2
               + FEEDBACK_RES + [FEEDBACK_RES[0]])
    bank = Resistors(cell, 0.5, 4.8, lengths)

    def bridge(heads, first, last):
        (xa, y), (xb, _) = heads[first], heads[last]
        rect(cell, "m1", xa - 0.125, y - 0.17, xb + 0.125, y + 0.17)

    bridge(bank.top, 1, 2)
    bridge(bank.bottom, 1, 4)
    bridge(bank.top, 3, 6)
    bridge(bank.bottom, 5, 7)
    bridge(bank.top, 7, 8)
    label(cell, "m1", (bank.x[1] + bank.x[2]) / 2, bank.top[1][1], "in", 0.2)
    label(cell, "m1", bank.x[8], bank.bottom[8][1] + 0.4, "fb", 0.2)

    # place the amplifier, lower row
    xm1 = Mos(cell, 9.6, ROW_N, *INPUT)
    xmc = Mos(cell, xm1.x1 + 1.2, ROW_N, *CASCODE)
    xms = Mos(cell, xmc.x1 + 1.4, ROW_N, *SINK)

    # place the amplifier, upper row in the n-well
    xmi = Mos(cell, xm1.x0, ROW_P, *INJECTOR)
    xml = Mos(cell, xmi.x1 + 0.9, ROW_P, *LOAD)
    well_right = xml.x1 + 0.36
    rect(cell, "nwell", xmi.x0 - 0.5, 10.6, well_right, 21.0)

    # isolate the follower in a p-well over deep n-well
    xmf, dnw_x0, ring_x0 = isolated_follower(cell, well_right + 0.4, FOLLOWER)

    # place the node capacitor under the follower, clear of the out riser
    xcc = Mim(cell, dnw_x0 + 2.71, 3.0, NODE_CAP, NODE_CAP)

    # place the T-network capacitors, pfet gates over an n-well tied to ground
    pitch = NETWORK_CAP[1] + 1.85
    network_caps = [Mos(cell, -33.5, 2.5 + row * pitch, *NETWORK_CAP, buses=False)
                    for row in range(3)]
    xca, xcb = network_caps[:2], network_caps[2]
    rect(cell, "nwell", -34.0, 2.0, network_caps[0].x1 + 0.5, network_caps[2].y1 + 1.25)
    for mos in network_caps:
        tap_y = mos.y1 + 0.62
        tap(cell, "ntap", mos.x0, tap_y - 0.17, mos.x1, tap_y + 0.17)
        rect(cell, "m1", mos.x1 - 0.1, tap_y - 0.145, 0.16, tap_y + 0.145)
        via(cell, 0.0, tap_y, "m1", "m2")
        for column in mos.columns:
            rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, tap_y)

    # place the bias filter resistors: vpi, vbp, vcas, vbn in two segments each
    filters = Resistors(cell, 10.5, 25.6, [FILTER_RES[0]] + FILTER_RES * 4 + [FILTER_RES[0]])
    outputs, inputs = [], []
    for index in range(4):
        output, source = join_segments(cell, filters, 1 + 2 * index, len(FILTER_RES))
        outputs.append(output)
        inputs.append(source)
    vpif_head, vbpf_head, vcasf_head, vbnf_head = outputs

    # place the bias filter capacitors
    xcfn = Mos(cell, 20.5, 24.0, *FILTER_N, buses=False)
    xcfc = Mos(cell, 32.5, 24.0, *FILTER_C, buses=False)
    xcfi = Mos(cell, 20.5, 37.5, *FILTER_I, buses=False)
    xcfp = Mos(cell, 32.5, 37.5, *FILTER_P, buses=False)
    rect(cell, "nwell", 20.0, 37.0, 43.6, 48.6)

    # add substrate and well taps
    tap(cell, "ptap", -0.3, RAIL_Y - 0.17, xcc.x1 + 0.3, RAIL_Y + 0.17)
    tap(cell, "ntap", xmi.x0, 10.9, well_right, 11.24)
    tap(cell, "ntap", 11.5, 18.4, well_right + 1.1, 18.74)
    tap(cell, "ptap", 20.3, 34.4, 43.1, 34.74)
    tap(cell, "ntap", 20.3, 47.9, 43.1, 48.24)
    for mos, tap_y in ((xcfn, 34.57), (xcfc, 34.57), (xcfi, 48.07), (xcfp, 48.07)):
        for column in mos.columns:
            rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, tap_y)

    # route hold: RC, Ri and the input gates
    hold_y = xm1.gate[2]
    via(cell, bank.x[7], hold_y, "m1", "m2")
    via(cell, xm1.gate[0] + 0.3, hold_y, "m1", "m2")
    wire(cell, "m2", [(bank.x[7], hold_y), (xm1.gate[0] + 0.3, hold_y)])
    label(cell, "m2", (bank.x[7] + xm1.gate[0]) / 2 + 0.4, hold_y, "hold", 0.3)

    # route n1 to XCA and n2 to XCB
    n1_x, n1_y = (bank.x[1] + bank.x[2]) / 2, bank.bottom[1][1]
    via(cell, n1_x, n1_y, "m1", "m3")
    wire(cell, "m3", [(n1_x, n1_y), (-2.0, n1_y), (-2.0, xca[0].gate[2])])
    wire(cell, "m3", [(-2.0, n1_y), (-2.0, xca[1].gate[2])])
    for mos in xca:
        via(cell, -2.0, mos.gate[2], "m1", "m3")
    n2_x, n2_y = (bank.x[3] + bank.x[4]) / 2, bank.top[3][1]
    via(cell, n2_x, n2_y, "m1", "m3")
    wire(cell, "m3", [(n2_x, n2_y), (-0.5, n2_y)])
    via(cell, -0.5, n2_y, "m2", "m3")
    wire(cell, "m2", [(-0.5, n2_y), (-0.5, xcb.gate[2]), (-2.0, xcb.gate[2])])
    via(cell, -2.0, xcb.gate[2], "m1", "m2")

    # ground the resistor dummies
    tie_dummy(cell, bank, 0, layer="m2")
    tie_dummy(cell, bank, len(bank.x) - 1)
    for index in (0, len(bank.x) - 1):
        rect(cell, "m1", bank.x[index] - 0.125, RAIL_Y, bank.x[index] + 0.125,
             bank.bottom[index][1])
    for index in (0, len(filters.x) - 1):
        tie_dummy(cell, filters, index)
    top_y = filters.top[0][1]
    wire(cell, "m2", [(0.0, RAIL_Y), (0.0, top_y), (filters.x[-1], top_y)])
    via(cell, 0.0, RAIL_Y, "m1", "m2")

    # route vss: sources, node capacitor, filter capacitor taps
    supply_stubs(cell, xm1, xm1.source_columns[-1:], RAIL_Y)
    supply_stubs(cell, xms, xms.source_columns, RAIL_Y)
    via(cell, xcc.x1 - 0.46, 3.3, "m2", "m3")
    wire(cell, "m2", [(xcc.x1 - 0.46, 3.3), (xcc.x1 - 0.46, RAIL_Y)])
    via(cell, xcc.x1 - 0.46, RAIL_Y, "m1", "m2")
    rect(cell, "m1", filters.x[-1], 34.425, 20.5, 34.715)
    via(cell, filters.x[-1], 34.57, "m1", "m3")
    label(cell, "m1", 4.0, RAIL_Y, "vss", 0.2)

    # route d1: input drain, cascode source, injector drain
    d1_x = xm1.x1 + 0.6
    wire(cell, "m2", [(xm1.drain[1], xm1.drain_y), (d1_x, xm1.drain_y), (d1_x, xmc.source_y),
                      (xmc.source[0], xmc.source_y)])
    riser_d1 = xm1.x1 - 0.55
    wire(cell, "m2", [(xmi.drain[1], xmi.drain_y), (riser_d1 + 0.3, xmi.drain_y)])
    via(cell, riser_d1, xm1.drain_y, "m2", "m3")
    via(cell, riser_d1, xmi.drain_y, "m2", "m3")
    wire(cell, "m3", [(riser_d1, xm1.drain_y), (riser_d1, xmi.drain_y)])

    # route hz: cascode drain, load drains, follower gate, node capacitor
    riser_hz = xms.x0 - 0.68
    wire(cell, "m2", [(xmc.drain[1], xmc.drain_y), (riser_hz, xmc.drain_y)])
    via(cell, riser_hz, xmc.drain_y, "m2", "m3")
    via(cell, riser_hz, xml.drain_y, "m2", "m3")
    wire(cell, "m3", [(riser_hz, xmc.drain_y), (riser_hz, xml.drain_y)])
    hz_x = dnw_x0 + 0.16
    wire(cell, "m2", [(xml.drain[1], xml.drain_y), (hz_x, xml.drain_y), (hz_x, xmf.gate[2]),
                      (xmf.gate[0] + 0.25, xmf.gate[2])])
    via(cell, xmf.gate[0] + 0.25, xmf.gate[2], "m1", "m2")
    hz_cap_x = xmf.gate[1] - 0.25
    via(cell, hz_cap_x, xmf.gate[2], "m1", "m4")
    wire(cell, "m4", [(hz_cap_x, xmf.gate[2]), (hz_cap_x, xcc.y1 - 1.0)])

    # route out: sink drain, follower source and body
    riser_out = dnw_x0 + 0.71
    wire(cell, "m2", [(xms.drain[0], xms.drain_y), (riser_out, xms.drain_y)])
    via(cell, riser_out, xms.drain_y, "m2", "m3")
    via(cell, riser_out, xmf.source_y, "m2", "m3")
    wire(cell, "m3", [(riser_out, xms.drain_y), (riser_out, xmf.source_y)])
    wire(cell, "m2", [(riser_out, xmf.source_y), (xmf.source[0], xmf.source_y)])
    via(cell, ring_x0 + 0.17, xmf.source_y, "m1", "m2")
    label(cell, "m2", (xms.drain[0] + riser_out) / 2, xms.drain_y, "out", 0.3)

    # route vdd: injector and load sources, follower drain, well taps
    supply_stubs(cell, xmi, xmi.source_columns, 11.07)
    supply_stubs(cell, xml, xml.source_columns[:-1], 11.07)
    for column in (xmf.drain_columns[0], xmf.drain_columns[-1]):
        wire(cell, "m2", [(column, xmf.drain_y), (column, 20.17)])
        via(cell, column, 20.17, "m1", "m2")
    rect(cell, "m1", dnw_x0 + 0.355, 18.57, dnw_x0 + 0.645, 20.17)
    strap_x = xml.x1 + 0.22
    via(cell, strap_x, 11.07, "m1", "m3")
    via(cell, strap_x, 18.57, "m1", "m3")
    wire(cell, "m3", [(strap_x, 11.07), (strap_x, 18.57)])
    caps_x = dnw_x0 + 1.21
    via(cell, caps_x, 20.17, "m1", "m3")
    via(cell, caps_x, 48.07, "m1", "m3")
    wire(cell, "m3", [(caps_x, 20.17), (caps_x, 48.07)])
    rect(cell, "m1", caps_x - 0.16, 47.925, 20.5, 48.215)
    label(cell, "m1", xmi.x0 + 0.8, 11.07, "vdd", 0.2)

    # drop the filter outputs to the gates through a metal 2 channel
    vpif_x, vbpf_x = xmi.gate[0] + 0.41, xml.x0 + 3.62
    vcasf_x, vbnf_x = xmc.x0 - 0.55, vbnf_head[0]
    for (head_x, head_y), line_y, gate_x, gate_y in (
            (vpif_head, 21.5, vpif_x, xmi.gate[2]),
            (vbpf_head, 22.0, vbpf_x, xml.gate[2]),
            (vcasf_head, 22.5, vcasf_x, xmc.gate[2]),
            (vbnf_head, 23.0, vbnf_x, xms.gate[2])):
        via(cell, head_x, head_y, "m1", "m3")
        via(cell, head_x, line_y, "m2", "m3")
        wire(cell, "m3", [(head_x, head_y), (head_x, line_y)])
        wire(cell, "m2", [(head_x, line_y), (gate_x, line_y)])
        via(cell, gate_x, line_y, "m2", "m3")
        wire(cell, "m3", [(gate_x, line_y), (gate_x, gate_y)])
        via(cell, gate_x, gate_y, "m1", "m3")
    rect(cell, "m1", vcasf_x - 0.16, xmc.gate[2] - 0.145, xmc.gate[0] + 0.05, xmc.gate[2] + 0.145)

    # run the filter outputs to their capacitors
    wire(cell, "m2", [(vbnf_head[0], 23.0), (21.0, 23.0), (21.0, xcfn.gate[2])])
    via(cell, 21.0, xcfn.gate[2], "m1", "m2")
    wire(cell, "m2", [(vcasf_head[0], 22.5), (33.0, 22.5), (33.0, xcfc.gate[2])])
    via(cell, 33.0, xcfc.gate[2], "m1", "m2")
    wire(cell, "m3", [vpif_head, (vpif_head[0], xcfi.gate[2])])
    via(cell, vpif_head[0], xcfi.gate[2], "m2", "m3")
    wire(cell, "m2", [(vpif_head[0], xcfi.gate[2]), (21.0, xcfi.gate[2])])
    via(cell, 21.0, xcfi.gate[2], "m1", "m2")
    wire(cell, "m3", [vbpf_head, (vbpf_head[0], 36.4)])
    via(cell, vbpf_head[0], 36.4, "m2", "m3")
    wire(cell, "m2", [(vbpf_head[0], 36.4), (33.0, 36.4), (33.0, xcfp.gate[2])])
    via(cell, 33.0, xcfp.gate[2], "m1", "m2")

    # label the bias inputs
    for (x, y), name in zip(inputs, ("vpi", "vbp", "vcas", "vbn")):
        label(cell, "m1", x, y, name, 0.2)

    return library


if __name__ == "__main__":
    sys.exit(write(build, CELL))
