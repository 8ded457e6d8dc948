Design review
=============

Two reviews shaped nicbuf. The review of the plan, made before design work, found DR1 to DR11,
and a second reading of the plan repeated DR11 as its one case. The review of the first channel
found DR12 to DR18 and the minor points at the end. Each table row keeps the failing case, its
severity, the fix now in the design, and the run that covers it.

Figures are from the CI run of commit 042903a on a clean clone: ``signoff run signoff/nicbuf.toml`` at the corners of the locked limits (tt is
1.2 V and 27 C, slow is ss at 1.08 V and -20 C with wcs passives, fast is ff at 1.32 V and 85 C
with bcs passives) and from ``signoff run signoff/crossings.toml`` at the crossings of the
specification's ranges (ss at 1.32 V and -20 C, ff at 1.08 V and 85 C, tt and ss at 1.08 V and
85 C, ss with bcs passives at 1.08 V and -20 C, ff with wcs passives at 1.32 V and 85 C). nicbuf_cb,
nicbuf_bias and nicbuf_ota1 are simulated from their extracted layouts, every other block from its
schematic. ``make crossings`` records every short bench at the crossings in doc/runs/crossings.txt.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - DR1
     - mfb's drain is the gate of mcg, so with both at 0.13 um mfb is in triode at every corner and
       the buffer's loop gain falls below one.
     - blocks zin, zt, main
     - mfb's gate is shifted up from x by an rppd level shift (DR11).
     - bench oppoint prints the smallest vds - vdsat of every block and names the device. The
       buffer keeps at least 50.8 mV (mfb at ss, 1.08 V, 85 C), 141 mV at tt over tt, slow, fast and the crossings.
   * - DR2
     - The zin budget counted one side, so zin reached 49 to 53 Ohm at fast.
     - blocks zin at fast
     - mcg at 9 mS and 0.13 um, mfb at 0.25 um for its transit frequency, 110 fF on mcg's gate for
       the loop's phase margin.
     - bench zin on the extracted buffer: 35.8 Ohm at tt, 32.8 at slow, 39.6 at fast and at most 46.2 at the crossings (ss, 1.08 V, 85 C). Bench stab: pm_cb 51.7, 51.4 and 52.3 degrees at tt, slow and fast, at least 50.0 at the crossings.
   * - DR3
     - PMOS range switches at 2vdd/3 have about 0.1 V of overdrive at ss, -20 C, 1.08 V, which moved
       zt_low and the trimmed f3db_low.
     - blocks zt_low, f3db_low
     - Each switch is sized at that corner for 2 % of its resistor unit (5 % below, for the vg level
       seen in the channel), and the low-range capacitor units for 3 Ohm. Wells are tied to the vg
       end, rcm's switch sits at vdd.
     - bench oppoint prints each switch's on-resistance in the low range. The capacitor units of c1 and c2 are 2.70 and 2.82 Ohm at slow against 3 Ohm, since the banks are sized at vg2's level there, and rcm's switch is at most 10.89 Ohm (ss, 1.08 V, 85 C) against 11.54, since it is sized at its hot corner. r4 is 11.54 Ohm at slow against 11.54.
   * - DR4
     - rcm's current in the low range starved OTA2's output stage, so zt_low fell to 51.9 dBOhm at
       fast.
     - blocks zt_low
     - OTA2's low-range sinks are switched in by lo, so its output PMOS keeps its current in both
       ranges.
     - bench zt: zt_low 52.98, 53.79 and 52.15 dBOhm at tt, slow and fast, 52.12 to 53.82 at the crossings, and its buffer loss (buffer_loss_low_db) 0.070, 0.084 and 0.063 dB.
   * - DR5
     - A single-stage OTA driving a resistor into vg1 gives a DC loop gain below one.
     - blocks fhp_low, pm_dcoc
     - nicbuf_dcoc integrates on 33 pF at a folded-cascode OTA's output and injects through a
       degenerated pair whose gain is raised by k in the low range.
     - bench zt: fhp_high 8.10, 8.33 and 7.72 kHz and fhp_low 8.03, 8.30 and 7.57 kHz at tt, slow and fast. Bench stab: pm_dcoc 90.3 to 90.4 degrees, 90.2 at least at the crossings.
   * - DR6
     - The bank could not give both the planned ratio and steps of 3.5 %.
     - costs margin
     - Replaced by the bank of DR16.
     - tests/test_trim.py (clamping, reach, known filters), bench trim.
   * - DR7
     - The biquad has a second DC state with every amplifier input low.
     - blocks startup
     - Each CMFB acts on its output stage's sinks, so with the outputs low the sinks turn off and
       rcm pulls the biquad up.
     - bench startup from enable with every node at 0 V, both ranges: 4.8, 5.9 and 4.3 us at tt, slow and fast, at most 5.5 us at the crossings, with the buffer's
       level shift settled (DR12).
   * - DR8
     - The IM3 budget added its parts in power, and the low-range product is close to the
       simulator's tolerance.
     - minor
     - The im3 bench sets vntol to 0.1 uV, below the products it measures. reltol stays at 1e-4,
       because at 1e-5 the operating point at slow no longer converged.
     - ``make dr8`` repeats im3 at tt with both tones 10 dB lower, outside CI (records in
       doc/runs, made on the schematic of the first channel). The product fell by 29.5 dB in the
       high range and 29.1 dB in the low range, the slope of a third-order product.
   * - DR9
     - One two-tone transient takes minutes and six run in CI.
     - minor
     - The im3 bench saves only the outputs, the planted faults aim at zt and at the drawn cell's
       LVS, and the extracted cells are simulated with their fingers joined (layout/merge.py).
     - CI's own time, recorded in the closing note of each landing.
   * - DR10
     - With mfb's source at vdd, x reaches vg1 at fast.
     - blocks zin, zt, main at fast
     - The level shift of DR11 puts x at about 0.6 (vdd - vsg(mfb)).
     - bench oppoint: x and vg1 - x are 396 and 404 mV at tt, 281 and 436 mV at slow, 527 and 358 mV at fast, and at least 282 and 327 mV at the crossings.
   * - DR11
     - A PMOS source follower can't give the shift. At ss, -20 C and 1.08 V its own vsg of 0.6 V
       puts x below ground, and held to 0.25 V it sits far below threshold.
     - blocks zin, zt, noise
     - An rppd level shift (40 bent legs, 960 kOhm) carries a replica current (vdd - vsg)/R from a
       PMOS source into x and is bypassed by 15 pF of MIM. The source is 2.4 by 16 um because the
       two halves' shifts set the buffer's input offset (DR17).
     - bench oppoint (x window above), bench noise 15.9, 14.4 and 17.7 pA/rtHz at tt, slow and fast, bench stab pm_cb 51.7, 51.4 and 52.3 degrees at tt, slow and fast, at least 50.0 at the crossings.

