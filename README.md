# Rudlo

Rudlo is a 264 MHz third-order Butterworth Gm-C lowpass for one I or Q baseband channel of an
MB-OFDM UWB direct-conversion receiver, on SKY130 at 1.71 to 1.89 V. The ladder is built from
Nauta's six-inverter transconductor on a regulated rail that holds the cell gm to a resistor,
except with slow transistors near 0 C and 1.71 V, where the rail runs out of headroom and the
cutoff of a code fused at 1.8 V falls below the specification's range. A second regulator sets
the supply of half of the cells' cross-coupled pfets (vddx) 10 to 132 mV below the rail by a
5-bit gain code, which trims the cells' output conductance and so the DC gain. A 5-bit MIM code sets the cutoff. One on-chip search finds both codes in one tester
insertion: the tester drives a 100 MHz passband tone and then a 264 MHz tone, two envelope
detectors compare the filter output with the input (through a 0 dB tap in the gain phase and a
-3.01 dB tap in the cutoff phase), and a successive-approximation engine in SystemVerilog settles
first on the gain code and then on the cutoff code for fusing.

```
                 vcm (CM reference for mixer and tester)
                  ^
 vdd --[rail: R-referenced current -> replica inverter -> LDO]-- vdda (ladder cells)
                                   +--[gain regulator, gcode[4:0], ghalf]-- vddx < vdda (half the cross-coupled pfets)
                                                 |
 rx_p/n --+                                      v                    +-- out_p/n (200 fF/side next stage)
          +-[mux]-- in_p/n -+-[ladder: 8 gm cells + MIM + 4 trim banks]-+
 tone_p/n +                 |        ^ code[4:0], test                  +-[detector A]--+
 (tester)                   +-[TG]-[divider: -3.01 dB, or 0 dB in the gain phase]-[detector B]--+-[comparator]-- cmp
                                                                                             |
 clk, rst_n, test_en, fuse_code, fuse_gcode -[rudlo_trim_sar]<-------------------------------+
        +-- code, gcode, test, gain_phase, ghalf, cmp_reset, tone_hi, result, gresult, done, valid, code_edge
```

The results hold for a receiver source of 200 ohm a side, referred to vcm. A larger source lowers
the cutoff through the ladder's input capacitance, and at 1 kohm a side it falls below the
specification's range at ss_1v71_0c.

## Results

