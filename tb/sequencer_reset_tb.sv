// Reset test of the sequencer: no output may be unknown once any enable is low, nor a tap select once EN is low
`timescale 1ns / 1ps

module sequencer_reset_check #(
    parameter int HOLD_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 24,
    parameter bit RTL_DEFAULTS  = 0
) (
    output int unknown_outputs,
    output bit done
);

    localparam int PERIOD_NS   = 4000;
    localparam int READY_EDGES = 2 + HOLD_CYCLES + SETTLE_CYCLES;

    // Every input starts unknown, as the analog blocks do before the supply is up.
    logic        clk, en, bias_ok, clk_ok;
    logic [4:0]  code;
    logic        lfp_rst, rrl_rst, ready;
    logic [31:0] sel, selb;
    bit          clock_running = 1'b0;
    int   samples = 0;
    string tag;

    always #(PERIOD_NS / 2) if (clock_running) clk = ~clk;

    // device under test
    if (RTL_DEFAULTS) begin : rtl
        sequencer dut (
            .clk(clk), .en(en), .bias_ok(bias_ok), .clk_ok(clk_ok), .code(code),
            .lfp_rst(lfp_rst), .rrl_rst(rrl_rst), .ready(ready), .sel(sel), .selb(selb)
        );
    end else begin : rtl
        sequencer #(.HOLD_CYCLES(HOLD_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
            .clk(clk), .en(en), .bias_ok(bias_ok), .clk_ok(clk_ok), .code(code),
            .lfp_rst(lfp_rst), .rrl_rst(rrl_rst), .ready(ready), .sel(sel), .selb(selb)
        );
    end

    // Counts each unknown output bit of one sample. The tap selects follow EN and CODE alone, so they are
    // counted while EN is low, whatever CODE is, and while EN is high with a known CODE.
    task automatic sample(input string where);
        logic [2:0] outputs;
        int         unknown;
        outputs = {lfp_rst, rrl_rst, ready};
        unknown = $countbits(outputs, 1'bx, 1'bz);
        if (en === 1'b0 || (en === 1'b1 && !$isunknown(code)))
            unknown += $countbits({sel, selb}, 1'bx, 1'bz);
        samples++;
        if (unknown > 0 && unknown_outputs < 10)
            $display("%s at %0t ns: %s, lfp_rst %b rrl_rst %b ready %b, CODE %b sel %h selb %h",
                     tag, $time, where, lfp_rst, rrl_rst, ready, code, sel, selb);
        unknown_outputs += unknown;
    endtask

    task automatic sample_cycles(input int count, input string where);
        repeat (count) begin
            #(PERIOD_NS / 4) sample(where);
            #(PERIOD_NS / 4) sample(where);
            #(PERIOD_NS / 4) sample(where);
            #(PERIOD_NS / 4) sample(where);
        end
    endtask

    initial begin
        tag = $sformatf("HOLD_CYCLES %0d SETTLE_CYCLES %0d", HOLD_CYCLES, SETTLE_CYCLES);
        if (RTL_DEFAULTS) tag = {tag, " (RTL defaults)"};
        unknown_outputs = 0;
        done = 1'b0;

        // EN low, the other enables, CLK and CODE unknown
        #100 en = 1'b0;
        #10 sample("EN low, clock unknown");
        clk = 1'b0;
        sample_cycles(2, "EN low, clock stopped");
        clock_running = 1'b1;
        sample_cycles(4, "EN low, clock running");

        // EN low, CODE partly known and then known
        code = 5'b1x0z1;
        sample_cycles(2, "EN low, CODE partly unknown");
        code = 5'd21;
        sample_cycles(2, "EN low, CODE known");

        // bias_ok low, the others unknown
        bias_ok = 1'b0;
        en = 1'bx;
        sample_cycles(4, "bias_ok low, EN and clk_ok unknown");

        // clk_ok low, the others unknown
        clk_ok = 1'b0;
        bias_ok = 1'bx;
        sample_cycles(4, "clk_ok low, EN and bias_ok unknown");

        // known enables through a whole wake-up and power-down
        en = 1'b0;
        bias_ok = 1'b0;
        sample_cycles(2, "every enable low");
        en = 1'b1;
        bias_ok = 1'b1;
        clk_ok = 1'b1;
        sample_cycles(READY_EDGES + 4, "enabled");
        code = 5'd3;
        sample_cycles(2, "enabled, CODE changed");
        en = 1'b0;
        sample_cycles(4, "after EN fell");
        code = 'x;
        sample_cycles(2, "after EN fell, CODE unknown");

        // A stopped clock must not leave the outputs unknown either.
        clock_running = 1'b0;
        sample_cycles(4, "EN low, clock stopped again");

        $display("%s: %0d samples, %0d unknown outputs", tag, samples, unknown_outputs);
        done = 1'b1;
    end

endmodule

// Enables held low from time zero, so no edge reaches the asynchronous reset before the first CLK edge.
module sequencer_reset_quiet (
    output int unknown_outputs,
    output bit done
);

    localparam int PERIOD_NS = 4000;

    // CODE is left unknown throughout.
    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        bias_ok = 1'b0;
    logic        clk_ok = 1'b0;
    logic [4:0]  code;
    logic        lfp_rst, rrl_rst, ready;
    logic [31:0] sel, selb;

    always #(PERIOD_NS / 2) clk = ~clk;

    sequencer dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .clk_ok(clk_ok), .code(code),
        .lfp_rst(lfp_rst), .rrl_rst(rrl_rst), .ready(ready), .sel(sel), .selb(selb)
    );

    initial begin
        unknown_outputs = 0;
        done = 1'b0;
        #1 unknown_outputs += $countbits({sel, selb}, 1'bx, 1'bz);
        @(posedge clk);
        repeat (8) begin
            #(PERIOD_NS / 4);
            unknown_outputs += $countbits({lfp_rst, rrl_rst, ready, sel, selb}, 1'bx, 1'bz);
        end
        $display("enables low from time zero: %0d unknown outputs before and after the first CLK edge",
                 unknown_outputs);
        done = 1'b1;
    end

endmodule

module sequencer_reset_tb #(
    parameter int RTL_HOLD_CYCLES   = -1,
    parameter int RTL_SETTLE_CYCLES = -1
);

    int unknown_default, unknown_long, unknown_short, unknown_quiet;
    bit done_default, done_long, done_short, done_quiet;

    // The RTL's own defaults come from tb/sequencer_rtl.sh, which reads them from the elaborated module.
    if (RTL_HOLD_CYCLES >= 0 && RTL_SETTLE_CYCLES >= 0) begin : defaults
        sequencer_reset_check #(.HOLD_CYCLES(RTL_HOLD_CYCLES), .SETTLE_CYCLES(RTL_SETTLE_CYCLES),
                                .RTL_DEFAULTS(1)) check (
            .unknown_outputs(unknown_default), .done(done_default)
        );
    end else begin : defaults
        initial $fatal(1, "sequencer_reset_tb: the RTL defaults were not given (-P sequencer_reset_tb.RTL_...)");
    end

    // READY long after the release, and a short set
    sequencer_reset_check #(.HOLD_CYCLES(4), .SETTLE_CYCLES(24)) long_settle (
        .unknown_outputs(unknown_long), .done(done_long)
    );
    sequencer_reset_check #(.HOLD_CYCLES(2), .SETTLE_CYCLES(9)) short_count (
        .unknown_outputs(unknown_short), .done(done_short)
    );
    sequencer_reset_quiet quiet (
        .unknown_outputs(unknown_quiet), .done(done_quiet)
    );

    initial begin
        wait (done_default && done_long && done_short && done_quiet);
        $display("unknown_outputs = %0d", unknown_default + unknown_long + unknown_short + unknown_quiet);
        $finish;
    end

    // watchdog
    initial begin
        #1_000_000_000;
        $fatal(1, "sequencer reset test did not finish");
    end

endmodule
