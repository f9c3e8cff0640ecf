# Common-mode settling at the slow corners

The common-mode step in the stability bench failed at both slow corners. With the first rail, signoff sim stability gave cm_settle_ns 25.1 at ss_1v71_85c and 28.1 at ss_1v71_0c (limit 20), against 16.2 at tt.

The 20 mV CM step changes the current that the ladder draws from vdda. vdda dips by about 0.8 mV, and the rail then pulls it back with the time constant of its heavy-load loop. The output CM follows vdda, so it carries a tail of about 0.3 mV that decays over some 80 ns, against a settling band of 0.2 mV. The ladder is a low-impedance load (its current moves by tens of mS per volt of vdda), so the pass stage gives little gain at full load, and with the first rail the heavy-load crossing was only 6.3 MHz at ss_1v71_85c and 4.4 MHz at ss_1v71_0c. At ss_1v71_0c the pass device also runs in its linear region, which lowers its gm against its gds.

Fix: the pass device went from W 200 to W 400 (5 uA/um at 2 mA, gm/ID 10 against 7.7), and XCc from W 20 to W 10 (about 0.8 pF). The wider device raises gm at full load, where it is in moderate inversion, and much less at light load, where one cell's current already puts it near weak inversion (pass gm at ss_1v71_0c rose 81% at full load and 17% at light load). So the heavy-load crossing rises more than the light-load crossing that sets the margin.

The table compares the rail with its weak-inversion mirror (see rail_headroom_ss0c.md) before and after this change. Crossings at heavy load come from scratch copies of the bench's loop-gain deck. Settling and margins come from signoff sim stability at each corner, schematic netlist.

| Corner | Heavy-load crossing, before | After | cm_settle_ns, before | After | Phase margin, after |
|---|---|---|---|---|---|
| tt | 10.5 MHz | 20.9 MHz | 16.1 | 8.0 | 73.3 deg |
| ss_1v71_85c | 6.0 MHz | 13.8 MHz | 25.3 | 11.9 | 75.3 deg |
| ss_1v71_0c | 1.9 MHz | 5.3 MHz | 26.8 | 12.5 | 81.1 deg |
| ff_1v89_0c | 13.2 MHz | 26.3 MHz | 12.4 | 6.5 | 74.7 deg |

The phase margin is the worst of light and heavy load, and the light load sets it at every corner (heavy load keeps 87 to 92 degrees). dm_settle_ns stays between 5.4 and 11.1.
