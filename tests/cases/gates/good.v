/* Generated for a test */

module pair(clk, a, reset_n, q);
  input clk;
  wire clk;
  input a;
  wire a;
  input reset_n;
  wire reset_n;
  output q;
  wire q;
  wire [1:0] state;
  wire \stage[0] ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(state[1]),
    .Y(\stage[0] )
  );
  sky130_fd_sc_hd__dfrbp_1 _2_ (
    .CLK(clk),
    .D(\stage[0] ),
    .Q(q),
    .Q_N(),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__dfrbp_1 \state_reg[1]  (
    .CLK(clk),
    .D(q),
    .Q(state[1]),
    .RESET_B(reset_n)
  );
endmodule
