* rudlo_trim_sar in d_cosim at 4 MHz with cmp from a PWL, balance at code 19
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

* comparator answers
* Decision i is released at 1500n + 250n*i and sampled 125n later. The answers
* 1 0 0 1 1 for codes 16 24 20 18 19, then 1 at code 18 and 0 at code 21.
vcmp cmp 0 pwl(0 0
+ 1520n 0 1521n {vsup} 1630n {vsup} 1631n 0
+ 2270n 0 2271n {vsup} 2380n {vsup} 2381n 0
+ 2520n 0 2521n {vsup} 2630n {vsup} 2631n 0
+ 2770n 0 2771n {vsup} 2880n {vsup} 2881n 0)

* BRIDGES AND LOGIC
aadc [fuse4 fuse3 fuse2 fuse1 fuse0 cmp test_en rst_n clk]
+ [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp d_test_en d_rst_n d_clk] trim_adc
.model trim_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

alogic [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp d_test_en d_rst_n d_clk]
+ [d_valid d_done d_result4 d_result3 d_result2 d_result1 d_result0
+  d_cmp_reset d_test d_code4 d_code3 d_code2 d_code1 d_code0] trim_sar
.model trim_sar d_cosim(simulation="ivlng" sim_args=["rudlo_trim_sar_cosim.vvp"] delay=100p)

adac [d_valid d_done d_result4 d_result3 d_result2 d_result1 d_result0
+ d_cmp_reset d_test d_code4 d_code3 d_code2 d_code1 d_code0]
+ [valid done result4 result3 result2 result1 result0
+ cmp_reset test code4 code3 code2 code1 code0] trim_dac
.model trim_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 1n 3.3u
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / 1.8
let result = (v(result0) + 2*v(result1) + 4*v(result2) + 8*v(result3) + 16*v(result4)) / 1.8
meas tran test_rise when v(test)=0.9 rise=1
meas tran done_rise when v(done)=0.9 rise=1
meas tran first_reset when v(cmp_reset)=0.9 rise=1
meas tran last_reset when v(cmp_reset)=0.9 rise=7
meas tran code_idle find code at=200n
meas tran code_msb find code at=1600n
meas tran code_end find code at=3.29u
meas tran result_end find result at=3.29u
meas tran valid_end find v(valid) at=3.29u
wrdata cosim_smoke.txt code result v(test) v(cmp_reset) v(done) v(valid)
.endc
.end
