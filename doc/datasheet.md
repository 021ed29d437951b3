<!-- Written by scripts/datasheet.py (make datasheet). Do not edit by hand. -->

# cabvor datasheet

cabvor is a 0.5 V chopper-stabilised DTMOST voltage reference on IHP SG13G2 for a 1.08 V to
1.32 V rail and -20 °C to 105 °C. Its error amplifier is chopped and its two DTMOSTs swap
branches in step, and a two-path sample-and-share filter passes the average of the two chop
states to VREF, so the untrimmed spread is set by the unchopped mirror and resistor ratios.
Unless a section says otherwise, every figure below comes from the CI run of commit 4228eba, in which every bench simulates the core from its extracted layout (capacitance only) and the other blocks from their schematics.

## 1 Pins

The pins of the top level are listed below.

| Pin | Range | Function |
|---|---|---|
| VDD | 1.08 V to 1.32 V | supply of the reference and the phase logic |
| VSS | 0 V | ground and substrate |
| CLK | 800 kHz | chop clock, divided into 200 kHz chop phases |
| RST_N | VSS or VDD | low holds chop state 1 with VREF following VRAW |
| TRIM0 to TRIM5 | VSS or VDD | temperature-coefficient trim of R1, code 0 to 63, held static |
| VREF | 0.5 V | output, for 2 pF and the gate of a p-input stage |

## 2 Electrical characteristics

The rows of the specification are given below at the three sign-off corners (tt: tt, 1.20 V, 27 °C, slow: ss, 1.08 V, -20 °C, fast: ff, 1.32 V, 105 °C). Averaged VREF is the mean of the DC solutions in the two static chop states. The status is the one that signoff gave. It says 'on the schematic' whenever any block of a bench is simulated from its schematic, and here every block but the core is.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| settled output of the chopped reference, typical corner | 0.49 to 0.51 V | 0.5051 |  |  | met on the schematic |
| settled output of the chopped reference, every corner | 0.46 to 0.54 V | 0.5051 | 0.5368 | 0.4668 | met on the schematic |
| sigma of averaged VREF before trim | ≤ 2 mV | 1.017 | 1.123 | 0.9603 | met on the schematic |
| box temperature coefficient, -20 C to 105 C, best of 64 codes | ≤ 80 ppm/C | 53.22 | 56.53 | 48.76 | met on the schematic |
| DC supply rejection of averaged VREF, 1.08 V to 1.32 V | ≥ 45 dB | 56.24 | 51.57 | 56.11 | met on the schematic |
| settled mean less averaged VREF | -1 to 1 mV | 0.1621 | 0.2623 | 0.1389 | met on the schematic |
| settled output ripple, peak to peak | ≤ 300 uV | 51.54 | 56.32 | 51.64 | met on the schematic |
| mean supply current with the phase logic running | ≤ 40 uA | 26.45 |  |  | met on the schematic |
| from the end of a 20 us supply ramp to VREF within 1 % of final | ≤ 150 us | 41.32 | 47.00 | 33.77 | met on the schematic |
| VREF at the end of the start-up run, so no zero-current state | 0.46 to 0.54 V | 0.5051 | 0.5368 | 0.4669 | met on the schematic |
| phase margin of the OTA loop, choppers static | ≥ 55 deg | 68.31 | 72.49 | 65.94 | met on the schematic |

