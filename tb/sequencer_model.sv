// Reference model of the wake-up sequencer, counted in CLK edges since it was armed, and of the tap decoder
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int HOLD_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 24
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

    localparam int SYNC_STAGES   = 2;
    localparam int RELEASE_EDGES = SYNC_STAGES + HOLD_CYCLES;
    localparam int READY_EDGES   = RELEASE_EDGES + SETTLE_CYCLES;

    // An unknown enable counts as low, so the model never follows an X into the count.
    logic armed;
    int   edges;

    assign armed = (en === 1'b1) && (bias_ok === 1'b1) && (clk_ok === 1'b1);

    always @(posedge clk or negedge armed) begin
        if (!armed)                    edges <= 0;
        else if (edges < READY_EDGES)  edges <= edges + 1;
    end

    assign lfp_rst = edges < RELEASE_EDGES;
    assign rrl_rst = edges < RELEASE_EDGES;
    assign ready   = edges >= READY_EDGES;

    // tap selects, one tap closed while EN is high
    always_comb begin
        sel = '0;
        if (en === 1'b1 && !$isunknown(code)) sel[code] = 1'b1;
    end

    assign selb = ~sel;

endmodule
