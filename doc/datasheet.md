<!-- Written by scripts/datasheet.py (make datasheet). Do not edit by hand. -->

# cabvor datasheet

cabvor is a 0.5 V chopper-stabilised DTMOST voltage reference on IHP SG13G2 for a 1.08 V to
1.32 V rail and -20 °C to 105 °C. Its error amplifier is chopped and its two DTMOSTs swap
branches in step, and a two-path sample-and-share filter passes the average of the two chop
states to VREF, so the untrimmed spread is set by the unchopped mirror and resistor ratios.
Unless a section says otherwise, every figure below comes from the CI run of commit 15a53fd, in which every bench simulates the six analog blocks from their extracted layouts (capacitance only) and the phase logic as its synthesised netlist.

## 1 Pins

The pins of the top level are listed below.

| Pin | Range | Function |
|---|---|---|
| VDD | 1.08 V to 1.32 V | supply of the reference and the phase logic |
| VSS | 0 V | ground and substrate |
| CLK | 800 kHz | chop clock, divided into 200 kHz chop phases |
| RST_N | VSS or VDD | low holds chop state 1 with VREF following VRAW |
| TRIM0 to TRIM5 | VSS or VDD | temperature-coefficient trim of R1, code 0 to 63, held static; code 32 is the code before trim and every untrimmed figure is given there; the level moves with the code |
| VREF | 0.5 V | output, for 2 pF and the gate of a p-input stage |

## 2 Electrical characteristics

The rows of the specification are given below at the three sign-off corners (tt: tt, 1.20 V, 27 °C, slow: ss, 1.08 V, -20 °C, fast: ff, 1.32 V, 105 °C). Averaged VREF is the mean of the DC solutions in the two static chop states. Every figure but the temperature coefficient after trim is taken at trim code 32, the code before trim. The status is the one that signoff gave. It says 'on the schematic' whenever any cell of a bench is simulated from its schematic, which here holds only for the kit cells of the benches and of the synthesised phase logic.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| settled output of the chopped reference, typical corner | 0.49 to 0.51 V | 0.5051 |  |  | met on the schematic |
| settled output of the chopped reference, every corner | 0.46 to 0.54 V | 0.5051 | 0.5369 | 0.4665 | met on the schematic |
| sigma of averaged VREF before trim | ≤ 2 mV | 1.129 | 1.252 | 1.045 | met on the schematic |
| box temperature coefficient, -20 C to 105 C, best of 64 codes | ≤ 80 ppm/C | 52.80 | 55.41 | 51.54 | met on the schematic |
| DC supply rejection of averaged VREF, 1.08 V to 1.32 V | ≥ 45 dB | 55.98 | 51.39 | 56.27 | met on the schematic |
| settled mean less averaged VREF | -1 to 1 mV | 0.0499 | 0.1389 | 0.0556 | met on the schematic |
| settled output ripple, peak to peak | ≤ 300 uV | 59.53 | 67.63 | 52.60 | met on the schematic |
| mean supply current with the phase logic running | ≤ 40 uA | 26.50 |  |  | met on the schematic |
| from the end of a 20 us supply ramp to VREF within 1 % of final | ≤ 150 us | 40.10 | 46.55 | 33.77 | met on the schematic |
| VREF at the end of the start-up run, so no zero-current state | 0.46 to 0.54 V | 0.5051 | 0.5369 | 0.4665 | met on the schematic |
| phase margin of the OTA loop, choppers static | ≥ 55 deg | 67.77 | 71.93 | 65.41 | met on the schematic |

