// Reference model of the readout chain

module readout_model #(
    parameter int CHANNELS = 4
) (
    input logic [CHANNELS-1:0] hit,
    input logic                clk,
    input logic                rst_n,
    input logic                expose,
    input logic                latch,
    input logic                cfg_clk,
    input logic                cfg_in,
    input logic                update
);

    localparam int FULL_SCALE = 65535;
    localparam int LINK = 8 + 5 * CHANNELS;

    // Counting state of every channel
    int arrivals [CHANNELS];
    bit crossing [CHANNELS][2];
    int count [CHANNELS];
    int word [CHANNELS];
    bit due [CHANNELS];

    // Coverage
    int counted_hits = 0;
    int missed_hits = 0;
    int latched_with_hit = 0;
    int saturated_clocks = 0;

    // Configuration chain as one vector, cfg_in at bit 0 and cfg_out at the top
    logic [LINK-1:0] link;
    logic [LINK-1:0] known;
    logic [7:0]      dac;
    logic [3:0]      trim [CHANNELS];
    logic            calen [CHANNELS];

    // Note each rising hit edge between clocks
    for (genvar channel = 0; channel < CHANNELS; channel++) begin : input_edge
        always @(posedge hit[channel])
            if (rst_n) arrivals[channel]++;
    end

    // A hit takes two clocks to cross into clk and is counted on the third rising edge after it.
    always @(posedge clk or negedge rst_n) begin
        bit arrived;
        bit counted;
        bit any_counted;

        if (!rst_n) begin
            for (int channel = 0; channel < CHANNELS; channel++) begin
                arrivals[channel] = 0;
                crossing[channel][0] = 0;
                crossing[channel][1] = 0;
                count[channel] = 0;
                word[channel] = 0;
                due[channel] = 0;
            end
        end else begin
            any_counted = 0;
            for (int channel = 0; channel < CHANNELS; channel++) begin
                arrived = arrivals[channel] % 2;
                arrivals[channel] = 0;
                counted = crossing[channel][1] && expose;
                if (crossing[channel][1] && !expose) missed_hits++;
                if (counted) counted_hits++;
                any_counted |= counted;
                crossing[channel][1] = crossing[channel][0];
                crossing[channel][0] = arrived;
                due[channel] = crossing[channel][1];

                if (latch) begin
                    word[channel] = count[channel];
                    count[channel] = counted;
                end else if (count[channel] < FULL_SCALE) begin
                    count[channel] = count[channel] + counted;
                end else if (counted) begin
                    saturated_clocks++;
                end
            end
            if (latch && any_counted) latched_with_hit++;
        end
    end

    // Shift the configuration chain, or copy it out on update
    always @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            known = '0;
            dac = 8'hff;
            for (int channel = 0; channel < CHANNELS; channel++) begin
                trim[channel] = 4'd8;
                calen[channel] = 1'b0;
            end
        end else if (update) begin
            dac = link[7:0];
            for (int channel = 0; channel < CHANNELS; channel++)
                {calen[channel], trim[channel]} = link[8 + 5 * channel +: 5];
        end else begin
            link = {link[LINK-2:0], cfg_in};
            known = {known[LINK-2:0], 1'b1};
        end
    end

    function automatic bit any_due();
        any_due = 0;
        for (int channel = 0; channel < CHANNELS; channel++)
            any_due |= due[channel];
    endfunction

    function automatic logic [4*CHANNELS-1:0] trim_bus();
        for (int channel = 0; channel < CHANNELS; channel++)
            trim_bus[4 * channel +: 4] = trim[channel];
    endfunction

    function automatic logic [CHANNELS-1:0] calen_bus();
        for (int channel = 0; channel < CHANNELS; channel++)
            calen_bus[channel] = calen[channel];
    endfunction

endmodule
