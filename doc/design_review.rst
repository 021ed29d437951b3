.. ============================================================================
.. design_review.rst   findings on the plan and where each is covered
.. ============================================================================

=====================
cabvor design review
=====================

1 Findings
==========

Each finding below was raised against the plan of the reference, before any
transistor was simulated. The table gives the failing case, its severity, the
fix now in the circuit or its reason for none, and the bench or pending row
that covers it. A bench named here is a bench of the sign-off configuration
``signoff/cabvor.toml`` unless it is called a make target. Severity is *high*
where a specification row fails outright and *medium* where margin is eroded
or a check could pass falsely.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Swap switches of one channel length either leak tens of nA at ff,
       105 °C, or fail to conduct at ss, -20 °C, 1.08 V.
     - high
     - L = 0.13 µm force switches with static gate drive from VDD, and
       Kelvin sense switches that carry no DC current, so the force-switch
       drop is outside the sensed loop (see section 2, case 1). The drop on
       the foot side is in series with R1 and is absorbed by the trim.
     - bench ``switch`` (rows ``swap_leak`` at fast, ``sense_ron`` at
       slow); ``trim`` at fast with 105 °C in its box; ``psr`` at slow
   * - DR-2
     - A ±25 % parallel trim of all of R1 needs about 100 000 squares and
       loads node B with 14 pF to 47 pF.
     - high
     - ±12 % trim as R1 = R_S + R_P ∥ six binary branches, about
       10 000 squares.
     - ``stab`` at codes 0, 31, 32 and 63 at every corner; ``trim`` prints
       the number of reversals of the temperature slope against code
   * - DR-3
     - Mirror units of 50 µm² miss the kit's width draw, and the fix puts
       25 pF on VG.
     - high
     - Units of about 120 µm² with W ≥ 8 µm as series stacks of L ≤ 10 µm,
       DTMOSTs ≥ 4 µm², rppd ≥ 1 µm wide, OTA second stage ≥ 12 µA with a
       nulling resistor.
     - ``dc`` with 30 samples at each corner; ``stab``; ``make mc`` with
       300 samples at typical and slow
   * - DR-4
     - The OTA's load mirror outside the choppers adds about 10 mV at VREF.
     - high
     - The first-stage chopper also swaps which load device is
       diode-connected.
     - ``dc`` at typical, stretch row ``vref_state_sigma`` and goal
       ``chop_sigma_ratio``
   * - DR-5
     - The start-up releases inside the neutral region below DTMOST
       conduction.
     - high
     - The start-up compares VB with a replica DTMOST fed from VG, keeps
       sinking VG until the DTMOSTs conduct, and releases with hysteresis.
     - bench ``startup_open`` at slow (row ``startup_release``);
       ``startup`` at every corner; sampled start-up rows are pending
       (``startup_sampled``)
   * - DR-6
     - Tracking through R3 in one slot takes 16 to 30 periods, and an
       undummied switch moves the mean by 2 mV to 4 mV at ff.
     - high
     - S1 and S2 track over two slots, SH shares once a period, dummies on
       every filter switch.
     - bench ``filter`` (rows ``filter_periods`` at slow,
       ``filter_offset`` at fast); ``startup`` at slow
   * - DR-7
     - 170 pA of DC load on the held output uses the whole mean allowance.
     - medium
     - Load fixed as one sg13_lv_pmos of W = 4 µm, L = 1 µm, pin budget
       30 pA at ff, 105 °C.
     - ``tran`` prints ``ipin_pa`` (row ``vref_pin_current`` at fast)
   * - DR-8
     - The chop rows run without mismatch and cannot see a wrong sample
       slot.
     - medium
     - ``tran`` takes its own static states and prints ``vraw_split_mv``.
       Rows on the same figures with fixed-seed samples are pending
       (``chop_sampled``).
     - ``tran``; the ``logic`` bench checks every sample slot and the
       settled VREF of the model, and the planted fault ``s2_in_state_1``
       puts S2 into chop state 1
   * - DR-9
     - One delay cell gives no usable gap, and phase edges of 12 ns to
       25 ns let all four switches conduct together.
     - high
     - A chain of kit delay cells kept through synthesis, cross-coupled
       NOR non-overlap, static drivers in ``cabvor_swapdrv``.
     - ``tran`` prints the dead time at the switch gates (rows
       ``swap_dead_min`` and ``swap_dead_max``), the ``logic`` bench
       checks the gap at the logic outputs with the kit's slow, typical
       and fast Liberty delays, and ``flow`` times the gap of the routed
       phase logic at the fast Liberty corner (row ``flow_gap``)
   * - DR-10
     - The CPU estimate left out faults and long start-up cases.
     - medium
     - reltol set in every deck, ``tran`` starts from the reset operating
       point, each bench logs its CPU time, slow ramps are make targets.
     - the CI log of ``signoff run``
   * - DR-11
     - A swap moves charge the same way at both transitions and shifts the
       mean.
     - high
     - At most 0.35 pF on each anode node, short switches.
     - ``tran`` prints ``track1_error_mv`` and ``track2_error_mv``
   * - DR-12
     - Static states set by tie cells are two different dies.
     - high
     - One source drives PH1 and PH2 through kit buffers, and both states
       are solved in one run with alterparam and reset.
     - ``dc``, ``psr``, ``stab``, ``trim``

