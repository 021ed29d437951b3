# cabvor

cabvor is a 0.5 V chopper-stabilised DTMOST voltage reference on IHP SG13G2.
It serves the housekeeping ADC and the LDO error amplifiers of a
power-management chip, and runs from a 1.08 V to 1.32 V rail over -20 °C to
105 °C. A Banba current-summing core adds the CTAT current of one DTMOST to
the PTAT current of two DTMOSTs at 8:1 current density. The error amplifier
is chopped, and the two DTMOSTs swap branches in step with it, so its offset
and the DTMOST mismatch turn into a 200 kHz square wave on VRAW. A two-path
sample-and-share filter passes only the average of the two levels to VREF.
The untrimmed sigma of VREF must stay at or below 2 mV.

## 1 Block diagram

The blocks are hand-written SPICE subcircuits in `cells/`, and the phase
generator is SystemVerilog in `rtl/`, synthesised onto sg13g2_stdcell.

```
                      VDD
                       |
        +--------------+--------------+
        |  cabvor_mirror, gate VG     |<------------------+
        |  16 units   2 units  2 units|                   |
        +----+-----------+--------+---+                   |
             | VA        | VB     | VRAW                  | VG
        +----v-----------v--------v---+   VA, VB   +------+------+
        |  cabvor_core                |----------->| cabvor_ota  |
        |  DTMOSTs X, Y, swap         |            | chopped     |
        |  switches, R2A, R2B,        |            +------^------+
        |  R1 with trim, R3           |                   |
        +----^-------------^----------+            +------+---------+
             | GXA GXF     | TRIM0..5              | cabvor_startup |
             | GYA GYF                             | sinks VG until |
        +----+-----------+                         | DTMOSTs conduct|
        | cabvor_swapdrv |                         +----------------+
        +----^-----------+
             | PH1, PH2 (also to the OTA choppers)
        +----+-----------+  S1, S2, SH   +---------------+
CLK --->| cabvor_phase   |-------------->| cabvor_filter |---> VREF
RST_N ->|                |     VRAW ---->|               |
        +----------------+               +---------------+
```

The ports of the top level `cabvor` are listed below.

| Pin | Range | Use |
|---|---|---|
| VDD | 1.08 V to 1.32 V | one supply for analog and logic |
| VSS | 0 V | ground and substrate |
| CLK | 800 kHz | chop clock, one chop period is four clock periods |
| RST_N | VSS or VDD | low holds chop state 1 with S1 and SH high, so VREF follows VRAW |
| TRIM0..TRIM5 | VSS or VDD | temperature-coefficient trim of R1, code 0 to 63, static; code 32 is the code before trim and every untrimmed figure is given there; the level moves with the code |
| VREF | 0.5 V | load of 2 pF and one error-amplifier input gate |

## 2 Results

The datasheet, `doc/datasheet.md`, gives every figure with its plots. It is
written by `make datasheet` from the sign-off run and the long targets.

The columns headed "Six drawn" come from `signoff run signoff/cabvor.toml`
in the CI run of commit 15a53fd (`.ci/run` on a clean clone, 95 min on
8 cores, every configuration ending SIGNOFF PASS). There every bench
simulates all six analog blocks from their extracted layouts (capacitance
only) and the phase logic as its synthesised netlist. Every untrimmed
figure in this section is at trim code 32; the temperature coefficient
after trim is at each die's best code. The column headed
"Core drawn" comes from the CI run of commit 4228eba, where only the core
was extracted and the other blocks, the filter with its earlier NMOS-only
switches, were schematics. The schematic column
comes from `signoff sim ... dc psr stab --schematic` at commit 6c8d595,
before the 6 pF capacitor on node A was added, which has no effect at DC
but changes the stability bench's loop. The corners are tt at 1.20 V and
27 °C, slow (ss, 1.08 V, -20 °C) and fast (ff, 1.32 V, 105 °C). The table
gives each row of the specification at every corner that it names.

