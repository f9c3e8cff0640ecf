Rudlo test path at tt: mux, divider taps and detector preamp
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
Vgain_phase gain_phase 0 0
Vcm vcm 0 0.72

* TEST PATH BIAS
* Same as the analog top.
Xbias_inv_n bias_test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_inv_p bias_test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_sw bias_r bias_test_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_r bias_r nbias vss sky130_fd_pr__res_high_po w=0.35 l=63
Xbias_d1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_d2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TESTER TONE FROM 50 OHM PER SIDE
Vtone_p tone_src_p vcm dc 0 ac 0.5
Vtone_n tone_src_n vcm dc 0 ac 0.5 180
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

* TEST PATH
* The output detector sits on a quiet stand-in of the ladder output, so only the divider's
* own detector is driven.
Xmux rx_p rx_n tone_p tone_n in_p in_n test vdd vss rudlo_mux
Xdiv in_p in_n div_p div_n test gain_phase vdd vss rudlo_divider
Xdet_a vcm vcm env_a ref_a nbias test vdd vss rudlo_detector
Xdet_b div_p div_n env_b ref_b nbias test vdd vss rudlo_detector
Xcmp ref_a env_a ref_b env_b cmp nbias test vdd vdd vss rudlo_comparator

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

* MUX, TEST MODE
ac lin 1 1e6 1e6
let tone_on_ohm = abs(v(tone_probe_p))
ac lin 1 1e3 1e3
let rx_off_ohm = abs(v(rx_probe_p))
ac lin 1 264e6 264e6
let tone_on_264 = abs(v(tone_probe_p))
print ac1.tone_on_ohm ac3.tone_on_264 ac2.rx_off_ohm
alter @iprobe_rx[acmag] = 0
alter @iprobe_tone[acmag] = 0

* -3.01 DB TAP
* 1 MHz steps, so index 0 is 1 MHz, 99 the passband tone and 263 the cutoff tone
ac lin 264 1e6 264e6
let tap_db = db((v(div_p)-v(div_n))/(v(in_p)-v(in_n)))
let preamp_db = db((v(xdet_b.o2p)-v(xdet_b.o2n))/(v(div_p)-v(div_n)))
let low_tap_1m_db = tap_db[0] - 20*log10(0.70795)
let low_tap_100m_db = tap_db[99] - 20*log10(0.70795)
let low_tap_264m_db = tap_db[263] - 20*log10(0.70795)
let preamp_100m_db = preamp_db[99]
let preamp_flatness_db = preamp_db[99] - preamp_db[263]
print low_tap_1m_db low_tap_100m_db low_tap_264m_db preamp_100m_db preamp_flatness_db

* 0 DB TAP
alter vgain_phase dc = 1.8
ac lin 264 1e6 264e6
let tap_db = db((v(div_p)-v(div_n))/(v(in_p)-v(in_n)))
let zero_tap_1m_db = tap_db[0]
let zero_tap_100m_db = tap_db[99]
let zero_tap_264m_db = tap_db[263]
print zero_tap_1m_db zero_tap_100m_db zero_tap_264m_db

* 0 DB TAP NEEDS TEST
alter vtest dc = 0
ac lin 1 264e6 264e6
let tap_off_db = db((v(div_p)-v(div_n))/(v(in_p)-v(in_n)))
print tap_off_db

* TEST PATH IDLE IN MISSION MODE
tran 1n 1u
meas tran idd_off avg i(vdd) from=0.5u to=1u
let idd_off_na = -1e9*idd_off
print idd_off_na
alter vtest dc = 1.8
tran 1n 1u
meas tran idd_on avg i(vdd) from=0.5u to=1u
let idd_on_ua = -1e6*idd_on
print idd_on_ua
.endc
.end
