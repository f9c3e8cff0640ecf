# Cell Go/Gm read on its own regulators

The first cell Go/Gm bench at the trimmed gain code put the three cells under test on a rail and
a gain regulator that carried nothing else. At tt it read -0.33% at gain code 17, while the ladder
at the same code had +0.05 dB of DC gain, which points the other way. The gain regulator's vddx
moves with its load by a few tenths of a mV, and the cell loses about 0.4% of Gm per mV on vddx,
so three cells on an unloaded regulator do not see the ladder's vddx.

Fix: the ladder loads both regulators in the cell bench, and the cells under test sit on copies
of vdda and vddx, so that their own current does not pull a regulator near dropout. The figure at
tt became -0.03%. At ss_1v71_85c the copies moved it from +0.48% to +0.40%, still past the own
row's 0.3% (doc/notes/gain_trim.md).
