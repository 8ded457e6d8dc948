# Design notes

Each design failure met while building nicbuf, with its cause and fix. The block benches named here were run while designing, with ideal stand-ins for the neighbouring blocks, and are not kept in the repository. Figures are from the schematic.

## Current buffer

**Level shift in the wrong place at slow.** A level shift made of an rppd carrying a constant current left the sink at x in triode at slow (34 mV below vdsat) and put 41 uA into the biquad. Only a band of 0.249 to 0.266 V of shift fits both slow and fast, and the rppd spread alone is wider. The shift current now comes from a replica as (vdd - vsg)/R, so that x sits at about 0.6 (vdd - vsg(mfb)) and follows the supply and the PMOS threshold.

**No PMOS source follower for the shift.** The plan's follower was rejected from the gm/ID tables without a simulation. At a vsg of 0.2 V a PMOS is deep in weak inversion (3.8 nA/um at 0.13 um), so it would need millimetres of width, and its shift moves with the corners in the same sense as mfb's.

**Noise of 19.2 pA/rtHz in the first cut.** Flicker dominated, with mfb at 8.4 pA/rtHz and 1 um sources and sinks at about 4.5 each. The mirrors went to 2 um and 4 um, mfb became three times wider, and the shift got 15 pF of bypass, which gave 13.1 pA/rtHz in the block bench.

**Phase margin lost to a longer mfb.** Making mfb 0.5 um long for flicker dropped the margin of the buffer's loop to 29 degrees (differential) and 20 degrees (common mode), because mfb's transit frequency came near the 1 GHz crossover. mfb stays at 0.25 um and is wider instead.

**zin against phase margin.** With mcg at 0.25 um, zin was 31 to 34 Ohm at 46 degrees. At 0.13 um it was 24 Ohm, and 110 fF on mcg's gate then traded that back for 55 degrees at 31.6 Ohm.

**Level-shift replica short of headroom at fast.** mshift was 18 mV above vdsat at fast because the replica ran at too high a current density. Its width and the replica's were doubled.

**Buffer loop open for 30 us after enable.** The start-up bench judged only the outputs, which settled 2.0 us after enable at tt, while the level shift (975 kOhm with 15 pF) came within 50 mV of its settled value only after 29.9 us (bench startup with the shift measured, first design, tt). Until then the buffer's loop was not working. A pulse now starts with en. A PMOS holds ctimer at vdd while en is low and about 0.3 uA discharges it after, so the pulse lasts 3.5 to 6.5 us over the corners. For that time a second branch a side, twenty copies of mshift into rfast of a twentieth of rshift, gives the same drop with a time constant of about 0.7 us. The shift now settles 1.6 us after enable at tt, and the bench requires it.

**Transient stopped at the end of the pulse.** The first pulse driver opened the fast sources' gate switch and closed their pull-up from one slow inverter, so for a moment both conducted. In a scratch run at tt, 1.08 V, 85 C the replica node jumped by 110 mV at that instant, and the start-up bench at the same crossing stopped there with a time step too small at the bias pin. A chain of inverters now opens rfast, then the gate switch, then closes the pull-up. The replica moves by 3 mV and the bench completes.

**Gate switch off at ss and -20 C.** The fast sources' gate switch was a PMOS alone, and with the replica node at 0.47 V it barely conducted at ss, -20 C. At ss, 1.08 V, -20 C with bcs passives the shift rose with a time constant near 1.2 us and handed over 15 mV low (scratch start-up run). An NMOS beside it makes a transmission gate, and the hand-over steps are now a few mV at the corners run.

**Source and sink currents apart at the corners.** The sources copied mdiode, whose vsd is its vsg, at vdd/3, and the sinks copied mndiode, whose vds is its vgs, at x. The current into each TIA input (msource less mcg) was 19.9 uA at slow, -20.8 uA at fast and 18.2 uA at ss, 1.08 V, -20 C with bcs passives (operating point, scratch deck). The sources' master is now fed from the sink master, and a servo trims it. One source, mcg and sink finger a side copy the halves, with the drains held at vcm1 and the mcg gates shared, so they see the halves' drain voltages, and the servo sets pbias until the copied source current equals the copied sink current. The current into each input is now 1.9 uA or less at the three corners and six crossings in both ranges.

