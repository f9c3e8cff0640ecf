# A smaller gain selector: studied, not taken

The gain string and its binary tap tree hold 150 MOSFETs and, with the string law of
doc/notes/im3_knob_split.md, 272 resistors. We studied a smaller selector in a scratch clone of
c63823d, before the split cell: each gain bit drives one inverter on vdda, whose output sets one
leg of a 6-bit R-2R ladder, and the tap hangs from vdda through a divider into the ladder's
output, so that the tap is vdda (1 - k h) with equal steps.

What its own deck (64 codes, settling after every code change, schematic, stiff vdda) and the tt
runs of the stability, filter and search benches gave:

| Figure | R-2R selector | Tap tree of c63823d |
|---|---|---|
| MOSFETs of the selector | 12 | 150 |
| Worst code error, four corners, h = 1/2870 | 0.012 to 0.018 half steps | 0.46 to 1.85 half steps |
| Settling to 10% of a half step after a code change | 32 to 65 ns | 110 to 127 ns |
| Charge drawn from vdda by a change of the MSB | 0.26 to 0.40 pC | 0.004 to 0.019 pC |
| Worst code error under 8 mismatch samples at tt | 0.04 to 0.15 half steps | 0.44 to 0.73 half steps |
| Search bench at tt, CPU | 4.8 minutes | 7.0 minutes |
| Gain regulator phase margin at tt | 57.9 deg | 57.2 deg |

The tree's code error comes from its two resistor shapes, whose ratio moves over the corners. The
trim takes that up, since every tap moves alike.

The R-2R selector is not used, because its steps are equal. The split cell's Go bends with vddx,
and the string now needs steps that widen from 3 to 22 units with depth to hold about 0.4% of
Gm a code at every corner. A binary-weighted selector cannot make that law without a sixth bit.
Its charge pulse on vdda also dipped vdda by 44 mV with one cell as the rail's load in a scratch
run. The search and the CI budget do not need it (doc/notes/ci_time.md), so the tap tree stays.
