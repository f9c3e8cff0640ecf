# Trim range against the corner spread

In the filter runs of 2c1fc31 no cutoff code brings two locked corners to 264 MHz. At
ss_1v71_0c code 0 gives 252.5 MHz, and at ff_1v89_0c code 31 gives 279.8 MHz (`signoff sim
signoff/rudlo.toml filter` at each corner, extracted ladder). Both still trim inside
264 MHz +-10%, at the ends of the range. The own rows trim_reach_code0 (code 0 at least 264 MHz)
and trim_reach_code31 (code 31 at most 264 MHz) show the miss, and both stay on signoff/pending
after the three attempts below.

## Cause

- The rail feeds its replica through a plain mirror, XM3. At ss_1v71_0c the cells need vdda near
  1.663 V for gm = k/R, which leaves under 50 mV across XM3. There it loses over a tenth of its
  current, vrep stops at 1.649 V and vdda at 1.651 V. The cells' gm rises by about 0.75% per mV
  of vdda at this corner, so code 0 falls 12% short against the corners where the rail regulates.
- With the rail mended, the code-0 cutoff still spreads by 1.64 over the corners (ff_1v89_0c
  over ss_1v71_85c) against a reach of 1.61 at ff_1v89_0c. The resistor's temperature
  coefficient puts ss_1v71_85c 3% below ss_1v71_0c. The fast corner has the smallest reach,
  because its MIM is 16% low while the cells' and the wiring's capacitance is not.
- The reach cannot grow freely, because the largest step sits at the slow corners, where the MIM
  is high. Each bit's bottom-plate wiring keeps about 3 fF when the bit is off, so the steps into
  bits 2 and 3 are the largest.

## Attempts

All three follow one line. studies/trim_range_attempt.patch holds the third, and `make
trim-range-attempt` runs the filter bench on a copy with it.

1. XM3 copies a reference at equal Vds. XM4, a copy of XM2, carries the reference current of
   XN4, a copy of XR1, through the cascode XC4, and XC5 sets XC4's gate one Vsg below vrep, so
   XM4's drain follows vrep. The MIM unit goes from 3.1 to 3.3 um square (LSB +13%), node 2's
   fixed MIM from 42 to 38 units a side, and the rail's resistor from 310 to 340 ohm, which
   centres the range. Both rows are met, but cell_go reads +0.354% at ss_1v71_0c (gain code 18),
   where vdda is now 12 mV higher.
2. As 1, with the replica's pfets at 10.5 um instead of 11.5 um (attempt 1 of
   doc/notes/cell_go_split.md), which puts vcm within 2.4 mV of the ladder's nodes. cell_go is met
   at every corner (at most +0.129%), but the start-up bench reads 700.5 ns at ss_1v71_0c: XN5's
   18 uA slews XC4's gate down too slowly, which holds XM4's drain at vdd, so fg falls too far and
   vrep rises within 15 mV of vdd, deep in XM3's linear region.
3. As 2, with XS4 holding XC4's gate low until the reference runs. Every corner row is met
   (start-up 366.9 ns), but the clean-clone CI run of 5aa5aeb fails, as listed below.

Filter bench at each corner, extracted ladder (before: signoff sim filter on 2c1fc31; attempt:
`make trim-range-attempt`, that is attempt 3):

| Corner | Code 0 | Code 31 | Reach | Largest step | Trimmed | Gain code | cell_go |
|---|---|---|---|---|---|---|---|
| tt, before | 348.8 MHz | 205.2 MHz | 1.700 | 2.55% | 264.9 MHz (14) | 18 | +0.090% |
| tt, attempt | 339.9 MHz | 190.2 MHz | 1.787 | 2.75% | 265.4 MHz (11) | 18 | +0.129% |
| ss_1v71_85c, before | 274.7 MHz | 153.5 MHz | 1.790 | 2.62% | 261.4 MHz (2) | 23 | +0.434% |
| ss_1v71_85c, attempt | 269.5 MHz | 143.0 MHz | 1.884 | 2.86% | 262.1 MHz (1) | 22 | +0.015% |
| ss_1v71_0c, before | 252.5 MHz | 142.1 MHz | 1.777 | 2.65% | 252.5 MHz (0) | 17 | +0.044% |
| ss_1v71_0c, attempt | 271.9 MHz | 145.4 MHz | 1.870 | 2.85% | 264.7 MHz (1) | 17 | +0.001% |
| ff_1v89_0c, before | 451.3 MHz | 279.8 MHz | 1.613 | 2.35% | 279.8 MHz (31) | 12 | +0.011% |
| ff_1v89_0c, attempt | 438.3 MHz | 259.1 MHz | 1.692 | 2.53% | 265.5 MHz (29) | 12 | +0.087% |

## Why attempt 3 is not the product

