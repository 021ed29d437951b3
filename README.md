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
        +----v-----------v--------v---+   VB, VS   +------+------+
        |  cabvor_core                |----------->| cabvor_ota  |
        |  DTMOSTs X, Y, swap and     |            | chopped     |
        |  sense switches, R2A, R2B,  |            +------^------+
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
| TRIM0..TRIM5 | VSS or VDD | R1 code, 0 to 63, static |
| VREF | 0.5 V | load of 2 pF and one error-amplifier input gate |

## 2 Results

RESULTS_TABLE

## 3 Tools

The sign-off command `signoff` is required. It runs every bench of
`signoff/cabvor.toml` at the typical, slow and fast corners and holds each
figure to the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`, which CI prints at the end of its log.

Besides `signoff`, the build uses ngspice with the kit's OSDI models, Yosys
with its built-in `read_slang`, Icarus Verilog, GNU make and Python 3 with
pytest. The kit is found under `$PDK_ROOT` (`ihp-sg13g2`).

## 4 Use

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
| `make mc` | 300 mismatch samples of averaged VREF at typical and slow |
| `make trim` | the 64-code search over five temperatures by the box method |
| `make blocks` | switch, filter and open-loop start-up benches of the design review |
| `make signoff` | `signoff run` on the whole configuration |

CI runs `.ci/run`, which installs what it needs, builds the logic, runs
`make test`, then `signoff run` on each configuration in `signoff/`.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the levels `cabvor_analog` and `cabvor` |
| `rtl/` | phase generator |
| `benches/` | ngspice decks of the sign-off and block benches |
| `scripts/` | synthesis, trim search and post-processing, measurement code |
| `tests/` | pytest tests of the measurement code, phase-logic slot test, cases in `tests/cases/` |
| `signoff/` | sign-off configuration, the copied limits and the pending list |
| `doc/` | design review and design failures |
