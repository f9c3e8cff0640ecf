`timescale 1ns/1ps

// Single-vector wrapper of rudlo_trim_sar for the d_cosim model in ngspice.
module rudlo_trim_sar_cosim (
  input  wire [8:0]  din,   // {fuse_code[4:0], cmp, test_en, rst_n, clk}
  output wire [13:0] dout   // {valid, done, result[4:0], cmp_reset, test, code[4:0]}
);

  rudlo_trim_sar trim (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .test_en   (din[2]),
    .cmp       (din[3]),
    .fuse_code (din[8:4]),
    .code      (dout[4:0]),
    .test      (dout[5]),
    .cmp_reset (dout[6]),
    .result    (dout[11:7]),
    .done      (dout[12]),
    .valid     (dout[13])
  );

endmodule
