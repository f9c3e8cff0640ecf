# Search under mismatch and with an offset between the detectors

Both runs are outside CI and use the whole circuit of commit ba72dce: schematic blocks, the
extracted ladder and the search logic in d_cosim.

## Mismatch at tt

`make search-mismatch` runs the search bench at tt with no mismatch and with 8 mismatch samples:

| Run | Gain code | Cutoff code (best) | Cutoff found | DC gain at the codes found | valid | edge |
|---|---|---|---|---|---|---|
| no mismatch | 17 | 15 (14) | 259.8 MHz | +0.05 dB | 1 | 0 |
| sample 1 | 17 | 8 (7) | 259.1 MHz | -0.08 dB | 1 | 0 |
| sample 2 | 11 | 1 (0) | 259.9 MHz | -0.17 dB | 1 | 0 |
| sample 3 | 20 | 6 (5) | 259.2 MHz | -0.01 dB | 1 | 0 |
| sample 4 | 23 | 19 (18) | 260.5 MHz | -0.16 dB | 1 | 0 |
| sample 5 | 20 | 21 (20) | 260.7 MHz | -0.27 dB | 1 | 0 |
| sample 6 | 15 | 7 (6) | 261.2 MHz | -0.00 dB | 1 | 0 |
| sample 7 | 19 | 16 (15) | 259.2 MHz | +0.02 dB | 1 | 0 |
| sample 8 | 18 | 12 (12) | 262.6 MHz | +0.07 dB | 1 | 0 |

Every sample trims with valid 1, within one code of the best and within 0.3 dB of 0 dB DC gain.
The gain codes (11 to 23) stay well inside the range. The found code lies one above the best in
eight of the nine runs, and every cutoff found lies 0.5 to 1.9% below 264 MHz. That is the sign
of the tone difference of the detection error, which is lower at 264 MHz than at the passband
tone (doc/notes/tone_difference.md).

## Offset of +-0.5 dB between the detectors

`make search-offset` applies studies/detector_offset_plus.patch or detector_offset_minus.patch to
a copy. The patch scales the output detector's input by +0.5 dB or -0.5 dB with behavioural
sources, which stands for an offset of that size between the two detectors (design review
finding 11).

| Corner | Offset | Gain code | Cutoff code (best) | Cutoff found | DC gain at the codes found | valid | edge |
|---|---|---|---|---|---|---|---|
| tt | none | 17 | 15 (14) | 259.8 MHz | +0.05 dB | 1 | 0 |
| tt | +0.5 dB | 21 | 14 (13) | 260.6 MHz | -0.46 dB | 1 | 0 |
| tt | -0.5 dB | 14 | 15 (15) | 263.3 MHz | +0.45 dB | 1 | 0 |
| ff_1v89_0c | none | 10 | 31 (31) | 278.5 MHz | +0.04 dB | 1 | 1 |
| ff_1v89_0c | +0.5 dB | 14 | 31 (31) | 274.8 MHz | -0.50 dB | 1 | 1 |
| ff_1v89_0c | -0.5 dB | 6 | 31 (31) | 283.5 MHz | +0.61 dB | 1 | 1 |

Phase G absorbs either sign within the gain range (codes 6 to 21), and phase F still finds the
best code, so the offset cancels in the cutoff as the plan intends. The offset reappears as a DC
gain error of the same size, which is why a real offset must stay well inside the dc_gain row.
At ff_1v89_0c the cutoff code is at the end of its range, so the cutoff moves with the gain code,
from 274.8 to 283.5 MHz.

The patches were first written against the comparator's old wiring and applied with fuzz. They
are now regenerated against the current rudlo_top and apply cleanly.
