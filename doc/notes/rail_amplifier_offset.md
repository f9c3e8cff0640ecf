# Rail error amplifier offset and the cells' Go balance

With the rail sized for matching (rail_matching.md), the own row cell_go missed at tt and
ss_1v71_0c (+0.33% and +0.65%, limit +-0.3%, against -0.02% and +0.21% before), and the gain trim
moved from code 17 to 18 at both. The error amplifier's systematic offset had changed sign. In
the first amplifier eb, the diode side of the load mirror, sat 0.26 V below ea, which put vdda
3.8 mV above vrep at tt. With XEH driving the load gates, eb sits one Vgs of XEH above eg, about
0.52 V above ea, and the pair's drain voltages then put vdda 3.7 mV below vrep. XM3 had been
widened to 8 x 650 to hold vdda, so vrep ran 7 mV higher, the replica drew 6% more current a
quarter unit and vcm sat 3.1 mV higher.

## Fix

- XEA is W 37 against W 32 for XEB. The input then needs about 8 mV more on XEB's side, so vdda
  sits above vrep again. An operating point with XEA at W 37.5 gave 55 mV of shift per unit of
  ln(W ratio) at tt, and W 37 was taken from that.
- XM3 is back to 8 x 614, so a quarter unit of the replica draws its former 14.7 uA at tt and
  vrep returns to where it was.

The shift of a width ratio goes with the pair's gm/ID and so with temperature, which the drain
voltage term of the first amplifier did not. Operating points of the rail on the schematic
ladder at gain code 16 (scratch deck):

| Corner | vdda - vrep, first rail | Sized for matching | Now | vcm first rail | vcm now |
|---|---|---|---|---|---|
| tt | +3.82 mV | -3.74 mV | +4.25 mV | 0.7057 V | 0.7058 V |
| ss_1v71_0c | +2.89 mV | -4.55 mV | +2.65 mV | 0.7245 V | 0.7259 V |
| ss_1v71_85c | +3.37 mV | -4.24 mV | +4.98 mV | 0.6945 V | 0.6930 V |
| ff_1v89_0c | +4.33 mV | -3.37 mV | +4.17 mV | 0.7072 V | 0.7074 V |

At ss_1v71_0c XM3 runs below saturation, about 61 mV from vdd, and the long XM3 keeps more of its
current there than the first one (76 x 0.5) did. vrep and vdda there sit 3.1 and 2.9 mV above the
first rail's, so the cells' gm and the code-0 cutoff there are 2.4% and 2.3% higher (1.579 mS and
251.5 MHz against 1.542 mS and 245.8 MHz).

## Result

signoff sim filter, schematic rail with the extracted ladder:

| Corner | Gain code | cell_go | f3db_code0_mhz | f3db_code31_mhz | Run |
|---|---|---|---|---|---|
| tt | 17 | -0.024% | 348.5 | 205.3 | filter_tt_7 |
| ss_1v71_0c | 17 | +0.189% | 251.5 | 141.8 | filter_ss0_7 |
| ss_1v71_85c | 24 | +0.115% | 274.5 | 153.7 | filter_ss85_7 |
| ff_1v89_0c | 10 | -0.131% | 451.9 | 280.5 | filter_ff_7 |

cell_go is met at the four corners. At ss_1v71_85c it read +0.41% with the first rail at gain
code 25. The larger offset there lowers vcm by 1.4 mV and the trim lands one code lower. The
stretch row cutoff_trimmed_5pct is now met at ss_1v71_0c (251.5 MHz against at least 250.8) and
still missed at ff_1v89_0c (280.5 MHz against at most 277.2). S is 1.80 at code 0 and 1.98 at
code 31. Under 8 mismatch samples at tt the code-0 cutoff spreads 1.29% sigma/mean (338.1 to
351.9 MHz, run filter_mc8_7), against 1.28% before.
