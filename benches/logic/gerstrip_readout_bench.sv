// Readout bench around a chain of three slices
`timescale 1ns/1ps

module gerstrip_readout_bench (
    input  logic hit_left,
    input  logic hit_centre,
    input  logic hit_right,
    output logic dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0,
    output logic trim_left3, trim_left2, trim_left1, trim_left0,
    output logic trim_centre3, trim_centre2, trim_centre1, trim_centre0,
    output logic trim_right3, trim_right2, trim_right1, trim_right0,
    output logic done
);

    localparam int CHANNELS = 3;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic        expose = 1'b0;
    logic        latch = 1'b0;
    logic        shift = 1'b0;
    logic        cfg_clk = 1'b0;
    logic        cfg_in = 1'b0;
    logic        update = 1'b0;
    logic        sdo;
    logic        cfg_out;
    logic [7:0]  dac;
    logic [11:0] trim;
    logic [2:0]  calen;
    logic        watching = 1'b0;
    int          changes = 0;

    // Stop the clock while the DAC settles, so the analog steps can grow
    always #5 if (clock_on) clk = ~clk; else clk = 1'b0;

    gerstrip_readout #(.CHANNELS(CHANNELS)) readout (
        .hit     ({hit_right, hit_centre, hit_left}),
        .clk     (clk),
        .rst_n   (rst_n),
        .expose  (expose),
        .latch   (latch),
        .shift   (shift),
        .sdi     (1'b0),
        .sdo     (sdo),
        .cfg_clk (cfg_clk),
        .cfg_in  (cfg_in),
        .cfg_out (cfg_out),
        .update  (update),
        .dac     (dac),
        .trim    (trim),
        .calen   (calen)
    );

    assign {dac7, dac6, dac5, dac4, dac3, dac2, dac1, dac0} = dac;
    assign {trim_right3, trim_right2, trim_right1, trim_right0,
            trim_centre3, trim_centre2, trim_centre1, trim_centre0,
            trim_left3, trim_left2, trim_left1, trim_left0} = trim;

    // Count every move of a code once it is loaded
    always @(dac or trim or calen)
        if (watching) begin
            changes++;
            $display("code changed at %0t: dac %0d trim %h calen %b", $realtime, dac, trim, calen);
        end

    // Send one bit on the configuration chain at 50 MHz
    task automatic send(input logic value);
        cfg_in = value;
        #10 cfg_clk = 1'b1;
        #10 cfg_clk = 1'b0;
    endtask

    // Load the DAC code and each slice's link, farthest slice first
    task automatic configure(input logic [7:0] code, input logic [5*CHANNELS-1:0] links);
        for (int channel = CHANNELS - 1; channel >= 0; channel--)
            for (int bit_index = 4; bit_index >= 0; bit_index--)
                send(links[5*channel + bit_index]);
        for (int bit_index = 7; bit_index >= 0; bit_index--)
            send(code[bit_index]);
        update = 1'b1;
        send(1'b0);
        update = 1'b0;
        $display("loaded dac %0d trims %0d %0d %0d calen %b", dac, trim[3:0], trim[7:4], trim[11:8], calen);
    endtask

    // Latch, then shift every word out of sdo, slice 0 first
    task automatic read_out(input real at_ns, input int exposure);
        logic [15:0] word;
        #(at_ns - $realtime);
        @(negedge clk) latch = 1'b1;
        @(negedge clk) latch = 1'b0;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            for (int bit_index = 15; bit_index >= 0; bit_index--) begin
                word[bit_index] = sdo;
                shift = 1'b1;
                @(negedge clk);
            end
            $display("exposure %0d word %0d = %0d", exposure, channel, word);
        end
        shift = 1'b0;
    endtask

    `include "readout_schedule.svh"

endmodule
