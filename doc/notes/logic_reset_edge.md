# Reset at time zero in the logic bench

The first run of tests/logic/tb_rudlo_trim_sar.sv counted 14 unknown output bits after reset, with all six reset values wrong, and 1 unknown bit still after the release.

The bench declared `logic rst_n = 1'b0`. A declaration initialiser creates no event, so the `negedge rst_n` of the asynchronous reset never fired, and the flops stayed unknown until a clock edge. Silicon has no such state, and ngspice's bridge gives Icarus an unknown-to-0 transition at time zero, which does reset the flops.

The bench now leaves rst_n unknown at power-up and drives it to 0 at 1 ns, which is an edge. The logic was not changed.

After the fix the bench reports 0 unknown output bits after reset, and the co-simulation deck shows code = fuse_code (21) from 0.2 ns on.
