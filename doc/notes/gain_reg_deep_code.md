# Gain regulator at the deepest gain code

With the cross-coupled pfets split between vdda and vddx (doc/notes/im3_knob_split.md), gain code
31 sets vddx about 137 mV below vdda at tt. The stability bench at tt then gave 32.4 deg for the
gain regulator with one cell as load at code 31 (crossing 9.1 MHz, loop gain 29.5 dB at DC), against
60.8 deg before. The other three loops of the row kept 57 to 76 deg.

## Cause

One cell's vddx fingers draw only 3.5 uA at that depth, so the pass device runs far below
threshold. The output pole, the load's conductance over the 1.6 pF on vddx, falls to the crossing.
The tail of the error amplifier's pair also leaves saturation there (0.083 V across it against a
saturation voltage of 0.17 V, tt), which costs 11 dB of loop gain at DC.

## What did not work

A resistor from vddx to vss (res_high_po w=1 l=20, about 7 kohm) gave 8.5 deg. It raises the pass
device's gm with its current as fast as it raises the output conductance, as the 50 uA sink of
doc/notes/gain_reg_light_load.md did.

## Fix

A resistor in series with Cc (Rz, res_high_po w=1 l=75, about 25 kohm) puts a zero near 13 MHz. Run
folders rz27, rz55, rz110 and rz75 of the stability bench on scratch copies of the split cell,
`signoff sim signoff/rudlo.toml stability --corner C --samples 0`:

| Rz (l, um) | tt | ss_1v71_0c | ss_1v71_85c | ff_1v89_0c |
|---|---|---|---|---|
| none | 32.4 deg | | | 29.2 deg |
| 27 | 43.5 deg | | | |
| 55 | 51.1 deg | 41.1 deg | | 45.2 deg |
| 75 | 54.3 deg | 46.2 deg | 66.0 deg | 49.0 deg |
| 110 | 43.6 deg | | | |

Each figure is the least of the four loops (gain codes 0 and 31, one cell or the ladder). With Rz
the lowest case moves between one cell at code 0 (the zero lifts the crossing to about 50 MHz) and
one cell at code 31. At l=75 the ladder's loop crosses at 26 to 58 MHz at code 0 against 6 to 28
MHz before, which lowers vddx's impedance at the tones' difference frequency.

ss_1v71_0c keeps only 1.2 deg of margin, with one cell at code 31 (loop gain 24.5 dB at DC).
Low-threshold followers in front of the pair (nfet_01v8_lvt, scratch run lvt) gave 45.8 deg and
24.7 dB there, so the level shift is not what costs the loop gain, and they were not kept. The pass
device at a few uA is the likely cause. The ladder, the product's own load, keeps 70 to 102 deg at
code 31 over the four corners with Rz (run folders rz75).
