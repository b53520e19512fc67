module small(a, b, y, q);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output y;
  wire y;
  output q;
  wire q;
  wire n1;
  wire n2;
  wire one;
  sg13g2_nand2_1 g1 (
    .A(a[0]),
    .B(a[1]),
    .Y(n1)
  );
  sg13g2_inv_1 g2 (
    .A(n2),
    .Y(y)
  );
  sg13g2_dfrbpq_1 r (
    .CLK(b),
    .D(n1),
    .Q(q),
    .RESET_B(one)
  );
  sg13g2_tiehi t (
    .L_HI(one)
  );
  assign n2 = n1;
endmodule
