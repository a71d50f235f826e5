// Wake-up sequencer and gain tap decoder of the Kolbri macro.
// The sequencer is held in reset while EN, bias_ok or clk_ok is low, so a supply ramp, a failed bias start-up
// or a stopped chopper clock all restart the wake-up. Reset is released through a two-stage synchronizer on CLK.
// It then holds the LFP integrator and the ripple loop in reset for HOLD_CYCLES, releases both together, and
// raises ready SETTLE_CYCLES later. The gain string's tap selects are decoded from CODE without a clock.
`timescale 1ns / 1ps

module sequencer #(
    parameter int HOLD_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 20
) (
    input  logic        clk,
    input  logic        en,
    input  logic        bias_ok,
    input  logic        clk_ok,
    input  logic [4:0]  code,
    output logic        lfp_rst,
    output logic        rrl_rst,
    output logic        ready,
    output logic [31:0] sel,
    output logic [31:0] selb
);

    localparam int LAST  = HOLD_CYCLES + SETTLE_CYCLES;
    localparam int WIDTH = $clog2(LAST + 1);

    logic             arm_n;
    logic [1:0]       sync;
    logic             run;
    logic [WIDTH-1:0] count;

    assign arm_n = en & bias_ok & clk_ok;

    // reset synchronizer
    always_ff @(posedge clk or negedge arm_n) begin
        if (!arm_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // cycles since release of reset, saturating at LAST
    // Each output is registered, so it changes on the edge that ends cycle HOLD_CYCLES or LAST.
    always_ff @(posedge clk or negedge arm_n) begin
        if (!arm_n)                       count <= '0;
        else if (run && count != LAST[WIDTH-1:0]) count <= count + 1'b1;
    end

    always_ff @(posedge clk or negedge arm_n) begin
        if (!arm_n) begin
            lfp_rst <= 1'b1;
            rrl_rst <= 1'b1;
            ready   <= 1'b0;
        end else begin
            lfp_rst <= !(run && count >= HOLD_CYCLES - 1);
            rrl_rst <= !(run && count >= HOLD_CYCLES - 1);
            ready   <= run && count >= LAST - 1;
        end
    end

    // gain tap decoder
    // sel[i] high closes the NMOS switches of tap i and selb[i] low its PMOS switches. We keep the decoder plain
    // logic on CODE and EN, so the taps follow CODE at once, and EN low opens every tap even while CODE is unknown.
    always_comb begin
        for (int tap = 0; tap < $bits(sel); tap++)
            sel[tap] = en && code == tap;
    end

    assign selb = ~sel;

endmodule
