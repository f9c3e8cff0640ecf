# Matched devices written with m=

The detector tails (m=5), the rectifier's reference device (m=8), the output mirror (m=3) and the comparator loads (m=16 and m=17), tail (m=2) and output devices (m=5) were written as kit devices with m=. In ngspice the copies made by m= share one mismatch draw, and the kit sizes that draw for a single finger. For the comparator loads (1 x 0.5 um fingers) that is a threshold sigma near 8 mV where the whole device has about 2 mV, so a mismatch run would have charged the comparator with four times its real offset.

Two other ways were tried first:

- One device of the summed width moves every device to another model bin. The rectifier's source node moved by 73 mV and the detector output by 0.14 V against the fingered device.
- nf= does not work with the binned kit models in ngspice. The bin is chosen by the total width and the parameters are then evaluated at the finger width, and the comparator tail (w=4, nf=2) stopped the run with "Dsub is negative".

Each finger is now its own instance with the original finger size, so every finger draws its own mismatch and the bin is the one the design was sized in. The mux switches keep m=4, because their mismatch is common to both detector paths. The divider switches are single devices of 29 and 6 um, whose Ron is about 4% of the arm they sit in.