| Row | Limit | Six drawn tt | Six drawn slow | Six drawn fast | Core drawn tt / slow / fast | Schematic tt / slow / fast | Status |
|---|---|---|---|---|---|---|---|
| Settled VREF, typical corner | 0.490 V to 0.510 V | 0.5051 V |  |  | 0.5051 V | not run | met |
| Settled VREF, every corner | 0.460 V to 0.540 V | 0.5051 V | 0.5369 V | 0.4665 V | 0.5051 V / 0.5368 V / 0.4668 V | not run | met |
| VREF sigma before trim (30 samples) | ≤ 2 mV | 1.13 mV | 1.25 mV | 1.04 mV | 1.02 mV / 1.12 mV / 0.96 mV | 1.07 / 1.19 / 0.97 mV | met |
| Temperature coefficient after trim | ≤ 80 ppm/°C | 52.8 | 55.4 | 51.5 | 53.2 / 56.5 / 48.8 | not run | met |
| DC supply rejection | ≥ 45 dB | 56.0 dB | 51.4 dB | 56.3 dB | 56.2 dB / 51.6 dB / 56.1 dB | 54.6 / 49.2 / 55.6 dB | met |
| Settled mean less averaged VREF | ±1 mV | 0.05 mV | 0.14 mV | 0.06 mV | 0.16 mV / 0.26 mV / 0.14 mV | not run | met |
| Ripple, peak to peak | ≤ 300 µV | 59.5 µV | 67.6 µV | 52.6 µV | 51.5 µV / 56.3 µV / 51.6 µV | not run | met |
| Supply current | ≤ 40 µA | 26.5 µA |  |  | 26.5 µA | not run | met |
| Start-up time after a 20 µs ramp | ≤ 150 µs | 40.1 µs | 46.6 µs | 33.8 µs | 41.3 µs / 47.0 µs / 33.8 µs | not run | met |
| VREF at the end of start-up | 0.460 V to 0.540 V | 0.5051 V | 0.5369 V | 0.4665 V | 0.5051 V / 0.5368 V / 0.4669 V | not run | met |
| Phase margin, choppers static | ≥ 55° | 67.8° | 71.9° | 65.4° | 68.3° / 72.5° / 65.9° | 68.1° / 71.6° / 66.3° | met |
| Model against transistors (model bench) | ±1.5 mV | -0.08 mV | -0.19 mV | -0.50 mV | -0.08 mV / -0.19 mV / -0.60 mV |  | met |
| Phase-logic bench failures (Icarus, three delay corners) | 0 | 0 |  |  | 0 |  | met |
| Unknown outputs after reset (Icarus) | 0 | 0 |  |  | 0 |  | met |
| Worst slack of the routed phase logic, slow and fast, 5 % derate | ≥ 0 ns | 0.138 ns |  |  | 0.138 ns |  | met |
| Routing and rule violations of the phase logic | 0 | 0 |  |  | 0 |  | met |
| Single-state sigma (stretch, printed only) |  | 12.01 mV |  |  | 13.0 mV |  | 10.6 times the averaged sigma |

The sigma rows draw new dies whenever the netlist changes, since the
mismatch draws follow the order of the devices, so the two extracted
columns compare different sets of 30 dies.

At the slow corner the start-up first relaxed between about 0.23 V and
0.50 V instead of settling, because node B, on the eight times larger R2B,
lagged node A after the start-up's release (notes 3.9 and 3.10 of
`doc/failures.rst`). A 6 pF capacitor on node A brings the two time
constants closer, and the start-up now settles at every corner and on both
sampled dies (notes 3.17 and 3.18). The start-up deck runs with
`abstol=1e-13`, a 1 TΩ shunt on every node, a 5 ns maximum step and a
clock that swings with the ramped rail, without which runs stopped with
"timestep too small" (notes 3.18, 4.11 and 6.2). The shunt moved the final VREF of a
sampled die by 0.11 mV. An earlier schematic run had shown a
5.02 mV sigma at slow and no crossover at fast. There two dies took
ngspice's transient fallback for the operating point and the stab bench
ended on an unstable balance with VG at ground. The benches now carry
hints for the operating point and void a run that takes the fallback
(note 3.14).

