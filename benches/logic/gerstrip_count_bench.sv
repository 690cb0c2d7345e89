// Count bench around three readout slices
`timescale 1ns/1ps

module gerstrip_count_bench (
    input  logic hit_left,
    input  logic hit_centre,
    input  logic hit_right,
    output logic done
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        expose = 1'b0;
    logic        latch = 1'b0;
    logic        sdo;
    logic        cfg_out;
    logic [7:0]  dac;
    logic [11:0] trim;
    logic [2:0]  calen;

    always #5 clk = ~clk;

    gerstrip_readout #(.CHANNELS(3)) readout (
        .hit     ({hit_right, hit_centre, hit_left}),
        .clk     (clk),
        .rst_n   (rst_n),
        .expose  (expose),
        .latch   (latch),
        .shift   (1'b0),
        .sdi     (1'b0),
        .sdo     (sdo),
        .cfg_clk (1'b0),
        .cfg_in  (1'b0),
        .cfg_out (cfg_out),
        .update  (1'b0),
        .dac     (dac),
        .trim    (trim),
        .calen   (calen)
    );

    // Latch at a window's end and print the three counts that it took
    task automatic close_window(input real at_ns, input int window);
        #(at_ns - $realtime);
        @(negedge clk) latch = 1'b1;
        @(negedge clk) latch = 1'b0;
        $display("window %0d counts %0d %0d %0d", window, readout.slice[0].u_slice.shadow,
                 readout.slice[1].u_slice.shadow, readout.slice[2].u_slice.shadow);
    endtask

    initial begin
        done = 1'b0;

        // Assert reset after time zero, because a level that starts low gives the flops no edge.
        #5 rst_n = 1'b0;
        #15 rst_n = 1'b1;
        #20 expose = 1'b1;
        `include "count_windows.svh"
        done = 1'b1;
        $display("windows done");
    end

endmodule
