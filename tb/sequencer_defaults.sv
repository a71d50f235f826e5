// Prints the sequencer's default HOLD_CYCLES and SETTLE_CYCLES for the testbenches
`timescale 1ns / 1ps

module sequencer_defaults;

    logic lfp_rst, rrl_rst, ready;

    sequencer dut (
        .clk(1'b0), .en(1'b0), .bias_ok(1'b0), .clk_ok(1'b0),
        .lfp_rst(lfp_rst), .rrl_rst(rrl_rst), .ready(ready)
    );

    initial $display("%0d %0d", dut.HOLD_CYCLES, dut.SETTLE_CYCLES);

endmodule