The project adds rows for the findings of its design review. Their results
are given below, from the same CI run with the six blocks drawn, at trim
code 32 except where a row names the codes.

| Row | Limit | Corner | Result |
|---|---|---|---|
| Node A switch Ron (row `sense_ron`) | ≤ 10 kΩ | slow | 636 Ω |
| Open swap-switch current | ≤ 2 nA | fast | 0.76 nA |
| Filter periods to 1 % (extracted filter alone) | ≤ 20 | slow | 10 |
| Filter mean offset (extracted filter alone) | ±0.3 mV | fast | -0.018 mV |
| Filter mean offset, 90 mV square wave around 0.536 V (extracted filter alone) | ±0.3 mV | slow | -0.030 mV |
| Filter ripple, 90 mV square wave around 0.536 V (extracted filter alone) | ≤ 300 µV | slow | 164 µV |
| Start-up release over final current | ≥ 0.6 | slow | 0.85 |
| Start-up sink over OTA pull-up | ≥ 1.5 | slow | 38.0 |
| Start-up current after release | ≤ 0.2 µA | every corner | 0.181 µA at fast |
| Swap break-before-make gap | 2 ns to 10 ns | every corner | 3.22 ns to 4.72 ns |
| VREF pin current | ±30 pA | fast | -1.62 pA |
| Supply rejection at codes 0 and 63 | ≥ 45 dB | every corner | 48.5 dB at slow |
| Settling residue of the chopped window | ≤ 30 µV | every corner | 0.75 µV at slow |
| Traced centroid offsets (seven `match_` rows) | ≤ 0.1 pitch | layout | 0.044 pitch at most (R2A in the core) |

The sampled rows below run on fixed-seed mismatch dies of the six
extracted blocks, each of which must hold, at trim code 32 except the two
trim rows. The ten dies at slow run 97 clock pulses and are judged over
their last four whole chop periods; their static chop states lie up to
88.4 mV apart (sample 10).

| Row | Limit | Dies | Result |
|---|---|---|---|
| Settled mean less averaged VREF | ±1 mV | two at fast | 0.022 mV and 0.100 mV |
| Ripple, peak to peak | ≤ 300 µV | two at fast | 53.8 µV and 54.1 µV |
| Settling residue | ≤ 30 µV | two at fast | 19.9 µV and 23.0 µV |
| Settled mean less averaged VREF | ±1 mV | ten at slow | -0.54 mV to +0.23 mV |
| Ripple, peak to peak | ≤ 300 µV | ten at slow | 62.1 µV to 268.5 µV (sample 4) |
| Settling residue | ≤ 30 µV | ten at slow | 0.2 µV to 13.6 µV |
| Best trim code | 1 to 62 | five at tt | 34, 33, 33, 33, 34 |
| Temperature coefficient at the best code | ≤ 80 ppm/°C | five at tt | 53.0 to 54.7 ppm/°C |
| Start-up time and final VREF | ≤ 150 µs, 0.460 V to 0.540 V | two at slow | 46.5 µs and 48.8 µs, 0.5351 V and 0.5371 V |

The settling residue of the second die at fast is within 7.0 µV of its
limit, and a die drawn on another netlist exceeded it (note 4.13 of
`doc/failures.rst`). With
the dies of the six extracted blocks in the two runs of `make mc` at commit
15a53fd, the sigma of averaged VREF before trim is 0.99 mV over 300 dies at
tt and 1.08 mV over 299 dies at slow, against the 2 mV limit. Die 215 at
slow is left out: ngspice found no DC operating point for one of its two
chop states and took the end of its transient fallback (note 6.3 of
`doc/failures.rst`). In the
CI run the best trim codes of the nominal dies are 34 at tt, 38 at slow
and 31 at fast.

