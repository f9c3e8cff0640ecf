# Trim search logic

rudlo_trim_sar (rtl/rudlo_trim_sar.sv) runs the self-trim of the filter from the tester clock. One successive-approximation engine searches twice. Phase G finds the gain code at a passband tone, with the divider's 0 dB tap and the gain half-LSB step off. Phase F then holds that gain code, turns the half-LSB step on, asks the tester for the 264 MHz tone and finds the cutoff code through the −3.01 dB tap. Each phase checks its answer at two neighbouring codes. Both codes are held on pins for fusing. In mission mode the logic only passes the fused codes to the analog top.

## Ports

The plan calls the end-of-range flag `edge`, which is a reserved word in SystemVerilog, so the port is named code_edge.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | tester clock, 4 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| test_en | in | 1 | starts the search, held for the whole insertion |
| cmp | in | 1 | comparator, 1 while the output envelope is above detector B's (more loss or a higher code is wanted) |
| fuse_code | in | 5 | fused cutoff code for mission mode |
| fuse_gcode | in | 5 | fused gain code for mission mode |
| code | out | 5 | cutoff code to the trim banks: fuse_code in mission mode, 0 in phase G, the search code in phase F |
| gcode | out | 5 | gain code to the gain regulator: fuse_gcode in mission mode, the search code in phase G, G in phase F |
| test | out | 1 | test mode to the analog top |
| gain_phase | out | 1 | selects the divider's 0 dB tap, 1 in phase G only |
| ghalf | out | 1 | gain half-LSB step, 0 in phase G only |
| cmp_reset | out | 1 | forces the comparator low, high in the first half of every decision cycle |
| tone_hi | out | 1 | to the tester: 0 asks for the passband tone, 1 for the 264 MHz tone |
| result | out | 5 | searched cutoff code N |
| gresult | out | 5 | searched gain code G |
| done | out | 1 | sequence finished, stays 1 while test_en is held |
| valid | out | 1 | phase G passed and every phase F check made passed |
| code_edge | out | 1 | N is 0 or 31 |

## Sequence

test_en passes a two-flop synchroniser. Every later step happens at a rising clk edge, and we count edges from the first rising edge after test_en rises (edge 1). Each decision cycle starts with the trial code on its pins and cmp_reset high. cmp_reset falls at the falling edge, which releases the comparator, and cmp is registered once at the next rising edge. A bit is kept while cmp is 1.

| Edge | Set at this edge | code | gcode | gain_phase, ghalf, tone_hi | cmp_reset | cmp registered |
|---|---|---|---|---|---|---|
| 1, 2 | synchroniser stages | fuse_code | fuse_gcode | 0, 1, 0 | 0 | |
| 3 | test = 1, phase G | 0 | 0 | 1, 0, 0 | 0 | |
| 4 | second wait cycle | 0 | 0 | 1, 0, 0 | 0 | |
| 5 | gain trial of bit 4 | 0 | 10000 | 1, 0, 0 | pulse | |
| 6 to 9 | gain bits 4 to 1 decided, next trial | 0 | search code | 1, 0, 0 | pulse | gain bits 4 to 1 |
| 10 | gain bit 0 decided, G known, low check | 0 | max(G−1, 0) | 1, 0, 0 | pulse | gain bit 0 |
| 11 | gain high check | 0 | min(G+2, 31) | 1, 0, 0 | pulse | gain low check |
| 12 | phase F, tone change asked | 0 | G | 0, 1, 1 | 0 | gain high check |
| 13 | second wait cycle | 0 | G | 0, 1, 1 | 0 | |
| 14 | cutoff trial of bit 4 | 10000 | G | 0, 1, 1 | pulse | |
| 15 to 18 | cutoff bits 4 to 1 decided, next trial | search code | G | 0, 1, 1 | pulse | cutoff bits 4 to 1 |
| 19 | cutoff bit 0 decided, N known, low check | max(N−1, 0) | G | 0, 1, 1 | pulse | cutoff bit 0 |
| 20 | cutoff high check | min(N+2, 31) | G | 0, 1, 1 | pulse | cutoff low check |
| 21 | done = 1, result, gresult, valid, code_edge | N | G | 0, 1, 1 | 0 | cutoff high check |