The next table gives the rows that the design adds to the specification, from the same run.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| on resistance of the node A switch, through which the OTA reads the anode, static gate drive | ≤ 10000 ohm |  | 635.6 |  | met |
| current through the open swap switches | ≤ 2 nA |  |  | 0.7635 | met |
| least break-before-make gap from one phase falling to the other rising, routed phase logic with its parasitics, 5 % early derate | ≥ 2 ns | 2.415 |  |  | met |
| chop periods for the filter output to come within 1 % of a step | ≤ 20 |  | 10 |  | met on the schematic |
| mean filter output less the mean of its square-wave input | -0.3 to 0.3 mV |  |  | 0.0103 | met on the schematic |
| branch current at start-up release over its closed-loop value | ≥ 0.6 |  | 0.8492 |  | met on the schematic |
| start-up sink at release over the OTA pull-up | ≥ 1.500 |  | 42.02 |  | met on the schematic |
| start-up supply current after release | ≤ 0.2 uA | 0.1672 | 0.1441 | 0.1812 | met on the schematic |
| least break-before-make gap at the swap-switch gates | ≥ 2 ns | 3.591 | 4.690 | 3.210 | met on the schematic |
| largest break-before-make gap at the swap-switch gates | ≤ 10 ns | 3.594 | 4.698 | 3.211 | met on the schematic |
| DC current of the VREF pin into its load | -30 to 30 pA |  |  | -1.475 | met on the schematic |
| error left in the window's mean, from the change over the four periods before | ≤ 30 uV | 0.436 | 1.585 | 0.222 | met on the schematic |
| DC supply rejection of averaged VREF at codes 0 and 63, the worse of the two | ≥ 45 dB | 55.40 | 48.58 | 49.19 | met on the schematic |
| current of the R3 branch over branch B at equal drain voltages, fitted from the mirror block | 0.995 to 1.005 | 1 | 1 | 1 | met on the schematic |

## 3 Mismatch

At nominal the two chop states are equal, so the chop, trim and start-up rows are repeated on fixed-seed mismatch dies of the extracted core, each of which must hold. The table gives every die.

| Parameter | Limit | Dies | Status |
|---|---|---|---|
| sigma of averaged VREF before trim | ≤ 2 mV | 1.017 (tt, sigma of 30 samples), 1.123 (slow, sigma of 30 samples), 0.9603 (fast, sigma of 30 samples) | met on the schematic |
| sigma of VREF in one static chop state; stretch bound 4 x vref_sigma | printed only | 12.99 (tt, sigma of 30 samples) | measured on the schematic (stretch) |
| settled mean less averaged VREF, every sampled die | -1 to 1 mV | 0.0823 (fast sample 1), 0.1387 (fast sample 2) | met on the schematic |
| settled ripple, peak to peak, every sampled die | ≤ 300 uV | 60.08 (fast sample 1), 55.10 (fast sample 2) | met on the schematic |
| error left in the window's mean, every sampled die | ≤ 30 uV | 15.47 (fast sample 1), 5.495 (fast sample 2) | met on the schematic |
| start-up time after a 20 us ramp, every sampled die | ≤ 150 us | 51.33 (slow sample 1), 48.97 (slow sample 2) | met on the schematic |
| VREF at the end of the start-up run, every sampled die | 0.46 to 0.54 V | 0.537 (slow sample 1), 0.5375 (slow sample 2) | met on the schematic |
| best trim code of every sampled die, inside the range | 1 to 62 | 33 (tt sample 1), 34 (tt sample 2), 33 (tt sample 3), 34 (tt sample 4), 34 (tt sample 5) | met on the schematic |
| box temperature coefficient at the best code, every sampled die | ≤ 80 ppm/C | 53.59 (tt sample 1), 53.73 (tt sample 2), 53.94 (tt sample 3), 53.46 (tt sample 4), 54.66 (tt sample 5) | met on the schematic |

The histogram below shows averaged VREF before trim over the dies of the make mc at commit 328ae27 (before the node A capacitor, which does not act at DC), on the extracted core. At tt the sigma of 300 dies is 1.02 mV. At slow the sigma of 300 dies is 1.12 mV.

![Averaged VREF over mismatch](plots/mc_histogram.png)

## 4 Temperature and trim

The trim search sweeps all 64 codes at five temperatures and picks the code with the smallest box coefficient. The plot gives averaged VREF against temperature at that code, 34 at tt, 38 at slow, 30 at fast.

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

