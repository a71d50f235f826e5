// Prints the sequencer's default HOLD_CYCLES and SETTLE_CYCLES for the testbenches
`timescale 1ns / 1ps

module sequencer_defaults;

    logic        lfp_rst, rrl_rst, ready;
    logic [31:0] sel, selb;

    sequencer dut (
        .clk(1'b0), .en(1'b0), .bias_ok(1'b0), .clk_ok(1'b0), .code(5'd0),
        .lfp_rst(lfp_rst), .rrl_rst(rrl_rst), .ready(ready), .sel(sel), .selb(selb)
    );

    initial $display("%0d %0d", dut.HOLD_CYCLES, dut.SETTLE_CYCLES);

endmodule
