* Ladder rail: constant-gm reference, replica inverter and LDO
.subckt rudlo_rail vdda vsense vcm vdd vss
* The replica is a quarter unit inverter of rudlo_gm, diode connected; its output is vcm.
* Its supply node vrep settles where it draws the reference current, and the LDO copies
* vrep to vdda, sensed at vsense (tied to vdda at the load),
* so every ladder inverter with its input at vcm draws four times that current.

* BETA MULTIPLIER
* K = 4: gm of XR1 = 1/R. XR1 sits in moderate inversion (7 uA/um, gm/ID 14 at tt), where the
* square law still roughly holds, so the reference current goes as 1/(R^2 beta) and the replica's gm as 1/R.
* The pfet mirror runs near 0.2 uA/um (gm/ID 17 to 18 at L 0.5, weak inversion), so XM3 keeps most of
* its current down to a few Ut of drain voltage. That headroom sets vdda at ss_1v71_0c (see REPLICA).
XR1 ra ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2a rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2b rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2c rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2d rb ra rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRr rs vss vss sky130_fd_pr__res_high_po w=1 l=14                 ; 4.9 kohm at tt with heads
XM1 ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58     ; 0.2 uA/um
XM2 rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* START-UP
* While ra is low, su is high and XS3 pulls rb down, which turns the mirror on.
XS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 1 uA pull-up
XS2 su ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 rb su ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA
* At ss_1v71_0c the replica would need vrep near 1.76 V for gm = k/R. XM3 then leaves saturation and vrep
* settles where its current meets the replica's, about 60 mV below vdd. The LDO still regulates there
* (ea near 0.63 V at full load). The other corners keep 0.23 V or more across XM3.
XM3 vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=0.5 ad=22.04 as=22.04 pd=152.58 ps=152.58     ; W 1.19 times XM2, 1.06 Iref at tt, unit gm 2.0 mS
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
XB1 nb rb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58     ; matches XM2
XB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE AND COMPENSATION
* Gate pole dominant: Cc on ea; the vdda pole stays above the unity-gain frequency.
* The ladder is a low-impedance load (tens of mS), so the heavy-load loop gain is about gm of the pass
* device over that conductance. The pass device is sized for gm, not dropout, and Cc is small enough
* that the heavy-load crossing stays above 5 MHz at every corner.
XPASS vdda ea vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58   ; 5 uA/um at 2 mA, gm/ID 10 (7.7 at w 200)
* Cc is MIM, because a pfet gate capacitor with its gate at ea (0.63 to 0.97 V) stays below its
* threshold and gives only 0.32 to 0.49 pF over corners. 18 units keep the tt value of that device.
XCc1 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1    ; 18 units, about 0.38 pF
XCc2 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc3 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc4 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc5 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc6 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc7 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc8 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc9 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc10 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc11 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc12 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc13 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc14 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc15 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc16 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc17 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCc18 ea vdd sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCd vss vdda vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; about 1.6 pF decoupling
.ends rudlo_rail
