# Trim search logic

rudlo_trim_sar (rtl/rudlo_trim_sar.sv) runs the self-trim of the filter from the tester clock. It synchronises test_en, powers the test path, finds the 5-bit code by successive approximation against the comparator, checks the answer at two neighbouring codes and holds the result for fusing. In mission mode it only passes fuse_code to the trim banks.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | tester clock, 4 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| test_en | in | 1 | starts the search, held for the whole insertion |
| cmp | in | 1 | comparator, 1 while the cutoff is still above 264 MHz (a higher code is needed) |
| fuse_code | in | 5 | fused code for mission mode |
| code | out | 5 | trim code to the banks, test ? search code : fuse_code |
| test | out | 1 | test mode to the analog top |
| cmp_reset | out | 1 | forces the comparator low, high in the first half of every decision cycle |
| result | out | 5 | searched code N |
| done | out | 1 | sequence finished, stays 1 while test_en is held |
| valid | out | 1 | both checks passed and N < 31 |

## Sequence

test_en passes a two-flop synchroniser. Every later step happens at a rising clk edge, and we count edges from the first rising edge after test_en rises (edge 1). Each decision cycle starts with the trial code on `code` and cmp_reset high. cmp_reset falls at the falling edge, which releases the comparator, and cmp is registered once at the next rising edge.

| Edge | Set at this edge | code until the next edge | cmp_reset in the next cycle | cmp registered |
|---|---|---|---|---|
| 1, 2 | synchroniser stages | fuse_code | 0 | |
| 3 | test = 1 | 0 | 0 | |
| 4 | second power-up cycle | 0 | 0 | |
| 5 | trial of bit 4 | 10000 | pulse | |
| 6 to 9 | bit 4 to bit 1 decided, trial of the next bit | search code | pulse | bits 4 to 1 |
| 10 | bit 0 decided, N known, low check | max(N-1, 0) | pulse | bit 0 |
| 11 | high check | min(N+2, 31) | pulse | low check |
| 12 | done = 1, result = N, valid | N | 0 | high check |

done therefore rises at edge 12. With test_en rising just after an edge, that is 2999 ns later at 4 MHz, so the 3.5 us run of the search bench always reaches it (measured: done at 3.13 us at tt). The test path has two and a half cycles (625 ns) of power-up before the first release of the comparator.

A bit is kept when cmp is 1. valid is 1 when cmp was 1 at max(N-1, 0), cmp was 0 at min(N+2, 31) and N < 31:

- The checks straddle N by one code on the low side and two on the high side. A part whose envelope difference sits at the comparator threshold at one code therefore passes, because neither check revisits that code, and its result is within one code of the balance.
- N = 0 is accepted when both checks pass, because cmp 1 at code 0 and 0 at code 2 places the balance between codes 0 and 2. The search itself never tries code 0, so only the low check sees it.
- A missing tone leaves cmp at one level. Stuck at 0 gives N = 0 and fails the low check, stuck at 1 gives N = 31.
- A tone that arrives after the MSB decision gives N = 15 at most, and any part whose balance is above code 16 then fails the high check.

## Mission mode, reset and leaving test mode

While test is 0, code follows fuse_code combinationally. rst_n clears every flop at once, which gives test = 0, code = fuse_code, cmp_reset = 0, result = 0, done = 0 and valid = 0. Releasing rst_n must meet the clock's recovery time, which the tester ensures by releasing it away from a rising edge. With test_en held through a reset, the sequence restarts from the synchroniser and done rises 12 edges after the release.

When test_en falls, the logic returns to idle at the third rising edge (two synchroniser edges and one state edge). test and done go to 0 there and code returns to fuse_code. result and valid hold their values until the next search starts, so the tester can still read them after it drops test_en. They are cleared at edge 3 of the next search. A search aborted by test_en falling never raises done and leaves valid at 0.

cmp_reset is the XOR of a rising-edge toggle flop and its falling-edge copy. Only one of the two inputs changes at a time, half a clock apart, so the pulse has no clock gating and no glitch.

## Co-simulation in ngspice

rtl/rudlo_trim_sar_cosim.sv wraps the logic in one input and one output vector for d_cosim with the Icarus interface (ivlng). The d_cosim vectors map their first element to the MSB of the Verilog port, so the nodes are listed in the order of the concatenation.

