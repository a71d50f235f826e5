// Self-checking testbench of the wake-up sequencer and tap decoder against their reference model
`timescale 1ns / 1ps

module sequencer_check #(
    parameter int HOLD_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 24,
    parameter bit RTL_DEFAULTS  = 0,
    parameter int SEED          = 1
) (
    output int failures,
    output bit done
);

    localparam int PERIOD_NS     = 4000;
    localparam int RELEASE_EDGES = 2 + HOLD_CYCLES;
    localparam int READY_EDGES   = RELEASE_EDGES + SETTLE_CYCLES;
    localparam int RANDOM_STEPS  = 400;
    localparam int CODES         = 32;

    // The enables start unknown and fall at the first step, as at power-up. CODE stays unknown a little longer.
    logic        clk = 1'b0;
    logic        en, bias_ok, clk_ok;
    logic [4:0]  code;
    logic        lfp_rst, rrl_rst, ready;
    logic [31:0] sel, selb;
    logic        model_lfp_rst, model_rrl_rst, model_ready;
    logic [31:0] model_sel, model_selb;

    string tag;
    string cases        = "";
    int    comparisons  = 0;
    int    case_start   = 0;
    int    release_edge = -1;
    int    ready_edge   = -1;
    int    seed         = SEED;
    int    offset_index = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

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

    sequencer_model #(.HOLD_CYCLES(HOLD_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) model (
        .clk(clk), .en(en), .bias_ok(bias_ok), .clk_ok(clk_ok), .code(code),
        .lfp_rst(model_lfp_rst), .rrl_rst(model_rrl_rst), .ready(model_ready), .sel(model_sel),
        .selb(model_selb)
    );

    // checks
    task automatic fail(input string what);
        failures++;
        if (failures <= 10)
            $display("%s at %0t ns: %s (lfp_rst %b rrl_rst %b ready %b, CODE %b sel %h selb %h)", tag, $time, what,
                     lfp_rst, rrl_rst, ready, code, sel, selb);
    endtask

    task automatic compare(input string where);
        comparisons++;
        if ({lfp_rst, rrl_rst, ready} !== {model_lfp_rst, model_rrl_rst, model_ready})
            fail($sformatf("%s, model gives %b %b %b", where, model_lfp_rst, model_rrl_rst, model_ready));
        if ({sel, selb} !== {model_sel, model_selb})
            fail($sformatf("%s, model gives sel %h selb %h", where, model_sel, model_selb));
    endtask

    task automatic expect_taps_open(input string where);
        if (sel !== '0 || selb !== '1)
            fail($sformatf("%s, a tap is not open", where));
    endtask

    task automatic expect_reset(input string where);
        if ({lfp_rst, rrl_rst, ready} !== 3'b110)
            fail($sformatf("%s, outputs not in reset", where));
    endtask

    always @(posedge clk) begin
        #1 compare("after a CLK edge");
    end

    always @(negedge clk) compare("in mid-cycle");

    // named cases
    task automatic start_case();
        case_start = failures;
    endtask

    task automatic end_case(input string name);
        cases = {cases, $sformatf("%s: %s, %0d failures\n", tag, name, failures - case_start)};
    endtask

    // stimulus helpers
    // Inputs move at one of several points inside a cycle and never at a rising edge, where the
    // synchronizer's first stage would make the RTL race the testbench.
    task automatic into_cycle();
        int offsets[4] = '{300, 1100, 2500, 3700};
        @(posedge clk);
        #(offsets[offset_index]);
        offset_index = (offset_index + 1) % 4;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        into_cycle_after_edge();
    endtask

    task automatic into_cycle_after_edge();
        #(PERIOD_NS / 8);
    endtask

    task automatic drive(input logic next_en, input logic next_bias_ok, input logic next_clk_ok);
        en      = next_en;
        bias_ok = next_bias_ok;
        clk_ok  = next_clk_ok;
        #1 compare("after an input change");
    endtask

    // The tap selects have no clock, so they are compared 1 ns after CODE moves.
    task automatic set_code(input logic [4:0] next_code);
        code = next_code;
        #1 compare($sformatf("after CODE changed to %0d", next_code));
    endtask

    task automatic every_code(input string what, input int spacing_ns = 0);
        for (int step = 0; step < CODES; step++) begin
            set_code(5'(step));
            if (en === 1'b1 && (sel !== CODES'(1) << step || selb !== ~(CODES'(1) << step)))
                fail($sformatf("%s, CODE %0d does not close tap %0d alone", what, step, step));
            if (en === 1'b0) expect_taps_open($sformatf("%s, CODE %0d", what, step));
            #(spacing_ns);
        end
    endtask

    task automatic drop(input int which);
        case (which)
            0: drive(1'b0, bias_ok, clk_ok);
            1: drive(en, 1'b0, clk_ok);
            default: drive(en, bias_ok, 1'b0);
        endcase
    endtask

    function automatic string enable_name(input int which);
        case (which)
            0: return "EN";
            1: return "bias_ok";
            default: return "clk_ok";
        endcase
    endfunction

    // From reset, arms the sequencer a sixteenth of a cycle after an edge, so the next edge is edge 1.
    task automatic arm_after_edge();
        into_cycle();
        drive(1'b0, 1'b0, 1'b0);
        @(posedge clk);
        #(PERIOD_NS / 16);
        drive(1'b1, 1'b1, 1'b1);
    endtask

    // Arms the sequencer from power-down and counts the rising edges to each output change. With move_code
    // set, CODE also steps at each rising edge and a quarter cycle later, and the count must not notice.
    task automatic wake_and_count(input string what, input bit move_code = 1'b0);
        int edge_count;
        int rrl_edge;
        drive(1'b0, 1'b0, 1'b0);
        into_cycle();
        drive(1'b1, 1'b0, 1'b0);
        into_cycle();
        drive(1'b1, 1'b1, 1'b0);
        into_cycle();
        drive(1'b1, 1'b1, 1'b1);

        release_edge = -1;
        rrl_edge     = -1;
        ready_edge   = -1;
        for (edge_count = 1; edge_count <= READY_EDGES + 4; edge_count++) begin
            @(posedge clk);
            if (move_code) code = code + 5'd7;
            #1;
            if (release_edge < 0 && lfp_rst === 1'b0) release_edge = edge_count;
            if (rrl_edge < 0 && rrl_rst === 1'b0)     rrl_edge = edge_count;
            if (ready_edge < 0 && ready === 1'b1)      ready_edge = edge_count;
            if (ready === 1'b1 && lfp_rst !== 1'b0)
                fail($sformatf("%s, READY high while lfp_rst is asserted", what));
            if (move_code) begin
                #(PERIOD_NS / 4);
                set_code(code ^ 5'(edge_count));
            end
        end

        if (release_edge != RELEASE_EDGES)
            fail($sformatf("%s, lfp_rst released on edge %0d, expected %0d", what, release_edge, RELEASE_EDGES));
        if (rrl_edge != RELEASE_EDGES)
            fail($sformatf("%s, rrl_rst released on edge %0d, expected %0d", what, rrl_edge, RELEASE_EDGES));
        if (ready_edge != READY_EDGES)
            fail($sformatf("%s, READY raised on edge %0d, expected %0d", what, ready_edge, READY_EDGES));
        into_cycle_after_edge();
    endtask

    initial begin
        int which;
        int count;
        int step;
        int ready_count;
        int release_count;

        tag = $sformatf("HOLD_CYCLES %0d SETTLE_CYCLES %0d", HOLD_CYCLES, SETTLE_CYCLES);
        if (RTL_DEFAULTS) tag = {tag, " (RTL defaults)"};

        failures = 0;
        done     = 1'b0;
        start_case();
        #10 drive(1'b0, 1'b0, 1'b0);
        expect_reset("at power-up with every input low");
        expect_taps_open("at power-up with EN low and CODE unknown");
        set_code(5'd14);
        end_case("power-up reset");

        // first wake-up and the count values where outputs change
        start_case();
        wake_and_count("first wake-up");
        release_count = release_edge;
        ready_count   = ready_edge;
        end_case("first wake-up");

        // saturating count holds READY
        start_case();
        repeat (2 * READY_EDGES + 8) begin
            @(posedge clk);
            #1;
            if ({lfp_rst, rrl_rst, ready} !== 3'b001) fail("READY lost while enabled");
        end
        end_case("saturated count");

        // every code with EN high, ready and then held in reset, and with EN low
        start_case();
        into_cycle();
        every_code("EN high and READY");
        if (ready !== 1'b1) fail("READY lost while CODE stepped");
        into_cycle();
        drive(1'b1, 1'b0, 1'b1);
        every_code("EN high, bias_ok low");
        into_cycle();
        drive(1'b1, 1'b1, 1'b0);
        every_code("EN high, clk_ok low");
        into_cycle();
        drive(1'b0, 1'b1, 1'b1);
        every_code("EN low");
        set_code(5'bx0x1z);
        expect_taps_open("EN low, CODE unknown");
        set_code(5'd31);
        into_cycle();
        drive(1'b1, 1'b1, 1'b1);
        every_code("EN high while counting", PERIOD_NS / 3);
        end_case("every code");

        // CODE moving during whole wake-ups, from the first edge past READY
        start_case();
        wake_and_count("wake-up with CODE moving", 1'b1);
        drive(1'b0, 1'b1, 1'b1);
        into_cycle();
        wake_and_count("second wake-up with CODE moving", 1'b1);
        end_case("CODE moving while counting");

        // each enable falling at every count value
        start_case();
        for (which = 0; which < 3; which++) begin
            for (count = 0; count <= READY_EDGES + 2; count++) begin
                arm_after_edge();
                repeat (count) @(posedge clk);
                into_cycle_after_edge();
                if (model.edges != (count < READY_EDGES ? count : READY_EDGES))
                    fail($sformatf("%s fell after %0d edges, not %0d", enable_name(which), model.edges, count));
                drop(which);
                expect_reset($sformatf("%s low after %0d edges", enable_name(which), count));
                wait_edges(1);
                expect_reset($sformatf("%s held low after %0d edges", enable_name(which), count));
                wake_and_count($sformatf("restart after %s fell at edge %0d", enable_name(which), count));
            end
        end
        end_case("each enable falling at every count value");

        // one-cycle EN pulse from power-down
        start_case();
        into_cycle();
        drive(1'b0, 1'b1, 1'b1);
        into_cycle();
        drive(1'b1, 1'b1, 1'b1);
        #(PERIOD_NS);
        drive(1'b0, 1'b1, 1'b1);
        repeat (READY_EDGES + 4) begin
            @(posedge clk);
            #1 expect_reset("after a one-cycle EN pulse");
        end

        // EN pulse between two edges
        into_cycle_after_edge();
        drive(1'b1, 1'b1, 1'b1);
        #(PERIOD_NS / 4);
        drive(1'b0, 1'b1, 1'b1);
        wait_edges(3);
        expect_reset("after an EN pulse between edges");
        end_case("short EN pulses from power-down");

        // one-cycle EN low while ready, and a glitch between edges
        start_case();
        wake_and_count("wake-up before a one-cycle EN low");
        drive(1'b0, 1'b1, 1'b1);
        expect_reset("EN low for one cycle while ready");
        #(PERIOD_NS);
        drive(1'b1, 1'b1, 1'b1);
        wait_edges(READY_EDGES + 2);
        if (ready !== 1'b1) fail("no READY after a one-cycle EN low");
        drive(1'b0, 1'b1, 1'b1);
        #(PERIOD_NS / 8);
        drive(1'b1, 1'b1, 1'b1);
        wait_edges(READY_EDGES - 1);
        if (ready !== 1'b0) fail("READY early after an EN glitch");
        wait_edges(1);
        if (ready !== 1'b1) fail("no READY after an EN glitch");
        end_case("short EN lows while ready");

        // random toggling of the three enables and random codes
        start_case();
        for (step = 0; step < RANDOM_STEPS; step++) begin
            which = $unsigned($random(seed)) % 4;
            case (which)
                0: drive(!en, bias_ok, clk_ok);
                1: drive(en, !bias_ok, clk_ok);
                2: drive(en, bias_ok, !clk_ok);
                default: set_code(5'($random(seed)));
            endcase
            repeat ($unsigned($random(seed)) % (READY_EDGES + 4)) @(posedge clk);
            into_cycle();
        end
        end_case("random toggling of the enables and CODE");

        $write("%s", cases);
        $display("%s: resets released on edge %0d, READY on edge %0d, %0d comparisons, %0d failures", tag,
                 release_count, ready_count, comparisons, failures);
        done = 1'b1;
    end

endmodule

module sequencer_tb #(
    parameter int RTL_HOLD_CYCLES   = -1,
    parameter int RTL_SETTLE_CYCLES = -1
);

    int failures_default, failures_long, failures_short, failures_full, failures_single;
    bit done_default, done_long, done_short, done_full, done_single;

    // The RTL's own defaults come from tb/sequencer_rtl.sh, which reads them from the elaborated module.
    if (RTL_HOLD_CYCLES >= 0 && RTL_SETTLE_CYCLES >= 0) begin : defaults
        sequencer_check #(.HOLD_CYCLES(RTL_HOLD_CYCLES), .SETTLE_CYCLES(RTL_SETTLE_CYCLES), .RTL_DEFAULTS(1),
                          .SEED(11)) check (
            .failures(failures_default), .done(done_default)
        );
    end else begin : defaults
        initial $fatal(1, "sequencer_tb: the RTL defaults were not given (-P sequencer_tb.RTL_HOLD_CYCLES=...)");
    end

    // READY long after the release, a short set, a count that saturates at all ones, and the shortest set
    sequencer_check #(.HOLD_CYCLES(4), .SETTLE_CYCLES(24), .SEED(12)) long_settle (
        .failures(failures_long), .done(done_long)
    );
    sequencer_check #(.HOLD_CYCLES(2), .SETTLE_CYCLES(9), .SEED(13)) short_count (
        .failures(failures_short), .done(done_short)
    );
    sequencer_check #(.HOLD_CYCLES(3), .SETTLE_CYCLES(12), .SEED(14)) full_count (
        .failures(failures_full), .done(done_full)
    );
    sequencer_check #(.HOLD_CYCLES(1), .SETTLE_CYCLES(1), .SEED(15)) single_cycles (
        .failures(failures_single), .done(done_single)
    );

    initial begin
        wait (done_default && done_long && done_short && done_full && done_single);
        $display("failures = %0d", failures_default + failures_long + failures_short + failures_full + failures_single);
        $finish;
    end

    // watchdog
    initial begin
        #1_000_000_000;
        $fatal(1, "sequencer testbench did not finish");
    end

endmodule
