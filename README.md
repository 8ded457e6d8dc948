# nicbuf

nicbuf is one differential receive-baseband channel for a SAW-less LTE receiver on IHP SG13G2, and nicbuf_iq its I/Q front end at 2.6 GHz. The channel takes the output current of a passive mixer at a low impedance, in a regulated common-gate current buffer, and turns it into a voltage for the ADC in a Tow-Thomas biquad with a second-order Butterworth response at 13 MHz. The transimpedance is 66 dBOhm in the high range and 53 dBOhm in the low range. An integrator loop cancels the output offset, and a binary MIM bank trims the corner frequency. The front end puts a current-reuse Gm stage, a 25 % LO generator dividing a 5.2 GHz input and a passive NMOS mixer ahead of two channels, I and Q. The supply is 1.08 to 1.32 V over -20 to 85 C. The channel is signed off at its three corners, and the front end is built and judged at the typical corner so far.

```
            +--- injection (gm and range x k in low range) <-- dcoc integrator <--+
            |                                                                    |
 inp/inn -> cb -> vg1 -> ota1 -> v1 -> r4 -> vg2 -> ota2 -> outp/outn -----------+--> ADC, 1 pF
 (Norton)   |      ^  r2, c1 (v1 to vg1)    c2 (v2 to vg2)      |
            |      +------------- r3, crossed -------------------+
            |      +-- rcm from vdd sets vg1 at 2vdd/3
 bias: ibias -> 20 uA to each block, vcm1 = 2vdd/3, vcm2 = vdd/2
 decoder: en, range, trim3..0 -> gate drivers -> range and trim switches
```

```
 rfp/rfn -> Gm stage -||- mixer (25 %, 8 NMOS switches) --+--> I channel (nicbuf) --> outip/outin
 (100 Ohm)                  ^ lo0, lo90, lo180, lo270     +--> Q channel (nicbuf) --> outqp/outqn
 lop/lon (5.2 GHz) -> CML divide-by-2 -> converters -> NAND drivers
 ibias -> bias splitter: 10 uA to each channel, Gm stage and LO generator references
```

The buffer's common-gate device (mcg) is regulated by a PMOS common-source stage (mfb) whose gate sits a resistor level shift above the input node, so the regulated node clears the supply when slow and cold. PMOS sources feed the common-gate drains, and a servo ties their current to the sinks' so that no bias current enters the biquad. A start-up pulse charges the level shift quickly after enable. The pulse fires only when en rises after the supply is up. With en tied to vdd the level shift settles far more slowly, so en should be raised after the supply. The decoder is written in SystemVerilog and routed by the kit's stock OpenROAD flow, and gate drivers between it and the switch arrays keep its outputs within the kit's Liberty limits. A Verilog-A model with its parameters from block simulations carries the records that are too long for transistors, and the [datasheet](doc/datasheet.md) gives the pins, conditions, curves and the trim procedure. The front end is described in [doc/frontend.md](doc/frontend.md).

## Results

The current buffer (nicbuf_cb), the bias generator (nicbuf_bias) and the first OTA (nicbuf_ota1) are drawn by layout/core.py and pass the kit's DRC and LVS. Every channel figure below comes from their extracted layouts (Magic, capacitance only, with each device's fingers joined by layout/merge.py) and from the schematics of the other blocks, simulated by `signoff` in ngspice 45 with the kit's models. Corner names are those of the locked limits: tt is 1.2 V and 27 C, slow is ss at 1.08 V and -20 C with rppd and MIM at wcs, fast is ff at 1.32 V and 85 C at bcs. The model rows compare the Verilog-A model, with its parameters from block simulations at the same corner, against the transistor channel at code 8. The logic rows come from the RTL in Icarus and its co-simulation with the model, and the flow rows from the decoder routed by the stock OpenROAD flow and timed at the kit's slow and fast libraries.

