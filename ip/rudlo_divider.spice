.subckt rudlo_divider in_p in_n div_p div_n test gain_phase vdd vss

* MODE LOGIC
* The string divides while test is 1 and gain_phase 0. With both at 1 the bypass shorts Ra and
* the middle switch opens, so the string carries no current and the tap reads 0 dB through the
* same input switches and into the same load.
Xinv_n test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgpi_n gain_b gain_phase vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgpi_p gain_b gain_phase vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbyn_n1 byp_b test byn_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbyn_n2 byn_m gain_phase vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbyn_p1 byp_b test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbyn_p2 byp_b gain_phase vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbyi_n byp byp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbyi_p byp byp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmdn_n1 mid_on_b test mdn_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdn_n2 mdn_m gain_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdn_p1 mid_on_b test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdn_p2 mid_on_b gain_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdi_n mid_on mid_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmdi_p mid_on mid_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SWITCHES
* The end and middle switches are 29 and 6 units wide (NMOS 1 um, PMOS 0.42 um a unit), so
* their Ron (about 4% of the arm each) stands near the ratio Rb/Ra = 63/13 and drops out.
Xsw_np in_p test a_p vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 ad=8.41 as=8.41 pd=58.58 ps=58.58
Xsw_pp in_p test_b a_p vdd sky130_fd_pr__pfet_01v8 w=12.18 l=0.15 ad=3.53 as=3.53 pd=24.94 ps=24.94
Xsw_nn in_n test a_n vss sky130_fd_pr__nfet_01v8 w=29 l=0.15 ad=8.41 as=8.41 pd=58.58 ps=58.58
Xsw_pn in_n test_b a_n vdd sky130_fd_pr__pfet_01v8 w=12.18 l=0.15 ad=3.53 as=3.53 pd=24.94 ps=24.94

* STRING
* Unit R = res_high_po 5.73 x 3 um, about 245 ohm. Ra = 3 + 1/4 units and Rb = 15 + 1/2 + 1/4
* units, so Rb/(2 Ra + Rb) = 63/89 = 0.707865, 0.001 dB below 0.70795. Short units of 1 um
* had a 2.9% mismatch each, mostly from the contact heads, and the ratio a 0.11 dB 3-sigma spread.
Xra1_p a_p ra1_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra2_p ra1_p ra2_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra3_p ra2_p ra3_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra4_p ra3_p div_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra5_p ra3_p div_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra6_p ra3_p div_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra7_p ra3_p div_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra1_n a_n ra1_n vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra2_n ra1_n ra2_n vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra3_n ra2_n ra3_n vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra4_n ra3_n div_n vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra5_n ra3_n div_n vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra6_n ra3_n div_n vss sky130_fd_pr__res_high_po w=5.73 l=3
Xra7_n ra3_n div_n vss sky130_fd_pr__res_high_po w=5.73 l=3

Xrb1 div_p rb1 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb8 rb7 mid_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb9 rb7 mid_p vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb10 mid_n rb14 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb11 mid_n rb14 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb12 mid_n rb14 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb13 mid_n rb14 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb14 rb14 rb15 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb15 rb15 rb16 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb16 rb16 rb17 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb17 rb17 rb18 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb18 rb18 rb19 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb19 rb19 rb20 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb20 rb20 rb21 vss sky130_fd_pr__res_high_po w=5.73 l=3
Xrb21 rb21 div_n vss sky130_fd_pr__res_high_po w=5.73 l=3

* COMPENSATION
* The detector input, the string's own poly capacitance and the bypass junctions load each tap
* with about 75 fF, an RC loss at the tone. 8 units across each Ra (169 fF) make Ra Ca equal
* to (Rb/2) Cload, so the ratio holds up to the tone. The bottom plates go on a_p and a_n,
* which the switches drive.
Xca1_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca2_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca3_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca4_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca5_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca6_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca7_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca8_p a_p div_p sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca1_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca2_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca3_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca4_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca5_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca6_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca7_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Xca8_n a_n div_n sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* MIDDLE SWITCH
Xsw_nm mid_p mid_on mid_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsw_pm mid_p mid_on_b mid_n vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* 0 DB BYPASS
* About 100 ohm across Ra. With no current in the string only the tap's load sees it, so the
* tap reads 0.012 dB low at the passband tone.
Xsw_nbp a_p byp div_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsw_pbp a_p byp_b div_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.04 ps=7.04
Xsw_nbn a_n byp div_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsw_pbn a_n byp_b div_n vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.04 ps=7.04

* WIRE LOADS
Cwire_div_p div_p vss 3f
Cwire_div_n div_n vss 3f
Cwire_test_b test_b vss 3f

.ends rudlo_divider
