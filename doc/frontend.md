# nicbuf_iq front end

nicbuf_iq is the I/Q downconverter around two nicbuf channels for LTE at 2.6 GHz. A differential current-reuse transconductor (Gm stage) turns the RF voltage into a current, a passive quadrature mixer of sg13_lv NMOS switches, driven by four 25 % LO phases, commutates that current into the I and Q channels, and each channel's current buffer holds the mixer's baseband side at a low impedance, so the transmit-leakage blocker 120 MHz away leaves little voltage at the Gm stage's output. The LO phases come from a divide-by-2 of a differential 5.2 GHz input. Only sg13_lv MOS, rppd and cap_cmim are used, as in the channel, and the channel's circuits and its locked rows are the channel's own. The front end is built and judged at the typical corner first (1.2 V, 27 C), and the slow and fast corners of the channel's limits follow.

```
                      10 pF                   mixer (8 x 96 um NMOS)
 rfp/rfn -> Gm stage --||-- rf+/rf- --+--[lo0]--> I channel inp/inn --> outip/outin
 (100 Ohm)  current reuse             +--[lo90]-> Q channel inp/inn --> outqp/outqn
                                      +--[lo180]> I channel inn/inp       4 pF across
                                      +--[lo270]> Q channel inn/inp       each channel
 lop/lon (5.2 GHz) -||- CML divide-by-2 (I, Q) -> converters -> NAND + inverter per phase -> lo0..lo270
 ibias -> nicbuf_iqbias: 10 uA to each channel, the Gm stage's and the LO generator's references
 en, range, trim3..0 -> both channels; en also starts the Gm stage, the LO generator and the bias
```

## Interface

| Pin | Direction | Function |
|---|---|---|
| rfp, rfn | in | differential RF input, 2.6 GHz band, from a 100 Ohm differential source (a 50 Ohm port behind its balun), AC-coupled inside |
| lop, lon | in | differential LO input at 5.2 GHz, 0.3 V peak a side from 50 Ohm (the level of the lo bench), AC-coupled inside. The phases' duty depends on this level, and a weaker drive fails. |
| outip, outin | out | I channel output to its ADC, 1 pF a side |
| outqp, outqn | out | Q channel output to its ADC, 1 pF a side |
| vdd, vss | supply | 1.08 to 1.32 V for the channels. The LO generator fails at 1.08 V (see the open points). |
| ibias | in | 10 uA bias current, flowing into the pin |
| en | in | 1 turns the front end on |
| range, trim3 to trim0 | in | shared by both channels, as in the channel |

Conversion gain is v(outip, outin) over v(rfp, rfn) at the pins, for a tone 3 MHz above the LO, and likewise for Q. Input power in dBm is that of the differential voltage at the pins in 100 Ohm, (v_pk)^2/(2 x 100 Ohm), as for a matched input. The Gm stage has no on-chip termination, so the pins see the source's open-circuit voltage less the divider that the coupling and gate capacitances form with the source.

## Blocks

| Cell | File | Job | Power at tt |
|---|---|---|---|
| nicbuf_iq | circuits/nicbuf_iq.sp | top level: nicbuf_rf and two nicbuf | |
| nicbuf_rf | circuits/rf.sp | Gm stage, LO generator, mixer and their bias, wiring only | |
| nicbuf_gm | circuits/gm.sp | current-reuse transconductor, both halves, coupling capacitors into the mixer | 11.4 mW |
| nicbuf_lo | circuits/lo.sp | CML divide-by-2, converters and the four phase drivers | 11.1 mW |
| nicbuf_mixer | circuits/mixer.sp | eight NMOS switches and a capacitor across each channel's inputs | none |
| nicbuf_iqbias | circuits/iqbias.sp | cascoded mirrors of ibias for the two channels, the Gm stage and the LO generator | 0.04 mW |
| nicbuf | circuits/nicbuf.sp | the channel, two instances | 11.4 to 13.2 mW each |