The second reading of the plan had one case, that a PMOS source follower can't give the buffer's
0.15 to 0.25 V shift at ss, -20 C and 1.08 V. It is DR11, and the resistor shift of the first cut
already handled it.

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - DR12
     - The start-up bench judged only the outputs, while the level shift charged through 975 kOhm
       and 15 pF and left the buffer's loop open for about 20 us.
     - wrong figure for startup
     - A pulse of 3.5 to 6.5 us from enable, timed by a current into 2.4 pF, switches in twenty
       copies of the shift source and a twentieth of the shift resistor, so the shift settles with
       a time constant of about 0.7 us. The bench also requires the shift of each side within
       50 mV of its settled value.
     - bench startup prints both settling times: the outputs 2.0 to 2.3 us at tt, slow and fast, the shift
       4.3 to 5.9 us.
   * - DR13
     - The bias generator's cascode mrefc was 13 mV below vdsat at tt and 88 mV at fast.
     - margin
     - The master is a diode-connected mrefc on mref, with rcas feeding a separate diode at a
       fifth of ibias. Every output is a count of one 2 uA finger.
     - bench oppoint, margin_bias_mv: 117.7, 87.3 and 68.3 mV at tt, slow and fast, at least 67.1 mV at the crossings.
   * - DR14
     - The level-shift resistors were single rppd bars of 1.9 mm.
     - blocks the layout
     - Bent rppd of about 47 um a leg (rshift 40 legs, rreplica 16, rfast 2), with the schematic
       written as the PCell draws them.
     - DRC and LVS of nicbuf_cb in ``signoff run signoff/nicbuf_cb.toml``.
   * - DR15
     - msource was 43 mV above vdsat at ss, 1.08 V, 85 C, and zin rose to 45 Ohm there.
     - margin, zin
     - msource at gm/ID 7 (60 fingers of 6.69 um), rshift re-trimmed so that msink and mfb share
       the margin at that crossing.
     - crossings ss_low_hot and tt_low_hot: headroom 50.8 mV (ss) and 59.7 mV (tt), zin 46.2 and 45.1 Ohm on the extracted buffer.
   * - DR16
     - At ss with bcs passives the low range trimmed to code 15 and reached 12.371 MHz at 85 C and
       1.08 V.
     - margin, f3db_low
     - A bank with 6.1 % steps reaches mid-code corners of 9.1 to 16.4 MHz with a code spare at
       each end, and nicbuf.trim predicts the corner from the bank as drawn. The low range's drift
       came from OTA1's output stage driving 150 Ohm, so it runs at 1.4 mA now.
     - crossings rows f3db_high and f3db_low with 0.15 MHz to spare: 12.87 to 13.14 MHz (high) and 12.63 to 12.95 MHz (low) at ss with bcs passives, 13.19 to 13.45 MHz and 13.05 to 13.29 MHz at ff with wcs passives (codes 12 and 13 at the first, 3 in both ranges at the second).
   * - DR17
     - The offset loop's correction came near the end of its injection range in one mismatch draw.
     - margin, offset
     - The cause was the buffer's input offset, which drives current through the source's
       1 kOhm. The level-shift source is sixteen times larger, and the low range switches in
       thirty more injection units a side.
     - bench offset, rows injection_high and injection_low (3 sigma of 30 draws within a third
       of the range): at 3 sigma 16.7, 17.9 and 16.1 % (high) and 9.3, 10.0 and 9.5 % (low) at tt, slow and fast, and 24.2 and 17.4 % over 200 draws at tt (make mismatch, recorded before the gate drivers were added, which changed the order of the fixed-seed draws).
   * - DR18
     - The buffer's sources and sinks differed by about 20 uA a side at slow and fast, which entered
       the TIA.
     - technique
     - The sources' master takes its current from the sink master, and a servo trims it from
       single-finger copies of a source, mcg and sink a side.
     - bench oppoint, row tia_current: at most 0.27 % at tt, slow and fast and 0.30 % at the crossings of the 600 uA bias. Bench stab, pm_servo: 58.4 to 65.5 degrees, at least 61.2 at the crossings.

