# IM3: half of the cross-coupled pfets on vddx

The im3 row was missed at three corners (-34.2 to -39.0 dBc, CI run of a45a651) because ripple on
vddx - vdda at the tones' difference frequency turns into cell Go (doc/notes/supply_ripple.md).
Three changes to the gain regulator's loop did not meet it at ss_1v71_0c (faster loop, doc/notes/supply_ripple.md
and earlier attempts listed there). This fourth attempt lowers the rate at which the knob turns a
millivolt into Go, instead of lowering the ripple. Only a share f of each cross-coupled pfet's width
runs from vddx, and the rest from vdda. The knob's Go per mV falls with f and, because the vddx
fingers run at a lower source voltage, falls further where the trimmed part sits.

## Knob curves

studies/cell_knob_split.py (make cell-knob-split) reads Go/Gm of one schematic cell on ideal rails
at the levels of gain code 16, for each design (ratio of the cross-coupled pair to the diode loads,
share f) and vddx - vdda from -160 to +40 mV. The first runs were made on a copy of a45a651 with the
study added (run folders knob/C at 10 mV and knob/fine_C at 5 mV). Nulls and slopes at the null:

| Ratio, f | Null tt | ss_1v71_0c | ss_1v71_85c | ff_1v89_0c | Slope at the null, tt / ss_1v71_0c / ss_1v71_85c / ff_1v89_0c |
|---|---|---|---|---|---|
| 1.25, 1 (a45a651) | -16.1 mV | -17.5 | -21.9 | -8.6 | 0.36 / 0.41 / 0.30 / 0.40% per mV |
| 1.25, 1/3 | -69.7 mV | -95.4 | -110.0 | -34.1 | 0.056 / 0.030 / 0.028 / 0.098% per mV |
| 1.20, 0.5 | -24.2 mV | -29.7 | -35.3 | -8.9 | 0.15 / 0.16 / 0.12 / 0.19% per mV |
| 1.25, 0.5 | -39.3 mV | -45.0 | -54.5 | -21.6 | 0.14 / 0.13 / 0.10 / 0.17% per mV |
| 1.30, 0.5 | -56.5 mV | -63.5 | -77.3 | -34.9 | 0.11 / 0.09 / 0.08 / 0.15% per mV |

The curves bend strongly. With f = 1/3 the slope falls from 0.13% per mV at vddx = vdda to 0.03%
per mV 100 mV below it (tt). A string of equal steps therefore either breaks the 0.43% step budget
near vdda or cannot reach the slow corners' nulls plus 2.83% (0.5 dB of DC gain and 3 sigma of cell
Go/Gm under mismatch). Every design in the table misses with equal steps, the best by 0.54 to 0.62%
a step.

## Gain string law

The string's taps now widen with depth. studies/gain_law.py (make gain-law) puts code 0 as deep as
every corner allows while it stays 2.83% below its null, then gives each code the largest whole
number of units (vdda/3095, 0.50 mV at tt) that moves Go/Gm by at most 0.41% at every corner.
tools/gain_string.py holds the resulting law. Among the designs that fit, 1.28 with f = 0.5 keeps
the lowest slopes at the nulls with code 16 between the nulls of ff_1v89_0c and ss_1v71_0c, and
f = 0.5 is simply the middle two of four pfet fingers. `make gain-law` on the product's tree
(run folder cell-knob-split, one deck a design, the unit taken from the string itself) prints the
same CODE_UNITS as the first runs:

| Corner | Go/Gm at code 0 | At code 31 | Largest step | Null at code |
|---|---|---|---|---|
| tt | -5.49% | +5.20% | 0.393% | 16.9 |
| ss_1v71_0c | -6.47% | +4.26% | 0.399% | 17.9 |
| ss_1v71_85c | -6.94% | +3.29% | 0.407% | 22.8 |
| ff_1v89_0c | -2.84% | +7.95% | 0.399% | 8.9 |

Code 0 sits 10 mV and code 31 132 mV below vdda at tt (op of the filter bench's cell deck of the
CI run of ec486e5, ladder as load, half step on). Every tap stays below vdda, so the
regulator and the pfets' wells need no change for a vddx above vdda, as the first proposal in
doc/notes/knob_centring.md would have needed.

## IM3

`signoff sim signoff/rudlo.toml im3 --corner C --samples 0 --schematic` on scratch copies of
a45a651, all with the ladder's schematic:

| Copy | tt | ss_1v71_0c | ss_1v71_85c | ff_1v89_0c | Gain codes trimmed |
|---|---|---|---|---|---|
| a45a651 unchanged (base) | -37.4 dBc | -38.9 | -34.4 | | 18, 17, 25 |
| 1.25, f = 1/3, equal steps of vdda/502 (splitA) | -43.7 dBc | -47.4 | -44.4 | -44.5 | 25, 31, 31 |
| 1.28, f = 0.5, string law (splitB) | -41.0 dBc | -48.6 | -42.0 | -44.6 | 18, 19, 24, 11 |

splitA shows the effect at its largest, but it trims at code 31 at both slow corners, at the end of
its range. splitB is the product's design before Rz (doc/notes/gain_reg_deep_code.md). With Rz
the gain regulator crosses higher. The CI run of 6826334, with the extracted ladder, reads:

| Corner | tt | ss_1v71_85c | ss_1v71_0c | ff_1v89_0c |
|---|---|---|---|---|
| IM3 | -42.6 dBc | -41.6 dBc | -46.2 dBc | -53.7 dBc |
| Gain code trimmed | 18 | 23 | 17 | 12 |
| Smaller tone at the ladder input | 49.98 mV | 49.98 mV | 49.97 mV | 49.99 mV |

The stretch row (-46 dBc) stays missed. The ripple on vdda alone leaves -45.7 dBc at tt
(doc/notes/supply_ripple.md), so the rail's impedance at 10 to 80 MHz is the next lever.

## IM3 away from the trimmed gain code

Cell Go/Gm spreads 1.4% (3 sigma) under mismatch at tt, about four gain codes at 0.37% a code.
`make im3-gain-codes` holds the gain code at 12, 16 and 20 on a patched copy
(studies/im3_gain_code.patch), trims the cutoff code there and runs the im3 bench at tt with the
extracted ladder (run folders im3-gain-codes/12, 16 and 20, tree of 6826334):

| Gain code | 12 | 16 | 20 |
|---|---|---|---|
| IM3 | -40.9 dBc | -41.9 dBc | -43.6 dBc |
| Cutoff code trimmed | 15 | 15 | 14 |
| Smaller tone at the ladder input | 49.98 mV | 49.98 mV | 49.98 mV |

IM3 improves with depth, as the knob's slope falls, and stays within the -40 dBc of the plan's
budget across the span.
