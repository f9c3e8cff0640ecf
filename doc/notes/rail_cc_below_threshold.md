# Rail compensation capacitor below its threshold

The LDO's compensation capacitor XCc was a pfet gate capacitor (W 10, L 10) with its gate on ea
and source, drain and body on vdd, and its comment gave about 0.8 pF. An operating point of the
whole circuit at each corner (scratch deck on signoff's headers, code 15) shows that ea sits at
0.63 to 0.97 V, so the device sees |Vgs| of 0.92 to 1.08 V against a threshold of 0.98 to 1.11 V.
It never inverts, and its capacitance was 0.37 pF at tt, 0.49 pF at ss_1v71_0c, 0.39 pF at
ss_1v71_85c and 0.32 pF at ff_1v89_0c, and it moved with ea during a transient.

Fix: XCc is 18 MIM units (about 0.38 pF), the value the pfet gave at tt, so the dominant pole no
longer depends on the corner or on ea. The decoupling devices XCrep and XCd are nfet gate
capacitors with their gates at vrep and vdda (1.49 to 1.65 V), well above threshold, and gave
1.54 to 1.56 pF at every corner, so they stay as they are.

| Corner | Phase margin before | Phase margin after | cm_settle_ns after |
|---|---|---|---|
| tt | 73.3 deg | 75.9 deg | 8.1 |
| ss_1v71_85c | 75.3 deg | 78.6 deg | 12.7 |
| ss_1v71_0c | 81.1 deg | 82.5 deg | 11.9 |
| ff_1v89_0c | 74.7 deg | 76.5 deg | 6.4 |

Before is the CI run of the whole configuration, after is signoff sim stability at the four
corners, both on the schematic netlist. startup settle_ns after the change is 286.5, 315.5, 397.5
and 253.5 ns (limit 500).
