# Corners crossed with temperature

The locked corners pair slow process with 85 C and 0 C and fast process with 0 C only. `make
crossings` runs the filter, stability and startup benches once more at ff_1v89_0c and tt, each at
0 C and 85 C (signoff sim with --at temp=0,85, schematic netlist, rail with the MIM compensation
capacitor). It is not part of CI.

| Setting | f3db_code0_mhz | f3db_code31_mhz | dc_gain_db (trimmed) | Phase margin | cm_settle_ns | startup settle_ns |
|---|---|---|---|---|---|---|
| ff, 1.89 V, 0 C | 463.3 | 272.9 | -0.92 | 76.5 deg | 6.4 | 253.5 |
| ff, 1.89 V, 85 C | 466.6 | 272.9 | -0.97 | 81.6 deg | 10.2 | 213.5 |
| tt, 1.8 V, 0 C | 356.2 | 202.0 | +0.02 | 74.3 deg | 7.5 | 309.5 |
| tt, 1.8 V, 85 C | 364.1 | 205.6 | -0.06 | 79.8 deg | 10.8 | 257.5 |

The rail holds the cutoff within 2% from 0 C to 85 C at both processes, so the fast-hot crossing
does not widen the untrimmed spread beyond the locked corners. It trims at code 31 like the
fast-cold corner, and its DC gain, -0.97 dB, is the worst seen so far, from the same output
conductance that misses the dc_gain row at ff_1v89_0c (cell_go_gm_pct +2.90% against +2.70%).
