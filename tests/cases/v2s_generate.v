module clamps(a, b, y);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  sg13g2_nor2_1 \clamp[0].gate  (
    .A(a[0]),
    .B(b),
    .Y(y[0])
  );
  sg13g2_nor2_1 \clamp[1].gate  (
    .A(a[1]),
    .B(b),
    .Y(y[1])
  );
endmodule
