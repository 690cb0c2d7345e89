`timescale 1ps / 1ps

// Reset test of the readout chain and of one slice

module reset_tb;

    parameter int CHANNELS = 64;

    localparam int PERIOD = 10000;
    localparam int SHOWN = 10;

    logic [CHANNELS-1:0] hit = '0;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic expose = 1'b0;
    logic latch = 1'b0;
    logic shift = 1'b0;
    logic sdi = 1'b0;
    logic cfg_clk = 1'b0;
    logic cfg_in = 1'b0;
    logic update = 1'b0;

    wire                  sdo;
    wire                  cfg_out;
    wire [7:0]            dac;
    wire [4*CHANNELS-1:0] trim;
    wire [CHANNELS-1:0]   calen;

    wire       slice_sdo;
    wire       slice_cfg_out;
    wire [3:0] slice_trim;
    wire       slice_calen;

    gerstrip_readout #(.CHANNELS(CHANNELS)) dut (
        .hit, .clk, .rst_n, .expose, .latch, .shift, .sdi, .sdo,
        .cfg_clk, .cfg_in, .cfg_out, .update, .dac, .trim, .calen
    );

    gerstrip_slice slice (
        .hit (hit[0]), .clk, .rst_n, .expose, .latch, .shift, .sdi, .sdo (slice_sdo),
        .cfg_clk, .cfg_in, .cfg_out (slice_cfg_out), .update, .trim (slice_trim), .calen (slice_calen)
    );

    // Clocks that run only when asked
    bit clocks_on = 0;

    always #(PERIOD / 2) if (clocks_on) clk = ~clk;
    always #(2 * PERIOD) if (clocks_on) cfg_clk = ~cfg_clk;

    int unknowns = 0;
    int inspected = 0;

    task automatic note(input string when, input string name, input int bit_index, input logic value);
        inspected++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            if (unknowns <= SHOWN) $display("%0t ps: %s: %s[%0d] is %b", $time, when, name, bit_index, value);
            if (unknowns == SHOWN) $display("%0t ps: further unknowns are counted only", $time);
        end
    endtask

    // Every output of both designs
    task automatic inspect(input string when);
        int already;
        already = unknowns;
        note(when, "sdo", 0, sdo);
        note(when, "cfg_out", 0, cfg_out);
        for (int index = 0; index < 8; index++) note(when, "dac", index, dac[index]);
        for (int index = 0; index < 4 * CHANNELS; index++) note(when, "trim", index, trim[index]);
        for (int index = 0; index < CHANNELS; index++) note(when, "calen", index, calen[index]);
        note(when, "slice sdo", 0, slice_sdo);
        note(when, "slice cfg_out", 0, slice_cfg_out);
        for (int index = 0; index < 4; index++) note(when, "slice trim", index, slice_trim[index]);
        note(when, "slice calen", 0, slice_calen);
        $display("%0t ps: %s: %0d unknown outputs", $time, when, unknowns - already);
    endtask

    // One cfg_clk pulse by hand, for the idle case
    task automatic config_pulse(input logic strobe);
        update = strobe;
        #(PERIOD);
        cfg_clk = 1'b1;
        #(PERIOD);
        cfg_clk = 1'b0;
        update = 1'b0;
        #(PERIOD);
    endtask

    // Latch and shift every count out, reading sdo of both designs ahead of each shift
    task automatic read_counts(input string when);
        int already;
        already = unknowns;
        @(negedge clk) latch = 1'b1;
        @(negedge clk) latch = 1'b0;
        shift = 1'b1;
        for (int position = 0; position < 16 * CHANNELS; position++) begin
            note(when, "sdo", position, sdo);
            if (position < 16) note(when, "slice sdo", position, slice_sdo);
            @(negedge clk);
        end
        shift = 1'b0;
        $display("%0t ps: %s: %0d unknown bits", $time, when, unknowns - already);
    endtask

    initial begin
        $display("reset test of a chain of %0d slices and of one slice", CHANNELS);

        // Power-up with the clocks idle
        #1000;
        rst_n = 1'b0;
        #(10 * PERIOD);
        inspect("in reset, clocks idle");
        rst_n = 1'b1;
        #(10 * PERIOD);
        inspect("released, clocks idle");
        config_pulse(1'b1);
        inspect("update after reset, clocks idle");

        // Clocks running
        clocks_on = 1;
        #(20 * PERIOD + 1500);
        inspect("released, clocks running");
        read_counts("counts read after reset");

        // Reset again between clock edges, with the clocks running
        #(3 * PERIOD + 2700);
        rst_n = 1'b0;
        #(4 * PERIOD);
        inspect("in reset, clocks running");
        #(PERIOD / 3);
        rst_n = 1'b1;
        #(20 * PERIOD);
        inspect("released again, clocks running");
        @(negedge cfg_clk) update = 1'b1;
        @(negedge cfg_clk) update = 1'b0;
        #(PERIOD);
        inspect("update after reset, clocks running");

        $display("%0d output bits inspected", inspected);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
