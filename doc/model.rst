.. ============================================================================
.. model.rst   real-number model of the reference and its fit
.. ============================================================================

=====================
cabvor model
=====================

``model/cabvor_model.sv`` is a real-number SystemVerilog model of the whole
reference. It solves the Banba loop in each static chop state from block
parameters, switches VRAW between the two levels with PH1 and PH2, and
passes VRAW through the two-path sample-and-share filter to VREF. Every
fitted number is read at time 0 from the file named by
``+model_params=PATH``, one ``name value`` a line. A missing file or name
stops the run with ``$fatal``. The model compiles in Verilator 5.046
(``--binary --timing``) and in Icarus 13 (``iverilog -g2012``).

1 Interface
===========

The ports are fixed, since the phase-logic bench instantiates the model.
The table lists them.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - PH1, PH2
     - logic
     - chop state 1 or 2; with both low the last level is kept
   * - S1, S2, SH
     - logic
     - tracking of C1 and C2, and charge sharing
   * - TRIM[5:0]
     - logic
     - R1 code
   * - VRAW
     - real
     - level of the present chop state
   * - VREF
     - real
     - filter output
   * - VAVG
     - real
     - mean of the two static-state levels at TRIM

Two optional plusargs move the model away from the corner of its fit:
``+model_temp=T`` (°C) and ``+model_vdd=V``. Only the DTMOSTs, resistors
and switches follow them (section 5).

2 Equations
===========

2.1 Core loop
-------------

In chop state 1 DTMOST X is in branch A and Y at the foot of R1, and in
state 2 the two swap. For a foot current I_Y the model takes

    V_F = V_D(I_Y, T) + ΔV_XY (state 1 only)

    V_B = V_F + (R1(code, T, VDD) + R_onF(VDD, V_F, T)) · I_Y

    I_B = V_B / R2B − I_leakB + I_Y − I_inB − I_sense

    V_A = V_B − [V_os + (V_G − V_Gref) / A + k_cm · (V_B − V_Bref)]

    I_A = m_A · I_B · D(V_A) / D(V_B)

    I_X = I_A + I_inA − V_A / R2A + I_leakA

and solves V_D(I_X, T) + R_onA(VDD, V_anode, T) · I_X = V_A for I_Y, taking
the first crossing from 20 nA upwards, which is the loop's operating point.
I_inA and I_inB are the currents that the amplifier's inputs put into nodes
A and B, and I_sense is that of the start-up's sense input. V_G, the gate
of the mirror, follows from the unit current I_B/2 through the mirror's
fitted gate drop. The R3 branch then gives

    VRAW = R3 · (m_R · I_B · D(VRAW) / D(V_B) + I_leak3)

which, with ideal switches, mirror and amplifier, is the Banba sum
VRAW = (R3/R2B)·V_D1 + (R3/R1)·ΔV_D. A test of the fit code checks the
solver against that sum to 1 µV.

2.2 Chop states
---------------

The two states differ by the amplifier offset of each state, by the
difference ΔV_XY of the two DTMOSTs and by the foot path of state 2
(``r1_state2``). At the nominal die all three are zero or equal in both
states, so VRAW1 = VRAW2. VAVG is their mean.

2.3 Filter
----------

At the end of each S1 pulse C1 moves a fraction k of the way to VRAW, and
C2 likewise at the end of each S2 pulse. A pulse of width t tracks a
fraction 1 − (1 − k)^(t/t_S), where t_S is the pulse width of the fit. At
the end of each SH pulse the hold node takes

    V_hold ← α · V_hold + (1 − α) · (V_C1 + V_C2) / 2

and C1 and C2 take the same value. With S1 and SH high together (reset)
VREF follows VRAW.

3 Parameters and their block simulations
========================================

``scripts/model_fit.py`` runs every block simulation at the corner that
signoff gives it, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so
the core comes from its extraction and the other blocks from their
schematics. It fits the parameters with numpy and writes ``model.params``
in its run folder. The table gives each group.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block simulation
     - Fit
   * - ``dtm_c00`` .. ``dtm_c53``, ``dtm_dv``
     - cabvor_core with every pin at one level, swept 0.10 V to 0.60 V at
       the corner temperature and at -20, 11.25, 42.5, 73.75 and 105 °C
     - V_D(I, T) as a polynomial of fifth order in ln(I/1 µA) and third
       order in (T − 27 °C), 60 nA to 12 µA; ΔV_XY is the mean Y less X
   * - ``r2a_*``, ``r2b_*``, ``r3_*``
     - cabvor_core with every pin at one level, 0.15 V to 0.65 V, at the
       corner temperature and at -20, 42.5 and 105 °C
     - I = V/R(T) − I_leak(T), each quadratic in temperature
   * - ``swa_*``
     - node A switch of cabvor_core with a 1 mV step, anode 0.15 V to
       0.55 V, gate at 1.08, 1.20 and 1.32 V, four temperatures
     - G = (β0 + β1·τ) · (VDD − (1 + γ)·V_S − V_T0 − V_T1·τ)^(p0 + p1·τ)
   * - ``swf_*``, ``r1_code0``, ``r1_step*``, ``r1_tc*``, ``r1_supply``, ``r1_state2``
     - node B and the foot anode held by sources, one foot switch on and
       then both; R1 at codes 0, 1, 2, 4, 8, 16, 32 and 63
     - two equal switches in parallel halve the switch part, which splits
       R1 from the foot switch; R1 = R1(0) − Σ bit_k · step_k, with
       temperature and supply terms at the corner code
   * - ``mir_*``
     - cabvor_mirror, gate swept 0.45 V to 0.90 V below VDD, all drains
       0.20 V to 0.65 V
     - ratios at equal drains, drain factor D as a quadratic in the drain
       voltage whose terms follow ln(I_unit), gate drop as a cubic in
       ln(I_unit)
   * - ``ota_*``, ``start_ib``
     - cabvor_ota biased from a source of the fitted bias current, input
       swept ±5 mV about V_B in both chop states and at V_B ± 20 mV;
       cabvor_startup with VG and SENSE at the loop's levels
     - input difference where the output meets the loop's V_G, local gain,
       common-mode term, input currents at that point
   * - ``flt_k``, ``flt_alpha``
     - cabvor_filter from a source at the loop's VRAW through R3, eight
       periods from zero with the slot timing of the phase logic
     - least squares of the per-period samples of C1, C2 and the hold node

