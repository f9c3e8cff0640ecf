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

## Status

Not fixed. The dc_gain row is met at every corner (within 0.073 dB). A smaller step needs a sixth
gain bit, because the string law already spends the five bits on the reach
(doc/notes/im3_knob_split.md). Placing vcm at the ladder's node common mode would remove the
second part, and needs a replica in the rail that follows vddx. The row stays on signoff/pending.
