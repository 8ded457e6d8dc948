# Design notes

Each design failure met while building nicbuf, with its cause and fix. Figures name the run that made them.

## Off range switches pulled the corner to 11.5 MHz

With the banks sized from the plan's values (cfix 7.08 pF for 13 MHz at code 6), the biquad built from the range network, the four banks and ideal amplifiers in a scratch run at tt gave 11.51 MHz in the high range and 12.85 MHz in the low range at code 6. The cause is the drain junction of each off PMOS switch, whose well is tied to the vg end as the plan asks. It sits in series with its idle unit, between vg and the output, and the 2.5 mm low-range switch adds most of the 1.18 pF seen in the high range. The fix takes that 1.18 pF out of cfix and puts the difference between the ranges' parasitics (0.69 pF) into the low-range unit, so that both ranges sit at 13.00 MHz at code 6 in the same run. The switch widths were kept, because the review asks for 3 Ohm at ss, -20 C and 1.08 V.