The next table gives the rows that the design adds to the specification, from the same run, at code 32 except the supply rejection at codes 0 and 63.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| error left in the window's mean, from the change over the four periods before | ≤ 30 uV | 0.17 | 0.747 | 0.045 | met on the schematic |
| on resistance of the node A switch, through which the OTA reads the anode, static gate drive | ≤ 10000 ohm |  | 635.6 |  | met |
| current through the open swap switches | ≤ 2 nA |  |  | 0.7635 | met |
| least break-before-make gap from one phase falling to the other rising, routed phase logic with its parasitics, 5 % early derate | ≥ 2 ns | 2.415 |  |  | met |
| chop periods for the filter output to come within 1 % of a step | ≤ 20 |  | 10 |  | met on the schematic |
| mean filter output less the mean of its square-wave input | -0.3 to 0.3 mV |  |  | -0.0176 | met on the schematic |
| mean filter output less the mean of a 90 mV square wave around 0.536 V | -0.3 to 0.3 mV |  | -0.0299 |  | met on the schematic |
| filter output ripple, peak to peak, with a 90 mV square wave around 0.536 V | ≤ 300 uV |  | 164.2 |  | met on the schematic |
| branch current at start-up release over its closed-loop value | ≥ 0.6 |  | 0.8492 |  | met |
| start-up sink at release over the OTA pull-up | ≥ 1.500 |  | 38.03 |  | met |
| start-up supply current after release | ≤ 0.2 uA | 0.1671 | 0.144 | 0.1812 | met |
| least break-before-make gap at the swap-switch gates | ≥ 2 ns | 3.602 | 4.711 | 3.220 | met on the schematic |
| largest break-before-make gap at the swap-switch gates | ≤ 10 ns | 3.606 | 4.717 | 3.222 | met on the schematic |
| DC current of the VREF pin into its load | -30 to 30 pA |  |  | -1.623 | met on the schematic |
| centroid offset of the DTMOST X fingers from the Y fingers, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of R3, R2B, R2A and the R1 network from the centroid of all four, traced on the GDS | ≤ 0.1 pitch | 0.0441 |  |  | met |
| centroid offset of the branch B units from the R3-branch units, transistors and source resistors apart, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of the branch A units from the branch B units, transistors and source resistors apart, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of the OTA's two input devices, each found from the PH1 switch on its input, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of the OTA's two load devices, each found below the cascode of its input device, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| midpoint of the C1 and C2 centroids off the filter's axis, or their difference in height, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| DC supply rejection of averaged VREF at codes 0 and 63, the worse of the two | ≥ 45 dB | 55.18 | 48.46 | 49.14 | met on the schematic |
| current of the R3 branch over branch B at equal drain voltages, fitted from the mirror block | 0.995 to 1.005 | 1 | 1 | 1 | met on the schematic |

## 3 Mismatch

At nominal the two chop states are equal, so the chop, trim and start-up rows are repeated on fixed-seed mismatch dies of the six extracted blocks, each of which must hold. The table gives every die, at code 32 except the rows of the trim search.

| Parameter | Limit | Dies | Status |
|---|---|---|---|
| sigma of averaged VREF before trim | ≤ 2 mV | 1.129 (tt, sigma of 30 samples), 1.252 (slow, sigma of 30 samples), 1.045 (fast, sigma of 30 samples) | met on the schematic |
| sigma of VREF in one static chop state; stretch bound 4 x vref_sigma | printed only | 12.01 (tt, sigma of 30 samples) | measured on the schematic (stretch) |
| settled mean less averaged VREF, every sampled die | -1 to 1 mV | 0.0216 (fast sample 1), 0.0997 (fast sample 2) | met on the schematic |
| settled ripple, peak to peak, every sampled die | ≤ 300 uV | 53.84 (fast sample 1), 54.11 (fast sample 2) | met on the schematic |
| error left in the window's mean, every sampled die | ≤ 30 uV | 19.91 (fast sample 1), 22.96 (fast sample 2) | met on the schematic |
| settled mean less averaged VREF, every sampled die, a state split of 88 mV among them | -1 to 1 mV | 0.1307 (slow clocks=97 sample 1), 0.0696 (slow clocks=97 sample 2), 0.2281 (slow clocks=97 sample 3), -0.3007 (slow clocks=97 sample 4), 0.1582 (slow clocks=97 sample 5), 0.1946 (slow clocks=97 sample 6), 0.0911 (slow clocks=97 sample 7), 0.0447 (slow clocks=97 sample 8), 0.1368 (slow clocks=97 sample 9), -0.5433 (slow clocks=97 sample 10) | met on the schematic |
| settled ripple, peak to peak, every sampled die, a state split of 88 mV among them | ≤ 300 uV | 62.09 (slow clocks=97 sample 1), 112.2 (slow clocks=97 sample 2), 117.8 (slow clocks=97 sample 3), 268.5 (slow clocks=97 sample 4), 207.2 (slow clocks=97 sample 5), 171.6 (slow clocks=97 sample 6), 117.9 (slow clocks=97 sample 7), 164.6 (slow clocks=97 sample 8), 66.55 (slow clocks=97 sample 9), 218.3 (slow clocks=97 sample 10) | met on the schematic |
| error left in the window's mean, every sampled die, a state split of 88 mV among them | ≤ 30 uV | 2.484 (slow clocks=97 sample 1), 3.816 (slow clocks=97 sample 2), 6.057 (slow clocks=97 sample 3), 6.775 (slow clocks=97 sample 4), 6.641 (slow clocks=97 sample 5), 4.251 (slow clocks=97 sample 6), 2.793 (slow clocks=97 sample 7), 6.208 (slow clocks=97 sample 8), 0.22 (slow clocks=97 sample 9), 13.62 (slow clocks=97 sample 10) | met on the schematic |
| start-up time after a 20 us ramp, every sampled die | ≤ 150 us | 46.52 (slow sample 1), 48.78 (slow sample 2) | met on the schematic |
| VREF at the end of the start-up run, every sampled die | 0.46 to 0.54 V | 0.5351 (slow sample 1), 0.5371 (slow sample 2) | met on the schematic |
| best trim code of every sampled die, inside the range | 1 to 62 | 34 (tt sample 1), 33 (tt sample 2), 33 (tt sample 3), 33 (tt sample 4), 34 (tt sample 5) | met on the schematic |
| box temperature coefficient at the best code, every sampled die | ≤ 80 ppm/C | 53.31 (tt sample 1), 53.73 (tt sample 2), 52.99 (tt sample 3), 53.11 (tt sample 4), 54.69 (tt sample 5) | met on the schematic |