2 Cases on the revised plan
===========================

Three further cases were raised by reading the plan and the specification.
Each was checked with the shortest simulation that shows it. The table gives
the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - A bootstrapped swap gate cannot stay above VDD with PH1 and PH2
       static (reset or a static chop state), which leaves 0.63 V of gate
       drive at ss, -20 °C, 1.08 V.
     - Holds for the plan. No bootstrapped driver was simulated, because
       the bootstrap was dropped before any transistor was drawn. The gates
       are driven statically from VDD, and sense switches carry the anode
       voltage to the OTA. The ``switch`` bench measures 732 ohm for a force
       switch and 3.9 kohm for a sense switch at ss, -20 °C, 1.08 V
       (schematic, CI run of commit 902abd8).
     - ``switch`` at slow, rows ``sense_ron`` and ``swap_leak``
   * - 2
     - The OTA's second-stage pull-up outruns a start-up sink capped at
       5 µA and holds the core at about 40 % current.
     - Holds for the plan. The start-up sink on VG is sized to at least
       1.5 times the pull-up at the release point and stays on until the
       DTMOSTs conduct. ``startup_open`` measures a ratio of 40.3 at
       ss, -20 °C, 1.08 V (schematic, CI run of commit 902abd8).
     - ``startup_open`` at slow, row ``startup_sink``
   * - 3
     - Supply rejection from the two end points alone can hide a bowed
       curve.
     - Holds for the plan. ``psr`` sweeps VDD from 1.08 V to 1.32 V in
       20 mV steps and takes the largest less the smallest averaged VREF.
     - ``psr`` at every corner (row ``psr_dc``)

3 Review of the first cut
=========================

