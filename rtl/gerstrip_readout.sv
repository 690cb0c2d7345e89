// Readout of the 64-channel block

module gerstrip_readout #(
    parameter int CHANNELS = 64
) (
    input  logic [CHANNELS-1:0]   hit,
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  expose,
    input  logic                  latch,
    input  logic                  shift,
    input  logic                  sdi,
    output logic                  sdo,
    input  logic                  cfg_clk,
    input  logic                  cfg_in,
    output logic                  cfg_out,
    input  logic                  update,
    output logic [7:0]            dac,
    output logic [4*CHANNELS-1:0] trim,
    output logic [CHANNELS-1:0]   calen
);

    logic [7:0]          dac_shift;
    logic [CHANNELS:0]   count_link;
    logic [CHANNELS:0]   config_link;

    // Threshold DAC code at the head of the configuration chain; reset to the top code, so the block stays quiet
    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n)       dac_shift <= 8'hff;
        else if (!update) dac_shift <= {dac_shift[6:0], cfg_in};

    always_ff @(posedge cfg_clk or negedge rst_n)
        if (!rst_n)      dac <= 8'hff;
        else if (update) dac <= dac_shift;

    assign config_link[0] = dac_shift[7];
    assign cfg_out = config_link[CHANNELS];

    // Count chain from the last slice to the first, so slice 0 leaves sdo first
    assign count_link[CHANNELS] = sdi;
    assign sdo = count_link[0];

    for (genvar channel = 0; channel < CHANNELS; channel++) begin : slice
        gerstrip_slice u_slice (
            .hit     (hit[channel]),
            .clk     (clk),
            .rst_n   (rst_n),
            .expose  (expose),
            .latch   (latch),
            .shift   (shift),
            .sdi     (count_link[channel+1]),
            .sdo     (count_link[channel]),
            .cfg_clk (cfg_clk),
            .cfg_in  (config_link[channel]),
            .cfg_out (config_link[channel+1]),
            .update  (update),
            .trim    (trim[4*channel +: 4]),
            .calen   (calen[channel])
        );
    end

endmodule
