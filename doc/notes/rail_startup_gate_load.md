# Rail start-up with the wide reference

With the reference sized for matching, the start-up bench gave settle_ns 588.5 at tt and 804.5
at ss_1v71_0c (limit 500), against 286.5 and 397.5 before. vdda waited for two slow nodes.
The start-up device XS3 (W 1) pulled rb down against about 40 pF of mirror gates, and nb, which
biases the amplifier, charged about 7 pF of long sink gates from 14 uA, so ea stayed at vdd and
the pass device off until about 400 ns after the ramp.

Fix: XB1 and XB2 are four times wider, so nb charges from 55 uA, the sinks keep their currents
through ratios to the wider XB2, and XS3 is W 32. settle_ns is then 396.2 at tt and 501.2 at
ss_1v71_0c (signoff sim startup, schematic rail, extracted ladder), so the slow corner still
misses by 1.2 ns. At ss_1v71_0c the reference itself now settles about 300 ns after the ramp,
because XS3 only starts to pull once su has risen at the end of the ramp. The row stays pending.
