.. ============================================================================
.. flow.rst   stock OpenROAD flow of the phase logic
.. ============================================================================

=================================
cabvor phase logic flow
=================================

The phase generator ``cabvor_phase`` is placed and routed by the stock
OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform
ihp-sg13g2) and timed on the routed layout at the kit's slow and fast
Liberty corners. ``scripts/flow_phase.py`` runs the flow from synthesis to
GDS and the flow's KLayout rule check, then times the result in its own
OpenROAD sessions and prints three figures. The bench ``flow`` of the
sign-off configuration runs it, and so does ``make flow``. All of its work
goes to ``build/flow``, which the script empties first, and nothing from
``$FLOW_HOME`` is copied into the project.

1 Flow setup
============

The design settings are in ``flow/config.mk`` and the constraints in
``flow/cabvor_phase.sdc``. The table gives the settings that differ from
the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast
     - Repair sees both corners, not only the typical one.
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C
     - The kit's Liberty from ``$PDK_ROOT``. Synthesis maps with the slow one.
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - The RTL is SystemVerilog, read by slang as in the project's own synthesis.
   * - ``CORE_UTILIZATION``
     - 25 %
     - At 30 % the platform's TopMetal1 straps do not fit (PDN-0185).
   * - ``MAKE_TRACKS``
     - 0.48 µm in x, 0.42 µm in y, Metal1 to Metal5
     - The platform's tracks miss the cell grid.
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - Advised for this kit, with the tracks above, in the sign-off tool's
       notes on closing a stock flow.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 µm
     - Liberty's fanout limit of 8 also binds the clock tree.
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold repair keeps a margin at the fast corner.
   * - ``BUFFER_PORTS_ARGS``
     - -inputs
     - The output drivers are already in the RTL.
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - Decap cells placed after routing can break the spacing to wires.

The RTL marks its 30 kit cells (the 22 delay cells, the two NORs, the
inverter and five drivers) with ``(* keep, dont_touch = 1 *)``. OpenROAD's
Verilog reader needs an integer there and stops on a string value, and
``link_design`` turns the attribute into dont_touch on each instance.
``global_connect`` skips dont_touch instances, so ``flow/connect_kept.tcl``
connects their supplies before the power grid is built. ``flow/dont_touch.tcl``
also marks the 30 nets of the chains and outputs, so that no repair puts a
buffer into a chain.

The SDC sets the 800 kHz clock (1250 ns), clock uncertainty of 0.2 ns for
setup and 0.05 ns for hold, derates of 0.95 early and 1.05 late on cells
and nets, a sg13g2_buf_4 driver on each input, 50 fF on PH1 and PH2 and
10 fF on S1, S2 and SH, and a maximum fanout of 8. RST_N and the outputs
have delays of 0 ns to 250 ns against the clock. PH1 and PH2 form a
cross-coupled loop through the two NORs, which the SDC cuts at the PH2
input of the PH1 NOR.

2 Figures
=========

``flow/report.tcl`` reads the routed database, the parasitics that the
flow extracted with the platform's OpenRCX rules, and the project SDC with
propagated clocks. One session is run for each Liberty corner and one for
each direction of the gap. The parasitics are the same set at both corners.
The table lists the printed figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
     - Row
   * - ``worst_slack_ns``
     - least setup, recovery, hold and removal slack of the slow and fast
       sessions
     - ``flow_slack``, at least 0
   * - ``violations``
     - the router's DRC count after its last iteration, the KLayout
       markers of the kit's minimal rule deck outside the chip density
       rules, and the maximum slew, capacitance and fanout violations and
       antenna violations at both corners
     - ``flow_violations``, at most 0
   * - ``gap_ns``
     - least time from one phase port falling to the other rising, fast
       corner, in both directions
     - ``flow_gap``, at least 2 ns

The bench fails without printing any figure when the flow stops, a report
is missing or cannot be read, a timing session finds unconstrained or
unclocked endpoints, or any of the 30 kit cells is missing, changed or no
longer dont_touch. The rules on global density and on the coverage of
800 µm windows apply to a whole chip and are met by its fill, so their
markers are counted in the log only.

The timer breaks the PH1/PH2 loop at a NOR input of its own choice and
gives a path through that cut no cell delay. Each gap direction is
therefore timed in its own session, with the feedback pin of the other NOR
taken off its net in memory. The gap is the rising phase's arrival less the
falling phase's, each counted from the falling phase's driver output on
one path. The removed pin's load is missing from the rising phase, so the
gap comes out a little short.

3 Results
=========

The figures below come from ``signoff sim signoff/cabvor.toml flow
--corner tt -j 1 --out /work/runs/flow/flow`` on commit 009c4aa. They are
static timing on the routed layout with its extracted parasitics. The run
took 61 s of CPU (70 s of wall time). The table gives the timing figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 1.08 V, 125 °C
     - fast, 1.32 V, -40 °C
   * - Setup slack, clock group
     - 373.85 ns
     - 374.40 ns
   * - Recovery slack
     - 373.90 ns
     - 374.42 ns
   * - Hold slack, clock group
     - 0.398 ns
     - 0.138 ns
   * - Removal slack
     - 0.685 ns
     - 0.249 ns
   * - Gap, PH1 falling to PH2 rising
     - not timed
     - 2.418 ns
   * - Gap, PH2 falling to PH1 rising
     - not timed
     - 2.415 ns

The bench printed ``worst_slack_ns = 0.1376``, ``violations = 0`` and
``gap_ns = 2.4149``. The router ended with no DRC error, no antenna,
slew, capacitance or fanout violation was found, and the KLayout deck
reported no block rule. It reported 15 chip density markers. The die is
93.6 µm square with 916 µm² of cells (28 % of the core): the 48
synthesised cells, an input buffer and a hold delay cell on RST_N, and the
clock tree.

4 Limits
========

The fast Liberty corner is at -40 °C while the project's fast corner is at
105 °C. Each delay cell takes about 0.24 ns there, so ten of them leave
about 0.4 ns above the 2 ns bound. The gap is taken at the phase ports, and
the tran bench measures it at the swap-switch gates after the drivers of
``cabvor_swapdrv``. The flow's own ``make lvs`` is not run.