<!-- results table: written by tools/readme_table.py from signoff's spec/table.md -->
From `.ci/run` on a clean clone of commit 7cd0c63, 2026-12-25: `signoff run signoff/rudlo.toml`, with the ladder's extracted netlist (signoff/ladder.toml: SIGNOFF PASS) and the schematic netlist of every other block, four corners and 8 mismatch samples at tt. Worst is the worst value over corners and samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after trim, 264 MHz +-10% | at least 237.6, at most 290.4 | 279.8 | MHz | ff_1v89_0c | 252.5 | 279.8 | met on the schematic |
| -3 dB frequency after trim under mismatch, 264 MHz +-10% | at least 237.6, at most 290.4 | 262.09 | MHz | tt sample 8 | 262.09 | 265.49 | met on the schematic |
| -3 dB frequency after trim, 264 MHz +-5% | at least 250.8, at most 277.2 | 279.8 | MHz | ff_1v89_0c | 252.5 | 279.8 | missed on the schematic (stretch) |
| largest cutoff change between adjacent trim codes | at most 3 | 2.6468 | % | ss_1v71_0c | 2.3543 | 2.6468 | met on the schematic |
| attenuation at 528 MHz below DC gain, after trim | at least 14 | 17.776 | dB | ff_1v89_0c | 17.776 | 20.546 | met on the schematic |
| DC gain, design value 0 dB | at least -0.5, at most 0.5 | -0.072528 | dB | ss_1v71_85c | -0.072528 | 0.050351 | met on the schematic |
| IM3, tones at 30 and 40 MHz of 50 mV peak differential each | at most -40 | -41.608 | dBc | ss_1v71_85c | -53.712 | -41.608 | met on the schematic |
| IM3, tones at 30 and 40 MHz of 50 mV peak differential each | at most -46 | -41.608 | dBc | ss_1v71_85c | -53.712 | -41.608 | missed on the schematic (stretch) |
| output noise from .noise, 1 to 264 MHz, rms differential | at most 400 | 213.04 | uV | tt temp=85 | 191.44 | 213.04 | met on the schematic |
| supply power at 1.8 V and 27 C, test path powered down | at most 36 | 7.3466 | mW | ff_1v89_0c temp=27 vdd=1.8 | 5.0837 | 7.3466 | met on the schematic |
| -3 dB frequency at the code that the whole circuit's own search found | at least 237.6, at most 290.4 | 260.83 | MHz | tt | 260.83 | 260.83 | met on the schematic |
| -3 dB frequency at the code that the whole circuit's own search found | at least 237.6, at most 290.4 | 279.8 | MHz | ff_1v89_0c | 251.69 | 279.8 | met on the schematic |
| distance of the searched code from the code that minimises cutoff error | at most 1 | 1 | codes | tt | 0 | 1 | met on the schematic |
| detector mismatch, comparator offset, hysteresis and filter compression together | at most 0.5 | 0.21992 | dB | ss_1v71_0c | 0.042807 | 0.21992 | met on the schematic |
| detector mismatch, comparator offset, hysteresis and filter compression together, under mismatch | at most 0.5 | 0.25159 | dB | tt sample 7 | 0.052522 | 0.25159 | met on the schematic |
| ladder differential step, settling to 1%, at trim codes 0 and 31 | at most 20 | 10.514 | ns | ss_1v71_0c | 5.5442 | 10.514 | met on the schematic |
| ladder common-mode step, settling to 1%, at trim codes 0 and 31 | at most 20 | 10.862 | ns | ss_1v71_85c | 5.2729 | 10.862 | met on the schematic |
| phase margin of the ladder rail regulator, lightest and heaviest load | at least 45 | 48.092 | deg | ff_1v89_0c | 48.092 | 67.859 | met on the schematic |
| rail reference, rail and ladder operating point reached after the supply ramp | at most 500 | 295.12 | ns | ss_1v71_85c | 146.02 | 295.12 | met on the schematic |
| model cutoff against the transistors, worst of trim codes 0, 16 and 31 | at most 5 | 2.6232 | % | ff_1v89_0c | 1.5251 | 2.6232 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing, DRC and antenna violations of the routed trim logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 71.143 | ns | tt | 71.143 | 71.143 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2073 | ns | tt | 0.2073 | 0.2073 | met |
| valid from the search's own checks, which a part that trims correctly must raise | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| smaller of the two IM3 tones at the ladder input, 50 mV peak differential +-2% | at least 49, at most 51 | 49.972 | mV | ss_1v71_0c | 49.972 | 49.985 | met on the schematic |
| net output conductance of one cell over its Gm at the trimmed gain code, on rails loaded by the ladder | at least -0.3, at most 0.3 | 0.43359 | % | ss_1v71_85c | 0.010999 | 0.43359 | missed on the schematic |
| DC gain at the gain and cutoff codes that the whole circuit's own search found | at least -0.5, at most 0.5 | -0.076023 | dB | ss_1v71_0c | -0.076023 | 0.010165 | met on the schematic |
| phase margin of the vddx regulator at gain codes 0 and 31, one cell or the ladder as load | at least 45 | 46.227 | deg | ss_1v71_0c | 46.227 | 65.961 | met on the schematic |
| change of the detection error between the passband tone and 264 MHz, which the cutoff search does not cancel | at most 0.05 | 0.23636 | dB | ss_1v71_0c | 0.012704 | 0.23636 | missed on the schematic |
| change of the detection error between the passband tone and 264 MHz, under mismatch | at most 0.05 | 0.13317 | dB | tt sample 6 | 0.05133 | 0.13317 | missed on the schematic |
| sigma over mean of the untrimmed cutoff at code 0 under mismatch, which the trim range must still take | at most 0.02 | 0.013886 | ratio | tt, sigma/mean of 8 samples | 0.013886 | 0.013886 | met on the schematic |
<!-- end of results table -->

Every row of the table comes from the same run. The ladder rows (cutoff, trim step, attenuation,
DC gain, IM3, noise, settling) use the extracted layout of the ladder, drawn by
layout/rudlo_ladder.py (Magic and KLayout DRC clean, netgen LVS match, 60,541 um2), with the
rail, the gain regulator and the test path on their schematics. The ladder's own configuration
(signoff/ladder.toml) gives SIGNOFF PASS in the same run. rudlo.toml ends SIGNOFF OPEN: every
missed row is on signoff/pending with its cause.

![Layout of the ladder](doc/layout.png)

