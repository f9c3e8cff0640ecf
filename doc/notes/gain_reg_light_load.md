# Gain regulator phase margin with one cell as load

With 8 MIM units of Cc on ea, the stability bench at tt gave 42.6 deg at 47.9 MHz for the gain
regulator with one cell as load (gain code 0) and 43.3 deg at code 31, against 65.5 and 69.7 deg
with the ladder. One cell draws about a tenth of the ladder's vddx current, so the pass device's
output pole falls toward the crossing.

A fixed 50 uA sink on vddx made it worse (39.0 and 33.6 deg at 55 MHz, study run of the same loop
at tt): it raised the pass device's gm and the loop gain more than it moved the output pole.

Fix: 24 units of Cc (about 0.5 pF) and no sink. The loop then crosses at 6.9 to 38 MHz with
57.5 to 85.1 deg over the four corners, gain codes 0 and 31, one cell or the ladder as load.
