# Corners crossed with temperature

The locked corners pair slow process with 85 C and 0 C and fast process with 0 C only. `make
crossings` runs the filter, stability and startup benches once more at ff_1v89_0c and tt, each at
0 C and 85 C (signoff sim with --at temp=0,85, schematic netlist, rail with the MIM compensation
capacitor). It is not part of CI.

| Setting | f3db_code0_mhz | f3db_code31_mhz | dc_gain_db (trimmed) | Phase margin | cm_settle_ns | startup settle_ns |
|---|---|---|---|---|---|---|
| ff, 1.89 V, 0 C | 463.3 | 272.9 | -0.92 | 76.5 deg | 6.4 | 253.5 |
| ff, 1.89 V, 85 C | 466.6 | 272.9 | -0.97 | 81.6 deg | 10.2 | 213.5 |
| tt, 1.8 V, 0 C | 356.2 | 202.0 | +0.02 | 74.3 deg | 7.5 | 309.5 |
| tt, 1.8 V, 85 C | 364.1 | 205.6 | -0.06 | 79.8 deg | 10.8 | 257.5 |

The rail holds the cutoff within 2% from 0 C to 85 C at both processes, so the fast-hot crossing
does not widen the untrimmed spread beyond the locked corners. It trims at code 31 like the
fast-cold corner, and its DC gain, -0.97 dB, is the worst seen so far, from the same output
conductance that misses the dc_gain row at ff_1v89_0c (cell_go_gm_pct +2.90% against +2.70%).

## Crossings with the gain trim

`make crossings` now runs over studies/crossings.toml, which adds four settings to the locked
corners: slow at 1.89 V and 0 C, fast and hot at 1.71 V (85 C), and the passives against the
transistors (ss with res and cap low at 1.71 V and 0 C, ff with res and cap high at 1.89 V and
0 C). signoff sim filter and startup at the four crossings (extracted ladder, schematic blocks):

| Crossing | Gain code | DC gain | Cutoff trimmed (code) | Code 0 / 31 | Go/Gm at gain codes 0 / 31 | Gain step | Cell Go/Gm | Start-up |
|---|---|---|---|---|---|---|---|---|
| ss_1v89_0c | 17 | +0.07 dB | 266.7 MHz (4) | 293.7 / 165.5 MHz | -8.61 / +5.72% | 0.205 dB | -0.05% | 365.5 ns |
| ff_1v71_85c | 15 | -0.04 dB | 265.3 MHz (29) | 420.8 / 259.4 MHz | -4.38 / +4.34% | 0.106 dB | +0.04% | 286.5 ns |
| ss_1v71_0c_rc_low | 17 | +0.05 dB | 263.2 MHz (11) | 319.0 / 199.3 MHz | -8.40 / +5.81% | 0.199 dB | +0.04% | 357.5 ns |
| ff_1v89_0c_rc_high | 10 | -0.03 dB | 261.8 MHz (6) | 301.3 / 169.0 MHz | -4.78 / +8.10% | 0.167 dB | -0.15% | 371.5 ns |

Every filter and start-up row is met there. The gain range at ff_1v71_85c reaches only +4.3% at
code 31, short of the plan's +6%. The first stability run at the crossings ended with netlist
errors, because the analog top was changed under the running benches.

## Stability, detect and search at the crossings

signoff sim stability, detect and search over studies/crossings.toml, commit ba72dce (comparator
pairs on like nodes, extracted ladder, schematic blocks):

| Crossing | DM / CM settling | Rail PM | Gain regulator PM | Detection error | Tone difference | Search: gain code, cutoff code (best) | Cutoff found | DC gain found | valid, edge |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v89_0c | 9.4 / 7.5 ns | 74.5 deg | 58.1 deg | 0.147 dB | 0.186 dB | 18, 5 (4) | 260.2 MHz | -0.08 dB | 1, 0 |
| ff_1v71_85c | 6.1 / 7.1 ns | 80.1 deg | 63.9 deg | 0.029 dB | 0.010 dB | 14, 30 (30) | 263.0 MHz | +0.06 dB | 1, 0 |
| ss_1v71_0c_rc_low | 8.1 / 8.9 ns | 85.1 deg | 57.0 deg | 0.216 dB | 0.258 dB | 17, 12 (11) | 258.5 MHz | +0.05 dB | 1, 0 |
| ff_1v89_0c_rc_high | 9.2 / 7.5 ns | 77.4 deg | 63.5 deg | 0.115 dB | 0.125 dB | 10, 6 (6) | 262.1 MHz | -0.03 dB | 1, 0 |

Every stability row, detection_error and every search row are met at the four crossings. The
own row tone_difference is missed at three of them, for the reason found at the locked corners
(doc/notes/tone_difference.md). At ff_1v71_85c the detectors' slope falls to 37 mV/dB, against
117 mV/dB at tt, and the comparator still resolves the balance there.
