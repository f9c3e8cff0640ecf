* Gain regulator: vddx for the cross-coupled pfets, a code-set fraction of vdda below vdda
.subckt rudlo_gain_reg vddx vsense vdda ghalf g0 g1 g2 g3 g4 vdd vss
* vddx lies 10 to 132 mV below vdda at tt, on taps that widen with depth (tools/gain_string.py), so
* that each gain step moves the cells' Go by about 0.4% of Gm at every corner.

* REFERENCE TAP
Xstring vdda tap ghalf g0 g1 g2 g3 g4 vdd vss rudlo_gain_string
XCt1 tap vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1    ; holds the tap against the follower's gate kick
XCt2 tap vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* BIAS
* A resistor into a diode has no zero-current state, so the regulator needs no start-up.
XRb vdd rb vss sky130_fd_pr__res_high_po w=0.35 l=114         ; about 10 uA into the diode at tt
XRb2 rb nb vss sky130_fd_pr__res_high_po w=5.73 l=3
XNb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ERROR AMPLIFIER
* NMOS followers shift the tap and vsense down by one Vgs, so the NMOS pair keeps its headroom
* with inputs 0.1 to 0.25 V below vdd. The pair's diode side senses vddx, so the loop through the
* inverting pass device is negative.
XF1 vdd tap ft vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       ; large, matched pair of followers
XF2 vdd vsense fs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF1s ft nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2s fs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEA ea ft et vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58         ; 0.5 uA/um, weak inversion for gm and matching
XEB eb fs et vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XEL1 ea eb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEL2 eb eb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XET1 et nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XET2 et nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PASS DEVICE AND COMPENSATION
* The cross-coupled pfets draw about 0.6 mA and load vddx with their source conductance (near 10 mS),
* so the output pole lies far above the crossing and the gate pole on ea is dominant. One cell alone
* draws a tenth of that and brings the output pole down, so Cc keeps the crossing near 20 MHz.
* With vdd 1.71 V and vdda near 1.6 V the pass device runs in triode and the loop gain drops, while
* vddx still follows the tap.
* At gain code 31 one cell draws only a few uA from vddx, so the output pole falls to the crossing.
* Rz puts a zero near 13 MHz under Cc to hold the phase there; a sink on vddx made it worse.
XRz ea ez vss sky130_fd_pr__res_high_po w=1 l=75    ; about 25 kohm
XPASS vddx ea vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58   ; 3 uA/um at 0.6 mA
XCc1 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1    ; 24 units, about 0.5 pF
XCc2 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc3 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc4 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc5 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc6 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc7 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc8 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc9 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc10 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc11 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc12 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc13 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc14 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc15 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc16 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc17 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc18 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc19 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc20 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc21 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc22 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc23 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc24 ez vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCd vss vddx vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; about 1.6 pF decoupling
.ends rudlo_gain_reg
