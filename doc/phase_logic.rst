.. ============================================================================
.. phase_logic.rst   verification of the phase generator
.. ============================================================================

================================
cabvor phase logic verification
================================

The phase generator ``rtl/cabvor_phase.sv`` counts the 800 kHz clock into
eight slots of 625 ns a chop period. ``scripts/synth_phase.py`` maps it
onto sg13g2_stdcell with Yosys and writes the Verilog and SPICE netlists
and the reset nodesets into ``build/phase/``. Every bench below simulates
that synthesised netlist with the kit's Verilog cell models in Icarus,
because the kit's models are written with UDPs and because the netlist,
not the RTL, is what the transistor benches simulate.

1 Outputs
=========

The slots of each output are given below, slot 0 being the first of chop
state 1.

.. list-table::
   :header-rows: 1

   * - Output
     - High in slots
     - During reset
   * - PH1
     - 0 to 3, less the break-before-make gap
     - high
   * - PH2
     - 4 to 7, less the gap
     - low
   * - SH
     - 1
     - high
   * - S1
     - 2 and 3, rising after SH falls
     - high
   * - S2
     - 6 and 7
     - low

2 Cell delays
=============

The kit's Verilog models carry specify blocks whose delays are all zero, so
Icarus gives a gap of 0 ns with or without ``-gspecify``. The benches
therefore take the delays from the kit's Liberty files. OpenSTA reads the
netlist and writes an SDF file for each Liberty corner, and Icarus
annotates it with ``-gspecify``. The corners are given below.

.. list-table::
   :header-rows: 1

   * - Name
     - Liberty file
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C``
   * - typ
     - ``sg13g2_stdcell_typ_1p20V_25C``
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C``

The outputs are loaded with 40 fF on PH1 and PH2 and 15 fF on S1, S2 and
SH. Wires carry no delay, since the logic is not placed yet. Icarus reads
the setup, hold and recovery checks of the SDF without acting on them, so
timing is checked by the flow, not by these benches. The gap that these
benches see is the logic's own, and the gap at the swap-switch gates
(2 ns to 10 ns) is held by the rows ``swap_dead_min`` and
``swap_dead_max`` of the ``tran`` bench.

3 Logic bench
=============

``benches/tb_logic.sv`` connects the netlist to the real-number model
``cabvor_model`` (``model/cabvor_model.sv``) at trim code 32 and runs once
at each delay corner. The model reads
``tests/cases/model_params_tt_sample2.txt``, the parameters that the model
bench fitted for sampled die 2 at tt (``make model-mc``), whose chop state
levels differ by 25.1 mV, so a sample taken in the wrong slot moves VREF.
``scripts/logic_bench.py`` prints
the sum of the failures of the three runs as ``failures`` (row
``logic_bench``). A missing file, a compile error, an SDF or simulator error
and a missing summary end the script with an error and no count. The checks
are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
   * - Outputs in reset, from an unknown state and when asserted in
       chop state 1 or 2
     - PH1, S1 and SH high, PH2 and S2 low, 50 ns after RST_N falls
   * - Every output at mid-slot, 36 periods
     - the slot table of section 1
   * - PH1 and PH2 overlap, also on reset entry
     - never, an unknown level counts as high
   * - Gap from one phase falling to the other rising
     - 2 ns to 10 ns
   * - S1, SH and S2 against the phases while chopping
     - S1 and SH only while PH1 is high, S2 only while PH2 is high, S1
       never with SH or S2
   * - S1 rising edge
     - after SH falls, within one slot
   * - VREF during reset
     - within 10 µV of VRAW
   * - VRAW late in PH1
     - within 10 µV of VRAW during reset, so reset is chop state 1
   * - Split of the two state levels
     - at least 1 mV, so that a wrong sample slot moves VREF
   * - Mean of the two state levels
     - within 10 µV of VAVG
   * - VAVG
     - 0.460 V to 0.540 V
   * - Drift of VREF between two windows of four periods, after 32
     - at most 30 µV
   * - Settled VREF less VAVG
     - at most 1 mV, the specification's bound on the settled mean

4 Reset test
============

``benches/tb_reset.sv`` starts four copies of the netlist with every
register unknown and RST_N unknown, and ``scripts/reset_test.py`` runs it
at each delay corner and prints ``unknown_outputs`` (row ``logic_reset``).
From 50 ns after RST_N falls to the end of the run, every change of an
output to X or Z counts, and every output is also sampled at fixed points.
The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Sequence
   * - Clock running
     - RST_N unknown for 1 µs, asserted, released while CLK is low,
       four chop periods
   * - Clock stopped low
     - RST_N asserted and released with CLK held low, two periods each,
       then the clock starts for four periods
   * - Clock stopped high
     - as above with CLK held high
   * - Clock stopped after chopping
     - three periods of chopping, clock stopped, RST_N asserted and
       released without it, then four periods after the clock restarts

5 Nodesets of the transient benches
===================================

``scripts/synth_phase.py`` evaluates the netlist with the functions of the
typical Liberty file, with RST_N low and CLK unknown, and writes the reset
value of every net that carries an RTL name to
``build/phase/cabvor_phase_nodesets.spice``. Ports, nets numbered by Yosys
and nets that follow CLK get no nodeset. ``benches/tran.sp`` includes that
file. ngspice ignores a nodeset on a node that is not in the netlist with
only a warning, so ``scripts/op_check.py``, which the post-processing of
``tran`` and the static benches calls, rejects a log that holds one. The
generated file holds the same 33 nets with the same values as the guesses
that were typed into the deck before.

With the generated file, the ``tran`` bench at tt (``signoff sim
signoff/cabvor.toml tran --corner tt -j 1`` on the extracted core, nominal
die, 820 s of analysis time) found its operating point by dynamic gmin
stepping as before and gave the figures of the last CI run at tt: settled
VREF 0.5051 V, settled mean 0.140 mV above averaged VREF, ripple 51.5 µV
and supply current 26.5 µA. Renaming one node of the file in a copy of
that deck left ngspice to warn and solve the operating point, and
``op_check.py`` then rejected the log.

6 Planted fault
===============

``tests/faults/logic_s2_in_state_1.patch`` makes the S2 register decode
count 0 instead of count 2, so S2 is high in slots 2 and 3 with S1. The
fault is rebuilt by ``scripts/synth_phase.py`` and must fail the row
``logic_bench``.

7 Results
=========

The figures below come from single-bench runs (``signoff sim
signoff/cabvor.toml logic`` and ``reset``) on the synthesised netlist in
Icarus with the delays of section 2. The first logic-bench runs used a
stand-in for ``model/cabvor_model.sv`` with the same ports. Once the model
was in the project, ``scripts/logic_bench.py`` was run again with it and the
fitted parameters above, on the project and on a copy with the planted
fault, and gave the same failure counts (0 and 987 over the three corners).
The model drives no input of the logic, so the gaps and the slot checks do
not depend on it. The table gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - typ
     - fast
   * - PH1/PH2 gap at the logic outputs
     - 5.79 ns to 5.86 ns
     - 3.63 ns to 3.66 ns
     - 2.48 ns to 2.51 ns
   * - Logic bench failures (1 627 checks a corner)
     - 0
     - 0
     - 0
   * - Logic bench failures with the planted fault
     - 329
     - 329
     - 329
   * - Unknown outputs of the reset test (865 checks a corner)
     - 0
     - 0
     - 0

With the planted fault the bench reports S2 high in slots 2 and 3 and low
in slots 6 and 7, S2 high outside PH2 and together with S1, and settled
VREF away from VAVG at each corner.
