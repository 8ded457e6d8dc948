# nicbuf datasheet

nicbuf is one differential receive-baseband channel for a SAW-less LTE receiver on IHP SG13G2. A regulated common-gate current buffer takes the output current of a passive mixer at a low impedance, and a Tow-Thomas biquad turns it into a voltage for the ADC with a second-order Butterworth response at 13 MHz. The transimpedance is 66 dBOhm in the high range and 53 dBOhm in the low range. An integrator loop cancels the output offset, and a binary MIM bank trims the corner frequency. Only sg13_lv MOS, rppd and cap_cmim are used, and the channel runs from 1.08 to 1.32 V over -20 to 85 C.

```
            +--- injection (x k in the low range) <-- offset integrator <-----+
            |                                                                 |
 inp/inn -> buffer -> vg1 -> ota1 -> v1 -> r4 -> vg2 -> ota2 -> outp/outn ----+--> ADC, 1 pF
 (Norton)   |         ^  r2, c1 (v1 to vg1)     c2 (v2 to vg2)      |
            |         +------------- r3, crossed -------------------+
            |         +-- rcm from vdd sets vg1 at 2vdd/3
 bias: ibias -> 20 uA to each block, vcm1 = 2vdd/3, vcm2 = vdd/2
 decoder: en, range, trim3..0 -> gate drivers -> range and trim switches
```

Each side of the buffer is a common-gate NMOS whose source is held by a PMOS common-source stage through a resistor level shift, so the input node stays low in impedance and clears the supply when slow and cold. PMOS sources feed the common-gate drains, and a servo ties their current to the sinks', so no bias current enters the biquad. Every loop resistor is divided by k = 4.467 and every capacitor, trim units included, multiplied by k in the low range, which keeps the corner and Q in both ranges.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential current input, the buffer's input nodes |
| outp, outn | out | differential output to the ADC, common mode at vdd/2 |
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 10 uA bias current, flowing into the pin |
| en | in | 1 turns the channel on (raise it after the supply for the stated start-up time), 0 powers it down |
| range | in | 1 selects the high range (66 dBOhm), 0 the low range (53 dBOhm) |
| trim3 to trim0 | in | corner-trim code, binary, trim3 is the MSB, 8 is mid-code |

The logic pins are CMOS levels of the supply. With en low the bias generator and every switch are off, whatever range and trim are. A higher trim code adds capacitance and lowers the corner. The code acts in both ranges, since the low range switches its own trim units with the same code.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Bias current | 10 uA into ibias |
| Source | Norton, 1 kOhm in parallel with 0.3 pF, floating between inp and inn |
| Load | 1 pF from each output to vss |
| Input common mode | set by the buffer, 0.28 to 0.53 V over the corners and crossings |
| Output common mode | vdd/2, held by common-mode feedback |
| Signal | 50 uA peak per tone for IM3, two tones at 61.5 and 120 MHz |

## Results

Every figure below is from a run of .ci/run on a clean clone of commit 6ee62d1, `signoff run signoff/nicbuf.toml`, printed by `python3 doc/results.py --datasheet`. The source column says what was simulated. The channel rows come from the extracted layouts of the current buffer, the bias generator and the first OTA (Magic, capacitance only) and from the schematics of the other blocks, with estimated wire loads, in ngspice 45 with the kit's models. tt is 1.2 V and 27 C, slow is ss at 1.08 V and -20 C with rppd and MIM at wcs, and fast is ff at 1.32 V and 85 C at bcs. Where a row is judged at several supplies and temperatures, in both ranges or over 30 mismatch draws, the cell gives the range of values, and mean and 3 sigma rows give mean minus and plus three sigma. The trimmed corners (f3db_high, f3db_low) are set at 1.2 V and 27 C for each process corner and held at 1.08 and 1.32 V and at -20 and 85 C. startup is timed from en rising after the supply is up. Rows after flow_hold are the project's own.

