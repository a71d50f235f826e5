// Reference model of the wake-up sequencer, counted in CLK edges since it was armed
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int HOLD_CYCLES   = 4,
    parameter int SETTLE_CYCLES = 24
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic clk_ok,
    output logic lfp_rst,
    output logic rrl_rst,
    output logic ready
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

endmodule
