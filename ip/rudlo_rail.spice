* Ladder rail: constant-gm reference, replica inverter and LDO
.subckt rudlo_rail vdda vsense vcm vdd vss
* The replica is 32 quarter units of a unit inverter of rudlo_gm, diode connected; its output is vcm.
* Its supply node vrep settles where it draws the mirrored reference current, and the LDO copies
* vrep to vdda, sensed at vsense (tied to vdda at the load),
* so every ladder inverter with its input at vcm draws four times a quarter unit's current.

* BETA MULTIPLIER
* K = 4: gm of XR1 = 1/R. XR1 sits in moderate inversion (gm/ID 14 at tt), where the square law still
* roughly holds, so the reference current goes as 1/(R^2 beta) and the replica's gm as 1/R.
* A threshold step between XR1 and XR2 moves the current by about 2%/mV, because I R is only
* near 65 mV, so the pair is large: 221 uA a branch at gm/ID 14, L 1, threshold sigma 0.3 mV.
XR1 ra ra vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58   ; 1.7 uA/um
XR2a rb ra rs vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
XR2b rb ra rs vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
XR2c rb ra rs vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
XR2d rb ra rs vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
XRr rs vss vss sky130_fd_pr__res_high_po w=16 l=14                ; 310 ohm at tt with heads, sigma 0.2%
* The pfet mirror runs near 0.1 uA/um (gm/ID 16 at L 1, weak inversion), so XM3 keeps most of
* its current down to a few Ut of drain voltage. That headroom sets vdda at ss_1v71_0c (see REPLICA).
* In weak inversion a millivolt between XM1 and XM2 moves the current by 1.6%, so each is 2048 x 1
* in fingers below the kit's largest width (1010 um).
XM1a ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58   ; sigma 0.13 mV over the four fingers
XM1b ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XM1c ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XM1d ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XM2a rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XM2b rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XM2c rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58
XM2d rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58

* START-UP
* While ra is low, su is high and XS3 pulls rb down, which turns the mirror on.
XS1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 1 uA pull-up
XS2 su ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XS3 pulls rb to ground, not into ra, because through ra its current was held to what XR1 and
* XR2 draw below the level where XS2 trips, about 150 uA against some 40 pF of mirror gates.
XS3 rb su vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 1 mA at ss_1v71_0c, 2.3 mA at ff_1v89_0c

* REPLICA
* At ss_1v71_0c the replica would need vrep near 1.76 V for gm = k/R. XM3 then leaves saturation and vrep
* settles where its current meets the replica's, about 60 mV below vdd. The LDO still regulates there
* (ea near 0.63 V at full load). The other corners keep 0.23 V or more across XM3.
* The replica is 32 quarter units, each its own instance, so its threshold sigma against the ladder
* is near 0.7 mV. Each keeps a 5.75 um nfet, because a wider one falls into another model bin
* with 6 to 9% more current per um, and the corner tracking was set with this one.
XM3a vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58   ; 8 x 614 = 2.40 times XM2, 14.7 uA a quarter unit at tt
XM3b vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XM3c vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XM3d vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XM3e vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XM3f vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XM3g vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XM3h vrep rb vdd vdd sky130_fd_pr__pfet_01v8 w=614 l=1 ad=178.06 as=178.06 pd=1228.58 ps=1228.58
XQN1 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP1 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN2 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP2 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN3 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP3 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN4 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP4 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN5 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP5 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN6 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP6 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN7 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP7 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN8 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP8 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN9 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP9 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN10 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP10 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN11 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP11 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN12 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP12 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN13 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP13 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN14 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP14 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN15 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP15 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN16 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP16 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN17 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP17 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN18 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP18 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN19 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP19 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN20 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP20 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN21 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP21 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN22 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP22 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN23 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP23 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN24 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP24 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN25 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP25 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN26 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP26 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN27 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP27 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN28 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP28 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN29 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP29 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN30 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP30 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN31 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP31 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
XQN32 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.25 ad=1.67 as=1.67 pd=12.08 ps=12.08
XQP32 vcm vcm vrep vrep sky130_fd_pr__pfet_01v8 w=11.5 l=0.18 ad=3.33 as=3.33 pd=23.58 ps=23.58
* vcm also feeds the ladder inputs, so a fast vrep would close a second loop through vcm and the
* error amplifier. The gate capacitance keeps vrep slow against the LDO's unity-gain frequency.
XCrep vss vrep vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; about 1.6 pF

* ERROR AMPLIFIER
* NMOS followers shift vrep and vdda down by one Vgs, so the NMOS pair keeps its headroom
* at vdd 1.71 V with inputs near 1.6 V. Its offset moves vdda, about 0.8% of the cutoff per mV.
* The pair keeps its current and gm, so the loop's crossing stays where it was, and every device
* that sets the offset is long. XEH drives the gates of the long loads, so their capacitance sits
* behind 1/gm of XEH and the mirror pole stays far above the crossing. XEH is inside the
* diode's loop, so its own threshold does not enter the offset.
XF1 vdd vrep fr vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58   ; 0.86 uA/um, sigma 0.3 mV
XF2 vdd vsense fa vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XF1s fr nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; equal to XB2, 55 uA, so the pair's gate pole stays above 100 MHz
XF2s fa nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* eb sits about 0.5 V above ea, so the pair's drains alone would put vdda 3.7 mV below vrep.
* XEA is 16% wider than XEB, so vdda sits near 4 mV above vrep, where the cells' Go balance was set.
XEA ea fr et vss sky130_fd_pr__nfet_01v8 w=37 l=2 ad=10.73 as=10.73 pd=74.58 ps=74.58   ; 0.15 uA/um, gm/ID 22, sigma 0.39 mV
XEB eb fa et vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XEL1 ea eg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58   ; 0.3 uA/um, gm/ID 10, sigma 0.62 mV, half the pair's gm
XEL2 eb eg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
XEH vdd eb eg vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58   ; 3.4 uA/um, gm 2.9 mS against about 1 pF of load gates
XEHs eg nb vss vss sky130_fd_pr__nfet_01v8 w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58   ; 4 times XB2, 220 uA
* XEH and XEL2 close a local loop through eb with little capacitance there, which rang at 67 MHz
* under a load step. Five MIM units on eb hold that loop's crossing below the pole at eg.
XCeb1 eb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1    ; 5 units, about 0.1 pF
XCeb2 eb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCeb3 eb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCeb4 eb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XCeb5 eb vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
XET et nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; a quarter of XB2, 14 uA
* bias for followers and tail, mirrored from the reference
XB1 nb rb vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=1 ad=148.48 as=148.48 pd=1024.58 ps=1024.58   ; XM2 over 4, 55 uA, to charge the long gates on nb at start-up
XB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 1.7 uA/um, gm/ID 7.5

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