| Vector | Bits, MSB first |
|---|---|
| din[8:0] | fuse_code[4:0], cmp, test_en, rst_n, clk |
| dout[13:0] | valid, done, result[4:0], cmp_reset, test, code[4:0] |

The compiled image is built by rtl/cosim.mk, which the top Makefile includes:

    make -f rtl/cosim.mk BUILD=build cosim
    # runs: iverilog -g2012 -s rudlo_trim_sar_cosim -o build/rudlo_trim_sar_cosim.vvp \
    #       rtl/rudlo_trim_sar_cosim.sv rtl/rudlo_trim_sar.sv

The wrapper is compiled first so that its timescale (1 ns / 1 ps) also covers rudlo_trim_sar. The netlist lines are below. sim_args is resolved from the directory ngspice runs in, and real inverters go between the bridges and the analog blocks.

    aadc [fuse4 fuse3 fuse2 fuse1 fuse0 cmp test_en rst_n clk]
    + [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp d_test_en d_rst_n d_clk] trim_adc
    .model trim_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

    alogic [d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_cmp d_test_en d_rst_n d_clk]
    + [d_valid d_done d_result4 d_result3 d_result2 d_result1 d_result0
    +  d_cmp_reset d_test d_code4 d_code3 d_code2 d_code1 d_code0] trim_sar
    .model trim_sar d_cosim(simulation="ivlng" sim_args=["build/rudlo_trim_sar_cosim.vvp"] delay=100p)

    adac [d_valid d_done d_result4 d_result3 d_result2 d_result1 d_result0
    + d_cmp_reset d_test d_code4 d_code3 d_code2 d_code1 d_code0]
    + [valid done result4 result3 result2 result1 result0
    + cmp_reset test code4 code3 code2 code1 code0] trim_dac
    .model trim_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

The adc_bridge accepts in_low = in_high = 0.9 V, which leaves no unknown band. Each ngspice signal crossing adds 0.27 ns (adc_bridge and d_cosim delays plus half the dac_bridge ramp).

## Verification

tests/logic/tb_rudlo_trim_sar.sv models the analog side as a threshold: cmp = (code <= K) for a balance code K, forced to 0 while cmp_reset is high and settled 20 ns after release. For every sequence it checks the edge of test (3) and of done (12), done within 3.0 us of test_en, cmp_reset pulses at edges 5 to 11 with exactly half a period of width, no rising edge with cmp_reset high, a steady code through each decision, and the tried codes, result and valid against a reference search built from the sampled cmp values. The cases are:

- every K from 0 to 31 (K = 31 gives N = 31 and valid = 0)
- cmp stuck at 0 and at 1, a tone arriving after the MSB decision (K = 9, 16, 20, 31) and after the whole search (K = 1, 20)
- a part at the threshold, where cmp at code K is 1 in the search and 0 at the checks or the reverse (K = 0, 1, 5, 16, 30, 31)
- test_en 1 ns after and 1 ns before a rising edge, reset in the middle of a sequence, return to idle and restart, test_en dropped during the search
- fuse_code passed through for all 32 values, and the count of unknown output bits after reset

The bench ends with `logic: N passed, M failed` and `reset unknowns: U`. tests/test_logic.py compiles and runs it, reports each case, synthesises the RTL with Yosys (read_slang) and runs the co-simulation deck tests/logic/cosim_smoke.cir.

Results of `python3 -m pytest tests/test_logic.py` (Icarus 13.0, Yosys 0.69, ngspice 45):

| Figure | Value |
|---|---|
| bench checks | 1615 passed, 0 failed |
| unknown output bits after reset | 0 |
| synthesised cells (Yosys generic) | 165, of which 32 flops and no latches |
| cosim deck, balance at code 19 | test at 875.27 ns, cmp_reset rises 1375.27 to 2875.27 ns, done at 3125.27 ns, result 19, valid 1 |
| cosim deck, 3.3 us | 0.07 s user and 0.07 s system CPU |

Removing the N < 31 rule from valid was caught only after the marginal case at K = 31 was added, because a threshold part at 31 already fails its high check at code 31.
