/* Small mapped netlist for the gatenet cases */

module small(in, out);
  input [2:0] in;
  wire [2:0] in;
  output [1:0] out;
  wire [1:0] out;
  wire n1;
  wire \n2.x ;
  // yosys writes the output pin last; this cell has it first
  sg13g2_nand2_1 u1 (
    .Y(n1),
    .B(in[1]),
    .A(in[0])
  );
  sg13g2_inv_1 u2 (
    .A(n1),
    .Y(\n2.x )
  );
  sg13g2_dfrbpq_1 \state[0] (
    .RESET_B(1'b1),
    .D(\n2.x ),
    .CLK(in[2]),
    .Q(out[0])
  );
  assign out[1] = n1;
endmodule
