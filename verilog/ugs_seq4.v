module ugs_seq4 (c2p, s0, s1, s2, s3, s4);
  input c2p;
  output s0, s1, s2, s3, s4;

  assign s0 = ~c2p;
  assign s1 = 1'b0;
  assign s2 = 1'b0;
  assign s3 = 1'b0;
  assign s4 = c2p;
endmodule
