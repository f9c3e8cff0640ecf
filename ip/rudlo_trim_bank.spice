* Trim bank: 5-bit binary MIM array and half-LSB unit for one differential node
.subckt rudlo_trim_bank np nn b0 b1 b2 b3 b4 half vdd vss
* Unit MIM 3.1 um square, about 21 fF at tt: the LSB of nodes 1 and 3, a step of 2.5 % at tt.
* Every MIM of the ladder is this cell. The half-LSB unit is two units in series.
* Switch: nfet L 0.15 at Vgs = vdd, about 0.8 kohm um, so 0.58 um per unit keeps
* Ron C near 30 ps, a twentieth of 1/(2 pi 264 MHz).

* LOCAL DRIVERS
* Two inverters buffer each code bit at its switch gates.
XDN0a g0b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP0a g0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN0b g0 g0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP0b g0 g0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN1a g1b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP1a g1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN1b g1 g1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1b g1 g1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2a g2b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2a g2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN2b g2 g2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2b g2 g2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN3a g3b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP3a g3b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN3b g3 g3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3b g3 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN4a g4b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP4a g4b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN4b g4 g4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP4b g4 g4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNha ghb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDPha ghb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDNhb gh ghb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPhb gh ghb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 0
XC0p np bp0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC0n nn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS0p bp0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74
XS0n bn0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74

* BIT 1
XC1p1 np bp1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC1p2 np bp1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC1n1 nn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC1n2 nn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS1p bp1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.34 as=0.34 pd=2.90 ps=2.90
XS1n bn1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.34 as=0.34 pd=2.90 ps=2.90

* BIT 2
XC2p1 np bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2p2 np bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2p3 np bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2p4 np bp2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2n1 nn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2n2 nn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2n3 nn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC2n4 nn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS2p bp2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.67 as=0.67 pd=5.22 ps=5.22
XS2n bn2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2.32 l=0.15 ad=0.67 as=0.67 pd=5.22 ps=5.22

* BIT 3
XC3p1 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p2 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p3 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p4 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p5 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p6 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p7 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3p8 np bp3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n1 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n2 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n3 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n4 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n5 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n6 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n7 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC3n8 nn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS3p bp3 g3 vss vss sky130_fd_pr__nfet_01v8 w=4.64 l=0.15 ad=1.35 as=1.35 pd=9.86 ps=9.86
XS3n bn3 g3 vss vss sky130_fd_pr__nfet_01v8 w=4.64 l=0.15 ad=1.35 as=1.35 pd=9.86 ps=9.86

* BIT 4
XC4p1 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p2 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p3 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p4 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p5 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p6 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p7 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p8 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p9 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p10 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p11 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p12 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p13 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p14 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p15 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4p16 np bp4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n1 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n2 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n3 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n4 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n5 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n6 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n7 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n8 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n9 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n10 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n11 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n12 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n13 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n14 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n15 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XC4n16 nn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XS4p bp4 g4 vss vss sky130_fd_pr__nfet_01v8 w=9.28 l=0.15 ad=2.69 as=2.69 pd=19.14 ps=19.14
XS4n bn4 g4 vss vss sky130_fd_pr__nfet_01v8 w=9.28 l=0.15 ad=2.69 as=2.69 pd=19.14 ps=19.14

* HALF-LSB UNIT
* On in mission mode and off during the search, so the search rounds to the nearest code.
XChp1 np hp sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XChp2 hp bph sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XChn1 nn hn sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XChn2 hn bnh sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
* An off device at each midpoint gives it a DC path through its drain junction.
XLhp hp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLhn hn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XShp bph gh vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74
XShn bnh gh vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74
.ends rudlo_trim_bank