The output noise below is an estimate from .noise in each static chop state, from the make noise at commit 7b967f0 (extracted core). ngspice has no periodic noise analysis, so chopping, which moves the amplifier's flicker noise away from DC, and sampling, which folds wideband noise down, are not modelled.

| Corner | 1 kHz, state 1 | 1 kHz, state 2 | 0.1 Hz to 10 Hz, state 1 | 0.1 Hz to 10 Hz, state 2 |
|---|---|---|---|---|
| tt | 2540.1 nV/√Hz | 2540.1 nV/√Hz | 167.1 µV rms | 167.1 µV rms |
| slow | 2450.9 nV/√Hz | 2450.9 nV/√Hz | 161.3 µV rms | 161.3 µV rms |
| fast | 2651.7 nV/√Hz | 2651.7 nV/√Hz | 173.9 µV rms | 173.9 µV rms |

The noise at 1 Hz in chop state 1 is split by block below, in shares of the output noise power. The amplifier and the DTMOSTs with their swap switches (the core) are chopped in operation, so their low-frequency noise is moved to the chop frequency and removed by the filter, while the mirror's is not.

| Corner | Amplifier | Core | Mirror | Mirror only, 0.1 Hz to 10 Hz |
|---|---|---|---|---|
| tt | 76.42 % | 22.52 % | 1.060 % | 17.20 µV rms |
| slow | 77.74 % | 21.12 % | 1.140 % | 17.23 µV rms |
| fast | 74.58 % | 24.46 % | 0.96 % | 17.04 µV rms |

The last column scales the integrated noise by the mirror's share, as a rough figure for the chopped output. It assumes that the mirror's share holds over the band, and no chopped noise analysis was run to confirm it.

## 9 Model and phase logic

The model, phase-logic and flow rows are given below with their status from the same run. The model's figure compares the real-number model, fitted at each corner from block simulations of the same netlist, with the transistors. The phase-logic figures come from Icarus runs of the synthesised netlist with the kit's Liberty delays, and the slack from static timing of the routed layout with its extracted parasitics.

| Parameter | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| averaged VREF of the model less the transistors | -1.500 to 1.500 mV | -0.0777 | -0.189 | -0.6026 | met on the schematic |
| failed checks of the self-checking phase-logic bench | ≤ 0 | 0 |  |  | met |
| outputs unknown after reset in Icarus | ≤ 0 | 0 |  |  | met |
| worst setup or hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.1376 |  |  | met |
| routing and design-rule violations after the stock flow | ≤ 0 | 0 |  |  | met |

## 10 Layout

The core is drawn in Magic. Its averaged VRAW in its loop, from the extracted layout with the mirror and amplifier as schematics, is 0.5049 V at tt, 0.5365 V at slow, 0.4667 V at fast.

![Core layout](cabvor_core_layout.png)

## 11 Open items

Every row above that is not met, and every part not built yet, stands in the pending list, given below as it was when the datasheet was written.

```
crossings                           averaged VREF 546.1 mV at ss, -20 C, 1.08 V with bcs passives and 452.7 mV at ff, 105 C, 1.32 V with wcs passives, outside 0.460 V to 0.540 V; the untrimmed level follows V_D1 over process and sheet resistance, which only the level trim removes (doc/failures.rst note 3.11); the 93.4 mV between the two is wider than the 80 mV window, so no shift of the untrimmed level can bring both inside; no design change tried
startup_cases                       make startup-cases at tt with the start-up options of doc/failures.rst note 3.18 (commit 7b967f0): RST_N released at 80 us and the clock started at 80 us both settle on the nominal die and both sampled dies (final VREF 0.5052 V to 0.5056 V); the 1 ms ramp still stops with "timestep too small" at a clock edge, at 799.4 us with those options (VDD 0.959 V, VREF already 0.506 V) against 645.6 us before them; three recorded attempts before them (abstol, rshunt, slower clock edges) each moved the stop (notes 3.15, 3.16 and 3.18)
```
