# Integrator amplifier and bias filters

from devices import (PIN_SIZE, Mim, Mos, Resistors, edge_pin, isolated_follower,
                     join_segments, rect, supply_stubs, tap, tie_dummy, via, wire)

# devices: kind, finger width, length, fingers
INPUT = ("nfet_01v8_lvt", 5, 0.15, 4)
INJECTOR = ("pfet_01v8_lvt", 5.8, 1, 1)
CASCODE = ("nfet_01v8_lvt", 5, 0.15, 1)
LOAD = ("pfet_01v8", 5, 1, 4)
FOLLOWER = ("nfet_01v8_lvt", 5, 0.15, 4)
FILTER_P = ("pfet_01v8", 10, 10, 1)
FILTER_I = ("pfet_01v8", 10, 10, 1)
FILTER_C = ("nfet_01v8", 10, 10, 1)
FILTER_N = ("nfet_01v8", 10, 10, 1)

# MIM side
NODE_CAP = 5.0

# res_high_po lengths of each bias filter, two series segments
FILTER_RES = [24.65] * 2

ROW_N = 4.0
ROW_P = 12.4
RAIL_Y = 1.77

# block edge rails and tracks
BOTTOM = 1.0
TOP = 52.6
RIGHT = 42.8
VDD_Y = 48.07
OUT_Y = 9.7
BIAS_Y = {"vpi": 39.0, "vbp": 40.0, "vcas": 41.0, "vbn": 42.0}


