Design review
=============

The design review of the plan, made before design work, found the ten faults below. The table keeps
each finding, its failing case, its severity, the fix now in the design, and the run that covers it.
Figures are from the schematic at the typical corner (tt, 1.2 V, 27 C), each from
``signoff sim signoff/nicbuf.toml BENCH --corner tt`` with the bench named. Runs at the slow and fast
corners come from ``signoff run`` and are listed in the README. The crossings (ss at 1.32 V and
-20 C, ff at 1.08 V and 85 C) and mismatch beyond the offset bench are still to be run.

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
     - mfb's gate is shifted up from x by an rppd level shift bypassed with 15 pF, whose current
       comes from a replica so that it tracks vdd and the PMOS threshold. The plan's PMOS source
       follower was not used, because the gm/ID tables put it in deep weak inversion at 0.2 V.
     - bench oppoint: smallest vds - vdsat in nicbuf_cb is 129 mV (msource) at tt, 73 mV (msink)
       at slow and 76 mV (mshift) at fast.
   * - DR2
     - The zin budget counted one side, so zin reached 49 to 53 Ohm at fast.
     - blocks zin at fast
     - mcg at 9 mS and 0.13 um, mfb at 0.25 um for its transit frequency, 110 fF on mcg's gate for
       the loop's phase margin.
     - bench zin: 35.2 Ohm worst from 1 to 150 MHz at tt, 31.9 at slow, 39.1 at fast. pm_cb has
       no bench yet.
   * - DR3
     - PMOS range switches at 2vdd/3 have about 0.1 V of overdrive at ss, -20 C, 1.08 V, which moved
       zt_low and the trimmed f3db_low.
     - blocks zt_low, f3db_low
     - Each switch is sized at that corner for 2 % of its resistor unit (5 % below, for the vg level
       seen in the channel), and the low-range capacitor units for 3 Ohm. Trim-unit switches keep
       the low-range switch's time constant. Wells are tied to the vg end, rcm's switch sits at vdd.
     - bench oppoint in the low range prints each switch's on-resistance (1/gds). At slow: r3's
       5.54 Ohm (1.92 % of its unit), r2's 5.43, r4's 11.30 (1.96 %), rcm's 10.89 (1.89 %), and
       2.82 and 2.95 Ohm for the capacitor units of c1 and c2.
   * - DR4
     - rcm's current in the low range starved OTA2's output stage, so zt_low fell to 51.9 dBOhm at
       fast.
     - blocks zt_low
     - OTA2's low-range sinks are switched in by lo, so its output PMOS keeps 1.30 to 1.69 mA in
       both ranges.
     - bench zt prints the buffer's loss, 0.07 dB at tt (0.08 at slow, 0.06 at fast), and the rest
       against 2 kOhm, -0.06 dB (high) and -0.03 dB (low) at tt. r3's 1008 Ohm gives -0.07 dB of
       that, so the amplifiers and switches lose about 0.01 dB (high) and 0.04 dB (low). At slow
       and fast the rest follows rppd's 9 % spread.
   * - DR5
     - A single-stage OTA driving a resistor into vg1 gives a DC loop gain below one.
     - blocks fhp_low, pm_dcoc
     - nicbuf_dcoc integrates on 33 pF at a folded-cascode OTA's output and injects through a
       degenerated pair whose gain is raised by k in the low range.
     - bench zt: fhp 8.1 kHz in both ranges at tt, at most 8.8 kHz over the corners. pm_dcoc has
       no bench yet.
   * - DR6
     - The bank could not give both the planned ratio and steps of 3.5 %.
     - costs margin
     - cu is 3.7 % of cfix, the typical corner trims to code 6, and the trim routine clamps at 0
       and 15 and says so.
     - tests/test_trim.py (clamping and known filters); bench trim at tt trims to code 7 (high)
       and 6 (low).
   * - DR7
     - The biquad has a second DC state with every amplifier input low.
     - blocks startup
     - Each CMFB acts on its output stage's sinks, so with the outputs low the sinks turn off and
       rcm pulls the biquad up.
     - bench startup, from enable with every node at 0 V, both ranges: settled in 2.0 us at tt,
       2.3 us at slow and 1.8 us at fast.
   * - DR8
     - The IM3 budget added its parts in power, and the low-range product is close to the
       simulator's tolerance.
     - minor
     - The im3 bench sets vntol to 0.1 uV, below the products it measures (5.8 uV high and 1.0 uV
       low at tt). reltol stays at 1e-4, because at 1e-5 the operating point at slow no longer
       converged.
     - ``make dr8`` repeats im3 at tt with both tones 10 dB lower, outside CI (records in
       doc/runs). The product fell by 29.5 dB in the high range (5.76 to 0.194 uV) and by 29.1 dB
       in the low range (0.960 to 0.0335 uV), the slope of a third-order product.
   * - DR9
     - One two-tone transient takes minutes and six run in CI.
     - minor
     - The im3 bench saves only the outputs, and the planted fault aims at zt.
     - CI's own time, recorded in the closing note of each landing.
   * - DR10
     - With mfb's source at vdd, x reaches vg1 at fast.
     - blocks zin, zt, main at fast
     - The level shift of DR1 puts x at about 0.6 (vdd - vsg(mfb)).
     - bench oppoint: x is 383 mV and vg1 - x is 415 mV at tt, 272 and 455 mV at slow, 510 and
       365 mV at fast.
