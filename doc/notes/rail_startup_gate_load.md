# Rail start-up with the wide reference

With the reference sized for matching, the start-up bench gave settle_ns 588.5 at tt and 804.5
at ss_1v71_0c (limit 500), against 286.5 and 397.5 before. vdda waited for two slow nodes.
The start-up device XS3 (W 1) pulled rb down against about 40 pF of mirror gates, and nb, which
biases the amplifier, charged about 7 pF of long sink gates from 14 uA, so ea stayed at vdd and
the pass device off until about 400 ns after the ramp.

Fix: XB1 and XB2 are four times wider, so nb charges from 55 uA, the sinks keep their currents
through ratios to the wider XB2, and XS3 is W 32. settle_ns is then 396.2 at tt and 501.2 at
ss_1v71_0c (signoff sim startup, schematic rail, extracted ladder), so the slow corner still
missed by 1.2 ns.

At ss_1v71_0c the reference itself settled about 325 ns after the ramp, and rb took 200 ns to
fall from vdd to where the mirror conducts. XS3 ran from rb into ra, so its current was what XR1
and XR2 draw with their gates at ra. XS1 and XS2 hold ra near 0.62 V while su is up, where XS2
sinks the 1 uA of XS1, 75 mV below the final 0.695 V. That is about 150 uA against the 40 pF
on rb, however wide XS3 is.

Fix: XS3 pulls rb to vss, W 4 and L 0.15 for about 1 mA at ss_1v71_0c and 2.3 mA at
ff_1v89_0c. Once the mirror feeds ra, XS2 pulls su down and XS3 turns off, as before. In a
scratch copy of the start-up deck at ss_1v71_0c the reference now settles 63 ns after the ramp,
and vddx is the last node, about 65 ns after vdda.

| Corner | settle_ns first rail | Sized for matching | Now | Run |
|---|---|---|---|---|
| tt | 286.5 | 396.2 | 144.8 | start_tt_7 |
| ss_1v71_0c | 397.5 | 501.2 | 203.3 | start_ss0_7 |
| ss_1v71_85c | 368.5 | | 204.1 | start_ss85_7 |
| ff_1v89_0c | 283.5 | | 103.0 | start_ff_7 |

All from signoff sim startup with the schematic rail and the extracted ladder. The resized rail
before this fix was not run at ss_1v71_85c and ff_1v89_0c.
