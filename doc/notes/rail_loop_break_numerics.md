# Round-off in the rail loop-gain break at tt, heavy load

The stability bench breaks the rail loop with a 1 H inductor from vdda to vsense and injects through a 1 F capacitor. At tt with the whole ladder as load, the loop gain it returns stops being smooth above about 1 MHz. The magnitude jumps between 1 and 10^5 from point to point and the phase wraps many times, so the crossing it finds, and the margin, are arbitrary (190.9 degrees at 3.2 MHz for one netlist, 13 to 15 degrees at 0.8 to 1 MHz for others that differ only in a capacitor, and 59.2 degrees at 11 MHz for the present rail).

The error scales with the injection capacitor. With 1 mF the same deck is smooth up to 100 MHz, with 1 kF it is noise at every frequency. Driving vsense from an ideal source at the operating-point voltage, with no inductor, gives a smooth curve (81 degrees at 22 MHz for the present rail). The other three corners and the light load are smooth with the bench's own break.

Fix: the injection capacitor is now 1 mF. The break's corner, 1/(2 pi sqrt(LC)), stays at 5 Hz, far below the 1 kHz start of the sweep, and the heavy-load curve at tt is smooth through its crossing. The stability bench at tt then gives 76.4 degrees at 31.6 MHz as its worst of the two loads (signoff sim stability at tt, schematic netlist).
