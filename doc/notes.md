# Design notes

Each design failure met while building nicbuf, with its cause and fix. The block benches named here were run while designing, with ideal stand-ins for the neighbouring blocks, and are not kept in the repository. Figures are from the schematic.

## Current buffer

**Level shift in the wrong place at slow.** A level shift made of an rppd carrying a constant current left the sink at x in triode at slow (34 mV below vdsat) and put 41 uA into the biquad. Only a band of 0.249 to 0.266 V of shift fits both slow and fast, and the rppd spread alone is wider. The shift current now comes from a replica as (vdd - vsg)/R, so that x sits at about 0.6 (vdd - vsg(mfb)) and follows the supply and the PMOS threshold.

**No PMOS source follower for the shift.** The plan's follower was rejected from the gm/ID tables without a simulation. At a vsg of 0.2 V a PMOS is deep in weak inversion (3.8 nA/um at 0.13 um), so it would need millimetres of width, and its shift moves with the corners in the same sense as mfb's.

**Noise of 19.2 pA/rtHz in the first cut.** Flicker dominated, with mfb at 8.4 pA/rtHz and 1 um sources and sinks at about 4.5 each. The mirrors went to 2 um and 4 um, mfb became three times wider, and the shift got 15 pF of bypass, which gave 13.1 pA/rtHz in the block bench.

**Phase margin lost to a longer mfb.** Making mfb 0.5 um long for flicker dropped the margin of the buffer's loop to 29 degrees (differential) and 20 degrees (common mode), because mfb's transit frequency came near the 1 GHz crossover. mfb stays at 0.25 um and is wider instead.

**zin against phase margin.** With mcg at 0.25 um, zin was 31 to 34 Ohm at 46 degrees. At 0.13 um it was 24 Ohm, and 110 fF on mcg's gate then traded that back for 55 degrees at 31.6 Ohm.

**Level-shift replica short of headroom at fast.** mshift was 18 mV above vdsat at fast because the replica ran at too high a current density. Its width and the replica's were doubled.

## Bias

**Output resistance too low for the buffer's pin.** A single long NMOS could not hold 1 % per 0.1 V at the buffer's 0.377 V pin (1.8 % at 8 um). The outputs are now self-biased cascodes.

**Reference divider switch.** A 4 um switch put vcm1 0.17 % low. It is 10 um wide now, for 0.07 %.

## Biquad amplifiers

**Too little first-stage gain.** With the input pair at only 0.3 V of vds its gds/ID is about 0.8 /V, so the first stage gave a gain of about 11 and the low-range transimpedance was 0.27 dB short. A cross-coupled PMOS pair in the load, sized as a width ratio to the load, cancels about 0.6 of the first-stage conductance.

**Hidden latch.** The cross-coupled pair was first sized at 10 % of the branch current, which cancelled 1.23 of the conductance, a latch that the biquad's feedback hid. It is now sized from the operating point, for a share of 0.52 to 0.70 over the corners.

**Output current over corners.** Output PMOS at 0.13 um mirrored from 0.25 um loads swung from 0.38 to 1.27 mA over the corners. OTA2 uses one length for load and output (1.30 to 1.69 mA), and OTA1 keeps 1 um loads for noise at 0.54 to 0.87 mA.

**Coupled common-mode loops.** High-gain CMFBs with a dominant pole at cmo coupled through c1, r3, r4 and c2 and rang near 20 MHz, with 9 to 20 degrees of margin in OTA2's CMFB. Both CMFBs are current-mode now.

**Sinks left on without bias.** A hold capacitor on cmo kept the output sinks on with ib off, and later leakage multiplied by the sink mirrors drew 120 to 160 uA at fast. A sleep pull-down on cmo fixed both.

**OTA1 noise of 8.5 pA/rtHz.** Flicker of 0.25 um PMOS loads dominated. 1 um loads, an 800 uA tail and the input pair at gm/ID 21 gave 3.75 pA/rtHz.

**v1 35 mV low.** The cmo diode and the sinks run at different vds, so the sink ratio was off. The cmo diode is sized at tt for the right level.

**Headroom at the corners.** OTA2's CMFB tail had 20 mV above vdsat at slow and OTA1's CMFB pair 23 mV at ff, 1.08 V, 85 C. OTA2's pair went to gm/ID 22 and the PMOS diodes to gm/ID 14.

**OTA2's CMFB margin of 51 degrees.** The gate capacitance of 0.5 um sinks on cmo caused it, and 0.25 um sinks gave 62 degrees or more.

**Tails 8 % high.** Tails that copied the master with other finger widths ran 8 % high. They are exact finger copies now.

## Offset loop

**Fold sources and sinks without headroom.** At gm/ID 8 their vdsat of about 0.22 V nearly used up the 0.24 V that the cascode bias allowed, leaving 20 to 30 mV. They run at gm/ID 12 and 8 um, with cascodes at gm/ID 24.

**Cascode bias that tracked badly.** Diodes deep in strong inversion (gm/ID 4.5 to 5) tracked the weak-inversion cascodes poorly and left 30 to 44 mV at ff, 1.08 V, 85 C. Diodes at gm/ID 5.5 to 6 leave at least 59 mV at every corner run.