**Servo pair in triode.** The servo's first amplifier, an NMOS pair on a PMOS mirror whose output was pbias, had its pair 6 mV into triode at tt, because pbias sits 0.12 to 0.3 V below vcm1. The pair now works into two diodes, and mirrors carry its currents to pbias. With a 2 uA tail the servo's sense node sat 35 mV above vcm1 at tt, and a 6 uA tail brings that to 20 mV or less. The servo loop crosses over at 0.9 MHz with 62 degrees of margin at tt, and 59 to 69 degrees over the nine corners (scratch deck with the loop opened at the pair's gate).

**Servo copy of mcg off by 15 mV.** A copy of mcg with mcg's width over length at 10 uA, one 1.82 um finger, put its source 15 mV below x at tt through the narrow-width threshold, so the copied sink ran at a smaller vds than msink. It is 2.4 um wide and sits within 5 mV of x.

**msource short of headroom when hot at 1.08 V.** At gm/ID 6 msource was 43 mV above vdsat at ss, 1.08 V, 85 C and 50 mV at tt, 1.08 V, 85 C (operating point). At gm/ID 7 it keeps 81 mV at both. With this and the other changes here the noise at tt went from 15.71 to 15.88 pA/rtHz (bench noise).

**msink and mfb at ss, 1.08 V, 85 C.** After the changes above they were 53 and 63 mV above vdsat there. rshift went from 975 to 960 kOhm, which lifts x by 5 mV and leaves 57 mV to each.

**Level-shift resistors too long to draw.** rshift was a single rppd bar of 1.9 mm and rreplica one of 0.76 mm, while the kit's PCell allows 1 mm a segment. They are bent now, 40 and 16 legs of about 47 um, with the lengths taken from the kit's model, in which each bend adds 2 (w + 6 nm)/1.85 + 0.18 um of length and the width grows by 12 nm. The old lengths came from a fitted sheet resistance that put both 0.9 % below their values in simulation, which left their ratio and the shift unchanged.

**zin close to its limit once drawn.** With the drawn buffer, zin at ss, 1.08 V and 85 C rose from 42.0 to 49.0 Ohm (bench zin, crossing ss_low_hot), because about 45 fF of wiring sits on mcg's gate and mfb's drain, mostly mfb's own stripe-to-stripe coupling, on top of the 110 fF of ccomp. ccomp went to 85 fF, which gave 46.2 Ohm there and a buffer loop margin of 50.4 degrees at ss, 1.32 V and -20 C (bench stab). 65 fF gave 43.9 Ohm and 48.5 degrees. The script now straps ccomp's bottom plate to the vss track with Metal5, since the smaller capacitor no longer reaches it.

## Bias

**Output resistance too low for the buffer's pin.** A single long NMOS could not hold 1 % per 0.1 V at the buffer's 0.377 V pin (1.8 % at 8 um). The outputs are now self-biased cascodes.

**Reference divider switch.** A 4 um switch put vcm1 0.17 % low. It is 10 um wide now, for 0.07 %.

**Master cascode without headroom.** In the self-biased cascode mref's gate was mrefc's drain, so vgs(mref) had to cover both vdsat's and both margins. At fast it fell 79 mV short of the two vdsat's, with mrefc 88 mV below its vdsat and mref 9.5 mV above it (operating point). A scratch sweep of both lengths, both gm/ID and rcas found no size that kept 50 mV on both at the nine corners, the best being 5 mV. mrefc is now diode-connected on mref, and rcas carries a fifth of ibias into a diode beside the master (mrefd), so that its drop sets mref's drain. Every master and output device keeps 67 mV or more over the nine corners, the least being the offset loop's output cascode at ss, 1.08 V, 85 C, where that block's own diode holds the pin at 0.48 V.

**Buffer's bias pin too low.** The buffer's output cascode (mccb) was 11.5 mV below vdsat at ss, 1.08 V, 85 C, because mdiode at gm/ID 6 held ib_cb at 0.375 V. mdiode no longer sets the sources, so it runs at gm/ID 10 and the pin sits at 0.53 V there.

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

**Biquad loop margin at ss with bcs passives.** The stability bench put the biquad loop, broken at OTA1's output, at 43.5 degrees in the high range at ss with bcs passives and -20 C (crossing ss_bcs_cold), against 48.6 at tt. The faster passives move the loop's crossover up to where OTA1's second pole adds its phase. The Miller capacitor went from 1.8 to 2.2 pF and the zero resistor from 300 to 450 Ohm, which gave 54.1 degrees there and 54.8 to 59.3 at tt, slow and fast.

**OTA2's CMFB tail at slow.** The operating-point bench found OTA2's CMFB tail 48 mV above vdsat at slow and 50 mV at ss with bcs passives. The sense pair went from gm/ID 22 to 24 (58 to 84 um), which lowers its vgs and leaves the tail 60 mV, while the CMFB margin fell from 68 to 65 degrees at slow.

## Offset loop

**Fold sources and sinks without headroom.** At gm/ID 8 their vdsat of about 0.22 V nearly used up the 0.24 V that the cascode bias allowed, leaving 20 to 30 mV. They run at gm/ID 12 and 8 um, with cascodes at gm/ID 24.

**Cascode bias that tracked badly.** Diodes deep in strong inversion (gm/ID 4.5 to 5) tracked the weak-inversion cascodes poorly and left 30 to 44 mV at ff, 1.08 V, 85 C. Diodes at gm/ID 5.5 to 6 leave at least 59 mV at every corner run.

**Mirror errors.** Single devices of different widths gave 1.77 uA instead of 2 uA, and the NMOS mirror that feeds the fold master gave 2.36 uA at 0.72 V of vds. Every mirror is now built from identical 2 uA fingers, with a cascode on that feed.

**Identical mismatch samples.** Every mismatch run gave the same result because the corner header's `.option seed=1` came first and the first seed wins. The block bench set the seed per run.

**Injection range used up by mismatch.** With 30 fixed seeds the offset loop needed up to 88 % of its injection range at 3 sigma at tt and 133 % at slow (bench offset, which prints the correction current as a share of the injection's tail current). The mcg currents of the two buffer halves differed by 16 uA sigma, against about 1 uA from the buffer's sources and sinks: the buffer's input offset (x_p - x_n) drives current through the source's 1 kOhm. A level-shift mirror of sixteen times the area brought the high range to 24 % at 3 sigma in a scratch copy, and the buffer's shift mirror is being enlarged in its own cell. The low range still needed 60 %, because its resistor network is k times smaller and its mismatch currents k times larger. Thirty more units a side now switch in with the range at their gates, so the low range has three times the high range's 30 uA. The transconductor's pair is three times wider so that its tails keep their headroom at 90 uA (25 mV above vdsat at slow before), and the low-range degeneration went from 1.07 to 2.57 kOhm a side to bring fhp_low back from 13.4 to 8.2 kHz. In the scratch copy with both changes the low range used 19 to 22 % at 3 sigma at tt, slow and fast.

## Range network and banks

**Off range switches pulled the corner to 11.5 MHz.** With the banks sized from the plan's values (cfix 7.08 pF for 13 MHz at code 6), the biquad built from the range network, the four banks and ideal amplifiers gave 11.51 MHz in the high range and 12.85 MHz in the low range at code 6. The drain junction of each off PMOS switch, whose well is tied to the vg end, sits in series with its idle unit between vg and the output, and the 2.5 mm low-range switch adds most of it. After the switches were widened by 5 % (next note) the parasitic is 1.18 pF in the high range and 0.49 pF in the low range. cfix is 1.18 pF smaller, and the low-range unit carries the 0.69 pF difference, so both ranges sit at 13.00 MHz at code 6 in that run. The switch widths were kept, since the review asks for 3 Ohm at ss, -20 C and 1.08 V.

**Switches slightly over their resistance at slow.** Sized at exactly 2 % of their units for vg at 2vdd/3, the switches measured 2.07 % (r3) and 2.09 % (r4) in the channel at slow (bench oppoint), because vg sits a little lower there. They are sized 5 % below the limit now.

**Bank short of the passive crossings.** At ss with bcs passives the low range trimmed to code 15, the end of the bank, and reached only 12.371 MHz at 85 C and 1.08 V (bench trim, ss_bcs_cold). With steps of 3.7 % the bank covered mid-code corners from about 10.0 to 15.6 MHz, while the process corners and the passive crossings need about 9.5 to 16.5 MHz with some margin. The step is now 6.09 % of the bank at code 0, so that codes 1 and 14 reach 0.75 and 1.31 of the 13 MHz capacitance. The worst half step among codes 1 to 14 is 2.8 %, at code 1. The trim bench now picks codes 3, 7 and 12 at slow, tt and fast, and 12 and 3 at the two passive crossings, in both ranges.

**Bank off its 1/C law at the ends.** The channel's corner falls faster than 1/C(code). In AC sweeps over the codes at tt (a scratch deck), the 1/C prediction from code 8 missed code 15 of the previous bank by 1.2 % in the low range, and the ends of the present bank by up to 2.9 % (high range) and 3.4 % (low range). The amplifiers' excess phase lifts the corner by about 1 + f/F, with F fitted at tt to 190 MHz in the high range and 150 MHz in the low range. The trim routine now uses that lift and the bank as drawn, off switches included. In the low range F stayed within 148 to 154 MHz at the other corners, in the high range it ranged from 133 MHz (ff, wcs passives) to 252 MHz (ss, bcs passives). The trim bench prints the corner at the chosen code next to the prediction, and they differ by at most 0.36 % (high range, ss_bcs_cold).

**Off switches of the bank fitted per micrometre.** The bank alone was simulated at 13 MHz at every code in both ranges (a scratch deck, vg at 2vdd/3). An off switch in series with its idle unit fits C = cu x cs / (cu + cs) with cs = 0.145 fF per micrometre of switch width at tt, within 0.04 % at every code (0.157 fF/um at ss and 0.134 fF/um at ff). sizing.py solves the units and cfix with that figure. r2's off range switch puts its junction across c1 in the high range, so half of it is counted in the high-range bank, and the low-range unit makes the low-range bank k times that sum.

**Floating plates of idle units.** The plate between an off switch and its unit had no DC path but leakage. In a transient of a range change at tt (a scratch deck) it sat 0.15 V above vg at rest, so the switch's junction was forward-biased, rose to 0.26 V above vg on the change, and after a return to the high range the low-range unit's plate stayed 60 to 90 mV lower for the rest of the run (18 us). The corner then depends on the history of the range pin. Each idle plate is now held at vss by a 0.3 um by 5 um NMOS on its switch's gate. In the same transient, in both directions at tt and at slow and fast, the junctions sit 0.71 to 0.90 V in reverse at rest, reach at most 78 mV forward for a few tens of ns while a switch opens, and every plate is back at its level at the end. The channel's nodes settle within 0.15 us of a change at tt (0.11 us with floating plates) and 0.2 us at slow, because selecting a unit now moves its plate from vss to vg. The price is drift in the high range, where the low-range units' 5.2 mm of off switch hang on held junctions whose capacitance rises with temperature. At ss with bcs passives and code 8, the high range's corner spans 2.4 % over the supply and temperature extremes, against 0.9 % with the plates floating.

**Low range drifts with OTA1.** At a held code the low range moved 3.8 % over supply and temperature against 2.4 % in the high range (scratch runs at ss with bcs passives, code 8). From -20 to 85 C at 1.08 V it fell 2.6 %, and only 0.8 % with OTA1's devices kept at -20 C (trise). From 1.08 to 1.32 V at -20 C it rose 1.15 %, and fell 0.9 % with OTA1 alone on a fixed 1.2 V supply. Keeping OTA2, the range network or the bank at -20 C instead moved the temperature term by 0.5 % or less, OTA2 on a fixed supply moved the supply term by 0.07 %, and range switches four times wider (with the previous bank) left the temperature term unchanged. In the low range OTA1's 0.7 mA output stage drives r2/k and r4/k (about 150 Ohm a side) and k c1, and with its gm of about 9.5 mS its gain into that load is near one, so the loop gain at f0 follows that gm with supply and temperature. A scratch copy with OTA1's output devices doubled cut the low range's span from 3.8 % to 2.4 % at the same point. circuits/ota1.sp is not changed here, so the drift stays, and the trimmed corners still hold at every corner and crossing run (bench trim).

**Range change upset nodes through the idle plates.** On a range change with a 30 uA tone at 5 MHz (bench range_change, code 8), the output took 240 ns at tt and 442 ns at slow to come within 1 % of a run held in the high range, and idle plates went 0.31 to 0.34 V below vss at tt and fast. Selecting a unit moved its plate from vss to vg, about 20 pC for the low-range unit, which pulled vg1 and vg2 down by about 0.35 V. Dropping it left the plate at vg while the 0.3 by 5 um hold drained it over microseconds, so the high range's corner drifted back. With the plates floating, the fast corner settled in 61 ns. Each idle plate is now held at vg by a 0.15 by 20 um NMOS on its switch's gate, 1.7 MOhm at ff and 85 C and 200 MOhm at ss and -20 C. A 0.3 by 5 um hold to vg put 30 uS across the bank at fast and took 0.27 dB off zt_high at tt. The off switch's capacitance with the plate at zero bias fits 0.201 fF/um at tt, against 0.145 with the plate at vss, and cfix fell from 5.15 to 4.753 pF. zt_high is about 0.07 dB lower in the high range than before, and at ss with bcs passives it is 65.05 dBOhm (bench zt, crossing ss_bcs_cold), the thinnest margin of the channel.

**Range switches opening with the banks'.** With the plates held at vg, vg2 still reached 1.45 V at fast on the return to the high range. The off gates of the banks and the range network couple through their wells into vg1 and vg2, which in the high range only r4 and rcm, r3 and r2 discharge. Timing OTA2's and the offset loop's lo and lob from the range driver changed nothing. The range driver now opens its switches 5.5 to 9.5 ns after lob rises, through a weak PMOS into 40 fF and a NAND, and closes them with lob. The banks' gate charge then leaves through the low range's resistors, vg2 peaks at 1.31 V and no node passes a rail by more than 11 mV.

**Switch budgets.** c2's low-range switch read 3.01 Ohm at slow because vg2 sits at 0.709 V there, 11 mV under the 2vdd/3 the bank was sized at, where the switch deck gives 80.93 against 75.85 Ohm x 100 um. rcm's switch read 12.05 Ohm at ss, 1.08 V, 85 C, because a switch at the vdd end conducts worst when hot (28.59 against 25.86 Ohm x 100 um). The banks are now sized at vg2's level and rcm at the hot corner, which gives 2.82 and 10.89 Ohm at their worst corners (bench oppoint).

## Whole channel

**Operating point lost in the low range at slow.** ngspice's Newton iteration failed there, gmin and source stepping failed too, and the transient fallback stopped before the level shift's 14.6 us time constant had settled. The state it returned had mcg's gate at 1.03 V, 50 mV below vdd, and the zt bench read 0.72 dB of buffer loss instead of 0.08 dB while still inside the limits. With `itl1=1000` the operating point converges directly, and signoff's option line carries it for every bench.

**Operating point lost again under tight tolerances.** With reltol 1e-5 for the two-tone test, the operating point at slow fell back to ngspice's transient method in both ranges. reltol stays at 1e-4 and only vntol is tightened to 0.1 uV, below the 1 uV product of the low range. At tt the high range's product was 5.761 uV at reltol 1e-5 and 5.762 uV with the settings kept, from make dr8 run once at each setting (doc/runs holds the second).

**zin read between grid points.** The zin bench took the worst of the sweep's own points between 1 and 150 MHz. zin rises steeply there, and when the sweep was extended to 300 MHz for the datasheet the last point below 150 MHz moved from 149.9 to 141.8 MHz, and the figure fell from 35.77 to 33.85 Ohm at tt with nothing else changed. The band's edges are now interpolated in log frequency and judged too, which gives 35.78 Ohm on either grid.

**Two-tone run longer than its window needs.** The im3 bench ran 2.6 us at 20 ps steps and took the product from an FFT of the last 2 us, 31 minutes a corner with the decoder and the drivers in the channel. 61.5, 120 and 3 MHz are all multiples of 1.5 MHz, so 667 ns hold whole periods of the three. A run of 1.2 us at 40 ps steps with the product fitted over its last 667 ns gave 89.30 and 94.14 dB at tt against 89.17 and 93.98 from the long run, and 20 ps steps moved the high range's product by 0.13 % (scratch runs). The bench takes about 7 minutes a corner.

**Model bench spending its time on two-tone runs.** The first integrator's two-tone block run and the model's own two-tone runs took 6.5 of the model bench's 9 minutes a corner and bear on none of its rows, and the planted fault aimed at model_fhp reran them at every corner. They now run only in the bench model_im3, which make sweeps uses. Without them the card keeps the model's own kg1, which bears only on the model's IM3.

## Layout

These were met while drawing nicbuf_ota1, nicbuf_cb and nicbuf_bias with layout/core.py, and were found by `signoff run` on the cell's own configuration unless a bench is named. Figures in this section come from the extracted netlists.

**Dummies kept by LVS.** The input quad's end dummies first had drain and source on tail and gate on vss, and LVS kept them as an extra device. The matcher drops only a device whose gate, drain and source are on one net, so the dummies now have all three on tail. The rail dummies of the other rows have all three on vss or vdd.

**Small metal pieces.** Via stacks that land a 0.4 um column on a 0.3 um gate bar left Metal2 pads of 0.12 um2 (M2.d), and the 0.3 um wide mwake left Metal1 pads of 0.06 um2 (M1.d). Both pads now grow to the minimum area.

**Contacts at the ends of gate bars.** Over 0.25 um fingers the poly bar ended at the edge of the last gate, 0.045 um beyond its contact (Cnt.d). The bars now reach 0.07 um past the end contacts.

**Columns without a range.** A column collects every tap of its net that it crosses, so the vss column of mdis ran down to the bottom tie and the cmo stub ran up into the cmfb load row, where both touched other columns (M3.b). Short columns now carry their own range.

**firstp shorted to firstn.** The Metal4 jumpers of the cross-coupled pair were drawn out to the cell's axis from both sides and met there. Each jumper now spans only the columns it joins, and the two gate jumpers run 0.66 um apart.

**cmref shorted to vcm.** The vcm stub under the cmfb pair ended at the active edge, where the cmref column began. The stub now ends at its gate bar.

**vss through the substrate.** The output-sink row and its tie had no metal path to the other vss straps, which LVS reports as a device reaching its net only through the substrate. Two vss trunks now run from the bottom tie to the tie above the sinks.

**First-stage nodes unbalanced.** In every load row the firstp band sat next to the vdd band, which gave firstp 102 fF to vdd against 74 fF for firstn. The band order now alternates with the unit order, for 88 fF each.

**Two-tone bench too slow on the extracted netlist.** Magic extracts every finger as a device of its own, 654 of them in nicbuf_ota1, and the im3 bench at tt had not finished after 40 minutes (bench im3, tt). `make layout` now joins the fingers of each device into one kit instance with m (layout/merge.py), which the benches simulate. The kit's subcircuit passes m to PSP only when as is left out, so the junctions come from its formula, with z1 set to match Magic's mean area. At tt the ota1 bench gave 442.2 MHz with the joined netlist and 442.8 MHz with Magic's own, and the im3 bench finished in 10.4 minutes on a shared machine. With nicbuf_cb and nicbuf_bias drawn and joined as well, it took 962 s at tt.

**Well tie too far from OTA1's output stage.** With 130 output fingers a side in four rows, DRC reported LU.a in the middle of the output stage, more than 20 um from an ntap1. A tie strip now runs between the second and third output rows.

**Wire loads in a drawn schematic.** LVS of nicbuf_cb refused the schematic, because circuits/wires/cb.sp put ideal capacitors into it. As for OTA1, the drawn cells no longer include their wire-load files, and their wiring comes from extraction.

**Floating gate on the smallest devices.** Fingers narrower than 0.6 um get their gate bars 0.5 um from the active area, so that the drain pads clear them. The poly that joins bar and gate still started at the usual distance, which left the gate of mtimerreset unconnected, and the 0.3 um stripes kept Metal1 pads under the minimum area (Gat.e and M1.d). The joining poly now starts at the end of the kit's gate, and the pads are 0.36 um tall.

**Pin longer than its trunk.** servo_tail has one lead on its side, so its trunk was only as tall as that lead, 0.3 um, and its 0.5 um pin stuck out (Pin.f_M3). Every trunk is at least 1 um long.

**Two cuts in one place.** Where stubs of one net from both sides of a channel land closer than the metal spacing, a Metal3 filler joins them, and each of them had placed its own Via3 there (V3.a). Joined stubs share one cut.

**Input impedance lost to the wiring of the buffer loop.** The first drawn nicbuf_cb gave 48.2, 42.7 and 54.9 Ohm at tt, slow and fast (bench cb), against 31.8 Ohm at tt for the schematic without wire loads. gatep carried 84 fF and drivep 109 fF, where the old estimate had 20 fF on gatep alone, because both ran out to trunks at the side of the cell, gatep went on to its compensation capacitor in the capacitor field, and every drain stripe of mfb had its own stub beside two vdd stubs. With those capacitances taken out of the extracted netlist the bench gave 33.3 Ohm at tt, so the loop's wiring was the cause. The common-gate pair, the feedback sinks and the feedback stages now share one channel, in which drive and gate stay local to the channel. ccomp sits over that channel with its top plate dropped straight onto the gate track, and the drains of mfb join on one Metal2 band. gatep now carries 12.9 fF and drivep 35.5 fF, and the bench gives 37.4, 33.6 and 42.1 Ohm. The bias diode had to leave the feedback row, because its nbias stubs crossed the drivep stubs.

**Long tracks at the minimum spacing.** With the channels' Metal4 tracks 0.3 um apart, outp carried 207 fF, half of it to vdd, and inp 357 fF. Each of their tracks ran beside its neighbours over the whole row and on to its trunk. At the crossing ss_low_hot the channel's zin was 49.6 Ohm (bench zin, extracted core) against 42.0 Ohm on the schematic. Tracks now sit on a 1 um pitch and trunks on a 1.5 um pitch, which brings outp to 150 fF and inp to 246 fF, and zin there to 49.0 Ohm. The bench cb gives 36.9, 33.2 and 41.5 Ohm at tt, slow and fast.

## Control logic

nicbuf_ctrl runs through the kit's stock OpenROAD flow in the bench flow (flow/run.py), and circuits/ctrl.sp is written from the routed netlist by flow/ctrl_spice.py. The bench counts routing DRC with the detailed router's own checker. In a scratch copy of the routed database with wire25 moved onto wire27, that checker reported four violations (a short, a spacing and two minimum areas), and tests/cases/drc_violations.rpt is that report.

**Switch gates past the kit's electrical limits.** The decoder's outputs first drove the PMOS switch gates directly, lob with 28.3 pF, ltb3 with 8.4 pF and tb3 with 2.5 pF, while the largest max_capacitance in the kit's Liberty is 4.8 pF (sg13g2_buf_16). The resizer cannot split the load of a port, so the routed design kept three max_capacitance violations (lob on sg13g2_buf_16, ltb3 and tb3 on sg13g2_buf_8 against 2.4 pF) and two max_transition violations (lob at 11.7 ns and ltb3 at 6.7 ns at the slow library corner, against 2.5 ns), and the delays of these outputs were extrapolated from the tables. The switch arrays now take their gates from gate drivers in the analog domain (next note), and the decoder's outputs carry only driver inputs and routing, at most 0.119 pF on lob. The bench flow then reported no max_capacitance and no max_transition violation, and the rows flow_max_cap and flow_max_slew hold both counts at 0.

| Figure (bench flow) | Switch gates on the decoder | Gate drivers |
|---|---|---|
| violations | 0 | 0 |
| setup slack | 8.390 ns | 17.219 ns |
| hold slack | 0.263 ns | 0.227 ns |
| max_capacitance violations | 3 | 0 |
| max_transition violations | 2 | 0 |
| cells | 42 | 30 |
| cell area | 671.33 um2 | 241.32 um2 |

**Gate drivers.** nicbuf_bankdrive buffers each of the nine gates of a pair of banks (c1p and c1n, c2p and c2n) with two inverters, and nicbuf_rangedrive does the same for the range network's lob. The buffers keep the decoder's active-low sense, so with en low every driver output sits at vdd, every switch is off and every idle plate is held at vss. In a scratch transient of the channel with en low at tt (range high with code 15, range low with code 0), every driver output was at 1.2 V and every idle plate within 5 mV of vss. Every first stage is a 1 um NMOS and a 2 um PMOS, 4.7 fF at the constraints' 12 fF/um2. sizing.py sizes each last stage for a 2 ns edge into its gates, holds and estimated wiring at ss, -20 C, 1.08 V. The last stages of tb0, tb1 and ltb0 keep the first stage's size, and the largest are 12.99 um and 25.08 um on the banks' lob (8.4 pF) and 17.96 um and 34.65 um on the range network's (11.6 pF). In a scratch deck of one bank driver into two banks and the range driver into the range network at ss, 1.08 V, -20 C with wcs passives (switch channels held at 0.72 V), every 10 to 90 % edge was 2.1 ns or less. The small lo and lob gates of ota2 and dcoc stay on the decoder.

Against the tree before the drivers, zt, trim, power, main, noise and zin at tt and zt and trim at slow and fast gave the same figures to the last digit, and the switch resistances of oppoint moved by at most 0.1 mOhm at tt, slow and fast. The phase margins of stab moved by one degree or less. At tt pm_cb fell from 51.97 to 51.68 degrees and pm_cm2 in the low range from 67.14 to 66.13 degrees, and at the crossing ss_high_cold pm_cb fell from 50.27 to 50.00 degrees. Because the mismatch draws follow the order of the devices, the added devices change every draw of oppoint and offset. With the same seeds the 3 sigma offset at tt went from 3.77 to 2.86 mV and injection_high from 24.4 to 16.7 %, and every row stayed met.

**Driver falls slower than sized.** The NMOS of the last stages were first sized with 360 uA/um, the mean current of a 10 um NMOS into the 2665 um low-range switch with a sharp input. In the scratch deck above, then with one driver per bank, the falls were 2.4 ns on lob and 2.7 ns on ltb2, because the first stage's own edge slows the last stage's start. sizing.py now takes 280 uA/um, and the falls are 1.9 ns or less.

**High-range corner moved by a driver per bank.** With one driver for each bank, the trim bench at tt moved the high range's corner up by 0.34 % at mid-code (12.588 to 12.631 MHz) and at the chosen code (13.057 to 13.101 MHz), while the low range stayed within 2 kHz. An off switch's gate sits over its accumulated well, which is tied to vg, so most of its gate area couples the gate net to vg. On the decoder's shared nets the currents of the p and n banks cancelled, while a driver per bank leaves its output resistance in series with that capacitance. The high range is the one that moved because there the whole low-range unit and its trim switches are off. Each bank driver now serves both banks of one capacitor, and the trim bench at tt gives the figures of the decoder's shared nets to the last digit. The range network's driver already served both sides.

**Start-up at fast stopped at its first time point.** With the routed netlist of the first flow run, and again with one gate driver a bank, the bench startup at fast stopped in the high range at its first time point ("Timestep too small", trouble with node bias) and printed no figure. The hand-written netlist before it ran through in a scratch copy of the same deck. In scratch runs of the first 2 us at fast, print steps of 1, 2 and 5 ns ran with the routed netlists of both flow runs and 20 ns stopped, since ngspice takes its first time step from the print step. The bench now prints every 1 ns. On the tree before the drivers this changed the settling time at tt from 4.796 to 4.821 us and at slow from 5.920 to 5.919 us, and fast now gives 4.346 us.

**Placement stopped on lob's load.** With lob's 28.3 pF on the decoder, the first `make finish` stopped in global placement (3_3_place_gp) with RSZ-2008, "wire step options empty", while rebuffering wire25, a buffer that repair_design had just put on lob. The rebuffering worked past every table of the kit's Liberty. Placement was made not timing driven (GPL_TIMING_DRIVEN = 0) to get through. With the gate drivers lob carries 0.119 pF, timing-driven placement runs to the end, and the setting is removed.

**No DRC count in the first bench run.** The first `signoff sim signoff/nicbuf.toml flow --corner tt` exited with "no count for drc in the report" and printed no figure, because flow/run.py looked for that count among the OpenROAD log's results while it is read from the checker's report file. The log is now parsed for the other counts only.

**Hand netlist against the routed one.** With the hand-written circuits/ctrl.sp still committed, the bench printed ctrl_differing_lines = 54 and missed the ctrl_netlist row, while decode_errors was 0, so the hand netlist decodes all 64 input codes correctly. circuits/ctrl.sp was then written by `make ctrl`.

These were met while writing the testbenches of rtl/nicbuf_ctrl.sv and the logic bench (benches/logic.py), which runs them in Icarus and co-simulates the RTL with the Verilog-A model in ngspice.

**Named assignment patterns.** The reference table of the self-checking bench first filled its struct of gates with named assignment patterns, which Icarus 13 rejects as a syntax error (iverilog -g2012 on rtl/nicbuf_ctrl_tb.sv). Each field is now set on a line of its own.

**Variable index into a struct member.** Icarus then refused the expected trim bits read as `want.tb[bit_index]` inside a loop, because it takes the index as a constant expression. The expected vectors are copied into plain vectors before the loop.

**Reset figure copied to stderr.** The bench passed every Icarus line that began with "unknown" on to stderr, to show unknown outputs in the log, and so the reset test's own figure line went there too (scratch run of benches/logic.py with a broken header). Only lines that begin with "mismatch:" or "unknown:" are passed on now.

**Co-simulation without logic.** In a scratch run whose sim_args named a compiled RTL file that did not exist, d_cosim printed "Unable to open input file" and ngspice ran the transient to its end without an error, with every gate held at 0. The bench now stops with an error on any such line from Icarus, so that a co-simulation without the RTL never prints figures. Note that d_cosim's outputs are also 0 at the operating point, before Icarus has evaluated the RTL, so the sequence starts with en low, where the model ignores the other gates.

**Count of co-simulation checks.** The first pytest of the bench's checks expected 12 of them, while the bench makes 11 (two steps with en low, four in each range and the low range's trim span). The test was wrong and now expects 11.

**Trim-span check too tight for the fitted model.** The co-simulation first asked the low range's corner span from code 0 to 15 to lie within 10 % of the high range's. That held with the model's first defaults, but once the model carried the block benches' parameters the logic bench failed it with 2.564 against 2.102 (bench logic, tt). The spans are estimated from the drop at 13 MHz as if the response were Butterworth, and the low range's slower amplifiers bend the shape at code 0. The check now asks for the low range's log span within a factor of 2 of the high range's, which a low range without its own trim units (about 0.3) still fails.

**Range driver's rise past 2 ns.** The review of the gate drivers measured the range network's lob rising in 2.09 ns (10 to 90 %) at ss, -20 C, 1.08 V with wcs passives, against the 2 ns that its last stage was sized for, and the banks' lob in 1.96 ns (scratch transient of the decoder, the drivers, four banks and the range network, range stepped at code 15). The PMOS drive figure of the sizing script was 145 uA/um, which a large last stage does not reach with its own drain capacitance. At 138 uA/um every PMOS last stage is 5 % wider, and the same deck gives 1.99 ns for the range network's lob and 1.87 ns for the banks'.

**Driver loads in the constraints.** The constraints first counted each driver input at 12 fF/um2 of gate area, 4.7 fF. A charge deck of one driver input over a full swing gave 5.7 fF at ss, 6.0 fF at tt and 6.3 fF at ff, 85 C, 1.32 V, because overlap and Miller charge count at 0.13 um. The loads now use 6.3 fF a driver (0.033 pF on each trim output, 0.124 pF on lob). The routed netlist did not change, and the flow bench gives 17.19 ns of setup and 0.234 ns of hold slack.

## Model

The model bench (`signoff sim signoff/nicbuf.toml model`) takes every parameter of model/nicbuf.va from block decks at the run's corner and compares the model with the transistor channel at code 8. Figures below come from that bench on the schematic, with the drawn cells extracted.

**Corner of the model below the transistors.** At tt the model's -3 dB corner at code 8 was 12.23 MHz in the high range and 12.43 MHz in the low range, against 12.51 and 12.60 MHz on transistors, and at slow and fast it was 1.4 to 3.0 % low (bench model). A scratch AC run of the channel at tt, with 0 V sources at the buffer's outputs and at the offset loop's injection outputs, gave each block's transfer in place. At 13 MHz the loaded gains of OTA1 and OTA2 agreed with the model's fits within 0.4 % and 0.4 degrees, the buffer's current gain was 1.000 at -0.24 degrees and the offset loop injected 0.09 % of the signal current, so none of these moves the corner. KCL at vg1 and vg2 with the model's own element values left a residual admittance to ground of 0.13 mS and 7.2 pF at vg1 and 0.08 mS and 5.5 pF at vg2 in the high range. vg1 carries the switches' overlap and junctions, the input pair, the buffer's output and the wiring, none of which the model held, and no run split the residual among them. With that residual added, the model's equations evaluated from the same run gave the transistors' corner. Near the corner OTA1's gain is about 30 at -87 degrees, so a capacitance on its virtual ground draws a current in antiphase with r2's, which takes damping away and raises the corner. Extra capacitance at the virtual grounds therefore moves this corner up. The amplifier decks now read the current of their drive, OTA1's deck carries the buffer on its inputs, and what the model does not already carry at the 12.6 MHz point becomes gg1, cg1, gg2 and cg2 for each range. The model's corners at code 8 now lie within 0.30 % (tt), 0.10 % (slow) and 0.50 % (fast) of the transistors' in the worse range, which the row model_f3db holds to 1 %, and the transimpedance at 1 MHz within 0.04 dB. The noise at 1 MHz rose from 15.84 to 16.07 pA/rtHz (15.87 on transistors), because OTA1's input noise now also drives cg1.

**IM3 term in the wrong place.** The cubic was first meant for the buffer's current transfer. A DC sweep of the buffer with the first integrator as its load gave a cubic of that transfer 126 dB below a 50 uA tone, while a two-tone run of the same block (61.5 and 120 MHz, 1.33 us, tt) put 0.47 nA of the 3 MHz product into the source and 0.54 nA into the biquad. The product is a voltage at the buffer's input that drives current around through the source's 1 kOhm, so the cubic now sits in the model's input impedance. Its coefficient comes from the same DC sweep, from the input voltage against the input current over twice the tone's amplitude. The two-tone block run took 153 s and had not settled in its first window, so it is not part of the bench. The static cubic gives 104 dB for the buffer alone (tt) against about 100 dB from that unsettled run. The model gives 103 dB at tt against 89.2 dB for the transistor channel (bench im3), so the rest of the channel's distortion is not in the model yet.

**IM3 from the first integrator.** Scratch two-tone runs of the channel in the high range at tt (1.5 us, the last 0.667 us analysed) gave 89.6 dB with the tones in the Norton source and 92.6 dB with the same tones driven as currents straight into vg1, so most of the product arises behind the buffer. The first integrator alone (OTA1, c1, the range network and the buffer's output, with vg2 and the outputs held, tones into vg1) put 1.12 nA of product on vg1 in the high range (93.0 dB) and 0.44 nA in the low range (101.1 dB). With ideal resistors and capacitors in place of the range network and the bank, the high range gave 0.83 nA (95.6 dB), so their switches add about a quarter and OTA1 or the buffer's output, which no run separated, gives the rest. OTA1 driven at its inputs with 2 mV tones, about what the channel leaves on vg1, gave 0.36 nV at its input, so the input pair is not the source. That run left v1 at a fifth of the channel's swing, because c1 fed the drive forward, so it says nothing about the output stage. Against the feedback current through r2 and c1 the product lags a static cubic by 30 degrees in the high range and 41 degrees in the low range, while against the voltage across c1 it lies 83 and 73 degrees off. The model now injects into vg1 a current cubic in that feedback current, with kg1 for each range from the same block run (tones_deck, 1 us) at the run's corner. The buffer's static cubic stays. The block run adds about 110 s and the low range's two-tone run about 50 s, so the bench now takes 5.0 to 5.4 minutes a corner.

| Corner | Model, high | Transistors, high | Model, low | Transistors, low |
|---|---|---|---|---|
| tt | 90.27 | 89.24 | 97.23 | 94.20 |
| slow | 89.39 | 88.28 | 95.10 | 92.47 |
| fast | 89.91 | 89.17 | 98.07 | 94.92 |

IM3 in dB below one tone, from bench model and bench im3 (extracted core). The high range agrees within 1.1 dB. The low range is 2.6 to 3.2 dB short of the transistors' distortion, and at tt and fast it lies just outside 3 dB. In the low range the first integrator's term and the buffer's are of the same size, so the low range shows an error in the buffer's term most. That term comes from a DC sweep and gave 104 dB at tt against about 100 dB from the unsettled two-tone run of the buffer, which points at the buffer's static cubic as the shortfall. No run has yet shown it.

**AC response changed by a cubic in the input branch's current.** Written as a current into g1 cubic in ib, the new term moved the model's corner at code 8 (bench model, tt) from 12.55 to 12.47 MHz in the high range and from 12.60 to 12.39 MHz in the low range, with its coefficient at zero as well. Written with pow(), or on a node of its own fed from ib, it lost the roll-off altogether. The cause, in OpenVAF or in ngspice's OSDI interface, was not found. The term is written on the feedback current through r2 and c1 (nodes g1 and v1), which leaves the AC response exactly as it was, as long as the linear r2 and c1 contribution stays written on its own.

**Block bench of OTA2 lost its operating point.** With the offset loop's degeneration resistor at a tenth of its length (the planted fault dropped_digit_rdeg, tt), the OTA2 block deck fell back to ngspice's transient operating point and the bench stopped. The deck loaded OTA2 with the whole offset-loop cell, whose integrator runs open there. OTA2 is now loaded with that cell's sense divider alone, four rppd units a side as drawn, and the bench completes with and without the fault. With the model's new terms, the fault applied to a copy gave a high-pass corner of 38.5 kHz at tt in both the model and the transistors (bench model), so model_fhp still catches it.

**Two readings of the model's IM3.** The model bench took its IM3 from an FFT of the last window, and make sweeps from a fit of both tones, the product, an offset and a slope. At tt the bench gave 90.40 and 97.39 dB where the sweep gave 90.7 and 98.0, because the offset loop's recovery after the tones' onset is a ramp across the window that the FFT spreads into the product's bin. Both now use the fit (nicbuf.model.im3_of_tones), and the bench gives 90.68 and 98.02 dB at tt.

## Front end

**gm/ID tables with the intrinsic gate charge only.** The operating point's cgg of PSP reads 3.7 fF for a 10 um, 0.13 um NMOS at gm/ID 10 where an AC run of the gate current gives 16.1 fF, so an fT from the tables read about 105 GHz instead of 24 GHz. gmid/gmid.sp now takes cgg from a 1 MHz AC run at every bias point, and a test compares the tables' fT at gm/ID 10 with |h21| of an AC run of one device of each type.

**Conversion 3.3 dB below the averaged-mixer estimate.** The first Gm stage had 4.6 mA a side, gm_n R1 of 0.3, 6 and 10 pF input capacitors, a 6 pF output capacitor and 64 um switches. A Gm-alone AC run into 31 Ohm predicted 14.4 mS, but a transient of the Gm stage, the mixer and both channels' buffers gave 9.88 mS (25.9 dB) at 11.1 mW (scratch run, tt). The buffer's input rises to 100 to 280 Ohm differential near the LO and its harmonics, with a peak at 1.6 GHz, so the commutated products find no low impedance there. In quick runs at a 30 MHz offset, 5 ps LO edges gained 6 %, 96 um switches 4.5 % and 2 pF across each channel 27 %. The mixer now has 4 pF across each channel and 96 um switches, the Gm stage larger coupling capacitors and gm_n R1 of 0.25, and the same bench gave 16.06 mS (30.1 dB) at 11.39 mW.

**Current of the review's estimate short.** The review asked for 3.5 to 4 mA a side with the share at the Gm output held at 0.73. In scratch AC sweeps into 31 Ohm the current delivered grew only about as the square root of the supply current, because the output capacitance and the drain-to-gate coupling grow with width: 58, 64 and 70 mS at 7.5, 9.25 and 11.3 mA in all. The stage runs at 4.75 mA a side.

**Output conductance from the source, not the devices.** With the 50 Ohm source the Gm stage's drains showed 32.5 mS and 1.74 pF differential, and with the pins held 9.9 mS and 0.96 pF (scratch AC, tt). The drain couples through Cgd into gates that the 50 Ohm source does not hold. Cross-coupled neutralizing capacitors took the conductance to 0.2 mS but cut the current into 31 Ohm by 15 %, so none are used.

**Gm mirror ratio off by a third.** The 1.55 um reference, sized as a slice at the NMOS width ratio of 351, ran the halves at 4.6 mA instead of 3.5 mA in the first AC run, because of the narrow device's higher threshold. The ratio is taken as the simulated 475.

**Baseband capacitors against the buffer's loop.** The 4 pF across each channel's inputs that the conversion needs sits where the channel's stability bench has the Norton source's 0.3 pF. The channel's stab bench with 1.3, 2.3 and 4.3 pF there gave pm_cb of 42.2, 36.8 and 31.0 degrees at tt (scratch copies of the bench), against 51.7 degrees with 0.3 pF. The capacitor stays, so that the conversion row holds, and the buffer's loop with the mixer as its source is an open point of the front end.

**LO converter chain without swing.** In the first LO generator the 25 % phases came from NOR drivers whose series PMOS were 40 um each, fed by a 1/2 um converter and two inverters. The NOR inputs only reached 0.6 to 1.22 V and no phase appeared (scratch runs at tt). The converter, AC-coupled to a 0.39 V CML swing at 2.6 GHz, had a gain of about 1.5, and the last inverter could not drive about 150 fF. Each phase is now a NAND with an output inverter, fed by a larger converter chain at fan-outs of 1.3 to 2.5.

**NAND pull-up too weak.** With 6 um NAND PMOS the phases ran at 48 % duty and overlapped by 90 ps, because the fall trigger had to charge the output inverter's gate and took about 100 ps. Wider NAND PMOS gave 23 to 29 %, and the output PMOS trims the duty (scratch runs at tt).

**Converter bias settling slowly.** Biasing the converters from one replica inverter through 10 kOhm left the duty drifting from 11 % to 29 % over 5 ns, because the replica's node settled with a time constant of about 1.2 ns after the divider's common mode fell at enable. A 3 kOhm bias resistor loaded the CML outputs through the coupling capacitors and halved their swing. Each converter now biases itself through 20 kOhm from its own output, behind a shared header, and the duty settles within a period once the divider runs.

**Clock bias slow to start.** vbclk, charging 130 fF of coupling capacitance from a 40 uA replica, took about 8 ns after en. An NMOS follower, on while en is low, now holds it near its working level, the replica current doubled to 80 uA and the clock bias resistors dropped to 3 kOhm, so vbclk settles within about 1 ns.

**Phases too slow for the larger mixer.** The LO drivers were first sized for two 40 um switches (about 140 fF a phase). Into the 96 um mixer (about 0.32 pF) the phases peaked at 0.96 V with a duty of 20.8 %, and bench lo reported that they never settle. The output inverter is now 24/36.8 um, the NAND 18/20 um and the last converter stage 10/20 um, which gives 24.94 % at tt and 24.86 % at fast (bench lo). The NAND stack moves the duty by about 1 % a micron and the output PMOS by 0.2 % a micron. Smaller drivers near 9.6 mW also reached 24 to 25 %, but their phases peaked at 1.10 V, and the drivers are sized for a peak of at least 1.14 V so that the switches keep their overdrive.

**No LO phases at slow.** At ss, 1.08 V, -20 C the converters' gain at 2.6 GHz is about 1, the NAND inputs stay between 0.15 and 0.8 V, and no phase forms (bench lo, slow). This is open.

**Every LO phase high while the divider waits.** From 0.45 ns after en until the divider toggles, every converter output rests high, so all four phases and every mixer switch are on together for 5.8 ns (bench lo, tt). The divider's latches sit balanced until the simulator's own asymmetry grows, so the 7.8 ns start-up is set by numerical noise rather than by the circuit. This is open.