class Amplifier:
    """Cascoded amplifier with its follower, node capacitor and bias filters.

    Both integrators place it at the same origin with the same geometry, so their DC output
    levels and parasitics match, and their input networks sit to its left. Only the follower's
    sink differs between them.
    """

    def __init__(self, cell, sink):
        self.cell = cell

        # place the lower row
        xm1 = Mos(cell, 9.6, ROW_N, *INPUT)
        xmc = Mos(cell, xm1.x1 + 1.2, ROW_N, *CASCODE)
        xms = Mos(cell, xmc.x1 + 1.4, ROW_N, *sink)

        # place the upper row in the n-well
        xmi = Mos(cell, xm1.x0, ROW_P, *INJECTOR)
        xml = Mos(cell, xmi.x1 + 0.9, ROW_P, *LOAD)
        well_right = xml.x1 + 0.36
        rect(cell, "nwell", xmi.x0 - 0.5, 10.6, well_right, 21.0)

        # isolate the follower in a p-well over deep n-well
        xmf, dnw_x0, ring_x0 = isolated_follower(cell, well_right + 0.4, FOLLOWER)

        # place the node capacitor under the follower, clear of the out riser
        xcc = Mim(cell, dnw_x0 + 2.71, 3.0, NODE_CAP, NODE_CAP)

        # place the bias filter resistors: vpi, vbp, vcas, vbn in two segments each
        # The eight segments share one bank at one pitch with a grounded dummy at each end, so the
        # four filter poles track one another.
        filters = Resistors(cell, 10.5, 25.6, [FILTER_RES[0]] + FILTER_RES * 4 + [FILTER_RES[0]])
        outputs, inputs = [], []
        for index in range(4):
            output, source = join_segments(cell, filters, 1 + 2 * index, len(FILTER_RES))
            outputs.append(output)
            inputs.append(source)
        vpif_head, vbpf_head, vcasf_head, vbnf_head = outputs

        # place the bias filter capacitors
        xcfn = Mos(cell, 20.0, 24.0, *FILTER_N, buses=False)
        xcfc = Mos(cell, 31.0, 24.0, *FILTER_C, buses=False)
        xcfi = Mos(cell, 20.0, 37.5, *FILTER_I, buses=False)
        xcfp = Mos(cell, 31.0, 37.5, *FILTER_P, buses=False)
        rect(cell, "nwell", 19.5, 37.0, 42.1, 48.6)
        rect(cell, "nsdm", xcfn.x1, xcfn.y0 - 0.125, xcfc.x0, xcfn.y1 + 0.125)
        rect(cell, "psdm", xcfi.x1, xcfi.y0 - 0.125, xcfp.x0, xcfi.y1 + 0.125)

        # add substrate and well taps
        tap(cell, "ptap", -0.3, RAIL_Y - 0.17, xcc.x1 + 0.3, RAIL_Y + 0.17)
        tap(cell, "ntap", xmi.x0, 10.9, well_right, 11.24)
        tap(cell, "ntap", 11.5, 18.4, well_right + 1.1, 18.74)
        tap(cell, "ptap", 19.8, 34.4, 41.6, 34.74)
        tap(cell, "ntap", 19.8, 47.9, 41.6, 48.24)
        for mos, tap_y in ((xcfn, 34.57), (xcfc, 34.57), (xcfi, VDD_Y), (xcfp, VDD_Y)):
            for column in mos.columns:
                rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, tap_y)

        # ground the filter dummies through the capacitor taps
        for index in (0, len(filters.x) - 1):
            tie_dummy(cell, filters, index)
        top_y = filters.top[0][1]
        wire(cell, "m2", [(filters.x[0], top_y), (filters.x[-1], top_y)])

        # route vss: sources, node capacitor, filter capacitor taps
        supply_stubs(cell, xm1, xm1.source_columns[-1:], RAIL_Y)
        supply_stubs(cell, xms, xms.source_columns, RAIL_Y)
        via(cell, xcc.x1 - 0.46, 3.3, "m2", "m3")
        wire(cell, "m2", [(xcc.x1 - 0.46, 3.3), (xcc.x1 - 0.46, RAIL_Y)])
        via(cell, xcc.x1 - 0.46, RAIL_Y, "m1", "m2")
        rect(cell, "m1", filters.x[-1], 34.425, 20.0, 34.715)
        via(cell, filters.x[-1], 34.57, "m1", "m3")

        # route d1: input drain, cascode source, injector drain
        d1_x = xm1.x1 + 0.6
        wire(cell, "m2", [(xm1.drain[1], xm1.drain_y), (d1_x, xm1.drain_y),
                          (d1_x, xmc.source_y), (xmc.source[0], xmc.source_y)])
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
        via(cell, caps_x, VDD_Y, "m1", "m3")
        wire(cell, "m3", [(caps_x, 20.17), (caps_x, VDD_Y)])
        rect(cell, "m1", caps_x - 0.16, VDD_Y - 0.145, 20.0, VDD_Y + 0.145)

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
        rect(cell, "m1", vcasf_x - 0.16, xmc.gate[2] - 0.145, xmc.gate[0] + 0.05,
             xmc.gate[2] + 0.145)

        # run the filter outputs to their capacitors
        wire(cell, "m2", [(vbnf_head[0], 23.0), (20.5, 23.0), (20.5, xcfn.gate[2])])
        via(cell, 20.5, xcfn.gate[2], "m1", "m2")
        wire(cell, "m2", [(vcasf_head[0], 22.5), (31.5, 22.5), (31.5, xcfc.gate[2])])
        via(cell, 31.5, xcfc.gate[2], "m1", "m2")
        wire(cell, "m3", [vpif_head, (vpif_head[0], xcfi.gate[2])])
        via(cell, vpif_head[0], xcfi.gate[2], "m2", "m3")
        wire(cell, "m2", [(vpif_head[0], xcfi.gate[2]), (20.5, xcfi.gate[2])])
        via(cell, 20.5, xcfi.gate[2], "m1", "m2")
        wire(cell, "m3", [vbpf_head, (vbpf_head[0], 36.4)])
        via(cell, vbpf_head[0], 36.4, "m2", "m3")
        wire(cell, "m2", [(vbpf_head[0], 36.4), (31.5, 36.4), (31.5, xcfp.gate[2])])
        via(cell, 31.5, xcfp.gate[2], "m1", "m2")

        self.xm1, self.xms = xm1, xms
        self.riser_out, self.xmf = riser_out, xmf
        self.bias_heads = dict(zip(("vpi", "vbp", "vcas", "vbn"), inputs))

    def input_gate(self, x):
        """Join a resistor head at x on the input gates' level to the input device's gate."""
        gate_y = self.xm1.gate[2]
        via(self.cell, x, gate_y, "m1", "m2")
        via(self.cell, self.xm1.gate[0] + 0.3, gate_y, "m1", "m2")
        wire(self.cell, "m2", [(x, gate_y), (self.xm1.gate[0] + 0.3, gate_y)])
        return gate_y

    def edges(self, left):
        """Supply rails and bias pins from the block's left edge to its right edge."""
        cell = self.cell

        # run vss along the bottom and up the right edge to the filter capacitor taps
        rect(cell, "m1", left, BOTTOM, RIGHT, BOTTOM + 0.45)
        rect(cell, "m1", -0.29, BOTTOM, RIGHT, RAIL_Y + 0.145)
        rect(cell, "m1", RIGHT - 0.45, BOTTOM, RIGHT, 34.715)
        rect(cell, "m1", 41.5, 34.425, RIGHT, 34.715)
        via(cell, left + PIN_SIZE / 2, BOTTOM + PIN_SIZE / 2, "m1", "m2")
        edge_pin(cell, "m2", "vss", "left", left, BOTTOM + PIN_SIZE / 2)

        # run vdd from edge to edge along the filter capacitors' n-tap
        rect(cell, "m1", left, VDD_Y - 0.145, RIGHT, VDD_Y + 0.145)
        via(cell, left + PIN_SIZE / 2, VDD_Y, "m1", "m2")
        edge_pin(cell, "m2", "vdd", "left", left, VDD_Y)

        # bring the bias inputs in from the left edge above the filter bank
        for name, (head_x, head_y) in self.bias_heads.items():
            track_y = BIAS_Y[name]
            wire(cell, "m2", [(left + 0.15, track_y), (head_x, track_y)])
            via(cell, head_x, track_y, "m2", "m3")
            via(cell, head_x, head_y, "m1", "m3")
            wire(cell, "m3", [(head_x, head_y), (head_x, track_y)])
            edge_pin(cell, "m2", name, "left", left, track_y)

    def out_track(self, x):
        """Run out on metal 3 from the follower's riser to x."""
        wire(self.cell, "m3", [(self.riser_out, OUT_Y), (x, OUT_Y)])