The gain trim holds DC gain within 0.073 dB of 0 dB at every corner. Half of each cell's
cross-coupled pfet runs from vddx and half from vdda, and the gain string's taps widen with depth,
so that the knob reaches every corner's Go null with margin at about 0.4% of Gm a code and turns
supply ripple into little Go (doc/notes/im3_knob_split.md). The whole circuit's own two-phase
search ends with valid 1 at every corner. It finds the gain code that the filter bench takes as
ideal at tt, ss_1v71_85c and ff_1v89_0c (18, 23 and 12) and one code above it at ss_1v71_0c (18
against 17), the best cutoff code at ss_1v71_85c, ss_1v71_0c and ff_1v89_0c and one code above it
at tt. At ss_1v71_0c and ff_1v89_0c the cutoff code is 0 and 31 with edge 1, because the cutoff
range ends there (doc/notes/comparator_slow_fast_corners.md).

The rail's reference, mirror, replica and error amplifier are sized for matching
(doc/notes/rail_matching.md). The untrimmed cutoff at code 0 spreads 1.29% sigma over mean under 8
mismatch samples at tt, against 2% and 13% before, and under 8 samples at ss_1v71_0c and
ff_1v89_0c every sample trims within 264 MHz +-10% (`make filter-mismatch`,
doc/notes/filter_mismatch_corners.md). The rail draws about 1.2 mA more for it.

The detect bench reads the detection error e as the search uses the comparator. The tone is held,
a DC current moves only the output detector's level, and each level gets one decision from reset
at the 4 MHz timing (doc/notes/detect_bench_balance.md). e is at most 0.22 dB over the corners and
0.25 dB under mismatch, against 0.5 dB. A patched copy with +0.3 dB between the detectors reads
back -0.311 and -0.302 dB at the two tones at tt (`make detect-readback`). The comparator's static
hysteresis is 1.5 mV half-width at tt, 0.013 dB at the detectors' slope.

The model bench compares the Python ladder model's cutoff with the transistors' at codes 0, 16
and 31 at every corner: within 1.5 to 2.6%, against 5% (doc/notes/model.md). The trim logic goes
through the stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh, also `make flow`). Routed and
extracted, it has no DRC or antenna violation, and with a 5% derate its worst setup slack is
71.14 ns at the slow corner and its worst hold slack 0.207 ns at the fast one
(doc/notes/trim_logic_flow.md).

IM3 is -41.6 to -53.7 dBc over the corners against -40 dBc, with the tones at the ladder input
measured by the bench and held by our own row tone_in (49.97 to 49.99 mV). At gain codes 12, 16
and 20 at tt, which span 3 sigma of the cells' Go/Gm under mismatch, it reads -40.9, -41.9 and
-43.6 dBc (`make im3-gain-codes`). The split by source (`make im3-split`, doc/notes/im3_split.md)
put most of the earlier -34 to -39 dBc in ripple on vddx - vdda, which the split cell turns into
about a third as much Go (doc/notes/im3_knob_split.md). The stretch row of -46 dBc is met at
ss_1v71_0c and ff_1v89_0c only. The IM3 bench drove half the specified level until commit 777ad3d
(doc/notes/im3_bench_level.md).

Five rows are missed, each on signoff/pending with its cause. The tone difference counts as two
rows, at the corners and under mismatch, and so does the reach of the cutoff range.

- The change of e between the two tones reads 0.071 dB at tt and 0.236 dB at ss_1v71_0c, and
  0.051 to 0.133 dB under mismatch, against 0.05 dB (0.120 to 0.303 dB and 0.123 to 0.155 dB with
  the cell before the split). The ladder's gain at the test amplitudes
  compresses at 100 MHz and expands at 264 MHz (doc/notes/tone_difference.md), because node 1
  swings about twice as far at 264 MHz and the cells' Gm expands with swing
  (doc/notes/tone_difference_cell.md).
- Cell Go/Gm at the trimmed gain code reads +0.434% at ss_1v71_85c against 0.3%. A gain step is
  now 0.43% of Go/Gm, and the cell under test takes its inputs at vcm, a few mV above the ladder's
  nodes (doc/notes/cell_go_split.md).
- The cutoff range does not span the corner spread: code 0 gives 252.5 MHz at ss_1v71_0c, below
  264 MHz, and code 31 gives 279.8 MHz at ff_1v89_0c, above it (rows trim_reach_code0 and
  trim_reach_code31, filter bench on 2c1fc31). Both corners still trim inside 264 MHz +-10%, at the ends of the range. The
  rail's mirror runs out of headroom at the slow corner, and the fast corner's reach is the
  smallest. Three recorded attempts met both rows but missed others, so they are not the product
  (doc/notes/trim_range_spread.md).

The other figures of the gain trim are in doc/notes/gain_trim.md, and the untrimmed spread with
the gain trim in doc/notes/untrimmed_spread.md (S of 1.79 at code 0 and 1.97 at code 31, so the
stretch row is missed at ff_1v89_0c).