The histogram below shows averaged VREF before trim over the dies of the make mc at commit 15a53fd, on the six extracted blocks. At tt the sigma of 300 dies is 0.99 mV. At slow the sigma of 299 dies is 1.08 mV. At slow die 215 is left out, since ngspice found no DC operating point there and took the end of its transient fallback instead.

![Averaged VREF over mismatch](plots/mc_histogram.png)

## 4 Temperature and trim

The trim search sweeps all 64 codes at five temperatures and picks the code with the smallest box coefficient. The plot gives averaged VREF against temperature at that code, 34 at tt, 38 at slow, 31 at fast.

![VREF against temperature](plots/vref_temperature.png)

## 5 Supply

Averaged VREF at code 32 against the supply, from the supply-rejection bench, is plotted below.

![VREF against supply](plots/vref_supply.png)

## 6 Loop stability

The loop is broken at VG with the choppers static. The plot gives the loop gain at tt, code 32, chop state 1.

![Loop gain and phase](plots/loop_gain.png)

## 7 Start-up and chopped output

The start-up after a 20 µs supply ramp is plotted below at each corner.

![Start-up](plots/startup.png)

VRAW and VREF over the last two chop periods of the chopped run on sampled die 1 at fast are plotted below.

![Chop periods](plots/chop_periods.png)

## 8 Noise

The output noise below is an estimate from .noise in each static chop state, from the make noise at commit 15a53fd (six extracted blocks). ngspice has no periodic noise analysis, so chopping, which moves the amplifier's flicker noise away from DC, and sampling, which folds wideband noise down, are not modelled.

| Corner | 1 kHz, state 1 | 1 kHz, state 2 | 0.1 Hz to 10 Hz, state 1 | 0.1 Hz to 10 Hz, state 2 |
|---|---|---|---|---|
| tt | 2532.2 nV/√Hz | 2532.2 nV/√Hz | 166.5 µV rms | 166.5 µV rms |
| slow | 2439.7 nV/√Hz | 2439.7 nV/√Hz | 160.6 µV rms | 160.6 µV rms |
| fast | 2648.8 nV/√Hz | 2648.8 nV/√Hz | 173.7 µV rms | 173.7 µV rms |

The noise at 1 Hz in chop state 1 is split by block below, in shares of the output noise power. The amplifier and the DTMOSTs with their swap switches (the core) are chopped in operation, so their low-frequency noise is moved to the chop frequency and removed by the filter, while the mirror's is not.

| Corner | Amplifier | Core | Mirror | Mirror only, 0.1 Hz to 10 Hz |
|---|---|---|---|---|
| tt | 76.28 % | 22.66 % | 1.060 % | 17.15 µV rms |
| slow | 77.53 % | 21.31 % | 1.150 % | 17.22 µV rms |
| fast | 74.50 % | 24.54 % | 0.97 % | 17.11 µV rms |

The last column scales the integrated noise by the mirror's share, as a rough figure for the chopped output. It assumes that the mirror's share holds over the band, and no chopped noise analysis was run to confirm it.

## 9 Model and phase logic

The model, phase-logic and flow rows are given below with their status from the same run. The model's figure compares the real-number model, fitted at each corner from block simulations of the same netlist, with the transistors. The phase-logic figures come from Icarus runs of the synthesised netlist with the kit's Liberty delays, and the slack from static timing of the routed layout with its extracted parasitics.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| averaged VREF of the model less the transistors | -1.500 to 1.500 mV | -0.0806 | -0.1866 | -0.5001 | met on the schematic |
| failed checks of the self-checking phase-logic bench | ≤ 0 | 0 |  |  | met |
| outputs unknown after reset in Icarus | ≤ 0 | 0 |  |  | met |
| worst setup or hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.1376 |  |  | met |
| routing and design-rule violations after the stock flow | ≤ 0 | 0 |  |  | met |

