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
| TRIM0..TRIM5 | VSS or VDD | temperature-coefficient trim of R1, code 0 to 63, static; the level moves with it only as a side effect |
| VREF | 0.5 V | load of 2 pF and one error-amplifier input gate |

## 2 Results

The datasheet, `doc/datasheet.md`, gives every figure with its plots. It is
written by `make datasheet` from the sign-off run and the long targets.

The extracted columns below come from `signoff run signoff/cabvor.toml` in
the CI run of commit 4228eba (`.ci/run` on a clean clone, 26 min on
8 cores, ending SIGNOFF PASS). There every bench simulates the core from its extracted layout
(capacitance only) and the other blocks from their schematics. The
schematic column comes from `signoff sim ... dc psr stab --schematic` at
commit 6c8d595, before the 6 pF capacitor on node A was added, which has
no effect at DC but changes the stability bench's loop. It was not run
for the tran, start-up and trim benches, whose long runs were given to the
extracted core. The corners are tt at 1.20 V and 27 °C, slow (ss, 1.08 V,
-20 °C) and fast (ff, 1.32 V, 105 °C). The table gives each row of the
specification at every corner that it names.

| Row | Limit | Extracted tt | Extracted slow | Extracted fast | Schematic tt / slow / fast | Status |
|---|---|---|---|---|---|---|
| Settled VREF, typical corner | 0.490 V to 0.510 V | 0.5051 V | | | not run | met |
| Settled VREF, every corner | 0.460 V to 0.540 V | 0.5051 V | 0.5368 V | 0.4668 V | not run | met |
| VREF sigma before trim (30 samples) | ≤ 2 mV | 1.02 mV | 1.12 mV | 0.96 mV | 1.07 / 1.19 / 0.97 mV | met |
| Temperature coefficient after trim | ≤ 80 ppm/°C | 53.2 | 56.5 | 48.8 | not run | met |
| DC supply rejection | ≥ 45 dB | 56.2 dB | 51.6 dB | 56.1 dB | 54.6 / 49.2 / 55.6 dB | met |
| Settled mean less averaged VREF | ±1 mV | 0.16 mV | 0.26 mV | 0.14 mV | not run | met |
| Ripple, peak to peak | ≤ 300 µV | 51.5 µV | 56.3 µV | 51.6 µV | not run | met |
| Supply current | ≤ 40 µA | 26.5 µA | | | not run | met |
| Start-up time after a 20 µs ramp | ≤ 150 µs | 41.3 µs | 47.0 µs | 33.8 µs | not run | met |
| VREF at the end of start-up | 0.460 V to 0.540 V | 0.5051 V | 0.5368 V | 0.4669 V | not run | met |
| Phase margin, choppers static | ≥ 55° | 68.3° | 72.5° | 65.9° | 68.1° / 71.6° / 66.3° | met |
| Model against transistors (model bench) | ±1.5 mV | -0.08 mV | -0.19 mV | -0.60 mV | | met |
| Phase-logic bench failures (Icarus, three delay corners) | 0 | 0 | | | | met |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | | met |
| Worst slack of the routed phase logic, slow and fast, 5 % derate | ≥ 0 ns | 0.138 ns | | | | met |
| Routing and rule violations of the phase logic | 0 | 0 | | | | met |
| Single-state sigma (stretch, printed only) | | 13.0 mV | | | | 11.6 times the averaged sigma |

At the slow corner the start-up first relaxed between about 0.23 V and
0.50 V instead of settling, because node B, on the eight times larger R2B,
lagged node A after the start-up's release (notes 3.9 and 3.10 of
`doc/failures.rst`). A 6 pF capacitor on node A brings the two time
constants closer, and the start-up now settles at every corner and on both
sampled dies (notes 3.17 and 3.18). The start-up deck runs with
`abstol=1e-13` and a 1 TΩ shunt on every node, without which two runs
stopped with "timestep too small". The shunt moved the final VREF of a
sampled die by 0.11 mV. An earlier schematic run had shown a
5.02 mV sigma at slow and no crossover at fast. There two dies took
ngspice's transient fallback for the operating point and the stab bench
ended on an unstable balance with VG at ground. The benches now carry
hints for the operating point and void a run that takes the fallback
(note 3.14).