The tables are printed by `python3 doc/results.py` from the values of `signoff run signoff/nicbuf.toml` and `signoff run signoff/crossings.toml`, the runs that `make test` makes, here from a run of .ci/run on a clean clone of commit 6ee62d1. Where a row is judged at several supplies and temperatures (the trimmed corners, held at 1.08 and 1.32 V and at -20 and 85 C), in both ranges, or over 30 mismatch draws, the cell gives the range of values. Mean and 3 sigma rows give mean minus and plus three sigma. A corner that a row leaves out is marked not run, and the logic and flow rows are judged once, at tt. startup is timed from en rising after the supply is up. Rows after flow_hold are the project's own.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| zt_high | 65 to 67 | 65.97 | 66.74 | 65.15 | dBOhm |
| zt_low | 52 to 54 | 52.97 | 53.78 | 52.14 | dBOhm |
| fhp_high | at most 20 | 7.969 | 8.245 | 7.582 | kHz |
| fhp_low | at most 20 | 8.012 | 8.289 | 7.547 | kHz |
| f3db_high | 12.35 to 13.65 | 12.53 to 12.83 | 13.16 to 13.51 | 12.74 to 13.03 | MHz |
| f3db_low | 12.35 to 13.65 | 13.01 to 13.29 | 13.01 to 13.32 | 12.72 to 12.97 | MHz |
| f3db_mid_high | reported (stretch) | 12.53 to 12.83 | 10.28 to 10.55 | 15.6 to 15.95 | MHz |
| f3db_mid_low | reported (stretch) | 12.45 to 12.72 | 10.19 to 10.46 | 15.57 to 15.82 | MHz |
| zin | at most 50 | 35.93 | 32.89 | 39.79 | Ohm |
| im3_high | at least 60 | 88.81 | 87.83 | 88.75 | dB |
| im3_low | at least 60 | 94.04 | 92.21 | 94.82 | dB |
| noise | at most 30 | 15.89 | 14.44 | 17.74 | pA/rtHz |
| offset_high | -20 to 20, mean and 3 sigma | -2.698 to 2.894 | not run | not run | mV |
| offset_low | -20 to 20, mean and 3 sigma | -2.673 to 2.857 | not run | not run | mV |
| power | at most 16 | 11.41 to 13.21 | not run | not run | mW |
| im3_high_stretch | at least 70 (stretch) | 88.81 | 87.83 | 88.75 | dB |
| im3_low_stretch | at least 70 (stretch) | 94.04 | 92.21 | 94.82 | dB |
| noise_stretch | at most 20 (stretch) | 15.89 | 14.44 | 17.74 | pA/rtHz |
| main_tt | 65 to 67 | 65.97 | not run | not run | dBOhm |
| main | 65 to 67 | 65.97 | 66.74 | 65.14 | dBOhm |
| pm_cb | at least 45 | 51.67 | 51.43 | 52.33 | deg |
| pm_ota1 | at least 45 | 60.56 | 58.52 | 61.78 | deg |
| pm_ota2 | at least 45 | 49.82 | 50.09 | 50.13 | deg |
| pm_cm1 | at least 45 | 85.65 | 86.83 | 82.17 | deg |
| pm_cm2 | at least 45 | 64.74 | 66.39 | 63.59 | deg |
| pm_dcoc | at least 45 | 90.26 | 90.25 | 90.33 | deg |
| pm_cmdc | at least 45 | 86.87 | 87.32 | 86.37 | deg |
| startup | at most 200 | 4.795 to 4.816 | 5.92 | 4.346 to 4.347 | us |
| model_zt | at most 0.5 | 0.0437 | 0.0177 | 0.0569 | dB |
| logic_bench | at most 0 | 0 | not run | not run | count |
| logic_reset | at most 0 | 0 | not run | not run | count |
| flow_violations | at most 0 | 0 | not run | not run | count |
| flow_setup | at least 0 | 17.19 | not run | not run | ns |
| flow_hold | at least 0 | 0.2338 | not run | not run | ns |
| headroom | at least 50 | 99.47 | 59.72 | 67.7 | mV |
| tia_current | at most 1 | 0.2289 | 0.1399 | 0.27 | % |
| share_ota1 | at most 0.8, each of 30 draws | 0.5758 to 0.5917 | not run | not run | ratio |
| share_ota2 | at most 0.8, each of 30 draws | 0.621 to 0.677 | not run | not run | ratio |
| offset_high_extremes | -20 to 20, each of 30 draws | not run | -2.51 to 1.923 | -2.54 to 1.808 | mV |
| offset_low_extremes | -20 to 20, each of 30 draws | not run | -2.514 to 1.893 | -2.557 to 1.774 | mV |
| injection_high | -33.3 to 33.3, mean and 3 sigma | -19.56 to 22.64 | -20.73 to 23.43 | -18.77 to 22.23 | % |
| injection_low | -33.3 to 33.3, mean and 3 sigma | -15.63 to 16.65 | -15.64 to 16.56 | -16.78 to 17.83 | % |
| pm_servo | at least 45 | 61.54 | 65.45 | 58.44 | deg |
| ctrl_netlist | at most 0 | 0 | not run | not run | lines |
| ctrl_decode | at most 0 | 0 | not run | not run | count |
| flow_max_cap | at most 0 | 0 | not run | not run | count |
| flow_max_slew | at most 0 | 0 | not run | not run | count |
| model_zt_high | 65 to 67 | 66.01 | 66.76 | 65.2 | dBOhm |
| model_zt_low | 52 to 54 | 52.97 | 53.77 | 52.14 | dBOhm |
| model_fhp | at most 20 | 8.125 | 8.486 | 7.628 | kHz |
| model_noise | at most 30 | 15.49 | 14.06 | 17.34 | pA/rtHz |
| model_f3db | at most 1 | 0.934 | 0.946 | 0.816 | % |
| range_settle | at most 200 | 74.89 | 90.92 | 61.46 | ns |
| range_cm | at most 200 | 15.66 | 28.76 | 26.55 | ns |
| range_rails | at most 50 | 0 | 0 | 11.28 | mV |
| range_gates | at most 1.65 | 1.315 | 1.15 | 1.48 | V |

