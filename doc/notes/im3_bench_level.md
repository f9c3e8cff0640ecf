# IM3 bench drove half the specified tone level

The specification's IM3 row sets two tones at 30 and 40 MHz of 50 mV peak differential each.
benches/im3.py put 12.5 mV on each side of each tone, which is 25 mV peak differential, so every
IM3 figure in CI up to commit dc224ea came from half the level. IM3 rises 2 dB for every dB of
tone, so the bench read about 11 dB better than the circuit is: CI reported -47.0 dBc as met
while the circuit misses the -40 dBc row at every corner.

## Cause

The comment said that each side carries half of the 50 mV, but the value written was half of
25 mV. Nothing measured the stimulus, so the slip could not show in a figure.

## Fix

- Each side now carries 25 mV of each tone.
- The bench measures both tones at the ladder input (in_p - in_n, after the 200 ohm sources and
  the mux) with a coherent DFT and prints the smaller as `tone_in_mv`. Our own row tone_in holds
  it to 50 mV +-2% at every corner, so a source at the old level, which would read about 25 mV,
  fails the row.

## Figures

`signoff sim signoff/rudlo.toml im3 --corner tt --samples 0` (extracted ladder, schematic for the
other blocks, working tree of the commit that fixed the bench): im3_dbc = -36.12 dBc at gain code
17 and cutoff code 14, tone_in_mv = 49.99 mV (30 MHz 49.99 mV, 40 MHz 49.99 mV). The run took
3.6 CPU minutes. The row im3 stays on signoff/pending until the cell is changed for linearity.
