* Rudlo analog top: mux, ladder, rail and test path
.subckt rudlo_top rx_p rx_n tone_p tone_n out_p out_n vcm code0 code1 code2 code3 code4
+ gcode0 gcode1 gcode2 gcode3 gcode4 test gain_phase ghalf cmp_reset cmp vdd vss

* RAIL
Xrail vdda vdda vcm vdd vss rudlo_rail

* MISSION PATH
Xmux rx_p rx_n tone_p tone_n in_p in_n test vdd vss rudlo_mux
Xladder in_p in_n out_p out_n code0 code1 code2 code3 code4 half vdda vddx vdd vss rudlo_ladder

* GAIN TRIM
Xgreg vddx vddx vdda ghalf gcode0 gcode1 gcode2 gcode3 gcode4 vdd vss rudlo_gain_reg

* HALF-LSB CONTROL
* The half-LSB units are on in mission mode and off while the search runs.
XHN half test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP half test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TEST PATH
Xdiv in_p in_n div_p div_n test gain_phase vdd vss rudlo_divider
Xdeto out_p out_n env_out ref_out nbias test vdd vss rudlo_detector
Xdeti div_p div_n env_in ref_in nbias test vdd vss rudlo_detector
* A larger tone pulls env down and ref up, so cmp is 1 while ref_out - env_out exceeds ref_in - env_in.
* Each pair compares like nodes of the two detectors. Their levels part by up to 0.45 V over
* corners, which would swamp a pair that took env and ref of one detector.
Xcmp ref_out ref_in env_out env_in cmp nbias test cmp_reset vdd vss rudlo_comparator

* TEST PATH BIAS
* A resistor into a diode-connected NMOS has no zero-current state, so it needs no start-up.
XBN bias_test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP bias_test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS bias_r bias_test_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBR bias_r nbias vss sky130_fd_pr__res_high_po w=0.35 l=63
XBD1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rudlo_top
