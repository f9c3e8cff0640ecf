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
* Same as the analog top.
Xbias_inv_n bias_test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_inv_p bias_test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_sw bias_r bias_test_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_r bias_r nbias vss sky130_fd_pr__res_high_po w=0.35 l=63
Xbias_d1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_d2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Amplitude abal * 10^(ratio/20) peak differential and a phase lag of lag radians against the
* tone. Both are set after the AC runs, so that ratio = 0 dB is balance at the two detector
* inputs and the output lags the divided input by 135 degrees, as the ladder does at its cutoff.
Vabal abal vss 0.05
Vlag lag vss 0
Vratio ratio vss pwl(0 0 1.2u 0 1.5u -0.15 4.5u 0.15 7.5u -0.15 7.5001u -0.06 11.5u 0.06)
Bout_p out_b_p vcm v = 0.5*v(abal)*pow(10, v(ratio)/20)*sin(2*pi*264e6*time - v(lag))
Bout_n out_b_n vcm v = -0.5*v(abal)*pow(10, v(ratio)/20)*sin(2*pi*264e6*time - v(lag))
Vout_ac_p out_src_p out_b_p dc 0 ac 1e-12
Vout_ac_n out_src_n out_b_n dc 0 ac 1e-12 180
Rout_p out_src_p out_p 2k
Rout_n out_src_n out_n 2k
Cout_p out_p vss 200f
Cout_n out_n vss 200f

* COMPARATOR RESET
* Held until 1.4 us, free for the two slow ramps, then 125 ns high in every 250 ns as the logic drives it.
Vreset_hold reset reset_clock pwl(0 1.8 1.4u 1.8 1.4001u 0)
Vreset_clock reset_clock vss pulse(0 1.8 7.5u 100p 100p 124.9n 250n)

* TEST PATH
Xmux rx_p rx_n tone_p tone_n in_p in_n test vdd vss rudlo_mux
Xdiv in_p in_n div_p div_n test vdd vss rudlo_divider
Xdet_a out_p out_n env_a nbias test vdd vss rudlo_detector
Xdet_b div_p div_n env_b nbias test vdd vss rudlo_detector
Xcmp env_a env_b cmp nbias test reset vdd vss rudlo_comparator

* MUX UNDER PROBE
* A second mux with its ladder side held at vcm. Each pad sees only its own switch, so the
* voltage from a 1 A AC probe is that switch's impedance. 1 Tohm gives the pads a DC level.
Xmux_probe rx_probe_p rx_probe_n tone_probe_p tone_probe_n vcm vcm test vdd vss rudlo_mux
Iprobe_rx vcm rx_probe_p dc 0 ac 1
Iprobe_tone vcm tone_probe_p dc 0 ac 1
Rbias_rx rx_probe_p vcm 1e12
Rbias_tone tone_probe_p vcm 1e12
Rbias_rx_n rx_probe_n vcm 1e12
Rbias_tone_n tone_probe_n vcm 1e12

.control
set num_threads=1
set wr_singlescale
save in_p in_n div_p div_n out_p out_n env_a env_b cmp ratio reset nbias tone_p tone_n rx_probe_p tone_probe_p i(vdd)

* MUX, TEST MODE
ac lin 1 1e6 1e6
let tone_on_ohm = abs(v(tone_probe_p))
let rx_off_1meg = abs(v(rx_probe_p))
let in_1m = abs(v(in_p)-v(in_n))
let tone_gain_1m = in_1m/abs(v(tone_p)-v(tone_n))
let div_1m = abs(v(div_p)-v(div_n))/in_1m
ac lin 1 1e3 1e3
let rx_off_ohm = abs(v(rx_probe_p))

* DIVIDER AND TONE AT 264 MHZ
ac lin 1 264e6 264e6
let tone_on_264 = abs(v(tone_probe_p))
let in_264 = abs(v(in_p)-v(in_n))
let tone_to_in_db = 20*log10(in_264)
let div_264 = abs(v(div_p)-v(div_n))/in_264
let h_b = abs(v(div_p)-v(div_n))
let ph_b = cph(v(div_p)-v(div_n))
let divider_ratio = ac1.div_1m
let divider_error_db = 20*log10(div_264/0.70795)
let divider_rc_db = 20*log10(div_264/ac1.div_1m)
let detector_in_mv = 70*h_b

* TEST-MODE ISOLATION OF THE RECEIVER INPUT
alter @vtone_p[acmag] = 1e-12
alter @vtone_n[acmag] = 1e-12
alter @vrx_p[acmag] = 0.5
alter @vrx_n[acmag] = 0.5
ac lin 1 264e6 264e6
let rx_isolation_db = 20*log10(abs(v(in_p)-v(in_n)))
alter @vrx_p[acmag] = 1e-12
alter @vrx_n[acmag] = 1e-12

