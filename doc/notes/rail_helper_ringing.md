# Rail error amplifier: long loads and the mirror's own loop

Sizing the error amplifier for matching first failed on phase margin. With the loads XEL1 and
XEL2 at W 22, L 4 and the pair at W 64, L 2, the stability bench gave a rail phase margin of
39.6 degrees at tt (limit 45) and 49.9 degrees at ss_1v71_0c, against 76 and 82 degrees before.
The loads carry only 6 uA, so their 1 pF of gate capacitance put the mirror pole near 10 MHz,
below the 17 to 25 MHz crossing, and the long pair added a pole at its tail node.

We then drove the load gates from an NMOS follower (XEH) whose gate sits on the diode side of
the mirror, so the gate capacitance is driven through 1/gm of XEH, and shortened the pair to
W 32, L 2. The loop-gain deck then showed 60 degrees at tt, but a step of the ladder's input
common mode set the rail ringing at 67 MHz without decay (vdda 1.45 to 1.63 V, a scratch
transient deck of the rail and the schematic ladder). XEH and XEL2 close a local loop through
eb, where only drain junctions and XEH's gate load a node of very high resistance, so that
loop crossed near the pole at eg.

Fix: five MIM units (about 0.1 pF) on eb, and XEH at 220 uA. The step then settles in the same
deck, and the stability bench gives 50.9 degrees at tt and 63.8 degrees at ss_1v71_0c
(signoff sim stability, schematic rail, extracted ladder). 0.3 pF on eb would have cost another
8 degrees at tt.