Minor points of that review:

- The cross-coupled load pairs cancel a share of their first stage's conductance that the
  operating point sets, not a width ratio, and the comments now say so. Bench oppoint prints the
  share, and rows share_ota1 and share_ota2 hold every one of 30 mismatch draws at tt below 0.8
  (at most 0.589 and 0.679).
- The idle trim units' plates are held at vss by a small NMOS on each switch's gate.
- The trim bench fails when ngspice falls back to a transient operating point, as do the stab and
  oppoint benches.
- rcm's switch was 12.05 Ohm at ss, 1.08 V, 85 C, against its 11.54 Ohm budget. It is now sized
  at that crossing and reads 10.89 Ohm there (bench oppoint).

Review of the gate drivers, the decoder's flow and the model
------------------------------------------------------------

The gate drivers between the decoder and the switch arrays, the decoder's path from RTL through
the OpenROAD flow, and the Verilog-A model changed the plan, so they were reviewed the same way.
The reviewer worked the states with en low, power-up with en low (2 us and 20 ns supply ramps),
a range change while the channel runs, supply and driver coupling into vg1, the drivers' static
current, the constraints and the model's pins, in scratch decks at ss, tt and ff. No case blocks
a row. Found sound, with the figure that shows it: with en low every switch is off and every
idle plate held at vss whatever range and trim are; during a 20 ns supply ramp the largest bank
switch vsg is 0.25 V and no idle plate rises above its vg node; on a range change at ss and ff
every node recovers within 0.14 us, the disturbance is common mode and no junction at vg1 is
forward biased by more than 68 mV; supply coupling into vg1 is common mode (27 uA/V a side at
1 MHz) because the p and n banks share their gate nets; the drivers draw at most 1.1 uW at ff,
85 C, 1.32 V. A committed bench of a range change under a tone later showed what these scratch
decks had not: the output took 240 ns at tt and 442 ns at slow to settle within 1 % and idle
plates passed vss by 0.31 to 0.34 V. The plates are now held at vg and the range switches open
after the banks' (doc/notes.md), and bench range_change holds settling, common mode, rails and
gate voltages as rows at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - RR1
     - The constraints counted each driver input at 4.7 fF, where a full swing takes 5.7 to
       6.3 fF at 0.13 um.
     - minor
     - Loads of 6.3 fF a driver: 0.033 pF on each trim output and 0.124 pF on lob.
     - bench flow: no violation, 17.19 ns of setup and 0.234 ns of hold slack, no max-capacitance
       or max-transition violation (rows flow_max_cap and flow_max_slew), and the routed netlist
       unchanged (row ctrl_netlist).
   * - RR2
     - The range network's lob rose in 2.09 ns at ss, -20 C, 1.08 V against the 2 ns that its
       driver was sized for.
     - minor
     - The sizing script's PMOS drive figure is 138 uA/um, and every PMOS last stage is 5 % wider.
     - scratch transient of the decoder, drivers, banks and range network at that corner: 1.99 ns.
       zt and trim at tt unchanged to the printed digit.
   * - RR3
     - The model read the low-range trim units from tb and never read its ltb pins, so a slip on
       an ltb path could not move it.
     - minor
     - The model takes the low-range trim units from ltb3 to ltb0.
     - bench logic, whose co-simulation drives the model's ltb pins from the RTL.