## 10 Layout

Every analog block is drawn in Magic with the kit's device generators. The table gives each block's area and extracted wiring capacitance and its own locked row on the extracted layout, from the block's configuration in the CI run of commit 15a53fd.

| Block | Area | Wiring | Row | tt | slow | fast | Verdict |
|---|---|---|---|---|---|---|---|
| cabvor_core | 32189.1 µm² | 2854.3 fF | core_vraw | 0.505 V | 0.5367 V | 0.4665 V | PASS |
| cabvor_mirror | 43431.1 µm² | 3620.7 fF | mirror_vref | 0.5042 V | 0.536 V | 0.4652 V | PASS |
| cabvor_ota | 12315.6 µm² | 630.9 fF | ota_pm | 73.75 deg | 78.42 deg | 70.28 deg | PASS |
| cabvor_filter | 6422.0 µm² | 139.6 fF | filter_mean | -0.0578 mV | -0.0729 mV | -0.0189 mV | PASS |
| cabvor_startup | 6836.7 µm² | 415.2 fF | startup_settle | 5.015 us | 12.69 us | 8.780 us | PASS |
| cabvor_swapdrv | 120.8 µm² | 16.08 fF | swapdrv_vref | 0.5042 V | 0.536 V | 0.4652 V | PASS |

The centroids of the matched groups are traced on each GDS from its port labels. Each figure is the larger of the x and y offsets between two groups, in units of the device pitch, from the same run.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| centroid offset of the DTMOST X fingers from the Y fingers, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of R3, R2B, R2A and the R1 network from the centroid of all four, traced on the GDS | ≤ 0.1 pitch | 0.0441 |  |  | met |
| centroid offset of the branch B units from the R3-branch units, transistors and source resistors apart, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of the branch A units from the branch B units, transistors and source resistors apart, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of the OTA's two input devices, each found from the PH1 switch on its input, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| centroid offset of the OTA's two load devices, each found below the cascode of its input device, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |
| midpoint of the C1 and C2 centroids off the filter's axis, or their difference in height, traced on the GDS | ≤ 0.1 pitch | 0 |  |  | met |

![cabvor_core layout](cabvor_core_layout.png)

![cabvor_mirror layout](cabvor_mirror_layout.png)

![cabvor_ota layout](cabvor_ota_layout.png)

![cabvor_filter layout](cabvor_filter_layout.png)

![cabvor_startup layout](cabvor_startup_layout.png)

![cabvor_swapdrv layout](cabvor_swapdrv_layout.png)

## 11 Open items

Every row above that is not met, and every part not built yet, stands in the pending list, given below as it was when the datasheet was written.

```
crossings                           averaged VREF 546.1 mV at ss, -20 C, 1.08 V with bcs passives and 452.7 mV at ff, 105 C, 1.32 V with wcs passives, outside 0.460 V to 0.540 V; the untrimmed level follows V_D1 over process and sheet resistance, which only a level trim could remove, and the TRIM code sets R1 for the temperature coefficient (doc/failures.rst note 3.11); the 93.4 mV between the two is wider than the 80 mV window, so no shift of the untrimmed level can bring both inside; no design change tried; figures from make crossings at commit 8a77e2e with only the core drawn, not run again with the six blocks drawn
startup_cases                       make startup-cases at tt with the start-up options of doc/failures.rst note 3.18 (commit 7b967f0): RST_N released at 80 us and the clock started at 80 us both settle on the nominal die and both sampled dies (final VREF 0.5052 V to 0.5056 V); the 1 ms ramp still stops with "timestep too small" at a clock edge, at 799.4 us with those options (VDD 0.959 V, VREF already 0.506 V) against 645.6 us before them; three recorded attempts before them (abstol, rshunt, slower clock edges) each moved the stop (notes 3.15, 3.16 and 3.18); the cases have not been run at slow, where the start-up is slowest, nor again with the six blocks drawn
ci_time                             clean-clone CI takes 95 min on 8 cores (commit 15a53fd) against the 30 min aim; its ngspice runs use 42 800 s of CPU, 20 500 s of it in the ten chopped runs of 97 pulses on sampled dies at slow, 11 000 s in the five start-up runs and 7 800 s in the other five chopped runs, so eight cores cannot finish them in under 89 min; the trim search was cut from about 11 800 s to 575 s (doc/failures.rst note 6.1); three recorded attempts in doc/failures.rst note 4.13 (start-up clock on the ramped rail, a 5 ns step guide through the ramp only, series resistor units merged in the extraction), made before the slow dies were added, the last of which ran in 24 min but lost operating points in the trim and model benches and was taken out
```