| Row | Limit | tt | slow | fast | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| zt_high | 65 to 67 | 65.97 | 66.74 | 65.15 | dBOhm | extracted core, other blocks schematic | zt |
| zt_low | 52 to 54 | 52.97 | 53.78 | 52.14 | dBOhm | extracted core, other blocks schematic | zt |
| fhp_high | at most 20 | 7.969 | 8.245 | 7.582 | kHz | extracted core, other blocks schematic | zt |
| fhp_low | at most 20 | 8.012 | 8.289 | 7.547 | kHz | extracted core, other blocks schematic | zt |
| f3db_high | 12.35 to 13.65 | 12.53 to 12.83 | 13.16 to 13.51 | 12.74 to 13.03 | MHz | extracted core, other blocks schematic | trim |
| f3db_low | 12.35 to 13.65 | 13.01 to 13.29 | 13.01 to 13.32 | 12.72 to 12.97 | MHz | extracted core, other blocks schematic | trim |
| f3db_mid_high | reported (stretch) | 12.53 to 12.83 | 10.28 to 10.55 | 15.6 to 15.95 | MHz | extracted core, other blocks schematic | trim |
| f3db_mid_low | reported (stretch) | 12.45 to 12.72 | 10.19 to 10.46 | 15.57 to 15.82 | MHz | extracted core, other blocks schematic | trim |
| zin | at most 50 | 35.93 | 32.89 | 39.79 | Ohm | extracted core, other blocks schematic | zin |
| im3_high | at least 60 | 88.81 | 87.83 | 88.75 | dB | extracted core, other blocks schematic | im3 |
| im3_low | at least 60 | 94.04 | 92.21 | 94.82 | dB | extracted core, other blocks schematic | im3 |
| noise | at most 30 | 15.89 | 14.44 | 17.74 | pA/rtHz | extracted core, other blocks schematic | noise |
| offset_high | -20 to 20, mean and 3 sigma | -2.698 to 2.894 | not run | not run | mV | extracted core, other blocks schematic | offset |
| offset_low | -20 to 20, mean and 3 sigma | -2.673 to 2.857 | not run | not run | mV | extracted core, other blocks schematic | offset |
| power | at most 16 | 11.41 to 13.21 | not run | not run | mW | extracted core, other blocks schematic | power |
| im3_high_stretch | at least 70 (stretch) | 88.81 | 87.83 | 88.75 | dB | extracted core, other blocks schematic | im3 |
| im3_low_stretch | at least 70 (stretch) | 94.04 | 92.21 | 94.82 | dB | extracted core, other blocks schematic | im3 |
| noise_stretch | at most 20 (stretch) | 15.89 | 14.44 | 17.74 | pA/rtHz | extracted core, other blocks schematic | noise |
| main_tt | 65 to 67 | 65.97 | not run | not run | dBOhm | extracted core, other blocks schematic | main |
| main | 65 to 67 | 65.97 | 66.74 | 65.14 | dBOhm | extracted core, other blocks schematic | main |
| pm_cb | at least 45 | 51.67 | 51.43 | 52.33 | deg | extracted core, other blocks schematic | stab |
| pm_ota1 | at least 45 | 60.56 | 58.52 | 61.78 | deg | extracted core, other blocks schematic | stab |
| pm_ota2 | at least 45 | 49.82 | 50.09 | 50.13 | deg | extracted core, other blocks schematic | stab |
| pm_cm1 | at least 45 | 85.65 | 86.83 | 82.17 | deg | extracted core, other blocks schematic | stab |
| pm_cm2 | at least 45 | 64.74 | 66.39 | 63.59 | deg | extracted core, other blocks schematic | stab |
| pm_dcoc | at least 45 | 90.26 | 90.25 | 90.33 | deg | extracted core, other blocks schematic | stab |
| pm_cmdc | at least 45 | 86.87 | 87.32 | 86.37 | deg | extracted core, other blocks schematic | stab |
| startup | at most 200 | 4.795 to 4.816 | 5.92 | 4.346 to 4.347 | us | extracted core, other blocks schematic | startup |
| model_zt | at most 0.5 | 0.0437 | 0.0177 | 0.0569 | dB | model, parameters from block runs | model |
| logic_bench | at most 0 | 0 | not run | not run | count | RTL in Icarus, and the model | logic |
| logic_reset | at most 0 | 0 | not run | not run | count | RTL in Icarus, and the model | logic |
| flow_violations | at most 0 | 0 | not run | not run | count | routed netlist | flow |
| flow_setup | at least 0 | 17.19 | not run | not run | ns | routed netlist | flow |
| flow_hold | at least 0 | 0.2338 | not run | not run | ns | routed netlist | flow |
| headroom | at least 50 | 99.47 | 59.72 | 67.7 | mV | extracted core, other blocks schematic | oppoint |
| tia_current | at most 1 | 0.2289 | 0.1399 | 0.27 | % | extracted core, other blocks schematic | oppoint |
| share_ota1 | at most 0.8, each of 30 draws | 0.5758 to 0.5917 | not run | not run | ratio | extracted core, other blocks schematic | oppoint |
| share_ota2 | at most 0.8, each of 30 draws | 0.621 to 0.677 | not run | not run | ratio | extracted core, other blocks schematic | oppoint |
| offset_high_extremes | -20 to 20, each of 30 draws | not run | -2.51 to 1.923 | -2.54 to 1.808 | mV | extracted core, other blocks schematic | offset |
| offset_low_extremes | -20 to 20, each of 30 draws | not run | -2.514 to 1.893 | -2.557 to 1.774 | mV | extracted core, other blocks schematic | offset |
| injection_high | -33.3 to 33.3, mean and 3 sigma | -19.56 to 22.64 | -20.73 to 23.43 | -18.77 to 22.23 | % | extracted core, other blocks schematic | offset |
| injection_low | -33.3 to 33.3, mean and 3 sigma | -15.63 to 16.65 | -15.64 to 16.56 | -16.78 to 17.83 | % | extracted core, other blocks schematic | offset |
| pm_servo | at least 45 | 61.54 | 65.45 | 58.44 | deg | extracted core, other blocks schematic | stab |
| ctrl_netlist | at most 0 | 0 | not run | not run | lines | routed netlist | flow |
| ctrl_decode | at most 0 | 0 | not run | not run | count | routed netlist | flow |
| flow_max_cap | at most 0 | 0 | not run | not run | count | routed netlist | flow |
| flow_max_slew | at most 0 | 0 | not run | not run | count | routed netlist | flow |
| model_zt_high | 65 to 67 | 66.01 | 66.76 | 65.2 | dBOhm | model, parameters from block runs | model |
| model_zt_low | 52 to 54 | 52.97 | 53.77 | 52.14 | dBOhm | model, parameters from block runs | model |
| model_fhp | at most 20 | 8.125 | 8.486 | 7.628 | kHz | model, parameters from block runs | model |
| model_noise | at most 30 | 15.49 | 14.06 | 17.34 | pA/rtHz | model, parameters from block runs | model |
| model_f3db | at most 1 | 0.934 | 0.946 | 0.816 | % | model, parameters from block runs | model |
| range_settle | at most 200 | 74.89 | 90.92 | 61.46 | ns | extracted core, other blocks schematic | range_change |
| range_cm | at most 200 | 15.66 | 28.76 | 26.55 | ns | extracted core, other blocks schematic | range_change |
| range_rails | at most 50 | 0 | 0 | 11.28 | mV | extracted core, other blocks schematic | range_change |
| range_gates | at most 1.65 | 1.315 | 1.15 | 1.48 | V | extracted core, other blocks schematic | range_change |

