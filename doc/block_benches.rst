.. ============================================================================
.. block_benches.rst   results of the design-review block benches
.. ============================================================================

=============================
cabvor block bench results
=============================

The three block benches check the findings of the design review on single
blocks, each at the corner where its finding binds. The switch figures come
from the extracted core, and the filter and open-loop start-up figures from
a schematic simulation in ngspice made by ``signoff run
signoff/cabvor.toml`` in the CI run of commit 902abd8, unless a section
names another run. ``make blocks`` runs
the same benches one corner at a time. The project rows that hold these
figures are listed in the sign-off configuration.

1 Swap switches
===============

``benches/switch.sp`` drives the swap-switch gates of ``cabvor_core``
statically from VDD, steps the node A switch by 2 mV, and takes the current
through the open switches as their anode side moves from 0.15 V to 0.45 V.
The OTA reads the anode through the node A switch, so the row ``sense_ron``
keeps its name and its 10 kΩ bound and now holds that switch. The figures
below are from the extracted core in the CI run of commit a7f528d. The
table gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -20 °C, 1.08 V
     - ff, 105 °C, 1.32 V
     - Row
   * - Node A switch Ron
     - 635.6 Ω
     - 80.8 Ω
     - ``sense_ron``, at most 10 kΩ at slow
   * - Open-switch current
     - 3.0 fA
     - 0.76 nA
     - ``swap_leak``, at most 2 nA at fast

Command: ``signoff sim signoff/cabvor.toml switch --corner slow`` and
``--corner fast``.

2 Ripple filter
===============

``benches/filter.sp`` drives ``cabvor_filter`` through 500 kΩ from a
200 kHz square wave, 20 mV wide around 0.5 V unless a row sets its swing
and centre. The sample and share pulses come from sources through kit
buffers at the timing of the phase logic. The bench counts the periods
that the output needs to come within 1 % of its settled value and
compares the mean output of the last period with the mean of its input.
The filter is simulated from its extracted layout (capacitance only), in
the CI run of commit 15a53fd. The table gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -20 °C, 1.08 V
     - ff, 105 °C, 1.32 V
     - Row
   * - Periods to 1 % of a step
     - 10
     - 10
     - ``filter_periods``, at most 20 at slow
   * - Mean output less mean input
     - -0.074 mV
     - -0.018 mV
     - ``filter_offset``, within ±0.3 mV at fast
   * - Ripple, peak to peak
     - 59.4 µV
     - 54.6 µV
     - none
   * - Mean output less mean input, 90 mV around 0.536 V
     - -0.030 mV
     -
     - ``filter_offset_wide``, within ±0.3 mV at slow
   * - Ripple, 90 mV around 0.536 V
     - 164.2 µV
     -
     - ``filter_ripple_wide``, at most 300 µV at slow

The same bench on the extracted filter of commit d0ed83a at the five
crossings of ``benches/crossings.toml`` (``signoff sim
benches/crossings.toml filter --samples 0``) gave 10 periods everywhere,
-0.042 mV to -0.072 mV of mean offset and 49 µV to 66 µV of ripple with
the 20 mV square wave, and -0.002 mV to -0.053 mV and 140 µV to 178 µV
with the 90 mV one.

Command: ``signoff sim signoff/cabvor.toml filter --corner slow`` and
``--corner fast``.

3 Open-loop start-up
====================

``benches/startup_open.sp`` drives VG from the bench in place of the OTA,
sweeps it, and records where the start-up releases, the OTA's input signal
there, and the sink current against the OTA's pull-up at that point. The
core is the extracted one, and every node carries a 1 TΩ shunt so that the
sweep passes the point where the DTMOSTs begin to conduct. The figures are
from the CI run of commit a7f528d. The table gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 1.20 V
     - ss, -20 °C, 1.08 V
     - ff, 105 °C, 1.32 V
     - Row
   * - Release current over closed-loop current
     - 0.747
     - 0.849
     - 0.791
     - ``startup_release``, at least 0.6 at slow
   * - OTA input signal at release
     - 17.8 mV
     - 12.2 mV
     - 14.4 mV
     - none
   * - Sink over OTA pull-up at release
     - 47.8
     - 42.0
     - 33.9
     - ``startup_sink``, at least 1.5
   * - Start-up current after release
     - 0.167 µA
     - 0.144 µA
     - 0.181 µA
     - ``startup_idle``, at most 0.2 µA

Command: ``signoff sim signoff/cabvor.toml startup_open --corner tt``, and
the same at ``slow`` and ``fast``.