The first cut was reviewed once it worked end to end at the typical corner.
Each finding was shown by a run on the landed schematic, or for F-9 and
F-10 by reading and hand calculation. The table gives the failing case, its
severity, the fix now in the design, and the row or recorded run that
covers it. The notes in ``doc/failures.rst`` (section 3) hold the figures
of each attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F-1
     - At nominal the two chop states are equal, so the chop rows judge a
       flat VRAW. Over mismatch the split reaches 78.8 mV in 300 samples,
       and a 20-period window was not shown settled.
     - high
     - Project rows on the mean offset, ripple and settling residue with
       two fixed-seed dies at fast. The residue scales the change of the
       window's mean against the four periods before it by the filter's
       worst shrink. Track errors are read 20 ns before S1 and S2 fall.
     - rows ``chop_mean_sampled``, ``chop_ripple_sampled``,
       ``chop_settled``, ``chop_settled_sampled``
   * - F-2
     - ``tran`` and ``startup`` stopped under mismatch with "timestep too
       small", at the slow corner and at clock edges.
     - high
     - The start-up run begins from zero on every node (uic) with a 10 ns
       maximum step, the chopped run keeps its 15 ns step, and KLU solves
       every bench. The start-up deck adds ``abstol=1e-13`` and a 1 TΩ shunt
       on every node, which moved the final VREF of a sampled die by
       0.11 mV (failures note 3.18). The chopped run loads no node and
       widens no tolerance.
     - every ``tran`` and ``startup`` row, nominal and sampled
   * - F-3
     - At ff, 105 °C averaged VREF fell 3.09 mV over the supply range, set
       by the trim switches' gate current, and at ss the force-switch Ron
       moved the branch ratio.
     - high
     - The OTA compares node A with node B, the foot switch is matched to
       the node A switch so their drops cancel, and the trim is six
       shunted series segments whose switches see under 7 % of their own
       Ron. Switch widths set by three recorded attempts.
     - rows ``psr_dc`` (code 32) and ``psr_ends`` (codes 0 and 63), every
       corner
   * - F-4
     - Sigma 2.15 mV in 300 samples at tt, 2.08 mV of it from the mirror
       units at 0.13 V of overdrive.
     - high
     - An rppd source resistor on every mirror unit, with the start-up
       copies scaled to match and the Miller compensation retuned.
     - row ``vref_sigma`` on the extracted core, ``make mc``, ``make
       split``
   * - F-5
     - Ripple at fast of 327.9 µV, from the load's gate current into the
       hold capacitance and from the share edges.
     - high
     - The load of F-6 and a 100 kΩ rppd between the share switches and
       VREF, a 200 ns low-pass with the 2 pF load.
     - rows ``chop_ripple`` and ``chop_ripple_sampled``
   * - F-6
     - The load PMOS had its source and body at 1.0 V, an artefact that
       drew 55 pA to 63 pA from VREF at fast.
     - medium
     - Every bench feeds the load's source and body from a 1 µA tail
       current.
     - row ``vref_pin_current``
   * - F-7
     - Best codes 25, 30 and 24, and a range from +15.6 % to -5.1 %.
     - medium
     - Segmented trim with a nearly constant step. Best code 30 at tt.
     - rows ``trim_code_sampled`` and ``tc_trimmed_sampled``, five dies
       at tt
   * - F-8
     - Start-up over mismatch and the slow-ramp, late-reset and
       late-clock cases were not shown.
     - high
     - Sampled start-up rows at slow, and ``make startup-cases`` for the
       1 ms ramp, RST_N released at 80 µs and the clock started at 80 µs,
       run at tt (failures note 3.15). The start-up at slow relaxed
       instead of settling until 6 pF were placed on node A (failures
       notes 3.9, 3.17 and 3.18). With the start-up deck's solver options
       of note 3.18 the late-reset and late-clock cases settle on every
       die. The 1 ms ramp still stops at a clock edge, at 799.4 µs, and
       stands in the pending list.
     - rows ``startup_time_sampled`` and ``startup_final_sampled``
   * - F-9
     - Twelve long runs of 12 to 16 minutes each would take two rounds on
       eight cores before anything else.
     - medium
     - The chopped run is 100 µs with a 12-period lead-in and the start-up
       run ends 100 µs after the ramp. CI gives ``signoff run`` four times as
       many jobs as cores, so the ten runs share the cores in one round.
       The long cases are make targets.
     - the CPU time of each bench, logged by ``signoff run``
   * - F-10
     - Extraction redraws every die, since mismatch draws follow the
       netlist order, and the kit's mismatch has no position term.
     - medium
     - Every bench simulates the extracted core, so the sampled rows, the
       solver setting and the trim codes are judged on it. The layout
       shows its matching (section 4 of the README), and the planted
       layout fault joins the Y foot switch to the X anode, which LVS
       catches.
     - ``signoff run signoff/cabvor_core.toml`` (DRC, LVS, faults,
       ``core_vraw``)

4 Review of the drawn blocks
============================