noise is the high range's; the low range is noisier. Power at the fast corner, which the specification does not judge, is 16.8 mW in the low range (bench power at fast, after the range-change mend, schematic with the extracted core).

The trim bench sets the code in each range at 1.2 V and 27 C for each process corner and then holds it. It chose code 8 (high) and 7 (low) at tt, 3 in both at slow, and 13 in both at fast. The bank's step is 6.1 % of its code-0 value, so codes 1 to 14 reach mid-code corners of 9.1 to 16.4 MHz. The untrimmed corner at mid-code spans 10.2 to 16.0 MHz over the three corners, supplies and temperatures.

### Crossings

The same channel at the crossings that the specification's ranges allow, from `signoff run signoff/crossings.toml`: ss at 1.32 V and -20 C (ss_high_cold), ff at 1.08 V and 85 C (ff_low_hot), tt and ss at 1.08 V and 85 C, ss with bcs passives at 1.08 V and -20 C (ss_bcs_cold), and ff with wcs passives at 1.32 V and 85 C (ff_wcs_hot). The trimmed corners keep 0.14 MHz or more inside the window where passives and transistors lie at opposite corners, and zt_high at ss with bcs passives keeps 0.05 dB, the thinnest margin of the channel. `make crossings` records every short bench there in doc/runs/crossings.txt, and `make im3-crossings` the two-tone test in doc/runs/im3_crossings.txt (84.8 dB or more below a tone in the high range and 90.1 dB in the low range). `signoff sim` also prints the passive crossings' f3db rows at the other crossings, which the configuration does not judge there; the record shows 13.51 MHz in the high range at ss with wcs passives, 1.08 V and -20 C, which is the slow corner's own point, held there to 13.65 MHz.