done therefore rises at edge 21, at most 5250 ns after test_en rises. The cutoff code stays at 0 through phase G, where the passband tone must see the ladder's DC gain.

The test path has two and a half cycles (625 ns) from test rising to the first release of the comparator. The tester has the same 625 ns from tone_hi rising to the first cutoff release, and its new tone must have reached the detectors and settled by then. A change later than that makes the MSB decision read the passband tone through the −3.01 dB tap, which keeps bit 4.

## Checks, valid and code_edge

Each phase checks its code X at X−1 (cmp must be 1) and X+2 (cmp must be 0). The checks straddle X by one code on the low side and two on the high side, so a part whose envelope difference sits at the comparator threshold at one code still passes, because neither check revisits that code, and its result is within one code of the balance.

| Rule | Phase G | Phase F |
|---|---|---|
| low check | always made, at 0 when G = 0 | made when N ≥ 1 |
| high check | always made, at 31 when G ≥ 30 | made when N ≤ 29 |
| code at 0 or 31 | fails the phase | accepted, code_edge = 1 |

Phase G is strict. Its range has margin by design, so G at an end, or a failed check, means a missing tone, a stuck comparator or a broken part. Phase F accepts its ends, because the extreme corners trim at code 0 (ss, 0 C) and code 31 (ff, 0 C) and are good parts. A phase F check outside 0 to 31 still takes its cycle, with the code clamped, and its answer is ignored.

valid is 1 when phase G passed and every phase F check that was made passed. code_edge is 1 when N is 0 or 31, whatever valid. Some cases:

- A missing tone or a comparator stuck at 0 gives G = 0, so valid is 0.
- A comparator stuck at 1 gives G = 31, so valid is 0.
- A part at either end of the cutoff range with a good gain search gives valid 1 and code_edge 1.

## Mission mode, reset and leaving test mode

While test is 0, code follows fuse_code and gcode follows fuse_gcode combinationally, gain_phase and tone_hi are 0 and ghalf is 1. rst_n clears every flop at once, which gives that state with cmp_reset, result, gresult, done, valid and code_edge at 0. Releasing rst_n must meet the clock's recovery time, which the tester ensures by releasing it away from a rising edge. With test_en held through a reset, the sequence restarts from the synchroniser and done rises 21 edges after the release.

When test_en falls, the logic returns to idle at the third rising edge (two synchroniser edges and one state edge), with the mission-mode pins above. result, gresult, valid and code_edge hold their values until the next search starts, so the tester can still read them after it drops test_en. They are cleared at edge 3 of the next search. A search aborted by test_en falling never raises done and leaves valid at 0.

cmp_reset is the XOR of a rising-edge toggle flop and its falling-edge copy. Only one of the two inputs changes at a time, half a clock apart, so the pulse has no clock gating and no glitch.

## Co-simulation in ngspice

rtl/rudlo_trim_sar_cosim.sv wraps the logic in one input and one output vector for d_cosim with the Icarus interface (ivlng). The d_cosim vectors map their first element to the MSB of the Verilog port, so the nodes are listed in the order of the concatenation.

| Vector | Bits, MSB first |
|---|---|
| din[13:0] | fuse_gcode[4:0], fuse_code[4:0], cmp, test_en, rst_n, clk |
| dout[27:0] | code_edge, valid, done, gresult[4:0], result[4:0], tone_hi, cmp_reset, ghalf, gain_phase, test, gcode[4:0], code[4:0] |

The compiled image is built by rtl/cosim.mk, which the top Makefile includes:

    make -f rtl/cosim.mk BUILD=build cosim
    # runs: iverilog -g2012 -s rudlo_trim_sar_cosim -o build/rudlo_trim_sar_cosim.vvp \
    #       rtl/rudlo_trim_sar_cosim.sv rtl/rudlo_trim_sar.sv

