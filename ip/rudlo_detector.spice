.subckt rudlo_detector in_p in_n env nbias en vdd vss

* ENABLE
Xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnb_on nbias en nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb_off nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT BIAS
* vb is the input replica's Vgs plus 0.25 V across Rv, which becomes the tail headroom.
Xrep_t rep nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, 8 uA
Xrep_d rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrep_off rep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrep_m vb rep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrep_r vb vr vss sky130_fd_pr__res_high_po w=0.5 l=45 $ 31 kohm
Xrep_n vr vr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input device at 1/5 width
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
Xrb_p gp vb vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm
Xrb_n gn vb vss sky130_fd_pr__res_high_po w=0.35 l=1000

* PREAMP
* Unit R = res_high_po 1 x 8.6 um, about 3.2 kohm. RL = 6 units, Rs/2 = 1 unit, so the gain
* is 6 / (1 + 1/(gm Rs/2)) with gm Rs/2 near 2.
Xm1 op gp s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xm2 on gn s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Half-width dummies carry the overlap of M1 and M2 to the opposite output, so the Miller
* current cancels and the inputs stay capacitive at 264 MHz.
Xneu_p on gp on vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xneu_n op gn op vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt1_1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 uA
Xt1_2 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt1_3 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt1_4 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt1_5 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2_1 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2_2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2_3 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2_4 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt2_5 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_p1 vdd lp1 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_p2 lp1 lp2 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_p3 lp2 lp3 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_p4 lp3 lp4 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_p5 lp4 lp5 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_p6 lp5 op vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_n1 vdd ln1 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_n2 ln1 ln2 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_n3 ln2 ln3 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_n4 ln3 ln4 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_n5 ln4 ln5 vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrl_n6 ln5 on vss sky130_fd_pr__res_high_po w=1 l=8.6
Xrt_p op cmt vss sky130_fd_pr__res_high_po w=0.35 l=200
Xrt_n on cmt vss sky130_fd_pr__res_high_po w=0.35 l=200

* RECTIFIER
* M5 holds 4/6 of the tail at rest. The signal pushes the shared source up, so M3 and M4
* take a larger share, and that share grows with amplitude.
Xm3 fold op sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm4 fold on sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_1 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_2 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_3 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_4 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_5 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_6 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_7 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm5_8 vdd cmt sq vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xt3 sq nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 uA, weak inversion

* SMOOTHING
* The first pole sits on the gate of the output mirror, so the two poles do not load each other.
Xfold_d fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfold_off fold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrg fold pg vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm
Xcg1 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 10 units, 211 fF
Xcg2 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg3 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg4 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg5 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg6 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg7 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg8 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg9 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xcg10 pg vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xfold_m_1 env pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfold_m_2 env pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfold_m_3 env pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrx env vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm

Xc1 env vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 5 units, 105 fF
Xc2 env vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc3 env vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc4 env vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xc5 env vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* WIRE LOADS
Cwire_gp gp vss 4f
Cwire_gn gn vss 4f
Cwire_in_p in_p vss 2f
Cwire_in_n in_n vss 2f

.ends rudlo_detector