The amplifier and filter are fitted at the operating point that the other
fits give with an ideal amplifier, so their benches see the loop's
levels. The fit residuals are printed with every run (``fit_dtmost_uv``,
``fit_swa_pct``, ``fit_swf_pct``).

The DTMOST sweep holds node A, node B and VRAW at the anode level. At
ff, 105 °C an open switch whose far side sits at VSS adds about 5 % to the
foot current, and a first fit that left them there put the model 5.9 mV
above the transistors at fast.

4 Agreement with the transistors
================================

The model bench (``signoff sim signoff/cabvor.toml model --corner C -j 1``)
also runs the transistor reference: cabvor_analog in its two static chop
states, set through kit buffers in one run with ``alterparam`` and
``reset``, with the hints of the dc bench. It prints ``vref_error_mv``, the
model's VAVG less the transistors' averaged VRAW, which the row
``model_match`` holds to ±1.5 mV. The bench fails when any ngspice run
fails or takes the transient operating point. The table gives the runs of
commit 114cab7 at code 32. The model column comes from the model, and the
transistor column from the extracted core with the other blocks as
schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model VAVG
     - Transistors
     - Error
     - Bench CPU
   * - tt, 27 °C, 1.20 V
     - 504.83 mV
     - 504.91 mV
     - -0.08 mV
     - 66 s
   * - slow (ss, -20 °C, 1.08 V)
     - 536.34 mV
     - 536.53 mV
     - -0.19 mV
     - 81 s
   * - fast (ff, 105 °C, 1.32 V)
     - 466.12 mV
     - 466.72 mV
     - -0.60 mV
     - 60 s

The CPU time is that of one thread and includes about 20 s for the
Verilator build. ``make model`` runs the bench at tt into
``build/signoff/model_tt``.

5 Records
=========

5.1 Trim over drawn dies
------------------------

``make model-trim`` fits the model on ten sampled dies at tt (``make
model-mc``), takes the sigma of each parameter that carries device
mismatch, and draws 1000 dies from the nominal fit with those sigmas. For
each die the model sweeps all 64 codes at -20, 11.25, 42.5, 73.75 and
105 °C and picks the code by the box method. The parameters are drawn
independently, except the two amplifier offsets, which are drawn as their
mean and half difference, and the R1 steps, which scale with R1 at code
0. The table gives the record of commit 7319edc (``make model-mc`` run with
``-j 1``, then ``scripts/model_records.py`` with the arguments of ``make
model-trim``, 164 s of CPU for the draws). Every figure comes from the
model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Best code of the nominal fit
     - 39
   * - Box coefficient of the nominal fit at that code
     - 65.8 ppm/°C
   * - Untrimmed sigma of VAVG over the draws
     - 1.30 mV
   * - Best code, mean and sigma
     - 39.1, 0.49
   * - Best code, range
     - 38 to 40, none at 0 or 63
   * - Box coefficient at the best code, median and worst
     - 65.8 and 67.2 ppm/°C, none above 80

The trim bench on transistors gave 53.2 ppm/°C at tt in the CI run of
commit a7f528d, so the model's temperature curve is 13 ppm/°C steeper than
the transistors' at its best code. The spread of the code is the figure
this record is for. The ten sampled fits give the amplifier offset of one
state a sigma of 1.9 mV and the mirror ratio of branch A a sigma of
0.09 %.

5.2 What the model leaves out
-----------------------------

The amplifier offset and input currents, the mirror terms and the filter
factors are fitted at the corner temperature alone, so a temperature sweep
keeps them fixed. Leakage of the open swap switches inside the loop
(about 2 nA into the foot anode at ff, 105 °C) and the filter's charge
injection are not modelled. The chopped split at the nominal die is zero,
so only sampled dies test the chop path of the model. The per-sample
``vref_error_mv`` of ``make model-mc`` compares two different draws,
because the block decks and the transistor deck hold their devices in a
different order, so it is no test of the model.

6 Planted fault
===============

``tests/faults/mirror_raw_unit_on_bias.patch`` connects the second unit of
the R3 branch to the OTA bias line in cabvor_mirror. The mirror fit then
gives a ratio of 0.5 for the R3 branch over branch B, which the project
row ``model_raw_ratio`` (0.995 to 1.005) rejects, and the model's VAVG
falls to about half. ``signoff run signoff/cabvor.toml --only faults -j 2``
ran the patched copy at tt, slow and fast in 129 s and reported
``model_raw_ratio`` at 0.5 at every corner. The clean copy of that command
runs every spec row, the transient and start-up benches included, and was
stopped, so the clean figure (1.00000 at all three corners) comes from the
model bench runs of section 4.
