* Nauta transconductor: unit cell of the ladder
.subckt rudlo_gm inp inn outp outn vdda vddx vss
* Unit inverter: nfet L 0.25, pfet L 0.18. gm/ID tables at Vds 0.7 V: nfet gds/gm 0.016, pfet 0.05 at
* L 0.18 (0.13 at L 0.15, too lossy); pfet L 0.25 would need vdda near 1.75 V for strong inversion.
* Unit Gm 2.0 mS at vdda 1.56 V (tt), moderate inversion.

* INPUT INVERTERS 1, 2
XN1 outn inp vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.25 ad=6.67 as=6.67 pd=46.58 ps=46.58   ; gmn 1.16 mS at 2.7 uA/um (gm/ID 18.6, tt)
XP1 outn inp vdda vdda sky130_fd_pr__pfet_01v8 w=46 l=0.18 ad=13.34 as=13.34 pd=92.58 ps=92.58 ; Wp/Wn 2 puts the trip point near vdda/2 - 0.08
XN2 outp inn vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.25 ad=6.67 as=6.67 pd=46.58 ps=46.58
XP2 outp inn vdda vdda sky130_fd_pr__pfet_01v8 w=46 l=0.18 ad=13.34 as=13.34 pd=92.58 ps=92.58

* DIODE LOADS 4, 5 (half unit)
* Half size keeps the node's gate load low; CM loop gain of the ladder stays near 0.3.
XN4 outn outn vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.25 ad=3.33 as=3.33 pd=23.58 ps=23.58
XP4 outn outn vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=0.18 ad=6.67 as=6.67 pd=46.58 ps=46.58
XN5 outp outp vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.25 ad=3.33 as=3.33 pd=23.58 ps=23.58
XP5 outp outp vdda vdda sky130_fd_pr__pfet_01v8 w=23 l=0.18 ad=6.67 as=6.67 pd=46.58 ps=46.58

* CROSS-COUPLED 3, 6
* 1.28 times the diode loads, so at vddx = vdda the pair's surplus negative conductance leaves the
* cell's net Go near -8% of Gm at tt (make gain-law). Half of each pfet runs from vddx, which the gain regulator
* lowers below vdda to weaken the pair and add loss. Only half, because ripple on vddx - vdda turns
* into Go at the same rate, and IM3 follows it.
XN3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=14.72 l=0.25 ad=4.27 as=4.27 pd=30.02 ps=30.02
XP3 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=14.72 l=0.18 ad=4.27 as=4.27 pd=30.02 ps=30.02
XP3x outn outp vddx vdda sky130_fd_pr__pfet_01v8 w=14.72 l=0.18 ad=4.27 as=4.27 pd=30.02 ps=30.02
XN6 outp outn vss vss sky130_fd_pr__nfet_01v8 w=14.72 l=0.25 ad=4.27 as=4.27 pd=30.02 ps=30.02
XP6 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=14.72 l=0.18 ad=4.27 as=4.27 pd=30.02 ps=30.02
XP6x outp outn vddx vdda sky130_fd_pr__pfet_01v8 w=14.72 l=0.18 ad=4.27 as=4.27 pd=30.02 ps=30.02
.ends rudlo_gm
