# Filter under mismatch at the slow and fast corners

The cutoff range ends at the locked corners (code 0 at ss_1v71_0c, code 31 at ff_1v89_0c), so
mismatch there is trimmed only as far as the range reaches. `make filter-mismatch` runs the filter
bench under 8 mismatch samples (signoff's fixed seed) at ss_1v71_0c and ff_1v89_0c, extracted
ladder, the other blocks on their schematics. The target exits non-zero while a row is missed,
and its figures are recorded here either way.

## Rail of 13f1602 (beta multiplier of 0.5 um2 devices)

Run of `make filter-mismatch` on a scratch copy of ecebf6c, whose circuits are those of 13f1602.

| Corner | Trimmed cutoff of the 8 samples, MHz | Codes | Inside +-10% | Inside +-5% |
|---|---|---|---|---|
| ss_1v71_0c | 225.5, 191.8, 213.2, 266.9, 264.1, 217.8, 252.4, 241.6 | 0 in every sample | 4 | 3 |
| ff_1v89_0c | 262.5, 266.3, 263.8, 301.2, 311.3, 263.5, 284.5, 268.8 | 26, 15, 22, 31, 31, 24, 31, 31 | 6 | 5 |

At ss_1v71_0c every sample trims at code 0 and the code-0 cutoff spreads from 191.8 to
266.9 MHz (sigma 26.6 MHz). At ff_1v89_0c four samples trim at code 31, and two of them stay
above 290.4 MHz.

## Rail sized for matching (590db92)

Run of `make filter-mismatch` on a scratch copy of the merge of 590db92 into main (the rail of
doc/notes/rail_matching.md and doc/notes/rail_amplifier_offset.md).

| Corner | Trimmed cutoff of the 8 samples, MHz | Codes | Inside +-10% | Inside +-5% |
|---|---|---|---|---|
| ss_1v71_0c | 246.5, 245.7, 248.1, 248.1, 253.2, 254.7, 248.4, 247.5 | 0 in every sample | 8 | 2 |
| ff_1v89_0c | 273.6, 271.8, 276.5, 277.5, 279.9, 283.2, 276.8, 273.9 | 31 in every sample | 8 | 5 |

Every sample now trims inside +-10%, with 7.9 MHz to spare at ss_1v71_0c and 7.2 MHz at
ff_1v89_0c. Every sample still trims at the end of the range, so the corners' own spread, not
mismatch, sets the margin. Centring the range between these two corners is not done yet.