**Mirror errors.** Single devices of different widths gave 1.77 uA instead of 2 uA, and the NMOS mirror that feeds the fold master gave 2.36 uA at 0.72 V of vds. Every mirror is now built from identical 2 uA fingers, with a cascode on that feed.

**Identical mismatch samples.** Every mismatch run gave the same result because the corner header's `.option seed=1` came first and the first seed wins. The block bench set the seed per run.

## Range network and banks

**Off range switches pulled the corner to 11.5 MHz.** With the banks sized from the plan's values (cfix 7.08 pF for 13 MHz at code 6), the biquad built from the range network, the four banks and ideal amplifiers gave 11.51 MHz in the high range and 12.85 MHz in the low range at code 6. The drain junction of each off PMOS switch, whose well is tied to the vg end, sits in series with its idle unit between vg and the output, and the 2.5 mm low-range switch adds most of it. After the switches were widened by 5 % (next note) the parasitic is 1.18 pF in the high range and 0.49 pF in the low range. cfix is 1.18 pF smaller, and the low-range unit carries the 0.69 pF difference, so both ranges sit at 13.00 MHz at code 6 in that run. The switch widths were kept, since the review asks for 3 Ohm at ss, -20 C and 1.08 V.

**Switches slightly over their resistance at slow.** Sized at exactly 2 % of their units for vg at 2vdd/3, the switches measured 2.07 % (r3) and 2.09 % (r4) in the channel at slow (bench oppoint), because vg sits a little lower there. They are sized 5 % below the limit now.

## Whole channel

**Operating point lost in the low range at slow.** ngspice's Newton iteration failed there, gmin and source stepping failed too, and the transient fallback stopped before the level shift's 14.6 us time constant had settled. The state it returned had mcg's gate at 1.03 V, 50 mV below vdd, and the zt bench read 0.72 dB of buffer loss instead of 0.08 dB while still inside the limits. With `itl1=1000` the operating point converges directly, and signoff's option line carries it for every bench.

**Operating point lost again under tight tolerances.** With reltol 1e-5 for the two-tone test, the operating point at slow fell back to ngspice's transient method in both ranges. reltol stays at 1e-4 and only vntol is tightened to 0.1 uV, below the 1 uV product of the low range. At tt the high range's product was 5.761 uV at reltol 1e-5 and 5.762 uV with the settings kept, from make dr8 run once at each setting (doc/runs holds the second).

## Layout

These were met while drawing nicbuf_ota1 with layout/core.py and were found by `signoff run signoff/nicbuf_ota1.toml`.

**Dummies kept by LVS.** The input quad's end dummies first had drain and source on tail and gate on vss, and LVS kept them as an extra device. The matcher drops only a device whose gate, drain and source are on one net, so the dummies now have all three on tail. The rail dummies of the other rows have all three on vss or vdd.

**Small metal pieces.** Via stacks that land a 0.4 um column on a 0.3 um gate bar left Metal2 pads of 0.12 um2 (M2.d), and the 0.3 um wide mwake left Metal1 pads of 0.06 um2 (M1.d). Both pads now grow to the minimum area.

**Contacts at the ends of gate bars.** Over 0.25 um fingers the poly bar ended at the edge of the last gate, 0.045 um beyond its contact (Cnt.d). The bars now reach 0.07 um past the end contacts.

**Columns without a range.** A column collects every tap of its net that it crosses, so the vss column of mdis ran down to the bottom tie and the cmo stub ran up into the cmfb load row, where both touched other columns (M3.b). Short columns now carry their own range.

**firstp shorted to firstn.** The Metal4 jumpers of the cross-coupled pair were drawn out to the cell's axis from both sides and met there. Each jumper now spans only the columns it joins, and the two gate jumpers run 0.66 um apart.

**cmref shorted to vcm.** The vcm stub under the cmfb pair ended at the active edge, where the cmref column began. The stub now ends at its gate bar.

**vss through the substrate.** The output-sink row and its tie had no metal path to the other vss straps, which LVS reports as a device reaching its net only through the substrate. Two vss trunks now run from the bottom tie to the tie above the sinks.

**First-stage nodes unbalanced.** In every load row the firstp band sat next to the vdd band, which gave firstp 102 fF to vdd against 74 fF for firstn. The band order now alternates with the unit order, for 88 fF each.

**Two-tone bench too slow on the extracted netlist.** Magic extracts every finger as a device of its own, 654 of them in nicbuf_ota1, and the im3 bench at tt had not finished after 40 minutes (bench im3, tt). `make layout` now joins the fingers of each device into one kit instance with m (layout/merge.py), which the benches simulate. The kit's subcircuit passes m to PSP only when as is left out, so the junctions come from its formula, with z1 set to match Magic's mean area. At tt the ota1 bench gave 442.2 MHz with the joined netlist and 442.8 MHz with Magic's own, and the im3 bench finished in 10.4 minutes on a shared machine.
