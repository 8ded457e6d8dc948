# nicbuf

nicbuf is one differential receive-baseband channel for a SAW-less LTE receiver on IHP SG13G2. It takes the output current of a passive mixer at a low impedance, in a current buffer with local feedback, and turns it into a voltage for the ADC in a Tow-Thomas biquad with a second-order Butterworth response at 13 MHz. The transimpedance is 66 dBOhm in the high range and 53 dBOhm in the low range. An integrator loop cancels the output offset, and a binary MIM bank trims the corner frequency. The supply is 1.08 to 1.32 V over -20 to 85 C.

```
            +--- injection (gm x k in low range) <---- dcoc integrator <---+
            |                                                             |
 inp/inn -> cb -> vg1 -> ota1 -> v1 -> r4 -> vg2 -> ota2 -> outp/outn ----+--> ADC, 1 pF
 (Norton)   |      ^  r2, c1 (v1 to vg1)    c2 (v2 to vg2)      |
            |      +------------- r3, crossed -------------------+
            |      +-- rcm from vdd sets vg1 at 2vdd/3
 bias: ibias -> 20 uA to each block, vcm1 = 2vdd/3, vcm2 = vdd/2
 ctrl: en, range, trim3..0 -> switch gates (kit standard cells)
```

## Results

Every figure below is from the schematic (transistor level, with estimated wire loads), simulated by `signoff` in ngspice 45 with the kit's models. No block is drawn yet, so no figure comes from an extracted layout, and the stability, model and logic rows have no bench yet. Corner names are those of the locked limits: slow is ss, 1.08 V, -20 C with rppd and MIM at wcs, fast is ff, 1.32 V, 85 C at bcs.

The table below is from `signoff run signoff/nicbuf.toml` (the run that `make test` makes) on the schematic. Where a row is judged at several supplies and temperatures (the trimmed corners, at 1.08 and 1.32 V and at -20 and 85 C) or over 30 mismatch samples (offset, as mean and three sigma) or in both ranges (power, start-up), the cell gives the range of values. Corners that a row leaves out are marked not run, as the locked limits set them.

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| zt_high | 65 to 67 | 66.01 | 66.76 | 65.2 | dBOhm |
| zt_low | 52 to 54 | 52.98 | 53.78 | 52.15 | dBOhm |
| fhp_high | at most 20 | 8.073 | 8.4 | 7.625 | kHz |
| fhp_low | at most 20 | 8.13 | 8.832 | 7.197 | kHz |
| f3db_high | 12.35 to 13.65 | 12.83 to 13.04 | 12.97 to 13.1 | 12.75 to 12.98 | MHz |
| f3db_low | 12.35 to 13.65 | 12.94 to 13.36 | 13.09 to 13.52 | 12.5 to 12.91 | MHz |
| f3db_mid_high | reported | 12.44 to 12.64 | 10.24 to 10.38 | 15.47 to 15.72 | MHz |
| f3db_mid_low | reported | 12.15 to 12.56 | 9.944 to 10.33 | 15.2 to 15.64 | MHz |
| zin | at most 50 | 35.22 | 31.9 | 39.08 | Ohm |
| im3_high | at least 60 | 84.8 | 83.3 | 85.05 | dB |
| im3_low | at least 60 | 87.36 | 85.26 | 88.39 | dB |
| noise | at most 30 | 15.71 | 14.34 | 17.51 | pA/rtHz |
| offset_high | -20 to 20 | -4.38 to 3.361 | not run | not run | mV |
| offset_low | -20 to 20 | -4.355 to 3.402 | not run | not run | mV |
| power | at most 16 | 9.773 to 11.44 | not run | not run | mW |
| im3_high_stretch | at least 70 (stretch) | 84.8 | 83.3 | 85.05 | dB |
| im3_low_stretch | at least 70 (stretch) | 87.36 | 85.26 | 88.39 | dB |
| noise_stretch | at most 20 (stretch) | 15.71 | 14.34 | 17.51 | pA/rtHz |
| main_tt | 65 to 67 | 66.01 | not run | not run | dBOhm |
| main | 65 to 67 | 66.01 | 66.76 | 65.2 | dBOhm |
| startup | at most 200 | 1.992 to 2.02 | 2.249 to 2.256 | 1.711 to 1.802 | us |

The trim bench sets the code in each range at 1.2 V and 27 C for each process corner and then holds it. It chose codes 7 (high) and 6 (low) at tt, codes 1 (high) and 0 (low) at slow, and 15 in both ranges at fast, so the slow and fast corners use the ends of the bank. At fast the high range is clamped at code 15, where the routine predicts 13.02 MHz from the corner at mid-code. The rows still hold at every corner. The untrimmed corner at mid-code spans 9.9 to 15.7 MHz over the process corners, supplies and temperatures.

Rows not yet met or built stand in [signoff/pending](signoff/pending) with their reason. The design review's findings and the runs that cover them are in [doc/design_review.rst](doc/design_review.rst), and the design failures met on the way in [doc/notes.md](doc/notes.md).

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential current input, the current buffer's input nodes |
| outp, outn | out | differential output to the ADC, common mode at vdd/2 |
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 10 uA bias current, flowing into the pin |
| en | in | 1 turns the channel on, 0 powers it down |
| range | in | 1 selects the high range (66 dBOhm), 0 the low range (53 dBOhm) |
| trim3 to trim0 | in | corner-trim code, binary, trim3 is the MSB, 8 is mid-code |

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Python 3.11 with NumPy and pytest, and `signoff`, the sign-off command installed on the build machines. `signoff` runs the benches at every corner and holds each figure to the specification's limits, which are locked in `signoff/nicbuf.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make            # the whole channel at typical: main (10 uA at 1 MHz, transient) and zt (AC, both ranges)
make test       # the unit tests, the sizing script and the whole sign-off, as CI runs them
```

Other targets: `make gmid` rebuilds the gm/ID tables and the switch on-resistance (ngspice), `python3 -m nicbuf.sizing` prints every device with the reason for its size, and `make dr8` repeats the two-tone test with both tones 10 dB lower (recorded in doc/runs, outside CI).

The trim routine takes the -3 dB corner measured at mid-code (8) in each range at 1.2 V and 27 C, and returns the code for each range:

```
python3 -m nicbuf.trim --high 12.6e6 --low 12.5e6
```

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, sizes with their reasons, wire loads in circuits/wires/ |
| benches/ | ngspice decks and the trim bench |
| nicbuf/ | measurements, trim routine, gm/ID look-ups and sizing |
| gmid/ | the gm/ID deck and its tables (generated by `make gmid`) |
| signoff/ | locked limits, the configuration and the pending list |
| tests/ | pytest, planted faults in tests/faults |
| doc/ | design review, design notes, runs recorded outside CI |
