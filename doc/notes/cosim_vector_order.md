# d_cosim vector order

The first co-simulation of the trim logic listed the d_cosim nodes LSB first (clk first, code0 first). test never rose, done rose at 1.52 us and result read 24 while the comparator PWL asked for code 19.

The ivlng interface maps the first element of a bracketed d_cosim vector to the MSB of the Verilog port. A probe module with `assign dout = {1'b0, din[1], 1'b1}` showed it, with the first output element at 0 V and the first input element driving the second output.

We now list every vector in the order of the Verilog concatenation, so din is [fuse4 .. fuse0 cmp test_en rst_n clk] and dout is [valid done result4 .. result0 cmp_reset test code4 .. code0].

After the fix, tests/logic/cosim_smoke.cir gives test at 875.27 ns, done at 3125.27 ns, result 19 and valid 1.
