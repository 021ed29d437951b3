.. ============================================================================
.. failures.rst   design failures met and their fixes
.. ============================================================================

=======================
cabvor design failures
=======================

Each note below records a failure met while the first transistor cut was
brought up, with its cause and the fix now in the circuit, bench or script.
Every figure is from a schematic simulation with ngspice. A figure comes
from a single-bench run (``signoff sim``) or a scratch deck made at the
time, which is not kept, unless the note names the CI run of commit 902abd8.

1 Circuit
=========

1.1 Start-up that never released, then conducted backwards
------------------------------------------------------------

In the first start-up the comparator output drove the VG sink path
directly. At tt in the closed loop it never released, because the current it
had to overcome outran the comparator's 31 nA. At ff, 105 °C the sink path
conducted in reverse once VG rose. The comparator now drives only the gate of
an NMOS (``XPD``) that discharges ``KICK``, the gate of the VG sink ``XSK``.
``KICK`` is pulled up by a long stack of minimum PMOS, so the comparator moves
a gate and never fights a current, and the sink is a single NMOS that can
only pull VG down.

1.2 Start-up sink weaker than the OTA pull-up
---------------------------------------------

A sink capped at a few microamperes lets the OTA's second stage, biased from
the same mirror, hold the core at a fraction of its current when the offset
has the wrong sign. ``XSK`` is W = 8 µm, L = 2 µm, and the open-loop start-up
bench ``startup_open`` shows a sink of 34 to 47 times the pull-up at the
release point in the CI run of commit 902abd8 (row ``startup_sink``, at
least 1.5).

1.3 OTA gain short of the target with a plain NMOS load
--------------------------------------------------------

The first OTA had a simple NMOS load on its first stage and reached 62 dB at
tt, short of the 70 dB target. The load is now cascoded, and the loop gain at
tt is 78 dB (bench ``stab``, CI run of commit 902abd8).

1.4 Wide VREF spread over process
---------------------------------

Settled VREF is 0.467 V at ff, 105 °C and 0.533 V at ss, -20 °C in the CI
run of commit 902abd8. R3 and R2B
are close to equal (R3/R2B about 1.03), so VRAW follows V_D1 one to one, and
V_D1 carries the whole process and temperature spread of the DTMOST
threshold. The trim centres the temperature slope, not the level. The row
``vref_main`` is met, but with only 7 mV of margin at each end, and the
spread is not fixed yet.

1.5 Binary trim that cannot be centred
--------------------------------------

R1 is R_S in series with R_P in parallel with six binary branches. Code 0
gives +15.6 % and code 63 gives -5.1 % of R1 around code 32, because parallel
conductances add and the resistance does not move linearly with code. The
trim range is therefore lopsided. The trim search still finds its best code
inside the range at tt (code 25, CI run of commit 902abd8). A segmented or series trim would centre it,
and is left for the next revision of the core.

1.6 Sense switches too resistive at the slow corner
---------------------------------------------------

The Kelvin sense switches were first W = 1 µm, L = 0.13 µm and measured
19.5 kΩ at ss, -20 °C, 1.08 V, against the 10 kΩ row ``sense_ron``. They are
now W = 3 µm and measure 3.9 kΩ there (CI run of commit 902abd8). They carry no DC current, so their
added anode charge is the only cost.

1.7 Rows still missed
---------------------

Four rows miss their limits in the CI run of commit 902abd8 and have no fix
yet. Each stands in the pending list with its best figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Cause as far as known
   * - ``vref_sigma``
     - 2.39 mV at slow, 2.10 mV at tt
     - The mirror units run at about 0.13 V overdrive, half the planned
       0.3 V, so their threshold mismatch reaches the VRAW to branch B ratio
       almost undiluted.
   * - ``psr_dc``
     - 37.8 dB at fast
     - Averaged VREF falls by 3.1 mV from 1.08 V to 1.32 V at ff, 105 °C,
       faster towards the top of the range. The cause is not found yet.
   * - ``chop_ripple``
     - 327.9 µV at fast
     - Not analysed yet.
   * - ``vref_pin_current``
     - -62.8 pA at fast
     - Most of it is the gate current of the load PMOS, whose source the
       bench holds at 1.0 V, above the tail of a real input pair at that
       corner.

2 Benches
=========

2.1 Load device drew gate current from VREF
-------------------------------------------

The first load PMOS had its source, drain and body at VDD. At ff, 105 °C its
gate drew 317 pA from VREF, ten times the 30 pA budget of the held output. An
error amplifier's input device sits about one gate-source voltage below its
tail, so every bench now biases the load's source, drain and body at 1.0 V,
where the gate draws about 55 pA at the same corner. That is still above
the budget, and the pin current stays on the list of rows missed (1.7).