CI starts every configuration at once, with four signoff jobs a core for
the reference, so that its twenty whole-reference runs share the eight cores
from the start. With the six blocks drawn it takes 95 min, over the
30 min aim, and its ngspice runs use 42 800 s of CPU: 20 500 s in the ten
chopped runs at slow on sampled dies, 11 000 s in the five start-up runs
and 7 800 s in the other five chopped runs. The longest, the start-up of
slow sample 2, used 2 221 s (notes 4.13 and 6.1 of `doc/failures.rst` and
the pending list).

The project plants five faults, each a patch in `tests/faults/` that
signoff applies to a copy. A fault in a drawn block patches its layout
script as well as its schematic and is built with `make layout`, since every
bench simulates the extracted layout.

| Fault | Slip | Caught by |
|---|---|---|
| `mirror_raw_unit_on_bias` | one R3-branch mirror unit drains into the amplifier's bias line, in the schematic and the layout | row `model_raw_ratio`, the mirror ratio that the model bench fits (0.5 against 0.995 to 1.005) |
| `filter_switch_length` | the filter's tracking NMOS switches drawn 4.6 µm long instead of 0.46 µm, in the schematic and the layout | row `filter_offset` at fast (-1.22 mV against ±0.3 mV on the extracted filter) |
| `mirror_matching_swap` | an edge branch A unit and a centre R3-branch unit trade drains in the mirror's connectivity table, layout only | row `match_mirror_b_r3` (5.0 pitches against 0.1); LVS still matches |
| `s2_in_state_1` | S2 decoded from count 0, so it rises with S1 | row `logic_bench` |
| `foot_switch_on_x_anode` (core) | the Y foot switch drawn onto the X anode | LVS of `signoff/cabvor_core.toml` |

Every missed row and every part not built yet stands in `signoff/pending`
with its reason. The design failures met so far are in `doc/failures.rst`,
the review findings in `doc/design_review.rst`, the block bench results
in `doc/block_benches.rst` and the phase-logic benches in
`doc/phase_logic.rst`.

## 3 Layout

Every analog block is drawn by its own script in `layout/`, in Magic with
the kit's device generators, and `make layout` writes the GDS files into
`build/layout/`. The script `scripts/gds_post.py` adds the EXTBlock layer
over rppd, which Magic leaves out, and `scripts/layout_rules.py` measures
LU.b and the wide-metal spacing. `make layout` then traces the matched
groups of each block on its GDS (`scripts/layout_match.py`). The
estimated wiring between blocks stays in `cabvor_analog` until the macro
is assembled.

### 3.1 Floorplans

The floorplan and matching of each block are listed below.

| Block | Floorplan | Matching |
|---|---|---|
| `cabvor_core` | device row on the left, resistor array on the right, the 6 pF node A plate left of the ring | DTMOST pair as one common-centroid cell (dummy X X Y Y Y Y X X dummy) in an n-well ring; X switches mirrored onto Y switches; 1 µm by 21 µm rppd units in two rows, the lower row turned by 180°, two dummies at each end |
| `cabvor_mirror` | one row of 24 columns at a 10.36 µm pitch, each column a drain half, the VG bar, a source half and the bent source resistor above it | order D, A×8, O, B, R, R, B, O, A×8, D, so branch B, the R3 branch, the OTA bias and branch A all share the array centre; drains chosen by a connectivity table; dummy units at both ends; one n-well with an N+ ring at VDD |
| `cabvor_ota` | resistor bars at the bottom, NMOS row, a Metal3 channel of one track a net, PMOS row, the 44 µm Miller plate at the right | input pair as dummy A B B A dummy in its own n-well on TAIL inside a p+ guard ring; load pair as A B B A with the cascodes and sinks beside it; choppers and switches mirrored; the pair nets on mirrored tracks of equal span |
| `cabvor_filter` | C1, the hold capacitor and C2 in one row, the PMOS switches in an n-well on IN below it, the drain tracks, the NMOS switches and inverters, the output resistor as four bars at the bottom | C1 and C2 mirror images about the block's axis, each with the ring outside and the hold capacitor inside; each PMOS above its NMOS in the same column, each switch beside its dummy on the node they share; SH crosses the drain tracks left of the axis and SHB right of it at the same distance, and S1 and S1B beyond the outer inverters |
| `cabvor_startup` | one device row with Metal3 channels above and below, the 2400 µm resistor as twelve bars at the top | the eight mirror-unit copies as two equal cells side by side; comparator pair, hysteresis switch and replica each in a well of their own net |
| `cabvor_swapdrv` | four equal tiles at a 3.6 µm pitch, GXA and GYF on PH1, GYA and GXF on PH2 | the four paths drawn alike, each input line over both tiles of its phase |