noise is the high range's; the low range is noisier.

The same channel at six crossings of the specification's ranges (slow and cold at high supply, fast and hot at low supply, and passives against transistors) is in the README, from `signoff run signoff/crossings.toml`. Power at the fast corner, which the specification does not judge, is 16.8 mW in the low range (bench power at fast, schematic with the extracted core).

## Curves

The curves are drawn by doc/plots.py from the runs of `make datasheet` on the tree of commit 042903a (`signoff sim signoff/nicbuf.toml zt` and `zin` at tt, slow and fast, extracted core with the other blocks from their schematics) and from the record of `make sweeps`.

![Transimpedance against frequency](zt.png)

Transimpedance of the channel in both ranges at mid-code (8), untrimmed, at the three corners. The corner moves with the passives' spread until the trim code is set.

![Input impedance](zin.png)

Differential input impedance of the buffer loaded by the biquad, high range, with the source's own branch removed.

![IM3 against amplitude](im3.png)

Input-referred IM3 at 3 MHz for two equal tones at 61.5 and 120 MHz, against the amplitude of each tone. The lines are the Verilog-A model with each corner's parameters, and the marks are the transistor channel's own im3 bench at 15.81 and 50 uA.

![Layout of the current buffer](nicbuf_cb.png)

The drawn current buffer, 265 by 479 um, with its two halves drawn as mirror images and its sources and sinks interleaved. The bias generator ([nicbuf_bias.png](nicbuf_bias.png)) and the first OTA with its common-centroid input quad ([nicbuf_ota1.png](nicbuf_ota1.png)) are drawn as well.