The wrapper is compiled first so that its timescale (1 ns / 1 ps) also covers rudlo_trim_sar. tests/logic/cosim_smoke.cir shows the netlist lines. sim_args is resolved from the directory ngspice runs in. The bridges use 100 ps delays and edges, and adc_bridge takes in_low = in_high = 0.9 V, which leaves no unknown band. Each crossing between ngspice and Icarus adds 0.27 ns (adc_bridge and d_cosim delays plus half the dac_bridge ramp). In the search bench, real inverters go between the bridges and the analog top, and the tester follows tone_hi through its own 1 ns edges.

## Verification

tests/logic/tb_rudlo_trim_sar.sv models the tester and the analog side. The tester plays the passband tone while tone_hi is 0 and the 264 MHz tone while it is 1, each change a set delay after tone_hi. The comparator is forced to 0 while cmp_reset is high and answers 20 ns after release from the codes and tone seen at release:

- 0 dB tap, passband tone: cmp = (gcode ≤ KG) for a gain balance code KG
- −3.01 dB tap, 264 MHz tone: cmp = (code ≤ KN) for a cutoff balance code KN
- 0 dB tap with the 264 MHz tone gives 0, and the −3.01 dB tap with the passband tone gives 1
- no tone gives 0

For every sequence the bench checks, edge by edge, test, gain_phase, ghalf, tone_hi and done against the table above, cmp_reset pulses at edges 5 to 11 and 14 to 20 with exactly half a period of width, no rising edge with cmp_reset high, and steady codes through each decision. It checks code at 0 and ghalf at 0 in every phase G decision, gcode at G and ghalf at 1 in every phase F decision, and the tried codes, results, valid and code_edge against a reference search built from the sampled cmp values. Each case also checks its results against the outcome expected from the part. The cases are:

- every pair of KG and KN from 0 to 31 (grid_gKG, 32 cutoff codes each). KG at 0 or 31 gives valid 0, and KN at 0 or 31 gives code_edge 1.
- parts at each end of the cutoff range (N = 0 and N = 31, valid 1, code_edge 1)
- a missing tone, a comparator stuck at 0 and one stuck at 1 (valid 0)
- a tester that changes to the 264 MHz tone 450 ns and 600 ns after tone_hi (codes unchanged), one that changes after the first cutoff release (valid 0 for KN = 9, right code for KN = 20), and a passband tone that starts after the first gain release (valid 0 for KG = 20)
- a part at the threshold, where cmp at the balance code reads 1 in the search and 0 at the checks or the reverse, in each phase (KG at 0, 1, 2, 5, 16, 30 and 31, KN at 0, 1, 5, 16, 29, 30 and 31)
- test_en 1 ns after and 1 ns before a rising edge, reset in the middle of a sequence, return to idle and restart, test_en dropped in each phase
- the fused codes passed through for all 32 values, and the count of unknown output bits after reset

The bench ends with `logic: N passed, M failed` and `reset unknowns: U`. tests/test_logic.py compiles and runs it, reports each case, synthesises the RTL with Yosys (read_slang) and runs the co-simulation deck. tests/faults/logic_high_check.patch moves both high checks to X+1, a slip back to the first plan's checks.

Results of `python3 -m pytest tests/test_logic.py` (Icarus 13.0, Yosys 0.69, ngspice 45):

| Figure | Value |
|---|---|
| bench checks | 72681 passed, 0 failed, 92 cases |
| unknown output bits after reset | 0 |
| synthesised cells (Yosys generic) | 227, of which 47 flops and no latches |
| cosim deck, G at 11 and N at 19 | test and gain_phase at 875.27 ns, tone_hi at 3125.27 ns, cmp_reset rises 1375.27 to 2875.27 ns and 3625.27 to 5125.27 ns, done at 5375.27 ns, gresult 11, result 19, valid 1 |
| cosim deck, 5.6 us | 0.17 s user and 0.10 s system CPU |
| testbench with logic_high_check.patch applied to a copy | 70640 passed, 2032 failed in 88 of 92 cases |
