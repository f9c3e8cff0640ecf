# Trim range against the corner spread

In the filter runs of 2c1fc31 no cutoff code brought two locked corners to 264 MHz. At
ss_1v71_0c code 0 gave 252.5 MHz, and at ff_1v89_0c code 31 gave 279.8 MHz (`signoff sim
signoff/rudlo.toml filter` at each corner, extracted ladder). Both still trimmed inside
264 MHz +-10%, at the ends of the range, so no row failed. The own rows trim_reach_code0 (code 0
at least 264 MHz) and trim_reach_code31 (code 31 at most 264 MHz) now hold the range to the
spread at every corner.

## Cause

- The rail fed its replica through a plain mirror, XM3. At ss_1v71_0c the cells need vdda near
  1.663 V for gm = k/R, which leaves under 50 mV across XM3. There it lost over a tenth of its
  current, vrep stopped at 1.649 V and vdda at 1.651 V. The cells' gm rises by about 0.75% per mV
  of vdda at this corner, so code 0 fell 12% short against the corners where the rail regulates.
- With the rail mended, the code-0 cutoff still spreads by 1.64 over the corners (ff_1v89_0c
  over ss_1v71_85c) against a reach of 1.61 at ff_1v89_0c. The resistor's temperature
  coefficient puts ss_1v71_85c 3% below ss_1v71_0c. The fast corner has the smallest reach,
  because its MIM is 16% low while the cells' and the wiring's capacitance is not.
- The reach cannot grow freely, because the largest step sits at the slow corners, where the MIM
  is high. Each bit's bottom-plate wiring keeps about 3 fF when the bit is off, so the steps into
  bits 2 and 3 are the largest.

## Fix

1. XM3 now copies a reference at equal Vds. XM4, a copy of XM2, carries the reference current
   of XN4, a copy of XR1, through the cascode XC4. XC5 sets XC4's gate one Vsg below vrep, so
   XM4's drain follows vrep. At ss_1v71_0c vdda rose from 1.651 to 1.663 V, and code 0 from 72%
   to 80% of its tt figure.
2. The MIM unit went from 3.1 to 3.3 um square (LSB +13%), and node 2's fixed MIM from 42 to 38
   units a side. The reach at ff_1v89_0c went from 1.61 to 1.69 and the largest step from 2.65%
   to 2.86%.
3. The rail's resistor went from 310 to 340 ohm (l from 14 to 15.56 um), which centres the
   range between ss_1v71_85c and ff_1v89_0c.
4. The replica's pfets went from 11.5 to 10.5 um. Steps 1 to 3 alone raised vdda at ss_1v71_0c by
   12 mV, and cell_go there read +0.354% at gain code 18. The narrower pfet is attempt 1 of
   doc/notes/cell_go_split.md. It puts vcm within 2.4 mV of the ladder's nodes at every corner.
5. XS4 holds XC4's gate low until the reference runs. Without it the start-up bench read 700.5 ns
   at ss_1v71_0c. XN5's 18 uA slewed that gate down too slowly, which held XM4's drain at vdd.
   fg then fell too far, and vrep rose to within 15 mV of vdd, deep in XM3's linear region, from
   where it recovered over another 400 ns.

Filter bench at each corner, extracted ladder (before: 2c1fc31; after: the circuit above):

| Corner | Code 0 | Code 31 | Reach | Largest step | Trimmed | Gain code | cell_go |
|---|---|---|---|---|---|---|---|
| tt, before | 348.8 MHz | 205.2 MHz | 1.700 | 2.55% | 264.9 MHz (14) | 18 | +0.090% |
| tt, after | 339.9 MHz | 190.2 MHz | 1.787 | 2.75% | 265.4 MHz (11) | 18 | +0.129% |
| ss_1v71_85c, before | 274.7 MHz | 153.5 MHz | 1.790 | 2.62% | 261.4 MHz (2) | 23 | +0.434% |
| ss_1v71_85c, after | 269.5 MHz | 143.0 MHz | 1.884 | 2.86% | 262.1 MHz (1) | 22 | +0.015% |
| ss_1v71_0c, before | 252.5 MHz | 142.1 MHz | 1.777 | 2.65% | 252.5 MHz (0) | 17 | +0.044% |
| ss_1v71_0c, after | 271.9 MHz | 145.4 MHz | 1.870 | 2.85% | 264.7 MHz (1) | 17 | +0.001% |
| ff_1v89_0c, before | 451.3 MHz | 279.8 MHz | 1.613 | 2.35% | 279.8 MHz (31) | 12 | +0.011% |
| ff_1v89_0c, after | 438.3 MHz | 259.1 MHz | 1.692 | 2.53% | 265.5 MHz (29) | 12 | +0.087% |

Code 0 clears 264 MHz by 2.1% at ss_1v71_85c and code 31 by 1.9% at ff_1v89_0c. The largest
step keeps 0.14% to its limit. The +-5% stretch row is now met at every corner.

## Not taken

The sizing came from scratch decks (operating point and AC at codes 0 and 31, some at all 32
codes, on the extracted netlist of the filter runs).

- The beta multiplier's XR1 and XR2 at 0.5 to 4 times their width. This trades the process
  spread against the temperature spread, and from twice the width the start-up device stayed on.
- The 3.1 um unit with node 2 at 32 fixed units: reach 1.66 at a largest step of 2.85%, less
  reach for the step than the larger unit.
- A 3.25 um unit: reach 1.68 at 2.83%, which leaves 1.1% at each end of the range.

## Mismatch

The sigma over mean of the code-0 cutoff under 8 samples at tt rose from 1.39% to 1.61% (row
cutoff_spread_mismatch, limit 2%), so each end of the range keeps a little more than one sigma.
The earlier circuit with 16 inert devices in the rail, which only shifts the random draws, read
1.37%, so the rise comes from the new pairs, XN4 against XR1 and XM4 against XM3.

detection_error_mismatch went from 0.25 to 0.42 dB (limit 0.5). The same run with inert devices
read up to 0.52 dB (sample 3), and at sample 4 the detect bench found no flip within 2 dB. The
row's margin is therefore set by the 8 draws more than by the circuit, and the detectors and
comparator are unchanged.

tone_difference, a listed miss, reads at most 0.165 dB over the corners against 0.236 dB before,
but it rose at ss_1v71_85c (0.047 to 0.070 dB) and ff_1v89_0c (0.013 to 0.067 dB), where it had
been met. We have not traced why.
