# Phase G at ss_1v71_0c

The two-phase search at ss_1v71_0c (signoff sim search, commit c7d26f1, extracted ladder) ended at
gain code 24 against the 17 that the filter bench finds, with DC gain -1.05 dB at the codes found
and valid 0. tt, ss_1v71_85c and ff_1v89_0c ended at gain codes 17, 25 and 8 against 17, 25 and
10, with DC gain +0.05, -0.04 and +0.32 dB.

The envelopes at the ends of the decisions show why. test rises with the first synchroniser cycle
and phase G decides from the third cycle on. At ss_1v71_0c detector B's envelope (env_in) reads
1.321, 0.872, 0.975, 1.051 and 1.077 V at the ends of the first five half cycles of phase G, so it
is still moving by 450 mV during the first decision (gain code 16) and by 76 mV during the
second. The settled difference between the two envelopes is a few mV per gain code, so those
decisions are not about the tone. At the other corners env_in is within 15 mV of its final value
by the second half cycle, and at ff_1v89_0c the first decision still falls inside the settling.

The CI run of eaa3763 adds a second observation. Its detect bench found no trip of the
comparator at the passband tone within its +-300 mV sweep at ss_1v71_0c and ff_1v89_0c, while it
measured e at tt and ss_1v71_85c. So the pair or the comparator may also misbehave at the
passband tone at the slow, cold corner, and the settling above may not be the whole cause.

Not fixed yet. The next step is the detect bench's record at ss_1v71_0c, then either more wait
cycles between the rise of test and the first gain decision (the plan has two, and each costs
250 ns of search and of bench run time) or detectors that power up within one cycle there.
