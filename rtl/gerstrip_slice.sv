// Readout slice of one channel

module gerstrip_slice (
    input  logic       hit,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       expose,
    input  logic       latch,
    input  logic       shift,
    input  logic       sdi,
    output logic       sdo,
    input  logic       cfg_clk,
    input  logic       cfg_in,
    output logic       cfg_out,
    input  logic       update,
    output logic [3:0] trim,
    output logic       calen
);

    localparam logic [15:0] FULL_SCALE = 16'hffff;

    logic        toggle;
    logic [2:0]  sync;
    logic        event_seen;
    logic [15:0] counter;
    logic [15:0] shadow;
    logic [15:0] increment;
    logic [4:0]  config_shift;

    // Toggle on every rising edge of the discriminator's output
    always_ff @(posedge hit or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    // Synchronise the toggle, then detect its change
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 3'b000;
        else        sync <= {sync[1:0], toggle};

    assign event_seen = sync[2] ^ sync[1];

    // Count while exposing, holding at full scale
    always_comb begin
        increment = 16'd0;
        if (expose && event_seen) increment = 16'd1;
    end

    // A latch takes the count and restarts from this clock's own hit, so none is lost.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                     counter <= 16'd0;
        else if (latch)                 counter <= increment;
        else if (counter != FULL_SCALE) counter <= counter + increment;

    // Load the shadow on latch, else shift it along the count chain
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     shadow <= 16'd0;
        else if (latch) shadow <= counter;
        else if (shift) shadow <= {shadow[14:0], sdi};

    assign sdo = shadow[15];

    // Configuration link, shifted by cfg_clk and copied out only on update
    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n)       config_shift <= 5'b0_1000;
        else if (!update) config_shift <= {config_shift[3:0], cfg_in};

    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n)       {calen, trim} <= 5'b0_1000;
        else if (update)  {calen, trim} <= config_shift;

    assign cfg_out = config_shift[4];

endmodule
