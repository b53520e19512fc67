// abc joins equal outputs with buffers, which only add leakage here
module sg13g2_buf_1 (input A, output X);
  assign X = A;
endmodule
