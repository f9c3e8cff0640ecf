* Doubly terminated third-order Butterworth ladder of Nauta cells
.subckt rudlo_ladder inp inn outp outn b0 b1 b2 b3 b4 half vdda vddx vdd vss
* C1, L2, C3 = 1, 2, 1 scaled by Gm/wc: 1.21, 2.41, 1.21 pF a side at Gm 2 mS.
* Fixed MIM centres the code range in log on the corner spread, so tt trims near code 15.
* The drawn ladder's wiring adds 130 to 220 fF a side (extracted), and the gain trim moves the
* slow cold corner's cutoff down, so each end node carries two fixed units a side and node 2
* carries 42.

* INPUT BRANCH
* Two cells in parallel give 0 dB against the doubly terminated -6 dB.
Xin1 inp inn n1p n1n vdda vddx vss rudlo_gm
Xin2 inp inn n1p n1n vdda vddx vss rudlo_gm

* TERMINATIONS
* A cell with crossed inputs on its own output is a resistor 1/Gm.
Xterm1 n1n n1p n1p n1n vdda vddx vss rudlo_gm
Xterm3 outn outp outp outn vdda vddx vss rudlo_gm

* GYRATOR FOR L2
X12 n1p n1n n2p n2n vdda vddx vss rudlo_gm
X21 n2n n2p n1p n1n vdda vddx vss rudlo_gm
X32 outn outp n2p n2n vdda vddx vss rudlo_gm
X23 n2p n2n outp outn vdda vddx vss rudlo_gm

* TRIM BANKS
Xbank1 n1p n1n b0 b1 b2 b3 b4 half vdd vss rudlo_trim_bank
Xbank2a n2p n2n b0 b1 b2 b3 b4 half vdd vss rudlo_trim_bank
Xbank2b n2p n2n b0 b1 b2 b3 b4 half vdd vss rudlo_trim_bank
Xbank3 outp outn b0 b1 b2 b3 b4 half vdd vss rudlo_trim_bank

* FIXED MIM, NODE 1
* 2 units a side; node 1: cell load near 0.48 pF a side
XF1p1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF1p2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF1n1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF1n2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* FIXED MIM, NODE 2
* 42 units a side; node 2: cell load near 0.3 pF a side
XF2p1 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p2 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p3 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p4 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p5 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p6 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p7 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p8 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p9 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p10 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p11 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p12 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p13 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p14 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p15 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p16 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p17 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p18 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p19 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p20 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p21 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p22 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p23 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p24 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p25 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p26 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p27 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p28 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p29 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p30 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p31 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p32 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p33 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p34 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p35 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p36 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p37 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p38 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p39 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p40 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p41 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2p42 n2p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n1 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n2 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n3 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n4 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n5 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n6 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n7 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n8 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n9 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n10 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n11 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n12 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n13 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n14 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n15 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n16 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n17 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n18 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n19 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n20 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n21 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n22 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n23 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n24 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n25 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n26 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n27 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n28 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n29 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n30 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n31 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n32 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n33 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n34 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n35 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n36 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n37 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n38 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n39 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n40 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n41 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF2n42 n2n vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* FIXED MIM, NODE 3
* 2 units a side; node 3: cell load near 0.3 pF, next stage 200 fF and detector 50 fF a side
XF3p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF3p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF3n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XF3n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

.ends rudlo_ladder