Its clean-clone CI run (make test 2770 s and 220.1 CPU minutes on 8 cores, with other simulations
beside it for its first 18 minutes) ends SIGNOFF FAIL on rows that the product meets:

- cutoff_spread_mismatch reads 2.15% against 2%. XN4 against XR1 and XM4 against XM3 add
  mismatch. A run of attempt 2, whose draws differ by the one device XS4, read 1.61%, and the
  product with 16 inert devices in the rail, which shifts the draws only, read 1.37%.
- The detect bench finds no flip within 2 dB at tt sample 4, so detection_error_mismatch and
  tone_difference_mismatch have no value there. The product with the 16 inert devices, whose
  rail and mux take the same draws as in attempt 3, fails at the same sample, and reads up
  to 0.52 dB at another. The margin of these rows under mismatch is set by the draws more than by
  the trim range, and the test path was not examined further.
- The search at ff_1v89_0c had not finished after 30 minutes. With the redrawn ladder a
  whole-circuit transient takes two to three times the CPU: the search at tt took 21.6 against
  7.9 CPU minutes, the two run side by side on an otherwise quiet machine, with 26 Newton iterations a time point
  against 3. The old ladder with the new rail takes 3, and so does the new ladder with
  `.options rshunt=1e12`. An operating point with shunts shows the divider, detectors and
  comparator floating while the test path is powered down, which is where we suspect the
  iterations go.
- Outside CI, at the crossing of slow transistors at 1.71 V and 0 C with R and C low, the feed
  asks for vrep 10 mV below vdd and the LDO runs in dropout (vdda 1.687 V, ea 0.24 V): the
  stability bench finds no loop gain and cell_go reads +0.638%. The plain mirror's own clamp
  kept the LDO in regulation there. A limiter would need gain, because the locked corner already
  needs vrep 49 mV below vdd and a passive clamp moves only one e-fold per 32 mV.

tone_difference, a listed miss, read at most 0.165 dB over the corners in attempt 3 against
0.236 dB, but rose at ss_1v71_85c (0.047 to 0.070 dB) and ff_1v89_0c (0.013 to 0.067 dB).

## Crossings of attempt 3

`make crossings` on the attempt's tree, with three more settings in studies/crossings.toml
(ff_1v71_0c, ff_1v89_85c, ss_1v89_85c), extracted ladder. Every start-up row and every filter row but
cell_go at ss_1v71_0c_rc_low is met, the detection error is at most 0.23 dB (ff_1v89_0c_rc_high), and the stability rows are met but
at ss_1v71_0c_rc_low. The search found the best code with valid 1 at ss_1v89_0c and
ss_1v71_0c_rc_low. At the other crossings its runs were stopped unfinished, to free the machine
for CI.

| Crossing | Code 0 | Code 31 | Largest step | Trimmed (code) | cell_go | Start-up |
|---|---|---|---|---|---|---|
| ss_1v89_0c | 283.9 MHz | 151.7 MHz | 2.86% | 262.2 MHz (3) | -0.018% | 331.9 ns |
| ss_1v89_85c | 278.5 MHz | 148.0 MHz | 2.88% | 263.5 MHz (2) | -0.002% | 307.6 ns |
| ff_1v71_0c | 421.0 MHz | 249.1 MHz | 2.45% | 262.5 MHz (27) | +0.129% | 216.9 ns |
| ff_1v71_85c | 414.7 MHz | 243.2 MHz | 2.74% | 263.0 MHz (25) | -0.042% | 205.1 ns |
| ff_1v89_85c | 428.0 MHz | 251.1 MHz | 2.77% | 264.4 MHz (27) | -0.078% | 181.5 ns |
| ss_1v71_0c_rc_low | 363.0 MHz | 215.9 MHz | 2.50% | 262.9 MHz (17) | +0.638% | 248.9 ns |
| ff_1v89_0c_rc_high | 294.9 MHz | 157.1 MHz | 2.91% | 264.5 MHz (4) | -0.158% | 313.1 ns |

## Sizing runs and what else was tried

The sizing came from scratch decks (operating point and AC at codes 0 and 31, some at all 32
codes, on the extracted netlist of the filter runs). They are not kept.

- The beta multiplier's XR1 and XR2 at 0.5 to 4 times their width trade the process spread
  against the temperature spread, and from twice the width the start-up device stayed on.
- The 3.1 um unit with node 2 at 32 fixed units gave a reach of 1.66 at a largest step of 2.85%,
  less reach for the step than the larger unit. A 3.25 um unit gave 1.68 at 2.83%, which leaves
  1.1% at each end of the range.

## What a next attempt needs

A landing needs the mismatch rows to hold with margin under any draw, since every device added
before the test path redraws them: the detect bench's failure at a draw of the product itself
comes first. The transient cost of the redrawn ladder must be found and removed, and the feed
needs a headroom limit that keeps the LDO in regulation at the slow, cold, low-R crossing.
