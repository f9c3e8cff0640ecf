# Ladder gain at ss_1v71_0c in the detect bench

The detect bench at ss_1v71_0c gives error_db = 0.24 dB (trip at -0.24 dB), against 0.04 dB at tt and ss_1v71_85c. The test path is not the cause. The chirp shows the envelope difference crossing zero at -0.32 dB of small-signal ratio, so the ladder output is larger in the transient than its AC gain says.

A fixed tone at the balance frequency (218.5 MHz, code 0) on the whole circuit shows it directly:

| Tone at the pads | Gain in_p to out_p, transient | AC gain |
|---|---|---|
| 7 mV peak differential | -2.73 dB | -3.00 dB |
| 70 mV peak differential | -2.38 dB | -3.00 dB |

The same check at tt (271.4 MHz, code 12, 7 mV) gives -3.004 dB in the transient against -3.01 dB in AC. The operating point agrees between op and transient at ss_1v71_0c (vdda 1.622 V in both, 90 mV below vdd and above the 1.25 to 1.55 V of the rail budget). In the same runs the test-mode DC gain is +0.56 dB and code 0 only reaches 218 MHz.

The cause lies in the ladder or its rail at low supply and cold, and it is still open. The ladder gains 0.35 dB from 7 to 70 mV, so it expands instead of compressing there, and the search would land low at that corner. The detect bench counts this in error_db, which is what the specification's row asks for.

With the later rail (rail_headroom_ss0c.md), vdda at ss_1v71_0c is 1.648 V, and the detect bench
there gives error_db 0.186 dB (trip at -0.186 dB) against 0.041 dB at tt (signoff sim detect at
each corner, schematic netlist). The expansion of the ladder at this corner is still there and
still open.
