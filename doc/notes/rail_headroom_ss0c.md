# Rail headroom at ss, 1.71 V, 0 C

The plan gave vdda as 1.25 to 1.55 V over corners. A sweep of the quarter replica's supply shows that the unit cell needs much more at the cold slow corner, because pfet_01v8 at L 0.18 has a threshold near 0.9 to 1.0 V there.

| Corner | R of res_high_po w 1, l 14 | gm wanted (k/R, 2.03 mS at tt) | vdda for that gm |
|---|---|---|---|
| tt | 4.93 kohm | 2.03 mS | 1.56 V |
| ss_1v71_85c | 5.72 kohm | 1.75 mS | 1.52 V |
| ss_1v71_0c | 5.48 kohm | 1.83 mS | 1.76 V |
| ff_1v89_0c | 4.20 kohm | 2.38 mS | 1.57 V |

At ss_1v71_0c the gm that tracks 1/R needs vdda above vdd, so no rail can give it with the present cell. gm rises about 40% for 50 mV of vdda there (0.99 mS at 1.60 V, 1.52 mS at 1.65 V, 2.21 mS at 1.70 V). For S at most 1.9 against ff, the cell needs about 1.58 mS at ss_1v71_0c, so vdda near 1.655 V, which is 55 mV below vdd.

The present rail gives 1.62 V and 1.24 mS there. Any gm-locking loop must clamp its set point a little below vdd so that the LDO stays in regulation at this corner, otherwise its loop gain collapses and the stability bench cannot find a crossing.
