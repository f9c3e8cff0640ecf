.subckt rudlo_detector in_p in_n env ref nbias en vdd vss

* ENABLE
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb_on nbias en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb_off nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT BIAS
* vb is the replica's Vgs at the first stage's current density plus 0.25 V across Rv, which
* becomes the tail headroom.
Xrep_t1 rep nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 16 uA
Xrep_t2 rep nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrep_d rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrep_off rep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrep_m vb rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrep_r vb vr vss sky130_fd_pr__res_high_po w=0.5 l=22.5 $ 15.6 kohm
Xrep_n vr vr vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78 $ 14.5 uA/um, as M1
Xcvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcvb3 vb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* AC COUPLING
* 5 units a side, 105 fF
Xcc_p1 in_p gp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_p2 in_p gp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_p3 in_p gp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_p4 in_p gp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_p5 in_p gp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_n1 in_n gn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_n2 in_n gn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_n3 in_n gn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_n4 in_n gn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc_n5 in_n gn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
* 250 kohm puts the high-pass corner near 4.5 MHz and lets the gates settle within 0.2 us.
Xrb_p gp vb vss sky130_fd_pr__res_high_po w=0.35 l=250
Xrb_n gn vb vss sky130_fd_pr__res_high_po w=0.35 l=250

* PREAMP, FIRST STAGE
* gm/ID 11 at 110 uA a side. RL1 of 2.6 kohm against about 23 fF puts the pole near 3 GHz,
* for a gain of 2.9.
Xm1 o1n gp s1 vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
Xm2 o1p gn s1 vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
* Half-width dummies carry the overlap of M1 and M2 to the opposite output, so the Miller
* current cancels and the inputs stay capacitive up to the tone.
Xneu1_p o1p gp o1p vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.8 as=0.8 pd=6.08 ps=6.08
Xneu1_n o1n gn o1n vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.15 ad=0.8 as=0.8 pd=6.08 ps=6.08
* Long tails, because their current sets the stage's gm and so the gain of one detector
* against the other.
Xt1_1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 220 uA
Xt1_2 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt1_3 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt1_4 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrl1_p vdd o1p vss sky130_fd_pr__res_high_po w=3 l=23
Xrl1_n vdd o1n vss sky130_fd_pr__res_high_po w=3 l=23

* PREAMP, SECOND STAGE
* gm/ID 11 at 290 uA a side. RL2 of 1.44 kohm in parallel with ro against about 50 fF (mostly
* the rectifier coupling) puts the pole near 2.6 GHz, for a gain of 3.3.
* The first stage's offset (about 7 mV sigma at its input) would reach the rectifier as a
* differential DC of 50 mV against a 185 mV tone and move its gain, so each stage is AC coupled.
* Both stages run at 20 uA/um, so vb biases both.
Xcc2_p1 o1n g2p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 5 units a side
Xcc2_p2 o1n g2p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_p3 o1n g2p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_p4 o1n g2p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_p5 o1n g2p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_n1 o1p g2n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_n2 o1p g2n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_n3 o1p g2n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_n4 o1p g2n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc2_n5 o1p g2n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xrb2_p g2p vb vss sky130_fd_pr__res_high_po w=0.35 l=100
Xrb2_n g2n vb vss sky130_fd_pr__res_high_po w=0.35 l=100
Xm3 o2p g2p s2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xm4 o2n g2n s2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xneu2_p o2n g2p o2n vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xneu2_n o2p g2n o2p vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xt2_1 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 580 uA
Xt2_2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_3 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_4 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_5 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_6 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_7 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_8 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_9 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xt2_10 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrl2_p vdd o2p vss sky130_fd_pr__res_high_po w=4 l=16.5
Xrl2_n vdd o2n vss sky130_fd_pr__res_high_po w=4 l=16.5

* RECTIFIER COUPLING
* 12 units a side against the rectifier's gate. The gates and M7 share vb, so the rest level
* carries no offset of the preamp.
Xcc3_p1 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p2 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p3 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p4 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p5 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p6 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p7 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p8 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p9 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p10 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p11 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_p12 o2p g5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n1 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n2 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n3 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n4 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n5 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n6 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n7 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n8 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n9 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n10 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n11 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcc3_n12 o2n g6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xrb3_p g5 vb vss sky130_fd_pr__res_high_po w=0.35 l=100
Xrb3_n g6 vb vss sky130_fd_pr__res_high_po w=0.35 l=100

* RECTIFIER
* M7 is 12 times M5 or M6 and takes 6/7 of the tail at rest. The tone raises the share of
* M5 and M6 to about half at balance. The envelope is the difference of the two shares, so an
* error in the tail current scales a difference near zero and drops out.
Xm5 rect g5 sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm6 rect g6 sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_1 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_2 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_3 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_4 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_5 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_6 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_7 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_8 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_9 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_10 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_11 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xm7_12 rest vb sq vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xt3 sq nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 uA
* The shared source must not follow the rectified ripple, or the rectifier's gain depends
* on the tone: 40 units (840 fF) hold its pole near 60 MHz.
Xcsq1 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq2 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq3 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq4 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq5 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq6 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq7 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq8 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq9 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq10 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq11 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq12 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq13 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq14 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq15 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq16 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq17 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq18 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq19 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq20 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq21 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq22 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq23 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq24 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq25 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq26 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq27 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq28 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq29 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq30 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq31 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq32 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq33 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq34 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq35 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq36 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq37 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq38 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq39 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcsq40 sq vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* SMOOTHING
* Rd carries the 12 uA tail at most, 0.8 V. Two poles of about 13 and 12 ns on each side, so
* a step settles to 99% in 100 ns. With 10 and 6 units the envelope took 250 ns and the search
* read code 14 still moving.
Xrd_e vdd rect vss sky130_fd_pr__res_high_po w=1 l=211 $ 69 kohm
Xrd_r vdd rest vss sky130_fd_pr__res_high_po w=1 l=211
Xc1e_1 vdd rect sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 6 units with the resistor's own 23 fF
Xc1e_2 vdd rect sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1e_3 vdd rect sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1e_4 vdd rect sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1e_5 vdd rect sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1e_6 vdd rect sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1r_1 vdd rest sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1r_2 vdd rest sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1r_3 vdd rest sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1r_4 vdd rest sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1r_5 vdd rest sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc1r_6 vdd rest sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xr2_e rect env vss sky130_fd_pr__res_high_po w=0.35 l=140 $ 130 kohm
Xr2_r rest ref vss sky130_fd_pr__res_high_po w=0.35 l=140
Xc2e_1 vdd env sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 3 units and the comparator's gate
Xc2e_2 vdd env sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc2e_3 vdd env sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc2r_1 vdd ref sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc2r_2 vdd ref sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc2r_3 vdd ref sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* WIRE LOADS
Cwire_gp gp vss 4f
Cwire_gn gn vss 4f
Cwire_o2p o2p vss 4f
Cwire_o2n o2n vss 4f
Cwire_in_p in_p vss 2f
Cwire_in_n in_n vss 2f

.ends rudlo_detector
