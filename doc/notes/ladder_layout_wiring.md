# Ladder wiring pulled the slow corner out of reach

## Symptom

The first full sign-off of the drawn ladder missed the trimmed cutoff at ss_1v71_0c: 237.5 MHz at code 0 against the limit of 237.6 MHz. At ff_1v89_0c the ladder trimmed to 273.3 MHz at code 31, and tt to 264.6 MHz at code 13. This came from `signoff run signoff/ladder.toml` on the first complete layout, before the change below (that state was not committed).

## Cause

The schematic carried estimated wire loads of 20, 30 and 20 fF a side on nodes 1, 2 and 3. The extracted layout carries 250, 340 and 170 fF a side in that first cut. Most of it came from two sources:

- Magic counts met4 over a capm as wiring to the bottom plate. A full-size met4 pad on every unit added 1.3 fF per unit, and a bottom-plate sheet under the top-plate strips added more.
- Each cell output carries about 31 fF of its own wiring, and node 1 joins four outputs.

ss_1v71_0c already trims at code 0, so any extra capacitance moves its best cutoff straight down.

## Fix

- Each top plate takes a 2 x 2 via3 contact at the edge that faces its strip, and the bottom plates stay out from under the strips. Wiring fell to 210, 220 and 130 fF a side.
- The fixed MIM drops by two units a side on nodes 1 and 3 and by four on node 2 (now 4, 48 and 4), about 3% of each node, so the ladder's code range sits in the middle of the corner spread again.

## After

`signoff run signoff/ladder.toml -j 2` on the layout of commit a66d270 (extracted ladder):

| Corner | Before (MHz, code) | After (MHz, code) |
|---|---|---|
| tt | 264.6, 13 | 263.5, 15 |
| ss_1v71_0c | 237.5, 0 | 247.4, 0 |
| ff_1v89_0c | 273.3, 31 | 277.7, 31 |

The slow end now has 4.1% of margin and the fast end 4.4%. The node ratios are no longer exactly 1 : 2 : 1: node 2 and node 3 carry less extra wiring than twice and once node 1's. The response at tt peaks by 0.4 dB near 170 MHz, which is also affected by the vddx setting of the bench.