| Row | Limit | ss_high_cold | ff_low_hot | tt_low_hot | ss_low_hot | ss_bcs_cold | ff_wcs_hot | Unit |
|---|---|---|---|---|---|---|---|---|
| zt_high | 65 to 67 | 66.75 | 65.12 | 66.02 | 66.83 | 65.05 | 66.83 | dBOhm |
| zt_low | 52 to 54 | 53.76 | 52.11 | 53 | 53.81 | 52.14 | 53.81 | dBOhm |
| zin | at most 50 | 29.75 | 43.04 | 45.29 | 46.37 | 32.67 | 40.25 | Ohm |
| noise | at most 30 | 14.53 | 17.66 | 17.12 | 16.74 | 15.29 | 16.63 | pA/rtHz |
| startup | at most 200 | 5.151 to 5.169 | 3.768 | 4.59 to 4.591 | 5.507 to 5.508 | 4.984 | 5.186 | us |
| f3db_high | 12.5 to 13.5 | not run | not run | not run | not run | 12.94 to 13.24 | 12.83 to 13.15 | MHz |
| f3db_low | 12.5 to 13.5 | not run | not run | not run | not run | 12.64 to 12.96 | 13.1 to 13.35 | MHz |
| headroom | at least 50 | 96.65 | 64.34 | 59.73 | 50.81 | 59.96 | 74.17 | mV |
| tia_current | at most 1 | 0.2531 | 0.1472 | 0.0819 | 0.0167 | 0.124 | 0.3055 | % |
| pm_cb | at least 45 | 49.99 | 53.75 | 54.29 | 54.57 | 50.68 | 53.19 | deg |
| pm_ota1 | at least 45 | 56.95 | 62.23 | 64.33 | 65.83 | 56.01 | 63.33 | deg |
| pm_ota2 | at least 45 | 49.87 | 50.81 | 51.96 | 53.37 | 47.47 | 52.6 | deg |
| pm_cm1 | at least 45 | 87.29 | 82.36 | 84.32 | 85.96 | 82.24 | 87 | deg |
| pm_cm2 | at least 45 | 61.89 | 66.32 | 68.93 | 71.15 | 65.03 | 65.16 | deg |
| pm_dcoc | at least 45 | 90.1 | 90.52 | 90.55 | 90.58 | 90.29 | 90.28 | deg |
| pm_cmdc | at least 45 | 87.08 | 86.59 | 87.03 | 87.4 | 86.83 | 86.93 | deg |
| pm_servo | at least 45 | 63.35 | 61.17 | 64.96 | 68.37 | 61.69 | 62.36 | deg |

### Front end

The front end's rows are the project's own, in signoff/iq.toml, judged at tt while the front end is built at the typical corner. The figures come from the same run, from the schematics of the Gm stage, LO generator, mixer and bias splitter with the channel's drawn cells extracted, and each row names its source in the [datasheet](doc/datasheet.md). The whole front end on transistors is too long for CI (about 50 minutes for 500 ns with the LO running), so the conversion comes from a transient of the Gm stage, LO generator, mixer and both channels' buffers times the biquads' transimpedance from an AC run, the noise figure is an estimate from .noise with the mixer time-averaged, and IIP3 comes from the model (the Gm stage on transistors ahead of an ideal mixer and the channels' Verilog-A model). Four rows are unmet and stand in signoff/pending with their figures: the gain in both ranges is 2 dB short with the LO generator's own phases, the power includes two channels of 11.4 to 13.2 mW each, and the channels' own IM3 sets the IIP3.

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

The whole front end on transistors, run once outside CI by `make iq-full` (doc/runs/iq_full_tt.txt), gives 27.54 dB in the high range and 14.57 dB in the low range at the channels' outputs, within 0.02 dB of the iq bench. `make iip3-full` has not yet finished a run. The front end's design, review and open points are in [doc/frontend.md](doc/frontend.md).

