# Phase G at ss_1v71_0c

The two-phase search at ss_1v71_0c (signoff sim search, commit c7d26f1, extracted ladder) ended at
gain code 24 against the 17 that the filter bench finds, with DC gain -1.05 dB at the codes found
and valid 0. At the time two causes were open: detector B's envelope still settling from power-up
during the first gain decision (it moved by 450 mV during that decision and by 76 mV during the
second), and a comparator that did not trip in the detect bench at that corner.

The comparator was the cause. Its input pairs were steered fully by the difference between env
and ref of one detector (doc/notes/comparator_slow_fast_corners.md). With the pairs rewired, the
search at ss_1v71_0c (commit 7970940) ends at gain code 17, cutoff code 0, valid 1 and DC gain
-0.005 dB at the codes found.

The settling is still there but does no harm. At the first gain decision env_in reads 0.981 V
against its settled 1.078 V, yet the comparator's input difference is already +23 mV in the
right direction, because both detectors power up together and the comparator reads only their
difference. From the second decision on, env_in is within 1 mV of its settled level. The plan's
two wait cycles are kept.