## Trim procedure

The corner is trimmed once for each part, in each range, at 1.2 V and 27 C. The code then holds across supply and temperature.

1. Set range high and the code to mid-code (8), and measure the -3 dB corner of the transimpedance against its level at 1 MHz.
2. Do the same in the low range.
3. Pass both corners, in Hz, to the trim routine:

   ```
   python3 -m nicbuf.trim --high 12.6e6 --low 12.5e6
   ```

   It prints each range's code and the corner it predicts there, for instance `high: code 7, corner 13.171 MHz`.
4. Program each range's code when that range is selected.

The routine scales the corner measured at mid-code by the bank's capacitance as drawn, off switches included, and corrects for the lift that the amplifiers' excess phase gives at higher corners. It picks the code whose corner lies nearest 13 MHz on a log scale. The bank's step is 6.1 % of its code-0 value, so a trimmed part lands within about 3 % of 13 MHz before drift.

A warning such as `warning: the high range is clamped at code 0` means that the target lies beyond the bank's reach. The printed code is the bank's end and the predicted corner is how far it gets. Codes 1 to 14 cover mid-code corners from about 9.1 to 16.4 MHz, and a part whose corner at mid-code lies outside that band was made outside the kit's corners or was measured wrongly (a corner in MHz passed as Hz, or the ranges swapped). Check the measurement before programming a clamped code. The routine refuses a corner that is not a positive number and a missing or unknown range.

## Verilog-A model

model/nicbuf.va (module nicbuf_model) describes the channel behind its decoder as a half circuit of the differential signal, for OpenVAF. Its pins are the decoder's outputs, so it is driven by the kit-cell decoder of circuits/ctrl.sp or by the RTL, and its outputs sit about vdd/2 as the channel's do.

```
nchannel inp inn outp outn bias_en lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss nicbuf_corner
```

| Part | Form | Parameters from |
|---|---|---|
| buffer | input resistance in series with a resistor and an inductor in parallel, current gain into the biquad, a cubic in the input branch, white and flicker noise | the buffer loaded by the first integrator: AC, DC sweep, .noise |
| range network | each resistor and its low-range unit, and what an off switch puts across it | the network with its ports held at their levels, each resistor driven in turn |
| banks | code-0 capacitance and each unit in both ranges | the bank at 13 MHz, code 0 and each bit alone |
| amplifiers | two poles, gain and noise in each range, and what the virtual grounds hold beyond the model's elements | each OTA driven and loaded as in the channel |
| first integrator | a cubic in the feedback current through r2 and c1 | a short two-tone run of the first integrator alone |
| offset loop | injection per output volt and the integrator's pole, injection noise | the offset loop's cell driven at its sense inputs |