2.2 Stand-in DTMOST was not exponential
---------------------------------------

An early core used W = 2 µm, L = 2 µm DTMOSTs whose current was far from
exponential at the branch currents, so ΔV_D did not follow n·(kT/q)·ln 8.
The DTMOSTs are now W = 20 µm, L = 0.5 µm, deep in weak inversion at 0.5 µA
and 4 µA.

2.3 Vectors lost between the two static states
----------------------------------------------

In the ``dc`` bench the second ``op`` after ``alterparam`` and ``reset``
opened a new plot, so ``v(vraw)`` of the first state was no longer the one
read. The bench now keeps each plot's name (``set p1 = $curplot``) and reads
``{$p1}.v(vraw)`` from it.

2.4 Operating point of the transient benches at the slow corner
----------------------------------------------------------------

At ss, -20 °C the ``tran`` bench found no operating point. Gmin and source
stepping failed and the transient operating point stopped with "timestep too
small". The phase logic alone showed the same failure while every kit cell it
uses converged on its own, so the cause is the PH1/PH2 non-overlap ring of
22 delay cells, which is determinate in reset but defeats the stepping
methods. The bench now gives the reset values of the logic as ``.nodeset``
guesses, and the operating point is found by dynamic gmin stepping in about
10 s.

2.5 Slow operating points in the trim and stability searches
------------------------------------------------------------

Solving 128 operating points from scratch at each corner took too long for
CI. The ``trim`` search now alters the code and state sources in place with
no reset, from ``.nodeset`` guesses, and sweeps temperature in one ``dc``
analysis a state. The ``stab`` bench carries the same guesses.

2.6 Netlist too large for the transient runs
--------------------------------------------

The first core placed every 21 µm resistor unit as its own instance, 858 in
all, and the transient benches spent most of their time loading them. Series
units are now drawn as single rppd segments of up to 210 µm, which keeps the
same squares and cuts the core to 110 resistor instances.

2.7 Transient runs stopped at clock edges
-----------------------------------------

The ``tran`` and ``startup`` benches stopped at a clock edge after 5 µs to
60 µs with "timestep too small", most often at a node of the bench's clock
gate or buffer. Even a step of 2.5e-20 s did not converge, so this is not a
truncation-error limit. A kit and-gate, a buffer and seven toggling
flip-flops alone reproduced it, while every kit cell ran 40 µs of clock
edges on its own without a stop. Wire loads on every logic net, a source
resistance on the clock, Gear order 1 to 3, trapezoidal integration, a larger
gmin or ``trtol``, ``itl4`` of 100, KLU, a maximum step of 2 ns and a print
step of 0.1 ns all moved the stop to another edge. A shunt of 1 GΩ on every
node and an ``abstol`` of 100 pA ran 15 µs without a stop but were not taken,
because the first loads the held output with 0.5 nA and the second is
coarser than the 30 pA pin budget. What ran the phase logic for 60 µs was a
clock source switching in 0.2 ns into a kit buffer, with no clock gate: the
buffer still shapes the edge that the logic sees. The ``tran`` bench now
stops the clock with the pulse count of its source instead of a gate, and
both benches switch their sources in 0.2 ns. With that, the ``tran`` bench
still stopped once at the slow corner, at 123 µs, in the input stage of the
clock buffer, and a second buffer behind it did not move the stop. A maximum
step of 15 ns instead of 20 ns ran all three corners to the end with the same
figures at tt to within 0.3 pA and 0.01 mV.

2.8 Start-up time from a run that never settled
-----------------------------------------------

The first start-up post-processing printed the length of the run as the
settling time when VREF never entered its band, so a run shorter than 150 µs
would have met ``startup_time`` without settling. It also took the final
value from the last 5 µs whether or not VREF was still moving. The script
now gives no figure when the run ends outside the band, or when the change
between the last two chop periods, scaled by the filter's worst shrink ratio
of 0.75 a period, leaves more than a tenth of the band to go. The row then
fails as not measured.

2.9 Leakage at the slow corner taken for a unit error
-----------------------------------------------------

At the slow corner the open swap switches leak 3.8 fA, which the ``switch``
bench prints as 3.8e-6 nA. ``signoff`` took so small a value for a figure
printed without its unit's prefix and gave ``swap_leak`` no value there. The
bench entry now names ``leak_na`` under ``as_printed``, so the figure is
taken as printed.

