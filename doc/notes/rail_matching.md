# Rail matching and the untrimmed cutoff spread

Under mismatch the code-0 cutoff spread 13% (sigma over mean of 8 samples at tt, CI run of
dc224ea), so the trim range could not take it. The rail sets every cell's gm at once, and its
first cut used 0.5 um2 devices in the beta multiplier, where I R is only about 70 mV.

## Split by device group

`make threshold-sensitivity` runs studies/threshold_sensitivity.py at tt on a copy patched with
studies/threshold_shift.patch, which puts a 0 V source in series with the gate of every rail
device (start-up devices and gate capacitors aside) and of the unit cell. The bench trims the
gain code, then shifts one threshold at a time by +-2 mV and reads the code-0 cutoff from an AC
sweep. Each device's share is that sensitivity times its own threshold sigma from the kit's
matching constants (3.356 mV um for nfet_01v8 with the model's length, width and area factors,
5.856 mV um for pfet_01v8 without them). The resistor's share uses a 1% step of R and the
res_high_po body and head constants. The rail run uses the drawn ladder; the cells' share comes
from the schematic ladder, because the extracted netlist renames the cells' devices.

| Group | Devices | Code-0 cutoff per mV | Threshold sigma | Share of sigma/mean |
|---|---|---|---|---|
| Reference pair | XR1, XR2a to d (2 x 0.25) | +1.12%, -0.29% each | 7.16 mV | 9.04% |
| Mirror | XM1, XM2, XM3 (64 and 76 x 0.5) | -1.35%, +2.62%, -1.30% | 1.04, 1.04, 0.95 mV | 3.29% |
| Replica | XQN, XQP (quarter unit) | +0.63%, +0.62% | 3.65, 4.07 mV | 3.44% |
| Error amplifier | pair, followers, loads, sinks | 0.20 to 0.79% | 1.90 to 5.86 mV | 4.08% |
| Resistor | XRr, w 1, l 14 | -0.97% per % of R | 0.64% | 0.63% |
| Ladder cells | 8 cells x 12 devices | up to 0.14% | 1.75 to 2.88 mV | 0.96% |

The root sum of squares is 11.1%, against the 13% of the 8 samples. An 8-sample sigma carries
about 27% of relative error, so the two agree. The reference pair alone gives 9%, as design
review finding 20 expected, but the mirror, the replica and the error amplifier each give 3 to
4%, so every group of the rail had to change.

## Resizing

Every device keeps its current density, so the operating points and the corner tracking stay as
they were, and the areas grow.

| Device | Before | After | Reason |
|---|---|---|---|
| XR1, XR2a to d | 2 x 0.25 | 128 x 1 | 16 times the current at gm/ID 14, sigma 0.30 mV |
| XRr | w 1, l 14 | w 16, l 14 | R over 16 for 16 times the current, sigma 0.17% |
| XM1, XM2 | 64 x 0.5 | 4 x 512 x 1 each | same density (weak inversion), sigma 0.13 mV |
| XM3 | 76 x 0.5 | 8 x 614 x 1 | 1.20 times a sixteenth of the pair current per quarter unit |
| XQN, XQP | one quarter unit | 32 quarter units | sigma about 0.7 mV against the ladder |
| XF1, XF2 | 8 x 0.5 | 64 x 2 | followers at 55 uA, sigma 0.30 mV |
| XEA, XEB | 8 x 0.5 | 37 and 32 x 2 | same current and gm, sigma 0.39 and 0.42 mV, XEA wider for the offset (rail_amplifier_offset.md) |
| XEL1, XEL2 | 2 x 0.5 | 22 x 4 | gm half the pair's, sigma 0.62 mV, gates driven by XEH |
| XF1s, XF2s, XB2 | 1 x 1 | 32 x 4 | sink mismatch reaches vdda only through the followers |

