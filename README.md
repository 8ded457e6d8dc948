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

The buffer's common-gate device (mcg) is regulated by a PMOS common-source stage (mfb) whose gate sits a resistor level shift above the input node, so the regulated node clears the supply when slow and cold. PMOS sources feed the common-gate drains, and a servo ties their current to the sinks' so that no bias current enters the biquad. A start-up pulse charges the level shift quickly after enable. The decoder is written in SystemVerilog and routed by the kit's stock OpenROAD flow, and gate drivers between it and the switch arrays keep its outputs within the kit's Liberty limits. A Verilog-A model with its parameters from block simulations carries the records that are too long for transistors, and the [datasheet](doc/datasheet.md) gives the pins, conditions, curves and the trim procedure. The front end is described in [doc/frontend.md](doc/frontend.md).

## Results

The current buffer (nicbuf_cb), the bias generator (nicbuf_bias) and the first OTA (nicbuf_ota1) are drawn by layout/core.py and pass the kit's DRC and LVS. Every channel figure below comes from their extracted layouts (Magic, capacitance only, with each device's fingers joined by layout/merge.py) and from the schematics of the other blocks, simulated by `signoff` in ngspice 45 with the kit's models. Corner names are those of the locked limits: tt is 1.2 V and 27 C, slow is ss at 1.08 V and -20 C with rppd and MIM at wcs, fast is ff at 1.32 V and 85 C at bcs. The model rows compare the Verilog-A model, with its parameters from block simulations at the same corner, against the transistor channel at code 8. The logic rows come from the RTL in Icarus and its co-simulation with the model, and the flow rows from the decoder routed by the stock OpenROAD flow and timed at the kit's slow and fast libraries.

The tables are printed by `python3 doc/results.py` from the values of `signoff run signoff/nicbuf.toml` and `signoff run signoff/crossings.toml`, the runs that `make test` makes, here from the CI run of this landing on a clean clone (commit 042903a). Where a row is judged at several supplies and temperatures (the trimmed corners, held at 1.08 and 1.32 V and at -20 and 85 C), in both ranges, or over 30 mismatch draws, the cell gives the range of values. Mean and 3 sigma rows give mean minus and plus three sigma. A corner that a row leaves out is marked not run, and the logic and flow rows are judged once, at tt. Rows after flow_hold are the project's own.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| zt_high | 65 to 67 | 66.03 | 66.78 | 65.22 | dBOhm |
| zt_low | 52 to 54 | 52.98 | 53.79 | 52.15 | dBOhm |
| fhp_high | at most 20 | 8.1 | 8.326 | 7.717 | kHz |
| fhp_low | at most 20 | 8.033 | 8.3 | 7.569 | kHz |
| f3db_high | 12.35 to 13.65 | 12.89 to 13.15 | 12.93 to 13.2 | 13.07 to 13.32 | MHz |
| f3db_low | 12.35 to 13.65 | 12.98 to 13.26 | 12.97 to 13.27 | 12.7 to 12.95 | MHz |
| f3db_mid_high | reported (stretch) | 12.35 to 12.61 | 10.16 to 10.4 | 15.35 to 15.63 | MHz |
| f3db_mid_low | reported (stretch) | 12.42 to 12.7 | 10.17 to 10.44 | 15.52 to 15.79 | MHz |
| zin | at most 50 | 35.78 | 32.79 | 39.6 | Ohm |
| im3_high | at least 60 | 89.17 | 88.19 | 89.1 | dB |
| im3_low | at least 60 | 93.98 | 92.19 | 94.76 | dB |
| noise | at most 30 | 15.87 | 14.43 | 17.71 | pA/rtHz |
| offset_high | -20 to 20, mean and 3 sigma | -2.857 to 2.819 | not run | not run | mV |
| offset_low | -20 to 20, mean and 3 sigma | -2.865 to 2.815 | not run | not run | mV |
| power | at most 16 | 11.41 to 13.22 | not run | not run | mW |
| im3_high_stretch | at least 70 (stretch) | 89.17 | 88.19 | 89.1 | dB |
| im3_low_stretch | at least 70 (stretch) | 93.98 | 92.19 | 94.76 | dB |
| noise_stretch | at most 20 (stretch) | 15.87 | 14.43 | 17.71 | pA/rtHz |
| main_tt | 65 to 67 | 66.03 | not run | not run | dBOhm |
| main | 65 to 67 | 66.03 | 66.78 | 65.22 | dBOhm |
| pm_cb | at least 45 | 51.68 | 51.44 | 52.33 | deg |
| pm_ota1 | at least 45 | 61.88 | 59.51 | 63.34 | deg |
| pm_ota2 | at least 45 | 51.2 | 51.46 | 51.42 | deg |
| pm_cm1 | at least 45 | 86.64 | 87.77 | 83.21 | deg |
| pm_cm2 | at least 45 | 64.83 | 66.52 | 63.61 | deg |
| pm_dcoc | at least 45 | 90.35 | 90.29 | 90.43 | deg |
| pm_cmdc | at least 45 | 86.87 | 87.32 | 86.37 | deg |
| startup | at most 200 | 4.783 to 4.812 | 5.919 to 5.92 | 4.346 | us |
| model_zt | at most 0.5 | 0.0301 | 0.0316 | 0.026 | dB |
| logic_bench | at most 0 | 0 | not run | not run | count |
| logic_reset | at most 0 | 0 | not run | not run | count |
| flow_violations | at most 0 | 0 | not run | not run | count |
| flow_setup | at least 0 | 17.19 | not run | not run | ns |
| flow_hold | at least 0 | 0.2338 | not run | not run | ns |
| headroom | at least 50 | 99.47 | 59.72 | 67.7 | mV |
| tia_current | at most 1 | 0.2283 | 0.1399 | 0.2692 | % |
| share_ota1 | at most 0.8, each of 30 draws | 0.5743 to 0.5894 | not run | not run | ratio |
| share_ota2 | at most 0.8, each of 30 draws | 0.6323 to 0.6793 | not run | not run | ratio |
| offset_high_extremes | -20 to 20, each of 30 draws | not run | -2.227 to 1.703 | -2.133 to 1.717 | mV |
| offset_low_extremes | -20 to 20, each of 30 draws | not run | -2.208 to 1.645 | -2.115 to 1.643 | mV |
| injection_high | -33.3 to 33.3, mean and 3 sigma | -14.02 to 16.74 | -14.49 to 17.89 | -14.06 to 16.1 | % |
| injection_low | -33.3 to 33.3, mean and 3 sigma | -8.419 to 9.328 | -8.506 to 9.96 | -9.147 to 9.475 | % |
| pm_servo | at least 45 | 61.54 | 65.46 | 58.44 | deg |
| ctrl_netlist | at most 0 | 0 | not run | not run | lines |
| ctrl_decode | at most 0 | 0 | not run | not run | count |
| flow_max_cap | at most 0 | 0 | not run | not run | count |
| flow_max_slew | at most 0 | 0 | not run | not run | count |
| model_zt_high | 65 to 67 | 66 | 66.75 | 65.2 | dBOhm |
| model_zt_low | 52 to 54 | 52.97 | 53.77 | 52.14 | dBOhm |
| model_fhp | at most 20 | 8.12 | 8.486 | 7.623 | kHz |
| model_noise | at most 30 | 15.76 | 14.27 | 17.69 | pA/rtHz |
| model_f3db | at most 1 | 0.2 | 0.404 | 0.177 | % |

