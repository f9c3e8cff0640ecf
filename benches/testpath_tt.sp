Rudlo test path check at tt: mux, divider, two detectors and comparator
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27

.include ../ip/rudlo_mux.spice
.include ../ip/rudlo_divider.spice
.include ../ip/rudlo_detector.spice
.include ../ip/rudlo_comparator.spice

* SUPPLIES
Vdd vdd 0 1.8
Vss vss 0 0
Vtest test 0 1.8
Vcm vcm 0 0.72

* TEST PATH BIAS
Xbias_inv_n bias_test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_inv_p bias_test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_sw bias_r bias_test_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_r bias_r nbias vss sky130_fd_pr__res_high_po w=0.35 l=63
Xbias_d nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TESTER TONE, 70 MV PEAK DIFFERENTIAL FROM 50 OHM PER SIDE
Vtone_p tone_src_p vcm dc 0 ac 0.5 sin(0 35m 264e6)
Vtone_n tone_src_n vcm dc 0 ac 0.5 180 sin(0 -35m 264e6)
Rtone_p tone_src_p tone_p 50
Rtone_n tone_src_n tone_n 50

* IDLE MIXER
Vrx_p rx_src_p vcm dc 0 ac 1e-12
Vrx_n rx_src_n vcm dc 0 ac 1e-12 180
Rrx_p rx_src_p rx_p 200
Rrx_n rx_src_n rx_n 200

* LADDER INPUT
Cladder_p in_p vss 150f
Cladder_n in_n vss 150f

* FILTER OUTPUT STAND-IN
* Same phase as the tone, amplitude abal * 10^(ratio/20) peak differential. abal is set
* after the AC run so that ratio = 0 dB is balance at the two detector inputs.
Vabal abal vss 0.05
Vratio ratio vss pwl(0 0 1.2u 0 1.5u -0.3 7.5u 0.3 13.5u -0.3 13.5001u -0.15 21.5u 0.15)
Bout_p out_b_p vcm v = 0.5*v(abal)*pow(10, v(ratio)/20)*sin(2*pi*264e6*time)
Bout_n out_b_n vcm v = -0.5*v(abal)*pow(10, v(ratio)/20)*sin(2*pi*264e6*time)
Vout_ac_p out_src_p out_b_p dc 0 ac 1e-12
Vout_ac_n out_src_n out_b_n dc 0 ac 1e-12 180
Rout_p out_src_p out_p 2k
Rout_n out_src_n out_n 2k
Cout_p out_p vss 200f
Cout_n out_n vss 200f

* COMPARATOR RESET
* Held until 1.4 us, free for the two slow ramps, then 125 ns high in every 250 ns.
Vreset_hold reset reset_clock pwl(0 1.8 1.4u 1.8 1.4001u 0)
Vreset_clock reset_clock vss pulse(0 1.8 13.5u 100p 100p 124.9n 250n)

* TEST PATH
Xmux rx_p rx_n tone_p tone_n in_p in_n test vdd vss rudlo_mux
Xdiv in_p in_n div_p div_n test vdd vss rudlo_divider
Xdet_a out_p out_n env_a nbias test vdd vss rudlo_detector
Xdet_b div_p div_n env_b nbias test vdd vss rudlo_detector
Xcmp env_a env_b cmp nbias test reset vdd vss rudlo_comparator

.control
set num_threads=1
set wr_singlescale
save in_p in_n div_p div_n out_p out_n env_a env_b cmp ratio reset nbias i(vdd)

* AC TRANSFERS AT 264 MHZ
ac lin 1 1e6 1e6
let in_1m = abs(v(in_p)-v(in_n))
let div_1m = abs(v(div_p)-v(div_n))/in_1m
ac lin 1 264e6 264e6
let in_264 = abs(v(in_p)-v(in_n))
let div_264 = abs(v(div_p)-v(div_n))/in_264
let h_b = abs(v(div_p)-v(div_n))
let mux_loss_db = 20*log10(in_264/ac1.in_1m)
let divider_ratio = ac1.div_1m
let divider_error_db = 20*log10(div_264/0.7079)
let divider_rc_db = 20*log10(div_264/ac1.div_1m)
alter @vtone_p[acmag] = 1e-12
alter @vtone_n[acmag] = 1e-12
alter @vout_ac_p[acmag] = 0.5
alter @vout_ac_n[acmag] = 0.5
ac lin 1 264e6 264e6
let h_a = abs(v(out_p)-v(out_n))
let abal_v = 0.070*ac2.h_b/h_a
alter vabal dc = abal_v
print ac2.mux_loss_db ac2.divider_ratio ac2.divider_error_db ac2.divider_rc_db abal_v
option noinit

* SLOW RAMPS AND RESET CYCLES
tran 20p 21.5u 0 50p

let env_ab = v(env_a)-v(env_b)
meas tran env_diff avg env_ab from=1.0u to=1.2u
meas tran ripple pp env_ab from=1.0u to=1.2u
meas tran idd avg i(vdd) from=1.0u to=1.2u
meas tran env_lo find v(env_a) at=2.0u
meas tran env_hi find v(env_a) at=7.0u
meas tran trip_rise find v(ratio) when v(cmp)=0.9 rise=1 from=1.5u to=7.5u
meas tran trip_fall find v(ratio) when v(cmp)=0.9 fall=1 from=7.5u to=13.5u
meas tran t_first when v(cmp)=0.9 rise=1 from=13.6u to=21.5u
meas tran trip_reset find v(ratio) at=t_first

let ripple_mv = 1e3*ripple
let balance_offset_mv = 1e3*env_diff
let slope_mv_db = 1e3*(env_hi-env_lo)/0.5
let idd_ua = -1e6*idd
let hysteresis_db = (trip_rise-trip_fall)/2

* toggles of cmp within +-0.02 dB, over both free-running ramps
let above = v(cmp) gt 0.9
let near = abs(v(ratio)) lt 0.02
let free = (time gt 1.5u) and (time lt 13.5u)
let n = length(above)
let step = abs(above[1,n-1] - above[0,n-2])
let window = near[1,n-1] * free[1,n-1]
let toggles = mean(step*window)*(n-1)

* decision time in the first reset cycle that trips
let cycle = floor((t_first - 13.625u)/250n)
let release = 13.625u + cycle*250n
let decision_ns = 1e9*(t_first - release)
* every later cycle must decide as well
let rises = (above[1,n-1] gt above[0,n-2]) * (time[1,n-1] gt t_first)
let cycles_after = floor((21.5u - 125n - release)/250n + 1e-3) + 1
let missed = cycles_after - mean(rises)*(n-1)

echo "RESULTS"
print trip_rise trip_fall trip_reset hysteresis_db slope_mv_db ripple_mv balance_offset_mv toggles decision_ns missed idd_ua

* TEST PATH OFF
alter vtest dc = 0
op
let idd_off_ua = -1e6*i(vdd)
print idd_off_ua
alter @vtone_p[acmag] = 0.5
alter @vtone_n[acmag] = 0.5
alter @vout_ac_p[acmag] = 1e-12
alter @vout_ac_n[acmag] = 1e-12
ac lin 1 264e6 264e6
let isolation_db = 20*log10(abs(v(in_p)-v(in_n)))
print isolation_db
rusage totaltime
.endc
.end
