.subckt rudlo_divider in_p in_n div_p div_n test vdd vss

* MODE INVERTER
Xinv_n test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SWITCHES
* Every switch is made of the same unit (NMOS 1 um, PMOS 0.42 um), 29 units at each
* end and 6 in the middle. Their Ron then stands in the ratio Rb/Ra = 29/6 and scales both
* arms alike, so Ron drops out of the divider ratio at every corner.
Xsw_np in_p test a_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_pp in_p test_b a_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=29 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsw_nn in_n test a_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_pn in_n test_b a_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=29 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STRING
* Unit R = res_high_po 1 x 1 um, about 0.70 kohm. Ra = 1 + 1/2 units, Rb = 7 + 1/4 units,
* so Rb/(2 Ra + Rb) = 29/41 = 0.70732, within 0.1% of both 0.7079 and 1/sqrt(2).
Xra1_p a_p ra_p vss sky130_fd_pr__res_high_po w=1 l=1
Xra2_p ra_p div_p vss sky130_fd_pr__res_high_po w=1 l=1
Xra3_p ra_p div_p vss sky130_fd_pr__res_high_po w=1 l=1
Xra1_n a_n ra_n vss sky130_fd_pr__res_high_po w=1 l=1
Xra2_n ra_n div_n vss sky130_fd_pr__res_high_po w=1 l=1
Xra3_n ra_n div_n vss sky130_fd_pr__res_high_po w=1 l=1

Xrb1 div_p rb1 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb5 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb6 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb7 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb8 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb9 rb6 rb7 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb10 rb7 rb8 vss sky130_fd_pr__res_high_po w=1 l=1
Xrb11 rb8 div_n vss sky130_fd_pr__res_high_po w=1 l=1

* MIDDLE SWITCH
Xsw_nm rb4 test rb5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_pm rb4 test_b rb5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cwire_div_p div_p vss 3f
Cwire_div_n div_n vss 3f
Cwire_test_b test_b vss 3f

.ends rudlo_divider