Review of the front end
-----------------------

The plan of the I/Q front end (doc/frontend.md) was reviewed before any of its circuits by a
reviewer who got only the specification and that plan. The reviewer worked its cases in scratch
ngspice decks with the kit's models (single devices, a stand-in LO chain, the Gm stage's DC and
two-tone response) and by hand, and found FE1 to FE9. Each fix below is in the plan as built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - FE1
     - CMOS AND gates and inverters cannot make 25 % phases at 2.6 GHz at ss, 1.08 V, -20 C (FO4
       of 90 ps against a 96 ps phase, no phase formed in the reviewer's deck), and at tt a
       fan-out-2 chain gave 23.1 % and 18.0 % with peaks of 1.13 and 1.01 V.
     - blocks lo duty, gain, phase error
     - Each phase is a NAND of two adjacent converted divider outputs followed by an output inverter sized for the 96 um switches, and the rise of each phase and the fall of the next come from complementary edges of the same CML pair. The slow corner is still open: the converters have a gain of about 1 at 2.6 GHz there.
     - bench lo into the mixer itself: duty 24.94 % for every phase and a phase error of 0.002 degrees at tt, 24.86 % at fast; at slow no phase forms (signoff/pending).
   * - FE2
     - The gain budget did not add up: the planned bias gives G = 59 mS a side and an output share
       of 0.73, which is 25.8 dB at tt, 3.7 dB short of the row.
     - blocks gain
     - The Gm stage runs at 4.75 mA a side with gm_n R1 of 0.25 and larger coupling capacitors, the switches are 96 um, and 4 pF across each channel's inputs catch the commutated products that the buffers' input leaves near the LO.
     - bench iq: 27.52 dB (high range) and 14.55 dB (low range) at tt with the LO generator, short of the rows by 2 dB and listed in signoff/pending. With ideal 25 ps LO edges the same Gm stage and mixer gave 30.1 dB (scratch block run).
   * - FE3
     - A 40 um switch's on-resistance rises steeply with the buffers' input level x: 35 Ohm at
       x = 0.35 V at tt, 81 Ohm at ss, 1.08 V, -20 C and 235 Ohm at x = 0.45 V there.
     - blocks gain and IIP3 at ss
     - The switches are sized at the channel's x of 0.396 V at tt (18 Ohm each). Their resistance at ss is not yet worked.
     - bench iq at tt; slow and fast of the front end are listed in signoff/pending.
   * - FE4
     - The channel's own IM3 (85 to 90 dB below a 50 uA tone) refers to an intercept of about 0
       to +6 dBm at the front end's input, because the +13 dBm row puts 0.6 to 1 mA a tone into
       each channel, 12 to 20 times what the channel was verified at.
     - blocks IIP3
     - None in this stage. The IIP3 row is listed unmet with its figure, and the Gm stage's own intercept of +16.6 dBm (into a resistive stand-in for the mixer, scratch run) shows that the channels set it.
     - bench iip3 on the model: +3.9 dBm at tt. make iip3-full runs the whole front end on transistors outside CI.
   * - FE5
     - Under the 120 MHz blocker at the row's level the RF node swings 73 mV at tt and 110 to
       170 mV at ss, comparable to the switches' overdrive there.
     - margin, IIP3 at ss
     - None in this stage.
     - not run; part of the slow corner's work in signoff/pending.
   * - FE6
     - With the LO running ngspice takes 1.74 ps steps and 12 us a device a step, so 500 ns of the
       whole front end take about 50 minutes and a two-tone run about 82.
     - blocks CI's time
     - CI takes the conversion from a transient of the Gm stage, LO generator, mixer and the two channels' buffers (the biquads' transimpedance from an AC run), the noise figure from .noise, and IIP3 from the model. The whole front end on transistors runs as make iq-full and make iip3-full.
     - CI's own time, recorded in the closing note; doc/runs/iq_full_tt.txt.
   * - FE7
     - I and Q toggle on opposite input edges, so the phase error follows the 5.2 GHz input's duty:
       1 % of duty error gives 1.8 degrees against the 1 degree row.
     - margin, phase error
     - None in this stage. The benches drive the LO input at 50 % duty.
     - bench iq: phase error 0.0003 degrees and gain imbalance 0.0004 dB at tt without mismatch. No mismatch run of the front end has been made.
   * - FE8
     - The power sums were wrong and the LO generator's current low: the switch gates alone take
       2.1 mW at 1.2 V.
     - minor
     - The sums are corrected in doc/frontend.md. The LO generator takes 11.1 mW into the 96 um switches and the Gm stage 11.4 mW, so the power row is listed unmet.
     - bench power: 44.5 mW (high range) and 48.5 mW (low range) at tt.
   * - FE9
     - A CML clock pair fed from a self-biased CMOS buffer has no tail headroom at ss, 1.08 V,
       -20 C, and a static clock offset can hold a divider latched.
     - margin, lo start-up
     - The clock pairs are AC-coupled through 50 fF to their own replica bias (vbclk), which an NMOS follower holds near its level while en is low.
     - bench lo with the input running before en: 7.8 ns at tt. Scratch runs of the same bench: input starting 5 ns after en, 10.3 ns; input stopped, every phase low after 8 ns and no latch.

Found sound by the same review: the mixer's current conversion of sqrt(2)/pi, the 1.5 MHz
coherent window of the two-tone test, the Gm stage's headroom at 1.08 and 1.2 V, and the kit's
device figures (fT, gate capacitance per um) that the plan used. Not worked by the review: the
noise figure, the charge that moves between the channels through the RF node, any real divider
design, and the ff corner.
