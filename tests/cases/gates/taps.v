/* Generated for a test */

module taps(en, code, sel);
  input en;
  wire en;
  input [1:0] code;
  wire [1:0] code;
  output [2:3] sel;
  wire [2:3] sel;
  wire [1:0] inner;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(en),
    .B(code[1]),
    .Y(sel[3])
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(code[0]),
    .B(code[0]),
    .Y(inner[0])
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(inner[0]),
    .B(en),
    .Y(sel[2])
  );
endmodule