The project adds rows for the findings of its design review. Their results
are given below, from the same CI run on the extracted core.

| Row | Limit | Corner | Result |
|---|---|---|---|
| Node A switch Ron (row `sense_ron`) | ≤ 10 kΩ | slow | 636 Ω |
| Open swap-switch current | ≤ 2 nA | fast | 0.76 nA |
| Filter periods to 1 % (filter alone, schematic) | ≤ 20 | slow | 10 |
| Filter mean offset (filter alone, schematic) | ±0.3 mV | fast | 0.010 mV |
| Start-up release over final current | ≥ 0.6 | slow | 0.85 |
| Start-up sink over OTA pull-up | ≥ 1.5 | slow | 42.0 |
| Start-up current after release | ≤ 0.2 µA | every corner | 0.181 µA at fast |
| Swap break-before-make gap | 2 ns to 10 ns | every corner | 3.21 ns to 4.70 ns |
| VREF pin current | ±30 pA | fast | -1.47 pA |
| Supply rejection at codes 0 and 63 | ≥ 45 dB | every corner | 48.6 dB at slow |
| Settling residue of the chopped window | ≤ 30 µV | every corner | 1.59 µV at slow |

The sampled rows below run on fixed-seed mismatch dies of the extracted
core, each of which must hold.

| Row | Limit | Dies | Result |
|---|---|---|---|
| Settled mean less averaged VREF | ±1 mV | two at fast | 0.082 mV and 0.139 mV |
| Ripple, peak to peak | ≤ 300 µV | two at fast | 60.1 µV and 55.1 µV |
| Settling residue | ≤ 30 µV | two at fast | 15.5 µV and 5.5 µV |
| Best trim code | 1 to 62 | five at tt | 33, 34, 33, 34, 34 |
| Temperature coefficient at the best code | ≤ 80 ppm/°C | five at tt | 53.5 to 54.7 ppm/°C |
| Start-up time and final VREF | ≤ 150 µs, 0.460 V to 0.540 V | two at slow | 51.3 µs and 49.0 µs, 0.5370 V and 0.5375 V |

With 300 dies of the extracted core (`make mc` at commit 328ae27, before
the node A capacitor, which does not act at DC) the sigma of averaged VREF
is 1.02 mV at tt and 1.12 mV at slow, against the 2 mV limit. The best trim
codes of the nominal dies are 34 at tt, 38 at slow and 30 at fast. The CI
run took 26 min, inside the 30 min aim, with four signoff jobs a core so
that the ten whole-reference runs share the eight cores from the start
(its spec check took 1529 s). The long first Newton run of the static
benches was put back after that run (note 3.19 of `doc/failures.rst`),
and the CI run of commit 7f86090 gave the same figures and SIGNOFF PASS on
a machine that was not idle. ngspice logs its analysis time on the wall
clock, which under shared cores is longer than the CPU time (1449 s for
the start-up at slow, the longest).

The project plants four faults, each a patch in `tests/faults/` that
signoff applies to a copy, and every one was caught in the CI run.

| Fault | Slip | Caught by |
|---|---|---|
| `mirror_raw_unit_on_bias` | one R3-branch mirror unit drains into the amplifier's bias line | row `model_raw_ratio`, the mirror ratio that the model bench fits (0.5 against 0.995 to 1.005) |
| `filter_switch_length` | the filter's tracking switches drawn 3 µm long instead of 0.3 µm | row `filter_offset` at fast |
| `s2_in_state_1` | S2 decoded from count 0, so it rises with S1 | row `logic_bench` |
| `foot_switch_on_x_anode` (core) | the Y foot switch drawn onto the X anode | LVS of `signoff/cabvor_core.toml` |

Every missed row and every part not built yet stands in `signoff/pending`
with its reason. The design failures met so far are in `doc/failures.rst`,
the review findings in `doc/design_review.rst`, the block bench results
in `doc/block_benches.rst` and the phase-logic benches in
`doc/phase_logic.rst`.

