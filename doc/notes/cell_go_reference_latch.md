# Cell Go/Gm bench latched its own reference

The filter bench measures one cell's Gm and net output conductance on the rail, with the outputs
held at a trip point taken from a self-biased reference cell. That cell had its outputs on its own
inputs uncrossed (Xself sp sn sp sn), which makes inverters 1 and 2 a cross-coupled pair, so the
reference was a latch balanced only by symmetry. In the CI run after the rail's compensation
capacitor became MIM units, the operating point fell into the latched state at tt under signoff's
start-up file (ngbehavior=hsa): the trip node sat at 1.37 V instead of 0.70 V, and the bench printed
cell_gm_ms 1.846 and cell_go_gm_pct -5.91 at tt, where the circuit gives 2.012 and +0.098. A hand
run without that start-up file stayed on the balanced point, which hid it.

Fix: the reference cell has crossed inputs like the ladder's terminations (Xself sn sp sp sn), a
1/Gm load with one operating point. signoff sim filter at the four corners then gives cell_gm_ms
2.012, 1.753, 1.540 and 2.401 and cell_go_gm_pct +0.098, -1.060, -1.392 and +2.701 at tt,
ss_1v71_85c, ss_1v71_0c and ff_1v89_0c, as before the latch.
