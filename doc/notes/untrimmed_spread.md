# Untrimmed cutoff spread with and without the rail

The trim array reaches 1.70 to 1.84 (cutoff at code 0 over code 31, by corner), so the untrimmed
spread S of the cutoff over the four corners must stay below that for every corner to trim into
264 MHz +-10%. S is taken here at one code, as the highest cutoff over the lowest.

## Without regulation

`make spread-unregulated` runs the filter bench on a copy of the project with
tools/rail_bypass.patch applied. The patch holds vdda at 1.562 V, its regulated value at tt, at
every corner, and takes vcm from a self-biased cell on that supply. The make target ends with the
exit status of the last corner's run, which is 1 because rows such as dc_gain are missed there.

| Corner | f3db_code0_mhz | f3db_code31_mhz |
|---|---|---|
| tt | 361.9 | 205.0 |
| ss_1v71_85c | 445.9 | 242.2 |
| ss_1v71_0c | 121.2 | 66.5 |
| ff_1v89_0c | 438.7 | 258.3 |

S is 3.68 at code 0 and 3.89 at code 31. The extremes are not the plan's ss against ff. With a
fixed supply the cold slow corner loses most of its overdrive, because pfet_01v8 has a threshold
near 1.0 V there, and the hot slow corner gains from the lower threshold at 85 C.

## With the rail

The same bench on the product (signoff sim filter at each corner, schematic netlist):

| Corner | vdda | f3db_code0_mhz | f3db_code31_mhz |
|---|---|---|---|
| tt | 1.562 V | 361.0 | 204.5 |
| ss_1v71_85c | 1.488 V | 288.4 | 157.2 |
| ss_1v71_0c | 1.648 V | 255.2 | 139.9 |
| ff_1v89_0c | 1.576 V | 463.2 | 272.8 |

S is 1.82 at code 0 and 1.95 at code 31. vdda comes from an operating point of the whole circuit
in a scratch deck. S at code 31 misses the 1.9 that we aimed at, because the reach at
ff_1v89_0c is only 1.70. The fix of the rail that brought S down from 2.17 is in
rail_headroom_ss0c.md.

## With the gain trim and the extracted ladder

With the cells trimmed to 0 dB of DC gain at each corner and the ladder drawn (signoff sim filter
at each corner, fixed MIM of 2, 42 and 2 units a side):

| Corner | Gain code | f3db_code0_mhz | f3db_code31_mhz |
|---|---|---|---|
| tt | 17 | 346.6 | 204.4 |
| ss_1v71_85c | 25 | 276.2 | 154.7 |
| ss_1v71_0c | 17 | 245.5 | 138.5 |
| ff_1v89_0c | 10 | 448.3 | 278.3 |

S is 1.83 at code 0 and 2.01 at code 31, as design review finding 17 foresaw: the lossy fast
cells and the lossless slow cells of the first cut had pulled the cutoffs together, and the gain
trim takes that away. Both ends still trim inside 264 MHz +-10% (245.5 MHz at code 0 and
278.3 MHz at code 31), but not inside the +-5% stretch row.
