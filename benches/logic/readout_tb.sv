`timescale 1ps / 1ps

// Self-checking testbench of the readout chain

module readout_tb;

    parameter int CHANNELS = 4;

    localparam int PERIOD = 10000;
    localparam int GUARD = 20;
    localparam int LINK = 8 + 5 * CHANNELS;
    localparam int WORDS_OUT = CHANNELS + 1;
    localparam int SHOWN = 5;

    // Mismatch kinds
    localparam int WORD = 0;
    localparam int SDI_TAIL = 1;
    localparam int CONFIG = 2;
    localparam int CONFIG_MOVED = 3;
    localparam int CFG_OUT = 4;
    localparam int SATURATION = 5;
    localparam int COVERAGE = 6;
    localparam int KINDS = 7;

    // Random streams
    localparam int CONTROL = CHANNELS;
    localparam int EXPOSURE = CHANNELS + 1;
    localparam int SERIAL = CHANNELS + 2;
    localparam int STREAMS = CHANNELS + 3;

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

    gerstrip_readout #(.CHANNELS(CHANNELS)) dut (
        .hit, .clk, .rst_n, .expose, .latch, .shift, .sdi, .sdo,
        .cfg_clk, .cfg_in, .cfg_out, .update, .dac, .trim, .calen
    );

    readout_model #(.CHANNELS(CHANNELS)) model (
        .hit, .clk, .rst_n, .expose, .latch, .cfg_clk, .cfg_in, .update
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int shown [KINDS];
    int checks = 0;

    task automatic mismatch(input int kind, input string text);
        failures++;
        shown[kind]++;
        if (shown[kind] <= SHOWN) $display("%0t ps: mismatch: %s", $time, text);
        if (shown[kind] == SHOWN) $display("%0t ps: further mismatches of this kind are counted only", $time);
    endtask

    // Seeded xorshift streams, one for each process, so the order of processes never moves a draw
    int unsigned state [STREAMS];

    function automatic int unsigned draw(input int stream);
        int unsigned x;
        x = state[stream];
        x ^= x << 13;
        x ^= x >> 17;
        x ^= x << 5;
        state[stream] = x;
        return x;
    endfunction

    function automatic int uniform(input int stream, input int low, input int high);
        return low + int'(draw(stream) % (high - low + 1));
    endfunction

    task automatic seed_streams(input int seed);
        for (int stream = 0; stream < STREAMS; stream++) begin
            state[stream] = 32'h9e37_79b9 * (seed * 1024 + stream + 1);
            if (state[stream] == 0) state[stream] = 1;
            repeat (8) void'(draw(stream));
        end
    endtask

    // Clock steps: drive synchronous inputs just after the falling edge
    task automatic next_cycle();
        @(negedge clk);
        #1;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_cycle();
    endtask

    // Hit sources
    bit random_hits = 0;
    int burst [CHANNELS];
    int hits_sent [CHANNELS];
    longint last_rise [CHANNELS];

    // Move a rising edge off the clock's rising edge, where the sampled value would be a race.
    function automatic int clear_of_clock(input int delay);
        int phase;
        phase = int'(($time + delay) % PERIOD);
        if (phase > PERIOD / 2 - GUARD && phase < PERIOD / 2 + GUARD) delay += 2 * GUARD;
        return delay;
    endfunction

    // Least low time: 3 ns, and two clock periods from the last rising edge
    function automatic int least_low(input int channel);
        longint spacing;
        spacing = last_rise[channel] + 2 * PERIOD - longint'($time);
        return spacing > 3000 ? int'(spacing) : 3000;
    endfunction

    task automatic pulse(input int channel, input int low, input int width);
        #(clear_of_clock(low));
        hit[channel] = 1'b1;
        last_rise[channel] = longint'($time);
        hits_sent[channel]++;
        #(width);
        hit[channel] = 1'b0;
    endtask

    // Widths from 3 ns to 600 ns, spacings from two clock periods to about 1 us
    task automatic random_pulse(input int channel);
        int width;
        int low;
        int choice;

        choice = uniform(channel, 0, 99);
        if (choice < 50) width = uniform(channel, 3000, 30000);
        else if (choice < 80) width = uniform(channel, 30000, 150000);
        else width = uniform(channel, 150000, 600000);

        low = least_low(channel);
        choice = uniform(channel, 0, 99);
        if (choice < 40) low += uniform(channel, 0, 1000);
        else if (choice < 80) low += uniform(channel, 0, 100000);
        else low += uniform(channel, 0, 1000000);

        #(low);
        if (random_hits) pulse(channel, 0, width);
    endtask

    task automatic short_pulse(input int channel);
        pulse(channel, least_low(channel) + uniform(channel, 0, 1000), uniform(channel, 3000, 8000));
    endtask

    function automatic int bursts_left();
        bursts_left = 0;
        for (int channel = 0; channel < CHANNELS; channel++) bursts_left += burst[channel];
    endfunction

    function automatic int total_sent();
        total_sent = 0;
        for (int channel = 0; channel < CHANNELS; channel++) total_sent += hits_sent[channel];
    endfunction

    for (genvar channel = 0; channel < CHANNELS; channel++) begin : source
        initial begin
            forever begin
                wait (random_hits || burst[channel] > 0);
                if (burst[channel] > 0) begin
                    short_pulse(channel);
                    burst[channel]--;
                end else begin
                    random_pulse(channel);
                end
            end
        end
    end

    // Exposure toggled at random falling clock edges
    bit toggling = 0;

    always @(negedge clk)
        if (toggling && uniform(EXPOSURE, 0, 99) < 4) expose = ~expose;

    // Compare the codes with the model on every clock
    bit watching = 0;

    always @(negedge clk) begin
        if (watching) begin
            checks++;
            if (dac !== model.dac)
                mismatch(CONFIG_MOVED, $sformatf("dac reads %h, model holds %h", dac, model.dac));
            if (trim !== model.trim_bus())
                mismatch(CONFIG_MOVED, $sformatf("trim reads %h, model holds %h", trim, model.trim_bus()));
            if (calen !== model.calen_bus())
                mismatch(CONFIG_MOVED, $sformatf("calen reads %b, model holds %b", calen, model.calen_bus()));
        end
    end

    // Move cfg_clk 2.5 ns after a rising clk edge, so that no cfg_clk edge meets a clk edge.
    task automatic config_clock(input logic data, input logic strobe);
        @(posedge clk);
        #(PERIOD / 4);
        cfg_in = data;
        update = strobe;
        #(PERIOD);
        cfg_clk = 1'b1;
        #(2 * PERIOD);
        cfg_clk = 1'b0;
        checks++;
        if (model.known[LINK-1] && cfg_out !== model.link[LINK-1])
            mismatch(CFG_OUT, $sformatf("cfg_out reads %b, model's chain end is %b", cfg_out, model.link[LINK-1]));
        update = 1'b0;
    endtask

    // Load random codes through the whole chain, then check them after update
    task automatic load_config(input string label);
        logic [LINK-1:0] vector;
        logic [7:0]      dac_code;
        logic [3:0]      trim_code [CHANNELS];
        logic            calen_code [CHANNELS];

        dac_code = 8'(uniform(SERIAL, 0, 255));
        vector[7:0] = dac_code;
        for (int channel = 0; channel < CHANNELS; channel++) begin
            trim_code[channel] = 4'(uniform(SERIAL, 0, 15));
            calen_code[channel] = 1'(uniform(SERIAL, 0, 1));
            vector[8 + 5 * channel +: 5] = {calen_code[channel], trim_code[channel]};
        end

        for (int position = LINK - 1; position >= 0; position--)
            config_clock(vector[position], 1'b0);
        config_clock(1'(uniform(SERIAL, 0, 1)), 1'b1);

        checks++;
        if (dac !== dac_code)
            mismatch(CONFIG, $sformatf("%s: dac reads %h after update, loaded %h", label, dac, dac_code));
        for (int channel = 0; channel < CHANNELS; channel++) begin
            checks++;
            if (trim[4 * channel +: 4] !== trim_code[channel] || calen[channel] !== calen_code[channel])
                mismatch(CONFIG, $sformatf("%s: slice %0d reads trim %h calen %b after update, loaded trim %h calen %b",
                                           label, channel, trim[4 * channel +: 4], calen[channel],
                                           trim_code[channel], calen_code[channel]));
        end
        $display("%0t ps: %s: dac %h and %0d slices' codes loaded", $time, label, dac_code, CHANNELS);
    endtask

    // Shift the chain with update low, which must leave every code where it was
    task automatic stir_config(input int bits);
        repeat (bits) config_clock(1'(uniform(SERIAL, 0, 1)), 1'b0);
    endtask

    // Latch, on a clock that counts a hit where one is wanted
    task automatic latch_counts(input bit with_hit, input bit with_shift);
        if (with_hit) begin
            for (int wait_cycles = 0; wait_cycles < 10000; wait_cycles++) begin
                if (expose && model.any_due()) break;
                next_cycle();
            end
        end
        latch = 1'b1;
        shift = with_shift;
        next_cycle();
        latch = 1'b0;
        shift = 1'b0;
    endtask

    // Shift every word and one word of sdi out, with pauses, and compare them
    int expected [CHANNELS];

    task automatic read_chain(input string label, input bit pauses);
        logic [15:0] words [WORDS_OUT];
        logic [15:0] sent;
        int          position;

        for (int channel = 0; channel < CHANNELS; channel++) expected[channel] = model.word[channel];

        position = 0;
        while (position < 16 * WORDS_OUT) begin
            if (pauses && uniform(CONTROL, 0, 99) < 5) begin
                shift = 1'b0;
                sdi = 1'(uniform(CONTROL, 0, 1));
                next_cycle();
                continue;
            end
            words[position / 16][15 - position % 16] = sdo;
            shift = 1'b1;
            sdi = 1'(uniform(CONTROL, 0, 1));
            if (position < 16) sent[15 - position] = sdi;
            next_cycle();
            position++;
        end
        shift = 1'b0;

        for (int channel = 0; channel < CHANNELS; channel++) begin
            checks++;
            if (words[channel] !== 16'(expected[channel]))
                mismatch(WORD, $sformatf("%s: slice %0d word reads %h, model latched %h",
                                         label, channel, words[channel], 16'(expected[channel])));
        end
        checks++;
        if (words[CHANNELS] !== sent)
            mismatch(SDI_TAIL, $sformatf("%s: sdi bits %h came out as %h after the chain", label, sent, words[CHANNELS]));
    endtask

    // One exposure: hits, a latch, and a readout while the next exposure counts
    task automatic exposure(input int round);
        string label;
        string latched;
        bit    with_hit;
        bit    with_shift;
        bit    stir;

        label = $sformatf("round %0d", round);
        with_hit = (round % 4 != 3);
        with_shift = (round % 3 == 0);
        stir = (round % 3 == 1);

        random_hits = 1;
        toggling = (round % 2 == 1);
        if (!toggling) expose = 1'b1;
        cycles(uniform(CONTROL, 50, 600));

        latch_counts(with_hit, with_shift);
        cycles(uniform(CONTROL, 0, 4));
        if (stir) begin
            fork
                read_chain(label, 1'b1);
                stir_config(uniform(SERIAL, 5, 40));
            join
        end else begin
            read_chain(label, round % 2 == 0);
        end
        latched = with_hit ? "on a counted hit" : "between hits";
        $display("%0t ps: %s: latched %s, %0d words read, %0d hits counted so far",
                 $time, label, latched, CHANNELS, model.counted_hits);
    endtask

    // Bursts up to and past full scale, then a latch that reads them
    task automatic saturate();
        int target [CHANNELS];

        random_hits = 0;
        toggling = 0;
        expose = 1'b1;
        cycles(80);
        latch_counts(1'b0, 1'b0);

        for (int channel = 0; channel < CHANNELS; channel++) begin
            case (channel % 4)
                0: target[channel] = 65534;
                1: target[channel] = 65535;
                2: target[channel] = 65536;
                default: target[channel] = 65540;
            endcase
            burst[channel] = target[channel];
        end
        while (bursts_left() > 0) cycles(100);
        cycles(8);

        latch_counts(1'b0, 1'b0);
        for (int channel = 0; channel < CHANNELS; channel++) begin
            checks++;
            if (model.word[channel] != (target[channel] < 65535 ? target[channel] : 65535))
                mismatch(SATURATION, $sformatf("model latched %0d from %0d hits in slice %0d",
                                               model.word[channel], target[channel], channel));
        end
        read_chain("full scale", 1'b0);
        $display("%0t ps: full scale: %0d to %0d hits sent to each slice and read back", $time, 65534, 65540);
    endtask

    // Checks that count, and the cases they must have met
    task automatic require(input bit met, input string text);
        checks++;
        if (!met) mismatch(COVERAGE, text);
    endtask

    int seed = 1;
    int rounds = 8;
    bit full_scale = 0;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("rounds=%d", rounds)) rounds = 8;
        full_scale = $test$plusargs("saturate");
        seed_streams(seed);
        $display("readout chain of %0d slices, seed %0d, %0d rounds", CHANNELS, seed, rounds);

        // Assert reset after time zero, because an initialised rst_n gives the flops no falling edge.
        cycles(1);
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(2);
        checks++;
        if (dac !== 8'hff || trim !== {CHANNELS{4'd8}} || calen !== '0)
            mismatch(CONFIG, $sformatf("after reset dac reads %h, trim %h, calen %b", dac, trim, calen));
        watching = 1;

        load_config("first load");
        for (int round = 0; round < rounds; round++) begin
            exposure(round);
            if (round == rounds / 2) load_config("second load");
        end
        if (full_scale) begin
            saturate();
            exposure(rounds);
        end

        require(model.counted_hits > 0, "no hit was counted");
        require(model.latched_with_hit > 0, "no latch met a counted hit");
        require(rounds < 2 || model.missed_hits > 0, "no hit arrived with expose low");
        require(!full_scale || model.saturated_clocks > 0, "no hit arrived at full scale");

        $display("hits sent %0d, counted %0d, with expose low %0d, at full scale %0d, latches with a hit %0d, checks %0d",
                 total_sent(), model.counted_hits, model.missed_hits, model.saturated_clocks,
                 model.latched_with_hit, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run without a result line
    initial begin
        #(64'd5_000_000_000);
        $display("watchdog: the bench did not finish in 5 ms of simulated time");
        $fatal(1);
    end

endmodule