* STAND-IN CALIBRATION
alter @vout_ac_p[acmag] = 0.5
alter @vout_ac_n[acmag] = 0.5
ac lin 1 264e6 264e6
let h_a = abs(v(out_p)-v(out_n))
let ph_a = cph(v(out_p)-v(out_n))
let abal_v = 0.070*ac3.h_b/h_a
let lag_v = ph_a - ac3.ph_b + 3*pi/4
alter vabal dc = abal_v
alter vlag dc = lag_v
alter @vout_ac_p[acmag] = 1e-12
alter @vout_ac_n[acmag] = 1e-12
echo "MUX AND DIVIDER"
print ac1.tone_on_ohm ac3.tone_on_264 ac2.rx_off_ohm ac1.tone_gain_1m ac3.tone_to_in_db ac4.rx_isolation_db
print ac3.divider_ratio ac3.divider_error_db ac3.divider_rc_db ac3.detector_in_mv abal_v lag_v
option noinit

* SLOW RAMPS AND RESET CYCLES
tran 20p 11.5u 0 50p

let env_ab = v(env_a)-v(env_b)
meas tran env_diff avg env_ab from=1.0u to=1.2u
meas tran ripple pp env_ab from=1.0u to=1.2u
meas tran ripple_a pp v(env_a) from=1.0u to=1.2u
meas tran ripple_b pp v(env_b) from=1.0u to=1.2u
meas tran env_mid avg v(env_a) from=1.0u to=1.2u
meas tran idd avg i(vdd) from=1.0u to=1.2u
meas tran env_lo find v(env_a) at=2.0u
meas tran env_hi find v(env_a) at=4.0u
meas tran trip_rise find v(ratio) when v(cmp)=0.9 rise=1 from=1.5u to=4.5u
meas tran trip_fall find v(ratio) when v(cmp)=0.9 fall=1 from=4.5u to=7.5u
meas tran t_first when v(cmp)=0.9 rise=1 from=7.6u to=11.5u
meas tran trip_reset find v(ratio) at=t_first

let ripple_mv = 1e3*ripple
let ripple_a_mv = 1e3*ripple_a
let ripple_b_mv = 1e3*ripple_b
let balance_offset_mv = 1e3*env_diff
let slope_mv_db = 1e3*(env_hi-env_lo)/0.2
let gain_mv_mv = slope_mv_db/(ac3.detector_in_mv*log(10)/20)
let idd_ua = -1e6*idd
let hysteresis_db = (trip_rise-trip_fall)/2
let offset_db = (trip_rise+trip_fall)/2

* toggles of cmp within +-0.02 dB, over both free-running ramps
let above = v(cmp) gt 0.9
let near = abs(v(ratio)) lt 0.02
let free = (time gt 1.5u) and (time lt 7.5u)
let n = length(above)
let step = abs(above[1,n-1] - above[0,n-2])
let window = near[1,n-1] * free[1,n-1]
let toggles = mean(step*window)*(n-1)

* decision time in the first reset cycle that trips
let cycle = floor((t_first - 7.625u)/250n)
let release = 7.625u + cycle*250n
let decision_ns = 1e9*(t_first - release)
* every later cycle must decide as well, and cmp must stay low while reset is high
let rises = (above[1,n-1] gt above[0,n-2]) * (time[1,n-1] gt t_first)
let cycles_after = floor((11.5u - 125n - release)/250n + 1e-3) + 1
let missed = cycles_after - mean(rises)*(n-1)
* cmp must be low from 20 ns after each reset edge to the release
let phase = (time - 7.5u)/250n - floor((time - 7.5u)/250n)
let held = (phase gt 0.08) * (phase lt 0.49) * (time gt 7.5u)
let cmp_high_in_reset = vecmax(v(cmp)*held)
let reset_step_db = 0.12/4u*250n

echo "RESULTS"
print env_mid slope_mv_db gain_mv_mv ripple_a_mv ripple_b_mv ripple_mv balance_offset_mv
print trip_rise trip_fall hysteresis_db offset_db toggles
print trip_reset reset_step_db decision_ns missed cmp_high_in_reset idd_ua

* MISSION MODE
* The rx path is probed in AC, the idle current comes from a transient.
echo "MISSION"
alter vtest dc = 0
alter @iprobe_tone[acmag] = 0
ac lin 1 1e6 1e6
let rx_on_ohm = abs(v(rx_probe_p))
print rx_on_ohm
alter @iprobe_rx[acmag] = 0
alter @iprobe_tone[acmag] = 1
ac lin 1 1e3 1e3
let tone_off_ohm = abs(v(tone_probe_p))
print tone_off_ohm
alter @iprobe_tone[acmag] = 0
alter @vtone_p[acmag] = 0.5
alter @vtone_n[acmag] = 0.5
ac lin 1 264e6 264e6
let isolation_db = 20*log10(abs(v(in_p)-v(in_n)))
print isolation_db
alter @vtone_p[acmag] = 1e-12
alter @vtone_n[acmag] = 1e-12
alter @vrx_p[acmag] = 0.5
alter @vrx_n[acmag] = 0.5
ac lin 1 264e6 264e6
let rx_gain_db = 20*log10(abs(v(in_p)-v(in_n)))
print rx_gain_db
alter vabal dc = 0
tran 1n 1u
meas tran idd_off avg i(vdd) from=0.5u to=1u
let idd_off_na = -1e9*idd_off
print idd_off_na
rusage totaltime
.endc
.end