The model bench (`signoff sim signoff/nicbuf.toml model --corner NAME`) runs those block benches at the corner, writes the card `model.inc` into its run folder, and compares the model at code 8 with the transistor channel. The defaults in the file are the typical corner's, so a deck without a card gives the typical channel. The model is continuous-time only, for AC, noise and transient runs, and its switches are smooth steps of the decoder's levels.

## Control logic

The decoder is written in rtl/nicbuf_ctrl.sv, goes through the kit's stock OpenROAD flow (flow/run.py), and circuits/ctrl.sp is generated from its routed netlist by flow/ctrl_spice.py. Its outputs feed gate drivers (nicbuf_bankdrive for each pair of banks and nicbuf_rangedrive for the range network), which switch the PMOS switch arrays within 2 ns at ss, -20 C and 1.08 V.

| en | range | bias_en | bias_enb | lo | lob | tb3..tb0 | ltb3..ltb0 |
|---|---|---|---|---|---|---|---|
| 0 | any | 0 | 1 | 0 | 1 | 1111 | 1111 |
| 1 | 1 | 1 | 0 | 0 | 1 | not trim | 1111 |
| 1 | 0 | 1 | 0 | 1 | 0 | not trim | not trim |

A switch conducts with its gate low, so a set trim bit switches in its unit. The logic bench checks every one of the 64 input combinations against an independent table, co-simulates the RTL with the model in ngspice (d_cosim with Icarus), and runs a reset test in Icarus that counts any unknown output with en low and after it rises.

| Figure | Value |
|---|---|
| cells with devices, area | 30, 241.32 um2 |
| routing DRC, antenna and unrouted-net violations | 0 |
| worst setup slack, slow and fast libraries, 5 % derate | 17.19 ns |
| worst hold slack, slow and fast libraries, 5 % derate | 0.234 ns |
| max-capacitance and max-transition violations | 0 |
| virtual clock of the control bus | 38.4 ns (26 MHz), 10 ns input and output delays |

These are the flow bench's figures in the same CI run. The slow library is the kit's 1.08 V, 125 C view and the fast library its 1.32 V, -40 C view, which bound the channel's own corners.

## Front end

nicbuf_iq puts a current-reuse Gm stage, a passive mixer of eight 96 um NMOS switches and an LO generator that divides a 5.2 GHz input into four 25 % phases ahead of two channels, I and Q, which share range, trim and enable. Its design, budgets and open points are in [frontend.md](frontend.md), and its rows are the project's own (signoff/iq.toml), judged at tt so far.

| Pin | Direction | Function |
|---|---|---|
| rfp, rfn | in | differential RF input, 2.6 GHz band, from 100 Ohm differential, AC-coupled inside |
| lop, lon | in | differential LO input at 5.2 GHz, 0.3 V peak a side from 50 Ohm (the level of the lo bench), AC-coupled inside. The phases' duty depends on this level, and a weaker drive fails. |
| outip, outin, outqp, outqn | out | I and Q outputs, 1 pF a side |
| vdd, vss | supply | 1.08 to 1.32 V for the channels. The LO generator fails at 1.08 V (see the open points in [frontend.md](frontend.md)). |
| ibias | in | 10 uA bias current, flowing into the pin |
| en, range, trim3 to trim0 | in | as for the channel, shared by both channels |

From the same run, `signoff run signoff/iq.toml`, at tt:

