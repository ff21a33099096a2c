// 8-bit parity tree

module parity8 (
  input  [7:0] data,
  output       parity
);

  // reduce in three levels of pairs
  wire [3:0] level1 = data[7:4] ^ data[3:0];
  wire [1:0] level2 = level1[3:2] ^ level1[1:0];
  assign parity = level2[1] ^ level2[0];

endmodule