### 3.2 Figures

The figures below come from `signoff run signoff/cabvor_BLOCK.toml` on
each block, which runs the kit's KLayout DRC deck, LVS in netgen and a
capacitance-only extraction, and from the two scripts that `make layout`
runs. They are from the extracted layouts of the run named in section 2.

| Block | Size | Area | Wiring | rppd instances | LU.b, worst | DRC | LVS |
|---|---|---|---|---|---|---|---|
| `cabvor_core` | 407.9 µm × 78.9 µm | 32 189 µm² | 2 854 fF | 368 | 5.30 µm | no error | match, 129 devices |
| `cabvor_mirror` | 253.4 µm × 171.4 µm | 43 431 µm² | 3 621 fF | 24 | no N+ outside a well | no error | match |
| `cabvor_ota` | 203.9 µm × 60.4 µm | 12 316 µm² | 631 fF | 13 | 6.79 µm | no error | match |
| `cabvor_filter` | 106.4 µm × 60.4 µm | 6 422 µm² | 140 fF | 4 | 7.08 µm | no error | match, 33 devices |
| `cabvor_startup` | 208.3 µm × 32.8 µm | 6 837 µm² | 415 fF | 12 | 8.65 µm | no error | match, 37 devices |
| `cabvor_swapdrv` | 15.2 µm × 8.0 µm | 121 µm² | 16 fF | 0 | 1.68 µm | no error | match |

The LU.b limit is 20 µm. Every wide-metal spacing is met.

### 3.3 Matching traced on the GDS

The kit's mismatch has no position term, so no simulated row sees a unit
drawn out of its centroid, and a centroid taken from a script's own
placement list cannot see a unit wired to the wrong branch.
`scripts/layout_match.py` therefore extracts each GDS with the kit's
KLayout LVS deck in net-only mode and finds every matched group from the
port labels and the connectivity alone. Each figure is the larger of the x
and y offsets between two centroids, in units of the smallest spacing of
like devices in that direction. The bound of a tenth of that pitch was
fixed before the blocks were drawn, and the `match` bench of
`signoff/cabvor.toml` judges it.

| Row | Groups | Figure |
|---|---|---|
| `match_core_pair` | DTMOST X fingers against Y fingers | 0.000 |
| `match_core_chains` | R3, R2B, R2A and the R1 network each against all four | 0.044 (R2A, whose odd unit sits half a row off) |
| `match_mirror_b_r3` | branch B units against R3-branch units, transistors and resistors apart | 0.000 |
| `match_mirror_a_b` | branch A units against branch B units, transistors and resistors apart | 0.000 |
| `match_ota_input` | the input device driven from INP against the one from INN | 0.000 |
| `match_ota_load` | the load below each cascode | 0.000 |
| `match_filter_c` | midpoint of C1 and C2 off the block axis, and their difference in height | 0.000 |

The planted fault `mirror_matching_swap` wires the branch A unit next to
the left dummy to IRAW and an R3-branch unit beside the centre to IA. LVS
still matches and no simulated row moves, while `match_mirror_b_r3` reads
5.0 pitches.

### 3.4 Pictures

`make layout-picture` draws one picture of each block into `doc/`.

![Core layout](doc/cabvor_core_layout.png)