**Gm stage.** Each side is an NMOS of 544 um with 4 Ohm of rppd degeneration and a PMOS of 1019 um, both at 0.13 um and gm/ID 13, sharing 4.75 mA. Both gates are driven from the same RF pin through their own MIM capacitors (10 pF to the NMOS, 15 pF to the PMOS), so 0.95 of the pin voltage reaches them. The NMOS gate is biased from a 1.55 um slice of itself through 20 kOhm, and the mirror ratio is the simulated 475, not the width ratio of 351, because the narrow slice has a higher threshold. The PMOS gate is tied to the output through 20 kOhm, so at DC the PMOS carries the NMOS current and the output settles at 0.69 V. gm_n R1 is 0.25. The side transconductance is 97 mS with the outputs held and 80 mS into the mixer's time average, and 10 pF carries the current into the mixer, so no DC flows between the Gm stage and the channels.

**Mixer.** Each RF node reaches four baseband inputs through four switches of 96 um by 0.13 um, one for each LO phase. In phase 0 rf+ goes to the I channel's inp and rf- to its inn, in phase 180 the other way round, and phases 90 and 270 do the same for Q. A switch is 18 Ohm with the channel's input at 0.40 V (tt). The buffers' input impedance rises to 100 to 280 Ohm near the LO and its harmonics, so the commutated products found no low impedance there, and a 4 pF MIM across each channel's inputs shorts them. It raised the conversion by 27 % in a 30 MHz-offset block run, and it costs the buffer's loop margin (see Open points).

**LO generator.** The 5.2 GHz input is AC-coupled through 50 fF straight onto the clock pairs of two CML latches, which are biased from a replica (vbclk) through 3 kOhm, so no static offset of an input buffer can hold the divider. The latches have 1.5 kOhm rppd loads and 400 uA tails and give I and Q at 2.6 GHz with a 0.6 V swing. Each of the four divider outputs drives its own converter, a self-biased inverter AC-coupled through 50 fF, and two inverters. Each phase is a NAND of two adjacent converted outputs followed by an output inverter, and the rise of each phase and the fall of the next come from complementary edges of the same CML pair, so the four duties stay equal. With en low the tails, the converters' supply and the mirrors are cut and every phase sits at vss.

**Bias.** nicbuf_iqbias copies the channel's cascoded NMOS master and feeds a cascoded PMOS master, whose four cascoded outputs source 10 uA into each channel's ibias, the Gm stage's reference and the LO generator's reference. The outputs sit 1.3 % low from 0.3 to 0.8 V. With en low the bench current is shunted and every output is off.

## Operating points at tt

| Node | Level | Set by |
|---|---|---|
| Gm output | 0.69 V | the PMOS's DC feedback |
| rf+, rf- | x of the connected channel | the switches, through whichever phase is on |
| x (channel inputs) | 0.396 V | each channel's mfb and level shift |
| LO phases | vss to vdd | the output inverters |

## Figures at tt

From `signoff run signoff/iq.toml` in a run of .ci/run on a clean clone of commit 6ee62d1 (schematic of the front end's blocks, the channel's buffer, bias and OTA1 extracted, other channel blocks schematic). The gain with ideal 25 ps LO edges in place of the LO generator was 30.1 dB in a scratch block run, so the 2 dB that the gain rows miss are lost to the LO generator's slower phases, which peak at 1.16 V.

| Row | Limit | tt | Unit |
|---|---|---|---|
| gain_high | at least 29.5 | 27.52 | dB |
| gain_low | at least 16.4 | 14.55 | dB |
| imbalance | at most 0.2 | 0.0004 | dB |
| phase_error | at most 1 | 0.0003 | deg |
| nf | at most 10 | 7.208 | dB |
| nf_stretch | at most 8 (stretch) | 7.208 | dB |
| iip3 | at least 13 | 3.921 | dBm |
| iip3_stretch | at least 16 (stretch) | 3.921 | dBm |
| power | at most 30 | 44.43 to 48.41 | mW |
| lo_startup | at most 50 | 7.805 | ns |
| lo_duty_min | at least 24 | 24.94 | % |
| lo_duty_max | at most 26 | 24.94 | % |

The conversion of a current-driven 25 % mixer from the RF current to the baseband current is sqrt(2)/pi = 0.45 at the fundamental, and a side sees half the differential input, so the gain is zt x 0.45 x G/2 x eta for a side transconductance G and a share eta of the Gm stage's current that reaches the mixer. The row's 29.5 dB with the channel's 2 kOhm takes G x eta of about 66 mS, which the Gm stage gives at 9.5 mA.

