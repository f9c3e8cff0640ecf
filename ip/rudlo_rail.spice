* Ladder rail: constant-gm reference, replica inverter and LDO
.subckt rudlo_rail vdda vsense vcm vdd vss
* The replica is a quarter unit inverter of rudlo_gm, diode connected; its output is vcm.
* Its supply node vrep settles where it draws the reference current, and the LDO copies
* vrep to vdda, sensed at vsense (tied to vdda at the load),
* so every ladder inverter with its input at vcm draws four times that current.

* BETA MULTIPLIER
* K = 4: gm of XR1 = 1/R. XR1 in strong inversion (8 uA/um), so current goes as 1/(R^2 beta)
* and the replica's gm as 1/R.
XR1 ra ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2a rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2b rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2c rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2d rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRr rs vss vss sky130_fd_pr__res_high_po w=1 l=14                 ; about 5.5 kohm with heads
XM1 ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* While ra is low, su is high and XS3 pulls rb down, which turns the mirror on.
XS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 1 uA pull-up
XS2 su ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 rb su ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA
XM3 vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.5 ad=1.48 as=1.48 pd=10.78 ps=10.78
XQN vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
* vcm also feeds the ladder inputs, so a fast vrep would close a second loop through vcm and the
* error amplifier. The gate capacitance keeps vrep slow against the LDO's unity-gain frequency.
XCrep vss vrep vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; about 1.6 pF

* ERROR AMPLIFIER
* NMOS followers shift vrep and vdda down by one Vgs, so the NMOS pair keeps its headroom
* at vdd 1.71 V with inputs near 1.6 V.
XF1 vdd vrep fr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF2 vdd vsense fa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XF1s fr nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2s fa nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEA ea fr et vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XEB eb fa et vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XEL1 ea eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEL2 eb eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XET et nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias for followers and tail, mirrored from the reference
XB1 nb rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE AND COMPENSATION
* Gate pole dominant: Cc on ea; the vdda pole stays above the unity-gain frequency.
XPASS vdda ea vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
XCc vdd ea vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; about 1.6 pF
XCd vss vdda vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; about 1.6 pF decoupling
.ends rudlo_rail
