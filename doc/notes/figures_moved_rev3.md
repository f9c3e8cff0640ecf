# Figures moved by the rail sized for matching and the split cell

These whole-circuit figures moved by more than 3 dB or 5% between the CI run of 13f1602 and the
quiet CI run of 7cd0c63. Two changes lie between them: the rail sized for matching (commits up to
2184e25, CI run of a45a651) and the cell with half of its cross-coupled pfets on vddx (6826334).
"Worst" is the table's worst value over corners and samples.

| Row | 13f1602 | a45a651 | 7cd0c63 |
|---|---|---|---|
| Cutoff after trim, +-10% and +-5%, and at the code the search found | 245.84 MHz (ss_1v71_0c) | 280.46 MHz (ff_1v89_0c) | 279.80 MHz (ff_1v89_0c) |
| IM3 | -36.1 dBc (tt) | -34.2 dBc (ss_1v71_85c) | -41.6 dBc (ss_1v71_85c) |
| Power at 1.8 V and 27 C | 4.68 mW | 7.34 mW | 7.35 mW |
| DM settling at codes 0 and 31 | 11.15 ns (ss_1v71_0c) | 10.76 ns (ss_1v71_0c) | 10.51 ns (ss_1v71_0c) |
| CM settling at codes 0 and 31 | 11.74 ns (ss_1v71_0c) | 12.25 ns (ss_1v71_0c) | 10.86 ns (ss_1v71_85c) |
| Rail phase margin | 75.8 deg | 50.4 deg | 48.1 deg |
| Start-up | 454.5 ns (ss_1v71_0c) | 204.1 ns (ss_1v71_85c) | 295.1 ns (ss_1v71_85c) |
| Gain regulator phase margin | 57.5 deg | 54.0 deg | 46.2 deg |

## Causes

- **Cutoff.** No corner moved by more than 2.7%. The worst value changed corner. With the rail's
  amplifier offset back above vrep (590db92, doc/notes/rail_amplifier_offset.md) ss_1v71_0c trims
  at code 0 to 251.5 MHz, and 252.5 MHz with the split cell, against 245.8 before. ff_1v89_0c at
  code 31 went from 278.5 to 280.5 and 279.8 MHz. The end nearest its limit is now the fast one,
  10.6 MHz inside 290.4. The search finds the same codes, so its figure follows.
- **IM3.** The rail for matching changed the ripple on vdda and vddx (-34.2 dBc at ss_1v71_85c).
  The split cell turns the ripple on vddx - vdda into about a third as much Go
  (doc/notes/im3_knob_split.md).
- **Power.** The rail's reference, mirrors and replica were sized for matching and draw about
  1.2 mA more at tt (doc/notes/rail_matching.md). The split cell changed it by 0.01 mW.
- **DM settling.** The worst case is a step at code 31 at ss_1v71_0c, the lowest bandwidth. The
  rail raised ss_1v71_0c's gm by about 2.3% (cutoff at code 0, 245.8 to 251.5 MHz), which shortens
  the settling by about as much (11.15 to 10.76 ns). The split cell took off 0.25 ns more at an
  unchanged bandwidth (code 31 at 141.7 and 142.1 MHz), so that part comes from the shape of the
  step response. It was not traced further.
- **CM settling.** The ladder rejects common mode, and a 20 mV CM step leaves the output within
  1.6 mV. The figure is the time that the output's undershoot, 0.2 to 0.45 mV, takes to return
  into the 0.2 mV band (1% of the step), so a small change of the undershoot moves it by
  nanoseconds. With the split cell the undershoot at ss_1v71_0c fell from 0.38 to 0.26 mV (code
  0), and that corner settles in 6.4 ns. The worst case is now ss_1v71_85c, with an undershoot of
  0.45 mV before and 0.42 mV after, 10.4 and 10.9 ns (stability runs of the two CI runs).
- **Rail phase margin.** The larger devices of the rail sized for matching add a pole near the
  crossing (75.8 to 50.4 deg). With the split cell, one cell as load draws more from vdda, because
  half of its cross-coupled pfets moved there. The light-load loop at tt then gains 1 dB and
  crosses at 27.5 against 22.9 MHz (48.1 deg worst, at ff_1v89_0c).
- **Start-up.** The start-up pull to vss (590db92) cut the ss_1v71_0c case from 454.5 ns to
  204.1 ns. With the split cell vddx settles last at ss_1v71_85c, at 495 ns against 404 ns (ramp
  ends at 200 ns). Without Rz (scratch run norz, `signoff sim ... startup --corner ss_1v71_85c`)
  it settles at 455 ns, so Rz costs 40 ns and the lighter, deeper load of the split cell the
  other 51 ns.
- **Gain regulator phase margin.** vdda's impedance changed with the rail (54.0 deg). With the
  split cell one cell at gain code 31 draws only a few uA from vddx (32 deg), and Rz brings it back
  to 46.2 deg (doc/notes/gain_reg_deep_code.md).