## 3 Core layout

The core is drawn by `layout/cabvor_core.tcl` in Magic with the kit's own
device generators, and `make layout` writes `build/layout/cabvor_core.gds`.
The device row sits on the left and the resistor array on the right, as
the picture below shows (`doc/cabvor_core_layout.png`, drawn by
`make layout-picture`).

![Core layout](doc/cabvor_core_layout.png)

The matching that the layout provides is listed below.

| Part | Matching |
|---|---|
| DTMOST pair | one common-centroid cell, four 5 µm fingers each in the order dummy X X Y Y Y Y X X dummy, inside an n-well ring |
| Swap switches | X switches mirrored onto Y switches about the pair, in one row with the trim switches |
| R2A, R2B, R3 and R1 with its trim segments | 1 µm by 21 µm rppd units in two rows, the lower row turned by 180°, every chain spread over both rows with its centroid within 0.33 columns of the array centre, two dummies at each end |
| Substrate | a guard ring round the device row, a ring round the whole core and a tie rail between the two resistor rows |

The single unit of the first trim segment cannot be centred and sits half
a row off. The kit's mismatch has no position term, so the simulated rows
do not see how well the layout matches, and the matching rests on the
drawing above.

The figures below come from `signoff run signoff/cabvor_core.toml` and
from the rule script `scripts/layout_rules.py`, which `make layout` runs on
the GDS.

| Figure | Value |
|---|---|
| Area | 26 742 µm² |
| Extracted wiring capacitance | 2 839 fF |
| KLayout DRC (the kit's deck) | no error |
| LVS (netgen) | match |
| LU.b, largest distance from N+ outside a well to a substrate tie | 5.3 µm, limit 20 µm |
| Wide-metal spacing | no line on Metal1 to Metal4 is wider than the rule's threshold, and Metal5 and TopMetal2 are not drawn |

## 4 Tools

The sign-off command `signoff` is required. It runs every bench of
`signoff/cabvor.toml` at the typical, slow and fast corners and holds each
figure to the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`, which CI prints at the end of its log.

Besides `signoff`, the build uses ngspice with the kit's OSDI models, Yosys
with its built-in `read_slang`, Icarus Verilog, Verilator (for the model), OpenSTA (`sta`, for the cell
delays of the phase-logic benches), GNU make and Python 3 with pytest and
matplotlib. The core layout needs Magic and KLayout, whose Python module is taken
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
| `make layout` | draws the reference core into `build/layout/` and measures LU.b and the wide-metal spacing |
| `make layout-picture` | redraws `doc/cabvor_core_layout.png` from the core layout |
| `make split` | sigma of averaged VREF by contributing block, 40 samples at typical, schematic |
| `make crossings` | the shortest block benches at the crossings of process, supply, temperature and passives |
| `make startup-cases` | start-up at tt with RST_N released at 80 µs and with the clock started at 80 µs (nominal and two sampled dies), and with a 1 ms ramp (nominal die) |
| `make noise` | output noise estimate of each static chop state, with its split by block |
| `make datasheet` | `doc/datasheet.md` and its plots from the runs under `build/signoff`, each named by `RUN`, `MC` and `NOISE` |
| `make signoff` | `signoff run` on the whole configuration |

CI runs `.ci/run`, which installs what it needs, builds the logic and the
core layout, runs `make test`, then `signoff run` on each configuration in
`signoff/`.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels `cabvor_analog` and `cabvor` |
| `layout/` | Magic script that draws the reference core |
| `rtl/` | phase generator |
| `model/` | real-number SystemVerilog model of the reference and its testbench |
| `flow/` | settings, constraints and hook scripts of the stock flow of the phase logic |
| `benches/` | ngspice decks of the sign-off and block benches, Icarus testbenches of the phase logic, configurations of the runs outside CI |
| `scripts/` | synthesis, flow, trim search, model fit, post-processing, measurement code and the datasheet writer |
| `tests/` | pytest tests, phase-logic slot test, cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | datasheet and its plots, design review, design failures, block bench results, model, phase-logic verification and flow |
