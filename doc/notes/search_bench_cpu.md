# Search bench over its CPU budget at a 50 ps step

The two-phase search runs 6 us of the whole circuit, and the bench must stay within 10 CPU minutes a corner. With a time-step ceiling of 50 ps it took far longer (signoff sim search, one corner each, schematic blocks with the extracted ladder):

| Run | CPU |
|---|---|
| tt, before the gain regulator was wired | 19.2 min |
| tt, gain regulator wired | 25.1 min |
| ff_1v89_0c | 19.7 min |
| ss_1v71_0c | 21.2 min |
| tt, no tester tone | 17.5 min |

Cause: every step sat at the 50 ps ceiling (120 657 points in 6 us), and each step costs about 10 ms, mostly device evaluation. The gain regulator's tap string adds 300 transistors to about 580, which raised the cost of a step by about a third.

Fix: the ceiling is now 120 ps. A whole run (the transient, the mission-mode sweep at the found gain code and the Icarus build) then took 9.5 CPU minutes at tt and ff_1v89_0c and 9.6 at ss_1v71_0c, which leaves little margin. At tt it made the same 14 decisions as the 50 ps run, and the envelope difference at the end of each decision moved by 0.08 to 0.26 mV in phase G (0.1 mV near balance, where one gain code is about 3.4 mV) and by at most 0.7% in phase F. The found codes, cutoff and DC gain were unchanged, at ff_1v89_0c and ss_1v71_0c too. Note that the regulator's compensation capacitor grew between the two runs, so the comparison covers that change too.

A 100 ps ceiling stopped at 3.25 us with "Timestep too small" on the CM buffer's branch, at a falling clock edge. 125 ns is a whole number of 100 ps steps there, which is the breakpoint trap of search_bench_timestep.md again, so the ceiling must not divide the clock's half-period.

Later: the ceiling is 180 ps, with the tester's tones prewarped for the step and the KLU solver (doc/notes/ci_time.md, Warped tones, KLU and the injection scale). At 120 ps the search saw the 264 MHz tone as the ladder answers at 264.87 MHz, about 0.046 dB below its gain at 264 MHz; at 240 ps the logic's co-simulation failed on rejected steps.