![Mirror layout](doc/cabvor_mirror_layout.png)

![Amplifier layout](doc/cabvor_ota_layout.png)

![Filter layout](doc/cabvor_filter_layout.png)

![Start-up layout](doc/cabvor_startup_layout.png)

![Swap driver layout](doc/cabvor_swapdrv_layout.png)

## 4 Tools

The sign-off command `signoff` is required. It runs every bench of
`signoff/cabvor.toml` at the typical, slow and fast corners and holds each
figure to the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`, which CI prints at the end of its log.

Besides `signoff`, the build uses ngspice with the kit's OSDI models, Yosys
with its built-in `read_slang`, Icarus Verilog, Verilator (for the model), OpenSTA (`sta`, for the cell
delays of the phase-logic benches), GNU make and Python 3 with pytest and
matplotlib. The layouts need Magic and KLayout, whose Python module is taken
from the interpreter named by `$PYTHON_EXE`. The flow of the phase logic needs
OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`. The kit is found under
`$PDK_ROOT` (`ihp-sg13g2`).

## 5 Use

On a fresh machine with the tools above, two commands cover the main job and
the tests.

```
make sim     # the reference at the typical corner: static states, then the chopped run
make test    # measurement code tests and the phase-logic slot test
```

The other targets are listed below.

| Target | Action |
|---|---|
| `make logic` | synthesises the phase logic into `build/phase/` |
| `make flow` | the stock OpenROAD flow of the phase logic into `build/flow/`, timed at the slow and fast Liberty corners |
| `make logic-bench` | the self-checking phase-logic bench around the model, in Icarus at three delay corners |
| `make reset-test` | the Icarus reset test of the phase logic, which fails on any unknown output |
| `make mc` | 300 mismatch samples of averaged VREF at typical and slow |
| `make model` | the model bench at typical: block fits, the Verilator model and its error against the transistors |
| `make model-mc`, `make model-trim` | fits of ten sampled dies, and the best trim code of 1000 dies drawn from their spread in the model |
| `make trim` | the 64-code search over five temperatures by the box method |
| `make blocks` | switch, filter and open-loop start-up benches of the design review |
| `make layout` | draws the six analog blocks into `build/layout/`, measures LU.b and the wide-metal spacing, and prints the traced centroids |
| `make layout-picture` | redraws the picture of each block in `doc/` |
| `make split` | sigma of averaged VREF by contributing block, 40 samples at typical, schematic |
| `make crossings` | the shortest block benches at the crossings of process, supply, temperature and passives |
| `make startup-cases` | start-up at tt with RST_N released at 80 µs and with the clock started at 80 µs (nominal and two sampled dies), and with a 1 ms ramp (nominal die) |
| `make noise` | output noise estimate of each static chop state, with its split by block |
| `make datasheet` | `doc/datasheet.md` and its plots from the runs under `build/signoff`, each named by `RUN`, `MC` and `NOISE` |
| `make signoff` | `signoff run` on the whole configuration |

CI runs `.ci/run`, which installs what it needs, builds the logic and the
layout of every block, runs `make test`, then starts `signoff run` on every
configuration in `signoff/` at once. It logs the analysis time of each bench
and the CPU time of each ngspice run, read from `/proc` while the run lasts,
since ngspice logs wall-clock time.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels `cabvor_analog` and `cabvor` |
| `layout/` | Magic scripts, one a drawn block |
| `rtl/` | phase generator |
| `model/` | real-number SystemVerilog model of the reference and its testbench |
| `flow/` | settings, constraints and hook scripts of the stock flow of the phase logic |
| `benches/` | ngspice decks of the sign-off and block benches, Icarus testbenches of the phase logic, configurations of the runs outside CI |
| `scripts/` | synthesis, flow, trim search, model fit, post-processing, measurement code and the datasheet writer |
| `tests/` | pytest tests, phase-logic slot test, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | datasheet and its plots, design review, design failures, block bench results, model, phase-logic verification and flow |