The power row can't be met with the channels as they are. The two channels alone draw 22.8 mW (high range) and 26.4 mW (low range) at tt, which leaves 7.2 and 3.6 mW for the Gm stage and the LO generator, while the gain row alone needs about 11 mW of Gm stage.

IIP3 is set by the channels more than by the Gm stage. The Gm stage alone reaches +16.6 dBm into a resistive stand-in for the mixer, while the row's level puts 0.6 to 1 mA a tone into each channel, 12 to 20 times the 50 uA at which the channel's own IM3 row holds.

## Benches

signoff/iq.toml holds the front end's own rows, with the three corners of the channel's locked limits, each row judged at tt in this first stage. The whole front end runs at 1.7 ps a step with the LO running, which makes 500 ns of it about 50 minutes, so the rows in CI come from parts of it and the whole front end runs outside CI.

| Bench | What runs | Rows |
|---|---|---|
| iq | Gm stage, LO generator, mixer, bias and both channels' buffers (with their bias generators) on transistors, buffers' outputs held at 2vdd/3, tone 3 MHz above the LO for one period after 50 ns; the channel's transimpedance at 3 MHz from an AC run with the current driven into its inputs | gain_high, gain_low, imbalance, phase_error |
| nf | .noise of the Gm stage at 2.6 GHz into the mixer's time average (35 Ohm switch and half the buffer's 35 Ohm a side), with and without the source's noise, and the channel's input noise at 3 MHz | nf (an estimate) |
| iip3 | the Gm stage on transistors into the mixer's time average, the mixer's fundamental as an ideal multiplier, and the channel's Verilog-A model with parameters from its block runs at the same corner, tones at -20 dBm of open-circuit source | iip3 (on the model) |
| power | the whole front end on transistors, LO running, both ranges | power |
| lo | nicbuf_lo into the mixer's gates, started by en with the input running | lo_startup, lo_duty_min, lo_duty_max |

The noise figure counts the 100 Ohm source's noise in both sidebands of the LO's fundamental as the reference, and the rest of the source's folded noise, the Gm stage's and the channel's as added noise. For white noise a 25 % mixer folds half of the RF power into baseband, against 2 x 0.45^2 for the two sidebands of the fundamental. The switches' own noise is not counted.

`make iq-full` runs the whole front end on transistors (benches/long.toml, bench iq_full) with the tone 3 MHz above the LO in each range, and `make iip3-full` with the two blockers and a small tone at 4.5 MHz for the gain. Both record their output in doc/runs. The record of `make iq-full` on commit 6ee62d1 (doc/runs/iq_full_tt.txt, about 105 minutes a range while other runs shared the machine) gives 27.54 dB in the high range and 14.57 dB in the low range at the channels' outputs, within 0.02 dB of the iq bench, with an imbalance of 0.004 dB and a phase error of 0.05 degrees. `make iip3-full` has not yet finished a run.

## Open points

- The buffer's loop margin with the mixer as its source is not shown. The channel's stability bench with 1.3, 2.3 and 4.3 pF across its inputs in place of the Norton source's 0.3 pF gives pm_cb of 42.2, 36.8 and 31.0 degrees at tt (scratch copies of the bench), against 51.7 degrees with 0.3 pF. Through an on switch the channel also sees the Gm stage's output and the coupling capacitor.
- The LO generator makes no phase at 1.08 V, at tt as well as at ss, because the converters' gain at 2.6 GHz falls with the supply. At tt a little above 1.08 V its duty is below the 24 % row. It has been shown to work only at tt, 1.2 V, and at the fast corner, 1.32 V and 85 C, where bench lo gave 24.86 %.
- During start-up a phase can stay high for about 5 ns before the divider toggles, so a mixer switch conducts then.
- I/Q phase error follows the 5.2 GHz input's duty, since I and Q toggle on opposite input edges (FE7). No mismatch run of the front end has been made.
- Slow and fast corners of every row, the RF node's swing under the blocker at ss (FE5) and the switches' on-resistance at ss (FE3) are not run.
