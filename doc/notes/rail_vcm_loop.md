# Rail phase margin and the loop through vcm

The first cut of the rail had a phase margin of 1.3 degrees in the stability bench (tt, heavy load, crossing near 0.8 MHz). At light load it had 83 degrees at 35 MHz.

The heavy-load bench ties the ladder inputs to vcm through 200 ohm. vcm is the replica's output, and the replica sits on vrep, which was held only by the reference current source and a 22 fF MIM unit. A disturbance on vdda reaches the ladder inputs through the input cells' gate capacitance, moves vcm, and so moves vrep almost at once. vrep is the LDO reference, so this is a second loop that the break at vsense does not open. With the replica's supply node made stiff, the loop is clean: the same deck with the ladder inputs on an ideal source at vcm showed 89 degrees at 11 MHz.

We replaced the MIM unit on vrep with a 1.6 pF nfet gate capacitor (W 20, L 10), which keeps vrep slow against the LDO's unity-gain frequency. The decoupling device XCd on vdda was also wired with its gate at vss, so it gave only a drain junction. Its gate is now on vdda.

| Corner | Light load | Heavy load |
|---|---|---|
| tt | 76 deg, 32 MHz | 81 deg, 22 MHz (vsense on an ideal source) |
| ss_1v71_85c | 89 deg, 18 MHz | 86 deg, 6.6 MHz |
| ss_1v71_0c | 77 deg, 24 MHz | 91 deg, 4.4 MHz |
| ff_1v89_0c | 77 deg, 38 MHz | 87 deg, 14 MHz |

These come from scratch decks that copy the bench's loop-gain deck. The heavy-load figure at tt is not usable from the bench itself (see rail_loop_break_numerics.md).

The slower vrep first cost common-mode settling, because the benches referred their sources to vcm itself, so the CM step drew the charge for the ladder input capacitance from vcm. cm_settle_ns at tt went from 37.0 to 50.2 ns (limit 20). That was a bench fault: vcm is a high-impedance reference, and the mixer and tester sense it and drive their own CM. Every bench now takes its source CM from a unity buffer of vcm (Ecm), which also removes the second loop through vcm from the heavy-load loop gain. The stability bench at tt then gives cm_settle_ns 16.2, dm_settle_ns 7.8 and a phase margin of 76.4 degrees (signoff sim stability at tt, schematic netlist).
