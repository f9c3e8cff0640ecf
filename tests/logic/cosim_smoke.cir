* rudlo_trim_sar in d_cosim at 4 MHz with cmp from a PWL, balance at gain code 11 and cutoff code 19
.param vsup=1.8
vdd vdd 0 {vsup}
vclk clk 0 pulse(0 {vsup} 124.95n 100p 100p 124.9n 250n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vsup})
vtest_en test_en 0 pwl(0 0 300n 0 300.1n {vsup})
vfuse0 fuse0 0 {vsup}
vfuse1 fuse1 0 0
vfuse2 fuse2 0 {vsup}
vfuse3 fuse3 0 0
vfuse4 fuse4 0 {vsup}
vgfuse0 gfuse0 0 0
vgfuse1 gfuse1 0 {vsup}
vgfuse2 gfuse2 0 {vsup}
vgfuse3 gfuse3 0 0
vgfuse4 gfuse4 0 0

* COMPARATOR ANSWERS
* Gain decision i is released at 1500n + 250n*i and cutoff decision j at 3750n + 250n*j,
* each sampled 125n later. Gain answers 0 1 0 1 1 for gcodes 16 8 12 10 11, then 1 at 10
* and 0 at 13. Cutoff answers 1 0 0 1 1 for codes 16 24 20 18 19, then 1 at 18 and 0 at 21.
vcmp cmp 0 pwl(0 0
+ 1770n 0 1771n {vsup} 1880n {vsup} 1881n 0
+ 2270n 0 2271n {vsup} 2380n {vsup} 2381n 0
+ 2520n 0 2521n {vsup} 2630n {vsup} 2631n 0
+ 2770n 0 2771n {vsup} 2880n {vsup} 2881n 0
+ 3770n 0 3771n {vsup} 3880n {vsup} 3881n 0
+ 4520n 0 4521n {vsup} 4630n {vsup} 4631n 0
+ 4770n 0 4771n {vsup} 4880n {vsup} 4881n 0
+ 5020n 0 5021n {vsup} 5130n {vsup} 5131n 0)

* BRIDGES AND LOGIC
aadc [gfuse4 gfuse3 gfuse2 gfuse1 gfuse0 fuse4 fuse3 fuse2 fuse1 fuse0 cmp test_en rst_n clk]
+ [d_gfuse4 d_gfuse3 d_gfuse2 d_gfuse1 d_gfuse0 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0
+  d_cmp d_test_en d_rst_n d_clk] trim_adc
.model trim_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

alogic [d_gfuse4 d_gfuse3 d_gfuse2 d_gfuse1 d_gfuse0 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0
+  d_cmp d_test_en d_rst_n d_clk]
+ [d_code_edge d_valid d_done d_gresult4 d_gresult3 d_gresult2 d_gresult1 d_gresult0
+  d_result4 d_result3 d_result2 d_result1 d_result0 d_tone_hi d_cmp_reset d_ghalf d_gain_phase d_test
+  d_gcode4 d_gcode3 d_gcode2 d_gcode1 d_gcode0 d_code4 d_code3 d_code2 d_code1 d_code0] trim_sar
.model trim_sar d_cosim(simulation="ivlng" sim_args=["rudlo_trim_sar_cosim.vvp"] delay=100p)

adac [d_code_edge d_valid d_done d_gresult4 d_gresult3 d_gresult2 d_gresult1 d_gresult0
+  d_result4 d_result3 d_result2 d_result1 d_result0 d_tone_hi d_cmp_reset d_ghalf d_gain_phase d_test
+  d_gcode4 d_gcode3 d_gcode2 d_gcode1 d_gcode0 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [code_edge valid done gresult4 gresult3 gresult2 gresult1 gresult0
+  result4 result3 result2 result1 result0 tone_hi cmp_reset ghalf gain_phase test
+  gcode4 gcode3 gcode2 gcode1 gcode0 code4 code3 code2 code1 code0] trim_dac
.model trim_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 1n 5.6u
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / 1.8
let gcode = (v(gcode0) + 2*v(gcode1) + 4*v(gcode2) + 8*v(gcode3) + 16*v(gcode4)) / 1.8
let result = (v(result0) + 2*v(result1) + 4*v(result2) + 8*v(result3) + 16*v(result4)) / 1.8
let gresult = (v(gresult0) + 2*v(gresult1) + 4*v(gresult2) + 8*v(gresult3) + 16*v(gresult4)) / 1.8
meas tran test_rise when v(test)=0.9 rise=1
meas tran gain_phase_rise when v(gain_phase)=0.9 rise=1
meas tran gain_phase_fall when v(gain_phase)=0.9 fall=1
meas tran ghalf_fall when v(ghalf)=0.9 fall=1
meas tran ghalf_rise when v(ghalf)=0.9 rise=1 td=1u
meas tran tone_hi_rise when v(tone_hi)=0.9 rise=1
meas tran first_reset when v(cmp_reset)=0.9 rise=1
meas tran gain_last_reset when v(cmp_reset)=0.9 rise=7
meas tran cutoff_first_reset when v(cmp_reset)=0.9 rise=8
meas tran last_reset when v(cmp_reset)=0.9 rise=14
meas tran done_rise when v(done)=0.9 rise=1
meas tran code_idle find code at=200n
meas tran gcode_idle find gcode at=200n
meas tran ghalf_idle find v(ghalf) at=200n
meas tran code_gain find code at=1600n
meas tran gcode_gain find gcode at=1600n
meas tran gcode_held find gcode at=3700n
meas tran code_msb find code at=3700n
meas tran code_end find code at=5590n
meas tran gcode_end find gcode at=5590n
meas tran result_end find result at=5590n
meas tran gresult_end find gresult at=5590n
meas tran valid_end find v(valid) at=5590n
meas tran edge_end find v(code_edge) at=5590n
wrdata cosim_smoke.txt code gcode result gresult v(test) v(gain_phase) v(ghalf) v(tone_hi) v(cmp_reset) v(done) v(valid)
.endc
.end
