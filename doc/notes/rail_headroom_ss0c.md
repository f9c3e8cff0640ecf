# Rail headroom at ss, 1.71 V, 0 C

The plan gave vdda as 1.25 to 1.55 V over corners. A sweep of the quarter replica's supply shows that the unit cell needs much more at the cold slow corner, because pfet_01v8 at L 0.18 has a threshold near 0.9 to 1.0 V there.

| Corner | R of res_high_po w 1, l 14 | gm wanted (k/R, 2.03 mS at tt) | vdda for that gm |
|---|---|---|---|
| tt | 4.93 kohm | 2.03 mS | 1.56 V |
| ss_1v71_85c | 5.72 kohm | 1.75 mS | 1.52 V |
| ss_1v71_0c | 5.48 kohm | 1.83 mS | 1.76 V |
| ff_1v89_0c | 4.20 kohm | 2.38 mS | 1.57 V |

At ss_1v71_0c the gm that tracks 1/R needs vdda above vdd, so no rail can give it with the present cell. gm rises about 40% for 50 mV of vdda there (0.99 mS at 1.60 V, 1.52 mS at 1.65 V, 2.21 mS at 1.70 V). For S at most 1.9 against ff, the cell needs about 1.58 mS at ss_1v71_0c, so vdda near 1.655 V, which is 55 mV below vdd.

The first rail gave 1.62 V and 1.24 mS there. Any gm-locking loop must clamp its set point a little below vdd so that the LDO stays in regulation at this corner, otherwise its loop gain collapses and the stability bench cannot find a crossing.

## Mirror in weak inversion

The headroom that limits vdda at this corner is the drain voltage of XM3, the mirror device that feeds vrep. With the mirror at W 4 and 5.1, L 0.5 (about 3 uA/um), XM3 left saturation about 90 mV below vdd, so vrep and vdda stopped at 1.62 V. The pass device was not the limit, because ea was at 0.61 V with room below it.

The pfet mirror (XM1, XM2, XB1) is now W 64, L 0.5, near 0.2 uA/um. The gm/ID tables give 17 to 18 there, which is the weak-inversion plateau of pfet_01v8 at L 0.5, so XM3 saturates within a few Ut. XM3 is W 76 (1.19 times the reference current). At ss_1v71_0c vrep settles about 64 mV below vdd, where XM3's current in its linear region meets the replica's, and the LDO still regulates with ea near 0.63 V at full load. No separate clamp is needed, because this balance point is itself the clamp. The other corners keep at least 0.23 V across XM3. The larger gate load on rb slows start-up. vrep now settles 350 ns after the supply ramp at ss_1v71_0c (187 ns before), and settle_ns goes from 243.5 to 379.5 (limit 500).

The wider mirror also raised the gm of every corner, because XM3 lost less current to its lower drain voltage. XM3 was then cut from W 81.6 to W 76, which brings the tt cell to 2.01 mS (1.93 mS before). This recentring trades the two ends of the trim range. ss_1v71_0c at code 0 and ff_1v89_0c at code 31 now keep 7.4% and 6.4% to the limits of 264 MHz +-10%.

vdda comes from an operating point of the whole circuit (scratch deck), the other figures from signoff sim filter at each corner.

| Corner | vdda, full ladder | cell_gm_ms | f3db_code0_mhz | f3db_code31_mhz | Code trimmed |
|---|---|---|---|---|---|
| tt | 1.562 V | 2.012 | 361.0 | 204.5 | 15 |
| ss_1v71_85c | 1.488 V | 1.753 | 288.4 | 157.2 | 3 |
| ss_1v71_0c | 1.648 V | 1.540 | 255.2 | 139.9 | 0 |
| ff_1v89_0c | 1.576 V | 2.401 | 463.2 | 272.8 | 31 |

The spread S is now 1.82 at code 0 and 1.95 at code 31 (before, 2.17 and 2.33), and every corner trims into 264 MHz +-10%. S at code 31 is larger because the trim reach is 1.70 at ff_1v89_0c against 1.82 at ss_1v71_0c. S at most 1.9 at code 31 would need about 3% more cutoff at ss_1v71_0c, or vdda about 4 mV higher there. By the XM3 scaling below, pulling the whole range down by about 8% would also give it, but ss_1v71_0c at code 0 would then keep under 2% to 237.6 MHz and miss the 5% row.

## What did not help

- A shorter mirror (L 0.25 at the same widths) lost more current to drain-induced barrier lowering and gave 1.62 V again at ss_1v71_0c.
- A longer mirror (L 1, W 128) raised vdda by 5 mV at ss_1v71_0c and at ff_1v89_0c alike, so S did not move.
- Scaling XM3 moves ss_1v71_0c by about two thirds as much as the other corners in gm (7% less current costs 5.5% of gm at tt and 3.7% at ss_1v71_0c), so S falls only slowly as the whole range is pulled down, and the slow corner then leaves the trim range.

The cell itself is the remaining knob. At 1.4 uA/um the tables give a pfet Vsg at ss_1v71_0c of 0.96 V at L 0.18 and 0.89 V at L 0.15, so L 0.15 would bring the voltage the cell needs for gm = k/R down to about 1.64 V. Its gds/gm is 0.09 to 0.19 over corners against 0.04 to 0.07 at L 0.18, which would widen the cell_go spread, already -1.39% at ss_1v71_0c and +2.70% at ff_1v89_0c against a limit of 0.3% (signs as the filter bench now prints them, positive for a lossy cell). We kept the cell as it is.

A replica feed that copies its reference at equal Vds removes this clamp. It is recorded as an
attempt in doc/notes/trim_range_spread.md and is not the product.