### Drawn cells

Each drawn cell has its own configuration, with one row on the cell alone, judged on its extracted layout.

| Cell | Size | Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|---|---|
| nicbuf_ota1 | 85 x 181 um | gain-bandwidth as the first integrator (ota1_gbw) | at least 300 | 418.6 | 412.0 | 414.4 | MHz |
| nicbuf_cb | 265 x 479 um | input impedance with the biquad's input (cb_zin) | at most 50 | 34.8 | 31.3 | 39.3 | Ohm |
| nicbuf_bias | 129 x 252 um | worst output current error (bias_current) | at most 3 | 0.78 | 2.45 | 1.06 | % |

![nicbuf_cb](doc/nicbuf_cb.png)

The design review's findings and the runs that cover them are in [doc/design_review.rst](doc/design_review.rst), and the design failures met on the way in [doc/notes.md](doc/notes.md).

## Pins

The pins, the operating conditions, the decoder's truth table, the main curves and the trim procedure are in the [datasheet](doc/datasheet.md).

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Magic and KLayout as installed with the kit's tools, OpenVAF, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME` with Yosys and OpenROAD, Python 3.11 with NumPy, pytest, gdstk, klayout and Matplotlib (from PyPI), and `signoff`, the sign-off command installed on the build machines. `signoff` runs the benches at every corner, checks the drawn cells' DRC and LVS, and holds each figure to the specification's limits, which are locked in `signoff/nicbuf.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make            # the whole channel at typical: main (10 uA at 1 MHz, transient) and zt (AC, both ranges)
make test       # the unit tests, the sizing script, the drawn cells and the whole sign-off, as CI runs them
```

Other targets: `make layout` draws and extracts the drawn cells under build/, `make model` compiles the Verilog-A model, `make flow` runs the control logic through the OpenROAD flow and `make ctrl` then writes circuits/ctrl.sp from the routed netlist. `make crossings` runs the short benches at the crossings and `make im3-crossings` the two-tone test there, `make mismatch` the offset bench over 200 mismatch draws at tt, and `make sweeps` the model's IM3 against amplitude and trimmed passband with the channel's own im3 at two amplitudes. `make iq-full` runs the whole front end on transistors with a tone 3 MHz above the LO in each range, and `make iip3-full` with the IIP3 row's two blockers (all recorded in doc/runs, outside CI). `make datasheet` runs zt and zin at the three corners and draws the datasheet's curves, `make dr8` repeats the two-tone test with both tones 10 dB lower, and `make gmid` rebuilds the gm/ID tables and the switch on-resistance. `python3 -m nicbuf.sizing` prints every device with the reason for its size.

The trim routine (`python3 -m nicbuf.trim`) and the procedure around it are described in the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, the channel's and the front end's, sizes with their reasons, wire loads of the blocks not drawn in circuits/wires/ |
| benches/ | ngspice decks, the trim, stability, operating-point and front-end command benches, the drawn cells' block benches, and long.toml for the runs outside CI |
| rtl/ | the decoder in SystemVerilog, its self-checking testbench and its reset test |
| flow/ | the decoder's OpenROAD flow, its constraints, and the generator of circuits/ctrl.sp |
| model/ | the Verilog-A model and the script of its sweeps |
| layout/ | one script for each drawn cell, their shared rows and straps and the floor helper of the buffer and bias cells, from the kit's PCells; core.py draws them, merge.py joins extracted fingers |
| nicbuf/ | measurements of the channel, the LO phases and the front end, trim routine, loop-gain margins, netlist rewiring, gm/ID look-ups and sizing |
| gmid/ | the gm/ID deck and its tables (generated by `make gmid`) |
| signoff/ | locked limits, the configurations and the pending list |
| tests/ | pytest, planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, pictures and their scripts, runs recorded outside CI |
