# Drift of a gain code fused at 27 C

A part fuses its gain code at the tester's temperature, near 27 C, and must then hold DC gain over
0 to 85 C. `make gain-drift` runs studies/gain_drift.toml: at tt, ss and ff at 1.71 and 1.89 V and
27 C it bisects the gain code as an ideal tester would, then reads the ladder's DC gain at that
code at 0, 27 and 85 C in the same deck (ngspice `option temp`). Extracted ladder, schematic rail
and regulators, tree of 6826334 with the study added, run folder gain-drift:

| Corner at 27 C | Gain code fused | DC gain at 0 C | At 27 C | At 85 C | Largest change |
|---|---|---|---|---|---|
| tt, 1.71 V | 18 | -0.246 dB | +0.006 dB | +0.428 dB | 0.422 dB |
| tt, 1.89 V | 18 | -0.234 dB | +0.015 dB | +0.436 dB | 0.422 dB |
| ss, 1.71 V | 19 | -0.214 dB | +0.047 dB | +0.485 dB | 0.438 dB |
| ss, 1.89 V | 19 | -0.197 dB | +0.053 dB | +0.491 dB | 0.438 dB |
| ff, 1.71 V | 14 | -0.264 dB | -0.047 dB | +0.292 dB | 0.339 dB |
| ff, 1.89 V | 14 | -0.250 dB | -0.036 dB | +0.303 dB | 0.339 dB |

Every fused code holds DC gain within +-0.5 dB at 0 and 85 C, with 9 mV to spare at ss and 85 C.
The change against 27 C is 0.34 to 0.44 dB, about 1% of Go/Gm, against the 0.5% (0.17 dB) of the
plan's budget, so that budget is missed. DC gain rises with temperature at every corner: the
ladder's null moves to a deeper code as the cells warm, while a tap is a fixed fraction of vdda.
A step derived from a replica of the cross-coupled pfet, which the plan names for this, is not
built.