| Row | Limit | tt | Unit | Source | Bench |
|---|---|---|---|---|---|
| gain_high | at least 29.5 | 27.52 | dB | gm stage, lo generator, mixer and buffers on transistors, biquads from an ac run | iq |
| gain_low | at least 16.4 | 14.55 | dB | gm stage, lo generator, mixer and buffers on transistors, biquads from an ac run | iq |
| imbalance | at most 0.2 | 0.0004 | dB | gm stage, lo generator, mixer and buffers on transistors, biquads from an ac run | iq |
| phase_error | at most 1 | 0.0003 | deg | gm stage, lo generator, mixer and buffers on transistors, biquads from an ac run | iq |
| nf | at most 10 | 7.208 | dB | estimate from .noise, mixer time-averaged | nf |
| nf_stretch | at most 8 (stretch) | 7.208 | dB | estimate from .noise, mixer time-averaged | nf |
| iip3 | at least 13 | 3.921 | dBm | model: gm stage on transistors, ideal mixer, channels' Verilog-A model | iip3 |
| iip3_stretch | at least 16 (stretch) | 3.921 | dBm | model: gm stage on transistors, ideal mixer, channels' Verilog-A model | iip3 |
| power | at most 30 | 44.43 to 48.41 | mW | whole front end on transistors | power |
| lo_startup | at most 50 | 7.805 | ns | lo generator schematic into the mixer | lo |
| lo_duty_min | at least 24 | 24.94 | % | lo generator schematic into the mixer | lo |
| lo_duty_max | at most 26 | 24.94 | % | lo generator schematic into the mixer | lo |

Conversion gain is the output over the differential voltage at the RF pins for a tone 3 MHz above the LO. Input power is that voltage's power in 100 Ohm. The noise figure is an estimate from .noise with the mixer taken as its time average, and IIP3 comes from the Gm stage on transistors ahead of an ideal mixer and the channels' Verilog-A model. The whole front end on transistors runs outside CI (make iq-full, make iip3-full), and its records are in doc/runs.

## Records

`make sweeps` runs the model bench at each corner and then the model alone with that corner's card, and runs the transistor channel's im3 bench at 15.81 and 50 uA beside it. The whole record, with the commands, is doc/runs/sweeps.txt, and the points are in doc/runs/im3_sweep.csv.

| Corner | Range | IM3 at 15.81 uA, transistors | model | IM3 at 50 uA, transistors | model |
|---|---|---|---|---|---|
| tt | high | 108.0 | 110.7 | 89.2 | 90.7 |
| tt | low | 112.2 | 118.0 | 94.0 | 98.0 |
| slow | high | 107.3 | 109.7 | 88.2 | 89.7 |
| slow | low | 110.8 | 115.8 | 92.2 | 95.8 |
| fast | high | 107.9 | 110.3 | 89.1 | 90.3 |
| fast | low | 113.0 | 118.8 | 94.8 | 98.8 |

IM3 is in dB below one tone. The model's product rises exactly as the cube of the amplitude, while the transistors' rises 0.9 to 1.8 dB less over the 10 dB step, and the model reads 1.2 to 2.7 dB high in the high range and 3.6 to 5.8 dB high in the low range. Use it for the slope and for amplitudes near 50 uA, with that margin. On the model every amplitude up to 200 uA a tone keeps IM3 at least 65.7 dB below a tone.

| Corner | Range | Corner at mid-code (MHz) | Code | Trimmed corner (MHz) | Highest (dB) | Lowest (dB) | Ripple (dB) |
|---|---|---|---|---|---|---|---|
| tt | high | 12.492 | 7 | 13.056 | +0.039 | -0.687 | 0.726 |
| tt | low | 12.602 | 7 | 13.193 | +0.088 | -0.555 | 0.642 |
| slow | high | 10.330 | 3 | 13.161 | +0.039 | -0.662 | 0.701 |
| slow | low | 10.350 | 3 | 13.282 | +0.096 | -0.518 | 0.614 |
| fast | high | 15.412 | 12 | 13.086 | +0.042 | -0.672 | 0.714 |
| fast | low | 15.614 | 13 | 12.679 | +0.072 | -0.722 | 0.794 |

The passband from 100 kHz to 9 MHz is taken on the model, trimmed by the trim procedure above from the model's own corner at mid-code, against its level at 1 MHz. The ripple is the highest less the lowest level, at most 0.79 dB, and most of it is the Butterworth droop toward 9 MHz. The model picks the same codes as the transistor channel's trim bench at each corner.