Power at the fast corner, which the specification does not judge, is 14.5 mW in the high range and 16.8 mW in the low range (`signoff sim signoff/nicbuf.toml power --corner fast` on commit 042903a, extracted core).

The trim bench sets the code in each range at 1.2 V and 27 C for each process corner and then holds it. It chose code 7 in both ranges at tt, 3 in both at slow, and 12 (high) and 13 (low) at fast. The bank's step is 6.1 % of its code-0 value, so codes 1 to 14 reach mid-code corners of 9.1 to 16.4 MHz. The untrimmed corner at mid-code spans 10.2 to 15.8 MHz over the three corners, supplies and temperatures.

### Crossings

The same channel at the crossings that the specification's ranges allow, from `signoff run signoff/crossings.toml`: ss at 1.32 V and -20 C (ss_high_cold), ff at 1.08 V and 85 C (ff_low_hot), tt and ss at 1.08 V and 85 C, ss with bcs passives at 1.08 V and -20 C (ss_bcs_cold), and ff with wcs passives at 1.32 V and 85 C (ff_wcs_hot). The trimmed corners carry 0.15 MHz to spare inside the 5 % window where passives and transistors lie at opposite corners. `make crossings` records every short bench there in doc/runs/crossings.txt.

| Row | Limit | ss_high_cold | ff_low_hot | tt_low_hot | ss_low_hot | ss_bcs_cold | ff_wcs_hot | Unit |
|---|---|---|---|---|---|---|---|---|
| zt_high | 65 to 67 | 66.81 | 65.19 | 66.07 | 66.87 | 65.09 | 66.92 | dBOhm |
| zt_low | 52 to 54 | 53.77 | 52.12 | 53.01 | 53.82 | 52.14 | 53.82 | dBOhm |
| zin | at most 50 | 29.67 | 42.83 | 45.1 | 46.2 | 32.54 | 40.1 | Ohm |
| noise | at most 30 | 14.52 | 17.63 | 17.11 | 16.73 | 15.28 | 16.6 | pA/rtHz |
| startup | at most 200 | 5.162 to 5.169 | 3.768 to 3.769 | 4.591 | 5.508 to 5.51 | 4.984 | 5.186 | us |
| f3db_high | 12.5 to 13.5 | not run | not run | not run | not run | 12.87 to 13.14 | 13.19 to 13.45 | MHz |
| f3db_low | 12.5 to 13.5 | not run | not run | not run | not run | 12.63 to 12.95 | 13.05 to 13.29 | MHz |
| headroom | at least 50 | 96.65 | 64.37 | 59.74 | 50.82 | 59.96 | 74.17 | mV |
| tia_current | at most 1 | 0.2531 | 0.1463 | 0.0812 | 0.0162 | 0.124 | 0.3045 | % |
| pm_cb | at least 45 | 50 | 53.75 | 54.3 | 54.57 | 50.69 | 53.2 | deg |
| pm_ota1 | at least 45 | 57.88 | 63.58 | 65.61 | 66.99 | 57.4 | 64.2 | deg |
| pm_ota2 | at least 45 | 51.49 | 51.87 | 53.11 | 54.56 | 48.68 | 54.09 | deg |
| pm_cm1 | at least 45 | 88.3 | 83.33 | 85.27 | 86.88 | 83.2 | 88.03 | deg |
| pm_cm2 | at least 45 | 62.17 | 66.37 | 69.04 | 71.23 | 65.1 | 65.17 | deg |
| pm_dcoc | at least 45 | 90.18 | 90.61 | 90.61 | 90.63 | 90.32 | 90.4 | deg |
| pm_cmdc | at least 45 | 87.08 | 86.59 | 87.03 | 87.4 | 86.83 | 86.93 | deg |
| pm_servo | at least 45 | 63.35 | 61.17 | 64.96 | 68.37 | 61.69 | 62.36 | deg |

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