The findings G-1 to G-4 were shown on the reference with only its core
drawn, H-1 to H-4 came from a reading of the plan for drawing the other
five blocks, each checked against the project's files, and H-5 from a
chopped run on sampled dies with all six blocks drawn. The table
gives the failing case, its severity, the fix now in the design, and the
row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G-1
     - The 6 pF node A capacitor that ends the start-up relaxation at
       ss, -20 °C sat in ``cabvor_analog``, outside every leaf, so a macro
       assembled from the drawn leaves would lose it.
     - high
     - ``XCA`` is part of ``cabvor_core``, whose port VA it loads, and is
       drawn as one 63 µm cap_cmim plate beside the core's ring, its top
       plate on TopMetal1 reached from the VA level through a via stack.
       LVS matches it (129 devices).
     - rows ``startup_time``, ``startup_final``,
       ``startup_time_sampled`` and ``startup_final_sampled`` at slow, on
       the extracted core
   * - G-2
     - The datasheet named TRIM0 to TRIM5 a level trim code. They set R1,
       the temperature-coefficient trim, and move the level only as a side
       effect.
     - low
     - The datasheet, the README and the pending list name the code the
       temperature-coefficient trim of R1.
     - reading
   * - G-3
     - The model bench's transistor reference could drift from the dc
       bench's fixture.
     - medium
     - Its reference deck includes the shared static fixture
       (``benches/static.spice``), as it already did, and the output load
       of every bench, the model's filter fit included, is now one shared
       subcircuit (``benches/load.spice``).
     - row ``model_match`` at every corner
   * - G-4
     - CI time grows with every extracted block. The ten whole-reference
       runs of the last clean-clone run logged 1300 s to 1552 s of
       analysis each.
     - medium
     - One chopped run at fast was timed alone on an idle core: 582 s of
       CPU with the core drawn and 681 s with all six blocks drawn. The
       start-up run at slow took 966 s of CPU with all six drawn and a
       5 ns step. Every configuration starts at once in ``.ci/run``, and
       the log gives the CPU time of every ngspice run, read from
       ``/proc`` while it runs, since ngspice logs wall-clock time. CI
       took 32 min then, and takes 95 min with the ten chopped runs on
       sampled dies at slow of H-5. Three recorded attempts to cut it
       failed (failures note 4.13), and the CI time stands in the pending
       list.
     - the CI log's time and its CPU time of the longest bench run
   * - H-1
     - The mirror's and filter's planted circuit faults patched only the
       schematics, so once both blocks had layout keys no bench would see
       them.
     - high
     - Each patch edits the block's layout script as well, its fault is
       built with ``make layout``, and both landed with the layout keys.
     - faults ``mirror_raw_unit_on_bias`` (row ``model_raw_ratio``) and
       ``filter_switch_length`` (row ``filter_offset``)
   * - H-2
     - Long resistors drawn as 21 µm units would have added about 1270
       rppd instances, each with its own thermal node, to every transient.
     - high
     - Long resistors are long bars in series: 24 rppd instances in the
       mirror (each 1000 µm source resistor one bent body drawn by the
       script), 13 in the amplifier, 4 in the filter and 12 in the
       start-up, against 368 in the core, about 421 in all.
     - the instance counts of ``signoff extract``; the CI log's time
   * - H-3
     - A centroid taken from the layout script's own placement list cannot
       see a unit wired to the wrong branch, and LVS matches identical
       units whichever net each drives.
     - high
     - ``scripts/layout_match.py`` extracts each GDS with the kit's
       KLayout LVS deck in net-only mode and finds every matched group from
       the port labels: DTMOST X against Y, R3, R2B, R2A and R1 against
       all chains, mirror B against R3 and A against B with their source
       resistors, the amplifier's input and load pairs, and C1 against C2.
       The bound, a tenth of the device pitch in x and y, was set before
       the blocks were drawn. ``make layout`` prints the figures and the
       ``match`` bench judges them. The planted fault swaps an edge branch
       A unit and a centre R3-branch unit in the mirror's connectivity
       table; it passes LVS and reads 5.0 pitches.
     - rows ``match_core_pair``, ``match_core_chains``,
       ``match_mirror_b_r3``, ``match_mirror_a_b``, ``match_ota_input``,
       ``match_ota_load``, ``match_filter_c``; fault
       ``mirror_matching_swap``
   * - H-4
     - Averaged VREF from two operating points cannot see the filter, the
       swap drivers or the amplifier's chopping.
     - high
     - The amplifier is judged on its phase margin, the filter on its
       chopped mean and the start-up on its start-up time, each extracted;
       the mirror and the drivers keep averaged VREF. The gap, filter and
       open-loop start-up rows run on the extracted blocks in the main
       configuration. The start-up's own bench holds the chop static, and
       a start-up whose sink ``XSK`` is held off still settled there
       (0.14 µs at tt, 15.3 µs at slow, schematic), so the chopped and
       sampled start-up rows of the main configuration remain the test
       that the sink fires.
     - ``signoff/cabvor_BLOCK.toml`` for each block; rows
       ``swap_dead_min``, ``swap_dead_max``, ``filter_offset``,
       ``filter_periods``, ``startup_release``, ``startup_sink`` and
       ``startup_idle`` in ``signoff/cabvor.toml``
   * - H-5
     - At ss, -20 °C, 1.08 V NMOS-only filter switches tracked the higher
       chop state less; an 88 mV state split gave -1.91 mV and 1509 µV.
     - high
     - A PMOS, its well on IN, beside every switch.
     - ``chop_mean_slow_sampled``, ``chop_ripple_slow_sampled``
