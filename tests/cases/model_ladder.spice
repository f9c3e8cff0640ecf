* Flat ladder netlist in the extractor's form, cut down for the model's parsing
.subckt rudlo_ladder inp inn outp outn b0 b1 b2 b3 b4 half vdda vddx vdd vss
X0 n1p vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X1 n1n vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X2 vss n2p sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X3 n2p vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X4 n2n vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X5 n2n vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X6 outp vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X7 outn vss sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X8 n1p xbank1_bp0 sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X9 n1n xbank1_bn0 sky130_fd_pr__cap_mim_m3_1 l=3.1 w=3.1
X10 outn outp vss vss sky130_fd_pr__nfet_01v8 ad=5.184 pd=29.52 as=5.184 ps=29.52 w=14.4 l=0.25
Cw0 n1p vss 10f
Cw1 n1n vss 2e-14
Cw2 n1p n1n 5f
Cw3 n1p n2p 4f
Cw4 n2p vdda 1.5e-14
Cw5 n2n vdda 1.5e-14
Cw6 outp outn 1f
Cw7 outp vss 3f
Cw8 outn vss 3f
Cw9 b0 b1 40f
.ends rudlo_ladder