Outside CI (schematic blocks, extracted ladder, before the detect bench took reset decisions), the
search trims all 8 mismatch samples at tt with valid 1 and within one code of the best, and it
takes up an offset of +-0.5 dB between the detectors in the gain code at tt and ff_1v89_0c while
phase F still ends within one code of the best cutoff code
(doc/notes/search_mismatch_and_offset.md). At the four crossings of studies/crossings.toml every
stability, detection error and search row was met with the earlier detect bench
(doc/notes/corner_crossings.md).

In that CI run `make test` took 1310 s on 8 cores and 143.0 CPU minutes (signoff/rudlo.toml
133.0, signoff/ladder.toml 9.7, pytest 0.1), which `.ci/run` prints. No other simulation ran
beside it. The budget is 150 CPU minutes, which keeps a 2-core CI machine inside two hours. The
trims bisect, the detect bench reads one short transient a tone, and the transients run at larger
steps with the step's warp read back. Detect (52.1 CPU minutes over its twelve runs) and the
search (34.5 over four) take 87 of the 143. Every whole-circuit bench costs 1.4 to 1.9 times as
much as in the quiet run of a45a651 (101.9 CPU minutes), which had the cell and the gain string
before the split (doc/notes/ci_time.md).

## Getting started

The machine must have ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts (under $FLOW_HOME, with sky130A under $PDK_ROOT) and `signoff`, the
project's sign-off tool. Python packages (numpy, pytest, matplotlib, gdstk) go into a virtual
environment under build/, and `.ci/run` installs python3-venv, make and GNU time from Debian where
they are missing.

```
make trim    # the whole circuit trims itself at tt: both codes, valid and edge
make test    # pytest, then signoff run on every configuration in signoff/
```

`make trim` runs the search bench, in which every analog block is transistors, the ladder is its
extracted layout and the search logic runs in d_cosim on Icarus. The tester's part is modelled as
a production tester would play it: a 100 MHz tone at 49.6 mV peak differential while tone_hi is
0, then 264 MHz at 70 mV once the logic raises tone_hi, each through 50 ohm a side with 1 ns
edges. The bench prints the gain code found (gain_code), the cutoff code found (code_found), the
code with the least cutoff error at that gain code (code_best), valid, edge (1 when the cutoff
code sits at 0 or 31, which the extreme corners need and which is a good part), the cutoff and
DC gain at the codes found (f3db_found_mhz, dc_gain_found_db) and the time at which done rose.

Only a run whose last line reads SIGNOFF PASS is signed off. Every row, cell and fault of the
specification that is not met or not built yet is listed in signoff/pending, which `.ci/run`
prints at its end.

Runs outside CI, whose results are in doc/notes:

| Target | What it runs |
|---|---|
| `make crossings` | filter, detect, stability, startup and search at the crossings of studies/crossings.toml |
| `make search-mismatch` | the search under 8 mismatch samples at tt |
| `make search-offset` | the search at tt and ff_1v89_0c with +-0.5 dB between the detectors, on patched copies |
| `make search-no-tone` | the search at tt with no tester tone, which must end with valid 0 |
| `make detect-readback` | the detect bench at tt on a patched copy with +0.3 dB between the detectors |
| `make testpath` | the test-path study deck studies/testpath_tt.sp |
| `make spread-unregulated` | the untrimmed spread with the rail bypassed, on a patched copy |
| `make gmid` | the gm/ID tables that every block is sized from |

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and ip/rudlo.spice, which includes them all for standalone use |
| rtl/ | the trim search and its d_cosim wrapper |
| flow/ | the trim search's OpenROAD flow script, configuration and constraints |
| benches/ | the command benches and decks that signoff runs |
| rudlo_model/ | the ladder model (node equations, node capacitances, cutoff) and the reading of its parameters from netlists and simulator output |
| rudlo_meas/ | measurement code of the benches (f3dB, trim step, nearest trim code, IM3, tone amplitude, noise, settling, detector balance) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, test inputs and planted faults |
| tools/ | the gm/ID table generator, the gain string generator and small project scripts |
| studies/ | the crossings configuration, the test-path study deck and the detector offset patches, run by make targets outside CI |
| doc/ | the trim logic, the design review and notes on design failures |

## Design notes

- The gm/ID tables of nfet_01v8 and pfet_01v8 at the four corners come from `make gmid`
  (tools/gmid.py), and every block is sized from them.
- doc/design_review.rst lists each review finding with its fix and the bench or row that shows it.
- doc/notes/ holds a short note on each design failure met, with its cause and fix.
- doc/logic.md describes the search sequence and its ports, and doc/notes/trim_logic_flow.md
  its run through the OpenROAD flow.
