`timescale 1ns/1ps

// Single-vector wrapper of rudlo_trim_sar for the d_cosim model in ngspice.
module rudlo_trim_sar_cosim (
  input  wire [13:0] din,   // {fuse_gcode[4:0], fuse_code[4:0], cmp, test_en, rst_n, clk}
  output wire [27:0] dout   // {code_edge, valid, done, gresult[4:0], result[4:0], tone_hi,
                            //  cmp_reset, ghalf, gain_phase, test, gcode[4:0], code[4:0]}
);

  rudlo_trim_sar trim (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .test_en    (din[2]),
    .cmp        (din[3]),
    .fuse_code  (din[8:4]),
    .fuse_gcode (din[13:9]),
    .code       (dout[4:0]),
    .gcode      (dout[9:5]),
    .test       (dout[10]),
    .gain_phase (dout[11]),
    .ghalf      (dout[12]),
    .cmp_reset  (dout[13]),
    .tone_hi    (dout[14]),
    .result     (dout[19:15]),
    .gresult    (dout[24:20]),
    .done       (dout[25]),
    .valid      (dout[26]),
    .code_edge  (dout[27])
  );

endmodule