The replica keeps the quarter unit's 5.75 um nfet, because a single wide device falls into
another model bin that carries 6 to 9% more current per um at the same bias. The rail now draws
about 1.2 mA more than before (vdd current 3.29 mA against 2.12 mA at tt in an operating point
of the rail on the schematic ladder), which the power budget takes. The error amplifier needed
a follower on its load gates and a small capacitor to stay stable (rail_helper_ringing.md), and
the bias and start-up devices grew for start-up time (rail_startup_gate_load.md).

The same study on the resized rail before the offset fix (drawn ladder, tt, gain code 18) gives these shares. The
cells are unchanged, so their 0.96% is carried from the first run.

| Group | Share before | Share after |
|---|---|---|
| Reference pair | 9.04% | 0.43% |
| Mirror | 3.29% | 0.41% |
| Replica | 3.44% | 0.60% |
| Error amplifier | 4.08% | 0.66% |
| Resistor | 0.63% | 0.16% |
| Ladder cells | 0.96% | 0.96% |
| Root sum of squares | 11.1% | 1.45% |

XR1 still moves the cutoff by 1.27% a mV, and the amplifier's pair by 0.79% a mV, so a later
rail that needs less area would gain most from a larger I R or a smaller sensitivity of the cells
to vdda. XEH reads 0.005% a mV, as it should inside the diode's loop.

## Result

| Figure | Before | After | Run |
|---|---|---|---|
| f3db_code0_mhz sigma/mean, 8 samples at tt | 13% | 1.29% | signoff sim filter --corner tt --samples 8 (filter_mc8_7) |
| f3db_code0_mhz, 8 samples at tt | 266 to 388 MHz | 338.1 to 351.9 MHz | same |
| f3db_trimmed_mhz, 8 samples at tt | | 261.9 to 266.0 MHz | same |
| gain_code_trimmed, 8 samples at tt | 11 to 23 | 9 to 21 | same |
| f3db_code0_mhz at tt | 347.0 MHz | 348.5 MHz | signoff sim filter --corner tt (filter_tt_7) |
| f3db_code0_mhz (trimmed at code 0) at ss_1v71_0c | 245.8 MHz | 251.5 MHz | signoff sim filter --corner ss_1v71_0c (filter_ss0_7) |
| cell_go_gm_pct at tt, ss_1v71_0c | -0.02%, +0.21% | -0.02%, +0.19% | same two runs |
| rail_phase_margin_deg at tt, ss_1v71_0c | 76.4, 82.5 deg | 50.9, 66.5 deg | signoff sim stability (stab_tt_7, stab_ss0_7) |
| rail_phase_margin_deg at ss_1v71_85c, ff_1v89_0c | 78.5, 75.8 deg | 53.2, 50.4 deg | signoff sim stability (stab_ss85_7, stab_ff_7) |
| cm_settle_ns at tt, ss_1v71_0c | 8.1, 11.9 ns | 6.9, 12.3 ns | signoff sim stability (stab_tt_7, stab_ss0_7) |
| startup settle_ns at tt, ss_1v71_0c | 286.5, 397.5 ns | 144.8, 203.3 ns | signoff sim startup (start_tt_7, start_ss0_7) |
| vdda at ss_1v71_0c, schematic ladder | 1.6485 V | 1.6514 V | operating point, scratch deck |

All figures are from the schematic rail, regulators and cells with the extracted ladder, except
the cells' share in the split, which is from the schematic ladder, and the operating point. Run
names are the --out folders of signoff sim. The row cutoff_spread_mismatch (at most 2%) is met.
The mismatch runs at ss_1v71_0c and ff_1v89_0c were not run.

The first resized amplifier had a systematic offset of -3.7 mV (vdda below vrep) against +3.8 mV
before, and with XM3 at 8 x 650 vcm sat 3.1 mV higher and cell_go missed at tt and ss_1v71_0c.
XEA is now wider than XEB and XM3 is 8 x 614, which brings the offset to +4.3 mV and vcm back
to 0.7058 V at tt (rail_amplifier_offset.md). The rail's phase margin fell with the long loads
and pair (rail_helper_ringing.md), and start-up needed a stronger kick (rail_startup_gate_load.md).
