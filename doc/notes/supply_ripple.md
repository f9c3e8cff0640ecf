# Supply ripple at the tones' difference

The ladder runs on two regulated supplies. The rail holds vdda, and the gain regulator holds vddx
(the cross-coupled pfets' supply) a code-set few mV below vdda. The cells draw supply current at the
two tones' even-order products, and the output impedance of the two regulators turns that current
into ripple. doc/notes/im3_split.md showed that this ripple sets most of the IM3. We measured the
impedances and currents, split the IM3 between the ripple on vdda and the ripple on vddx - vdda
(the knob), and sized a faster gain regulator from them. The faster regulator meets the im3 row at
tt and misses it at ss_1v71_0c, so it stays a study patch and the product is unchanged.

## How it was run

Every run simulates the extracted ladder with the schematic of the other blocks.

| Target | What it runs |
|---|---|
| make supply-ripple | studies/supply_ripple.py through studies/supply_ripple.toml: trim, AC current into vdda and into vddx of the whole circuit from 1 to 200 MHz, then the IM3 transient with ammeters in the ladder's vdda and vddx pins |
| make supply-ripple-scaled | the im3 bench on a copy patched with studies/supply_ripple_scaled.patch at the codes the unpatched circuit trimmed to: the ladder on copies of vdda and vddx that carry the operating-point levels plus a scale times each ripple (vdda scale, knob scale) |
| make gain-reg-fast-loop | studies/gain_reg_fast_loop.patch on a copy, then the supply ripple study, stability and startup |

The run folders named below sit under one run root. The baseline and fast-loop runs of the
signoff benches were made with `signoff sim signoff/rudlo.toml BENCH --corner C --samples 0`.

The bench writes the knob's impedance as the difference of the vddx and vdda responses to one
current. Its own check multiplies the AC impedances by the currents that the ammeters read in the
transient. That gives 2.61 mV on vdda and 1.47 mV on the knob at tt against 2.67 and 1.52 mV
measured. At ss_1v71_0c it gives 2.32 and 0.55 mV against 2.96 and 0.95 mV. The ammeters read the
ladder's whole current, including its linear response to the ripple, so the check is only rough.

## Impedance and current

Run folders ripple_tt and ripple_ss_1v71_0c (make supply-ripple), trimmed codes 14 and 0, gain code
17 at both corners. Z is the voltage per ampere injected, in ohm.

| Figure | tt 10 MHz | tt 20 | tt 50 | tt 80 | ss_1v71_0c 10 MHz | ss 20 | ss 50 | ss 80 |
|---|---|---|---|---|---|---|---|---|
| vdda, current into vdda | 26.5 | 42.0 | 54.2 | 58.5 | 33.2 | 36.7 | 38.6 | 38.9 |
| vddx, current into vdda | 21.3 | 18.9 | 18.4 | 30.0 | 21.2 | 8.9 | 13.1 | 16.0 |
| knob, current into vdda | 14.5 | 34.4 | 38.3 | 29.5 | 24.1 | 32.3 | 26.2 | 23.0 |
| vddx, current into vddx | 59.2 | 98.1 | 132.4 | 139.7 | 94.9 | 125.4 | 142.5 | 141.5 |
| knob, current into vddx | 57.3 | 90.3 | 113.9 | 118.4 | 89.7 | 116.7 | 131.7 | 130.6 |
| vdda, current into vddx | 4.3 | 11.2 | 19.8 | 21.6 | 6.2 | 9.3 | 10.9 | 10.9 |

vdda's impedance peaks at 59 ohm near 110 MHz at tt, and vddx's at 140 ohm near 80 MHz. Both are
inductive at 10 MHz (63 and 66 deg at tt), because both loops cross at 20 to 29 MHz and their gain
at 10 MHz is only about 2.

In the IM3 transient the ladder draws 1.64 mA from vdda and 0.51 mA from vddx at tt (1.13 and
0.33 mA at ss_1v71_0c). The parts at the even-order products and the ripple they make:

| Frequency | Corner | Current from vdda | Current from vddx | Ripple on vdda | Ripple on knob |
|---|---|---|---|---|---|
| 10 MHz | tt | 97 uA | 21 uA | 2.67 mV | 1.52 mV |
| 60 MHz | tt | 17 uA | 7.7 uA | 2.95 mV | 0.32 mV |
| 80 MHz | tt | 13 uA | 4.0 uA | 3.05 mV | 0.46 mV |
| 10 MHz | ss_1v71_0c | 68 uA | 16 uA | 2.96 mV | 0.95 mV |
| 60 MHz | ss_1v71_0c | 27 uA | 5.1 uA | 1.67 mV | 0.67 mV |
| 80 MHz | ss_1v71_0c | 27 uA | 4.7 uA | 1.66 mV | 0.70 mV |

At 10 MHz the knob's ripple has two parts of similar size at tt, 1.40 mV from the vdda current
through the knob's 14.5 ohm and 1.18 mV from the vddx current through its 57.3 ohm. They are 111 deg
apart and add to 1.47 mV. A fix that lowers only one of the two impedances therefore gains little.

## Which ripple sets the IM3

Run folders scaled/tt and scaled/ss_1v71_0c (make supply-ripple-scaled), same codes as above.

| vdda scale | knob scale | tt | ss_1v71_0c |
|---|---|---|---|
| 0 | 0 | -47.4 dBc | -45.5 dBc |
| 1 | 0 | -45.7 dBc | -49.3 dBc |
| 0 | 1 | -35.9 dBc | -34.4 dBc |
| 1 | 1 | -36.1 dBc | -36.9 dBc |

The knob's ripple is the main source. The vdda ripple alone costs 1.7 dB at tt and gains 3.9 dB at
ss_1v71_0c. The last row equals the im3 bench at both corners.

The bench prints both IM3 products as phasors, so a model that is bilinear in the two scales runs
through the four points. The im3 row (-40 dBc) then needs the knob's ripple scaled to at most 0.4 at
tt and 0.6 at ss_1v71_0c, with vdda as it is. At 10 MHz that is a knob impedance of at most 5.8
ohm from the vdda current and 23 ohm from the vddx current at tt, and 14 and 54 ohm at
ss_1v71_0c, with the same scale at 60 and 80 MHz. The stretch row (-46 dBc) needs the knob at
about 0.08 of today at tt together with the vdda ripple halved (26.5 to about 13 ohm at 10 MHz).
At ss_1v71_0c it needs the knob at about 0.15 with vdda unchanged. The model is a fit and it puts
the fourth point 1.7 to 2.2 dB off when it is built from the other three, so these scales are good
to about 2 dB.

## Levers

- Decoupling to ground. Both outputs are inductive at 10 MHz (0.37 uH on vdda at tt), so a
  capacitor on vdda resonates with it. Our network sums (the measured impedance matrix with an
  admittance added) give 31 ohm on vdda at 10 MHz with 100 pF and 57 ohm with 500 pF. The
  capacitor lowers vdda's impedance at 10 MHz only above about 1.3 nF and halves it near 2 nF, about
  16 times the ladder's area as MIM. A capacitor on vdda alone also leaves vddx behind, and the
  ladder on a silent vdda with a rippling vddx gave -29.5 dBc at tt (doc/notes/im3_split.md).
- Capacitor from vddx to vdda. The same sums give 15.8, 18.1 and 23.6 ohm on the knob at 10 MHz for
  20, 50 and 100 pF (14.5 ohm without), because the capacitor resonates with vddx's inductive output.
  At 60 and 80 MHz 50 pF cuts the knob's impedance three to four times. We ran 26 MIM units of
  900 um2 (about 50 pF) with the faster regulator below. IM3 at ss_1v71_0c reached -38.4 dBc (run
  fix2_ripple_ss), but the stability bench gave -15.9 deg for the rail and -6.5 deg for the gain
  regulator at tt (run fix2_stab_tt), because the capacitor couples the two loops. Its stability
  at ss_1v71_0c and its IM3 at tt were not run, and it has no patch.
- Resistor from vddx to vdda. 50 ohm would halve the knob's impedance at 10 MHz, but it carries
  knob / 50 ohm (up to 0.68 mA at gain code 31) from vdda into vddx, more than the cells draw, and
  the pass device cannot sink the rest.
- A faster rail. vdda's ripple alone is not the main source (the table above), so the rail need not
  change for the im3 row. It matters for the stretch row at tt.
- A faster gain regulator. Both knob impedances go as 1/|1 + T| at 10 MHz, where T is the
  regulator's loop gain. This is the lever we sized.
- Lower even-order current from the cells (more overdrive). It is not studied here, because the cells
  stay as they are. It would lower every row of the current table at once.

## Faster gain regulator

T at 10 MHz with the ladder as load is 2.12 at -99 deg (tt, gain code 0), so |1 + T| = 2.2. The knob
scale of 0.4 that tt needs asks for |1 + T| near 5.5, so T about three times larger. We doubled the
error amplifier's tail (four units of 2/1 instead of two) and cut Cc from 24 to 11 MIM units. The
light-load note (doc/notes/gain_reg_light_load.md) gives 47.9 MHz with 8 units and 28.8 MHz with 24,
so ea carries about 16 units' worth of other capacitance, and 11 units leave ea at 27 of 40. We also
removed the 1.6 pF MOS capacitor on vddx, which put the one-cell output pole near the crossing and
is 10 kohm at 10 MHz. That is studies/gain_reg_fast_loop.patch.

| Figure | Baseline tt | Fast loop tt | Baseline ss_1v71_0c | Fast loop ss_1v71_0c |
|---|---|---|---|---|
| im3 (at most -40 dBc) | -36.1 dBc | -43.3 dBc | -36.9 dBc | -37.4 dBc |
| gain regulator phase margin (at least 45 deg) | 59.3 deg | 55.3 deg | 60.5 deg | 58.5 deg |
| gain regulator crossing | 28.8 MHz | 72.4 MHz | 19.1 MHz | 55.0 MHz |
| rail phase margin (at least 45 deg) | 76.1 deg | 74.8 deg | 80.3 deg | 79.7 deg |
| dm settling (at most 20 ns) | 7.69 ns | 7.28 ns | 11.15 ns | 10.60 ns |
| cm settling (at most 20 ns) | 7.04 ns | 3.24 ns | 11.74 ns | 4.85 ns |
| startup (at most 500 ns) | 329.5 ns | 306.5 ns | 454.5 ns | 415.5 ns |
| trimmed gain code | 17 | 18 | 17 | 18 |
| knob, current into vdda, 10 MHz | 14.5 ohm | 11.6 ohm | 24.1 ohm | 19.7 ohm |
| knob, current into vddx, 10 MHz | 57.3 ohm | 23.6 ohm | 89.7 ohm | 41.0 ohm |
| knob ripple 10 / 60 / 80 MHz | 1.52 / 0.32 / 0.46 mV | 0.94 / 1.85 / 1.77 mV | 0.95 / 0.67 / 0.70 mV | 0.74 / 1.06 / 0.99 mV |

| Run | Baseline tt | Fast loop tt | Baseline ss_1v71_0c | Fast loop ss_1v71_0c |
|---|---|---|---|---|
| im3 | base_im3_tt | fix1_im3_tt | scaled/ss_1v71_0c/baseline_run | fix1_im3_ss_1v71_0c |
| stability | base_stab_tt | fix1_stab_tt | base_stab_ss | fix1_stab_ss |
| startup | base_startup_tt | fix1_startup_tt | base_startup_ss | fix1_startup_ss_1v71_0c |
| impedance and ripple | ripple_tt | fix1_ripple_tt | ripple_ss_1v71_0c | fix1_ripple_ss |

fast-loop/tt and fast-loop/ss_1v71_0c (make gain-reg-fast-loop) repeat the impedance, stability and
startup runs with the committed patch, whose comments differ from the runs' copy only in wording.

The knob's impedance from the vddx current fell as predicted (57.3 to 23.6 ohm at tt). The part from
the vdda current fell only from 14.5 to 11.6 ohm. We did not split why. A likely part is that vdda
moves the cross-coupled pfets' current through their bodies, which then moves vddx. Above
the crossing the faster loop peaks (vddx 158 ohm near 115 MHz at tt), and the knob ripple at 60 and
80 MHz grew four to six times at tt and about 1.5 times at ss_1v71_0c. At tt the 10 MHz part
dominates and IM3 gains 7.2 dB. At ss_1v71_0c the gain is 0.5 dB.

At ss_1v71_0c vdd is 1.71 V and the pass device runs in triode with about 80 mV across it, so T at
10 MHz is only 1.79 with the fast loop and the ladder at gain code 0 (3.79 at code 31). A second
step on top of the fast-loop patch doubled the pass device (two of w=200) and removed Cc. It kept 49.8 and 46.4 deg of margin, but IM3 fell to -42.4 dBc
at tt and -35.8 dBc at ss_1v71_0c (runs fix3_stab_tt, fix3_stab_ss_1v71_0c, fix3_ripple_tt,
fix3_ripple_ss_1v71_0c), because the knob ripple at 60 and 80 MHz rose again (1.46 and 1.37 mV at
ss_1v71_0c). In both steps a loop faster at 10 MHz peaked more at 60 to 80 MHz, where the knob
must also stay quiet. That step is described here only and has no patch.

## What is needed

The im3 row needs the knob's ripple at 0.4 (tt) to 0.6 (ss_1v71_0c) of today at 10, 60 and 80 MHz
together. A loop alone gives it at 10 MHz only. The fast-loop patch does the low part. The high part
needs vddx to follow vdda above the crossing, by a path that does not couple the rail's loop to the
gain regulator's. Lower even-order current from the cells would lower both parts.

## Not run

- ss_1v71_85c and ff_1v89_0c, and mismatch samples, for every run here.
- The search, detect, filter, noise and power benches with the fast-loop patch. Its gain code moved
  from 17 to 18 at both corners, and its tail adds 20 uA from vdd.
- The schematic of the ladder. Every figure is from the extracted ladder.
- A change to the rail. It is not needed for the im3 row, so no rail patch was written.
