.subckt rudlo_comparator inp inn cmp nbias en reset vdd vss

* ENABLE AND RESET LOGIC
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb_on nbias en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb_off nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgo_n1 go reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgo_n2 go en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgo_p1 go_m reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgo_p2 go en_b go_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
Xm1 a inp cs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, gm/ID near 20
Xm2 b inn cs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 uA

* LOAD
* The cross-coupled devices are 17 units against 16 in the diodes, which sets the hysteresis
* half-width near 1.7 mV. Long channels keep drain-voltage effects from eating that ratio.
Xd_a a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_b b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xx_a a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xx_b b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Reset shorts the load nodes while the output is held low. Releasing a balanced load lets
* the regeneration start from the input alone, so a decision takes tens of ns instead of
* slewing a node off the rail with the few nA left over the threshold.
Xeq a go b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
Xo_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo_a z a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo_d z z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo_m y z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo_hold y go vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTER
Xinv_n cmp y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p cmp y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cwire_a a vss 3f
Cwire_b b vss 3f
Cwire_cmp cmp vss 5f

.ends rudlo_comparator
