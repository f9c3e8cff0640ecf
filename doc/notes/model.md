# Ladder model

The model (rudlo_model/ladder.py) is the differential half circuit of the doubly terminated
third-order ladder, with one cell's Gm and Go for all eight cells. The prototype values are 1, 2
and 1, and the design capacitance of node k is C_k = g_k Gm / omega_c. With y_k the admittance of
node k to ground, the node equations are

    y1 v1 = 2 Gm vin - Gm v2      y1 = s C1 + 4 Go + Gm
    y2 v2 = Gm v1 - Gm v3         y2 = s C2 + 2 Go
    y3 v3 = Gm v2                 y3 = s C3 + 2 Go + Gm

so H(s) = 2 Gm^3 / D(s) with D = y1 (y2 y3 + Gm^2) + Gm^2 y3. The Gm terms in y1 and y3 are the
terminations, and the factor of Go is the number of cell outputs on the node. With Go = 0 and the
design capacitances, D is twice the Butterworth polynomial. The -3 dB frequency is the lowest
positive root of |D(jw)|^2 = 2 D(0)^2, which is solved as a polynomial in w, so Go moves both the
DC gain and the cutoff.

Each node's capacitance per side is

    C_k = n_k C_mim + b_k (C_bank(0) + code (C_bank(31) - C_bank(0)) / 31)
          + i_k C_in + o_k C_out + C_wire,k (+ C_load at node 3)

with n = (2, 42, 2) fixed MIM units, b = (1, 2, 1) trim banks, i = (2, 2, 2) cell inputs and
o = (4, 2, 2) cell outputs. The bank is linear in the code because every MIM of the bank is the
same unit.

## Parameters

benches/model.py takes every parameter at the corner it runs at and at the trimmed gain code.

| Parameter | Source |
|---|---|
| Gm, Go | the filter bench's cell deck: one drawn cell on copies of vdda and vddx, both regulators loaded by the ladder, 1 kHz |
| C_in, C_out | AC at 264 MHz of a drawn cell on the same rails, the other port held at the cell's trip point |
| C_bank(0), C_bank(31) | AC at 264 MHz of the trim bank's schematic at codes 0 and 31, half-LSB unit on |
| C_mim | AC at 264 MHz of one fixed MIM unit |
| C_load | the bench's next-stage capacitor (200 fF) plus the powered-down output detector's input (AC at 264 MHz) |
| n_k, C_wire,k | the ladder netlist that signoff passes: fixed MIM units from each node straight to vss, and the sum of the extracted capacitors on the node |
| i_k, o_k, b_k | fixed by the equations, and checked against ip/rudlo_ladder.spice on every run |

A capacitor between the two sides of a node counts twice. Every other extracted capacitor on a
node counts as one to ground, including the couplings to other ladder nodes and to the banks'
bottom plates. The extracted wire reads 226, 240 and 145 fF a side at nodes 1, 2 and 3. At tt
a bank's step reads 20.5 fF and a fixed unit 21.1 fF, which checks the scaling of the AC runs.

The bench compares the model's cutoff with the whole circuit's at codes 0, 16 and 31, from one
deck that bisects for the gain code and then runs AC at the three codes (bench.trim), and reads
f3db as the filter bench does. It prints the six cutoffs, cutoff_error_pct (the worst
|model - transistors| / transistors) and every parameter.

## Results

`signoff sim signoff/rudlo.toml model --corner CORNER --samples 0` on commit 8262d46, with the
extracted ladder and the schematics of every other block. The run folders are
/work/runs/h_model/runs/model_CORNER.

| Corner | Gain code | Code 0, model / transistors (MHz) | Code 16 | Code 31 | cutoff_error_pct | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 17 | 341.7 / 347.0 | 253.6 / 253.4 | 204.3 / 204.5 | 1.54 | 0.165 |
| ss_1v71_85c | 25 | 274.9 / 276.5 | 198.8 / 195.2 | 157.9 / 154.8 | 1.99 | 0.174 |
| ss_1v71_0c | 17 | 243.1 / 245.8 | 175.5 / 174.5 | 139.2 / 138.6 | 1.12 | 0.179 |
| ff_1v89_0c | 10 | 438.3 / 448.8 | 334.4 / 339.0 | 273.6 / 278.5 | 2.34 | 0.170 |

The row model_agreement (at most 5%) is met at all four corners. The transistors' cutoff at code 0
at ss_1v71_0c and at code 31 at ff_1v89_0c equals the trimmed cutoff of the CI run of 13f1602
(245.84 and 278.47 MHz), because those corners trim at the ends of the range.

With the ladder's schematic in place of its extracted netlist (`--schematic` on commit 1e5e044, run folder
/work/runs/h_model/runs/model_tt_schematic) the error at tt is 3.37%, the model 0.6% low at
code 0 and 2.4% and 3.4% high at codes 16 and 31. The bench still builds its cells with the
layout's fingers there, so that run is a check of the bench and not a figure of the row.

## Not in the model yet

Two terms of about 2.5% of Gm each are left out, and their signs are opposite. Both were read by
study decks on the block deck of the tt run above (folder /work/runs/h_model/runs/study_gm).

- The cells' transadmittance is taken as real. At 264 MHz it reads 2.016 mS with a phase of
  -1.4 degrees (Cgd feedforward), against 2.031 mS at 1 kHz. A lagging integrator raises the
  ladder's Q.
- The trim bank's switches are taken as lossless. At code 31 and 264 MHz a bank reads 50.8 uS
  a side in parallel with its 664 fF. As a series resistance that is 42 ohm, or 28 ps with the
  bank's capacitance, the Ron C that the bank's switches are sized for.
- Each cell pin's Cgd is counted as a capacitance to ground, not as a coupling to the node on the
  cell's other side.
- The input network (receiver source, mux and the input cells' gates) is left out, so the model
  is the ladder alone.
- Mismatch of Gm and of the MIM units, the detection error, the search and noise.
- The trim-yield Monte Carlo over corners and mismatch, which will run on this model.
