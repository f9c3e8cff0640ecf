# Rudlo

Rudlo is a 264 MHz third-order Butterworth Gm-C lowpass for one I or Q baseband channel of an
MB-OFDM UWB direct-conversion receiver, on SKY130 at 1.71 to 1.89 V. The ladder is built from
Nauta's six-inverter transconductor on a regulated rail that holds the cell gm to a resistor. A
5-bit MIM trim code sets the cutoff, and an on-chip search finds that code in one tester insertion:
the tester drives a 264 MHz tone, two envelope detectors compare the filter output with the input
divided to -3.01 dB, and a successive-approximation search in SystemVerilog settles on the code
for fusing.

```
                 vcm (CM reference for mixer and tester)
                  ^
 vdd --[rail: R-referenced current -> replica inverter -> LDO]-- vdda (ladder cells only)
                                                 |
 rx_p/n --+                                      v                    +-- out_p/n (200 fF/side next stage)
          +-[mux]-- in_p/n -+-[ladder: 8 gm cells + MIM + 4 trim banks]-+
 tone_p/n +                 |        ^ code[4:0], test                  +-[detector A]--+
 (tester)                   +-[TG]-[divider -3.01 dB]-------------------[detector B]--+-[comparator]-- cmp
                                                                                             |
 clk, rst_n, test_en, fuse_code -[rudlo_trim_sar]<-------------------------------------------+
                                  +-- code[4:0], test, cmp_reset, result[4:0], done, valid
```

## Results

<!-- results table: written by tools/readme_table.py from signoff's spec/table.md -->
<!-- end of results table -->

We measured the untrimmed spread S of the cutoff over the four corners, the highest cutoff over
the lowest at one code, with the filter bench on the schematic netlist:

| Rail | S at code 0 | S at code 31 |
|---|---|---|
| regulated (the product, signoff sim filter at each corner) | 1.82 | 1.95 |
| bypassed, vdda held at 1.562 V (make spread-unregulated) | 3.68 | 3.89 |

The trim reach is 1.70 to 1.84 by corner, so every corner trims into 264 MHz +-10%. S at code 31
is above the 1.9 that we aimed at, and stays on the pending list (doc/notes/untrimmed_spread.md).

## Getting started

The machine must have ngspice, Icarus Verilog and `signoff`, the project's sign-off tool. Python
packages go into a virtual environment under build/.

```
make trim    # the whole circuit trims itself at tt and prints code, valid and cutoff
make test    # pytest, then signoff run on every configuration in signoff/
```

`make trim` runs the search bench, in which every analog block is transistors and the search
logic runs in d_cosim on Icarus. It prints the cutoff at the code found (f3db_found_mhz), that code
(code_found), the code with the least cutoff error (code_best) and valid.

Only a run whose last line reads SIGNOFF PASS is signed off. Every row, cell and fault of the
specification that is not met or not built yet is listed in signoff/pending, which `.ci/run`
prints at its end.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and ip/rudlo.spice, which includes them all for standalone use |
| rtl/ | the trim search and its d_cosim wrapper |
| benches/ | the command benches and decks that signoff runs |
| rudlo_meas/ | measurement code of the benches (f3dB, trim step, IM3, noise, settling, trip point) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, test inputs and planted faults |
| tools/ | the gm/ID table generator and small project scripts |
| doc/ | the trim logic, the design review and notes on design failures |

## Design notes

- The gm/ID tables of nfet_01v8 and pfet_01v8 at the four corners come from `make gmid`
  (tools/gmid.py), and every block is sized from them.
- doc/design_review.rst lists each review finding with its fix and the bench or row that shows it.
- doc/notes/ holds a short note on each design failure met, with its cause and fix.
- doc/logic.md describes the search sequence and its ports.
