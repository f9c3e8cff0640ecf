# Cell Go/Gm at ss_1v71_85c with the split cross-coupled pfets

With half of each cross-coupled pfet on vddx (doc/notes/im3_knob_split.md), the own row cell_go
(one cell's Go/Gm at the trimmed gain code, at most 0.3%) is missed at ss_1v71_85c in the CI run of
6826334: +0.434% at gain code 23, where the ladder's DC gain is -0.073 dB. The other corners read
+0.090% (tt), +0.044% (ss_1v71_0c) and +0.011% (ff_1v89_0c). The CI run of a45a651 read at most
+0.19% with the earlier cell.

## Cause

- The gain step is now 0.43% of Go/Gm at ss_1v71_85c (DC gain steps of 0.155 dB, filter bench),
  against about 0.32% before. The code nearest 0 dB of DC gain can therefore leave the cell up to
  0.21% from the ladder's own null.
- The ladder's null and the cell's differ. The bench holds the cell's inputs at vcm, and at
  ss_1v71_85c vcm lies 6.4 mV above node 1, 3.5 mV above node 2 and 4.8 mV above the output (op of
  the filter run's cell deck at gain code 23, vddx 68 mV below vdda). The vddx fingers run at a low
  overdrive, so the cell's Go follows its input common mode more than the unsplit cell's did.
  At gain code 22 the cell would read near 0% with the ladder at +0.08 dB.

## Attempt 1: vcm lowered by a narrower replica pfet

The rail's replica is 32 quarter units of the cell's plain inverter, so vcm sits at that
inverter's trip point, while the split cell's weak vddx fingers pull the ladder's nodes below it.
Scratch copies of cebcadb with the replica's pfets narrowed from 11.5 to 10.5 and 9.5 um
(run folders rep10.5 and rep9.5, `signoff sim signoff/rudlo.toml filter --corner C --samples 0`,
extracted ladder):

| Replica pfet | Corner | cell_go | DC gain | Gain code | Cutoff code | Trimmed cutoff |
|---|---|---|---|---|---|---|
| 11.5 um (product) | tt | +0.090% | +0.010 dB | 18 | 14 | 264.9 MHz |
| 11.5 um (product) | ss_1v71_85c | +0.434% | -0.073 dB | 23 | 2 | 261.4 MHz |
| 11.5 um (product) | ss_1v71_0c | +0.044% | +0.050 dB | 17 | 0 | 252.5 MHz |
| 11.5 um (product) | ff_1v89_0c | +0.011% | +0.004 dB | 12 | 31 | 279.8 MHz |
| 10.5 um | tt | +0.090% | -0.036 dB | 18 | 16 | 264.1 MHz |
| 10.5 um | ss_1v71_85c | -0.013% | +0.021 dB | 22 | 3 | 266.7 MHz |
| 10.5 um | ss_1v71_0c | +0.041% | +0.001 dB | 17 | 0 | 258.8 MHz |
| 10.5 um | ff_1v89_0c | +0.042% | -0.038 dB | 12 | 31 | 289.8 MHz |
| 9.5 um | tt | -0.278% | +0.046 dB | 17 | 19 | 263.9 MHz |
| 9.5 um | ss_1v71_85c | -0.026% | -0.032 dB | 22 | 5 | 265.2 MHz |

The 10.5 um replica meets cell_go at every corner. It also moves vdda and so the cells' gm, and
the ff_1v89_0c part then trims at code 31 to 289.8 MHz, 0.6 MHz inside the binding 290.4 MHz, so
any mismatch there would fail cutoff_trimmed. It was not taken. It would need the cutoff range
centred first, which is not done yet.

## Status

Not fixed, after one recorded attempt. The dc_gain row is met at every corner (within 0.073 dB).
A smaller step needs a sixth gain bit, because the string law already spends the five bits on the
reach (doc/notes/im3_knob_split.md). Placing vcm at the ladder's node common mode removes the
second part, as attempt 1 shows, once the cutoff range has room at ff_1v89_0c. The row stays on
signoff/pending.

Attempts 2 and 3 of doc/notes/trim_range_spread.md centre the range and take the 10.5 um
replica pfet. There cell_go is met at every corner (at most +0.129%), but those attempts are not the
product.
