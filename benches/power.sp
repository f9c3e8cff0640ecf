Rudlo supply power in mission mode, test path off
.include $ROOT/ip/rudlo_top.spice

Vdd vdd 0 {vdd}
Vcode0 code0 0 {vdd}
Vcode1 code1 0 0
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 0
Vgcode0 gcode0 0 0
Vgcode1 gcode1 0 0
Vgcode2 gcode2 0 0
Vgcode3 gcode3 0 0
Vgcode4 gcode4 0 {vdd}
Vtest test 0 0
Vgain_phase gain_phase 0 0
Vghalf ghalf 0 {vdd}
Vreset cmp_reset 0 0

* receiver input idle through 200 ohm a side, tester pads idle, both with their CM from vcm
Ecm cm 0 vcm 0 1
Vrxp sp cm 0
Vrxn sn cm 0
Rrxp sp rx_p 200
Rrxn sn rx_n 200
Vtonep tp cm 0
Vtonen tn cm 0
Rtonep tp tone_p 50
Rtonen tn tone_n 50

Xdut rx_p rx_n tone_p tone_n out_p out_n vcm code0 code1 code2 code3 code4
+ gcode0 gcode1 gcode2 gcode3 gcode4 test gain_phase ghalf cmp_reset cmp vdd 0 rudlo_top
Cloadp out_p 0 200f
Cloadn out_n 0 200f

* Idle current comes from a transient: a failed operating point would otherwise pass silently.
.control
set num_threads=1
tran 1n 2u
let supply_w = -v(vdd) * i(vdd)
meas tran supply_avg avg supply_w from=1.5u to=2u
let power_mw = supply_avg * 1000
print power_mw
.endc
.end
