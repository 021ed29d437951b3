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

Four rows missed their limits in the CI run of commit 902abd8. Their fixes
are recorded in notes 3.1, 3.2, 3.4 and 3.5.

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
tail, so the benches then biased the load's source, drain and body at 1.0 V,
where the gate draws about 55 pA at the same corner. Note 3.4 records the
tail-fed load that replaced it.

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
The guesses are written by ``scripts/synth_phase.py`` from the netlist it
synthesises, and the post-processing rejects a log in which ngspice ignored
a guess on a node that is not in the netlist.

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


3 Corners, mismatch and layout
==============================

The notes below were met while every row was closed at every corner and
over mismatch, and while the core was drawn. Each figure names the run that
made it. "Single-bench run" means ``signoff sim`` on the commit named, with
the schematic unless the note says extracted.

3.1 Sigma set by the mirror units
---------------------------------

With 300 samples at tt the first cut gave 2.15 mV, and the mirror alone
gave 2.08 mV of it, because its units ran at 0.13 V of overdrive. Every
mirror unit now has its own rppd source resistor with a 0.13 V drop, which
divides the threshold term, and the start-up's copies on VG share a source
resistor sized for the same drop. Single-bench runs with 30 samples on
commit 07dc56f gave 1.01 mV at tt, 1.15 mV at slow and 0.95 mV at fast on
the schematic, and the CI run recorded in the README gives 1.02 mV, 1.12 mV
and 0.96 mV on the extracted core. ``make mc`` at commit 328ae27 drew 300
dies of the extracted core at each of two corners and gave 1.02 mV at tt
(501.3 mV to 508.5 mV) and 1.12 mV at slow (532.6 mV to 540.5 mV). The split
by block (``make split``, 40 samples at tt, schematic, commit dae4ea5) is
given below.

.. list-table::
   :header-rows: 1

   * - Mismatch left on in
     - Sigma of averaged VREF
   * - mirror units and degeneration
     - 0.873 mV
   * - core resistors
     - 0.459 mV
   * - DTMOST pair
     - 0.445 mV
   * - OTA
     - 0.088 mV
   * - swap and trim switches
     - 0.018 mV
   * - start-up, swap driver and filter
     - below 0.001 mV
   * - root sum square
     - 1.086 mV

3.2 Supply rejection set by the trim and force switches
-------------------------------------------------------

At ff, 105 °C the first cut's averaged VREF fell 3.1 mV over the supply
range, from the gate current of the trim switches at VDD into the foot of
R1, and at ss the force-switch Ron, which falls as VDD rises, moved the
branch ratio. The OTA now compares node A with node B, so R2A and R2B keep
their ratio whatever the switches drop, and the foot switch is sized at
about twelve times the Ron of the node A switch, so the two drops cancel in
ΔV_D. The trim is six segments in series, each shunted by a branch and a
switch that sees only (r/(r+R))² of its own Ron, so the bits do not
interact. The switch widths needed three attempts, each a single-bench run
of ``psr`` at slow and fast. Code 63, with every switch on, binds.

.. list-table::
   :header-rows: 1

   * - Trim switch widths
     - Code 63 at slow
     - Code 63 at fast
   * - step sizes alone (1 µm to 4 µm)
     - 44.6 dB
     - 54.4 dB
   * - three times
     - 46.4 dB
     - 46.0 dB
   * - twice (kept)
     - 45.9 dB
     - 51.7 dB

With a fixed 1.08 V rail on the trim buffers, the threefold widths gave
+0.81 mV at code 63 at fast against -1.14 mV with the buffers on VDD, so
the loss at fast is the switches' gate current. The narrow switches lose at
slow, where their source sits near 0.45 V and the gate overdrive is small.

3.3 Trim centred
----------------

The segmented trim moves R1 by nearly the same step at every code, from 35.9
units at code 0 to 28.6 units at code 63. The best codes in a single-bench
run of ``trim`` on commit dae4ea5 are 30 at tt, 34 at slow and 23 at fast,
and five samples at tt give 29 and 30, with no reversal of the slope
across the codes.

3.4 Load bias and pin current
-----------------------------

Every bench held the load PMOS's source and body at 1.0 V, so at ff, 105 °C
its gate drew 55 pA to 63 pA from VREF. A p-input next stage feeds its
input device from a tail, so every bench now feeds the load's source and
body from 1 µA, half of a 2 µA tail. The pin current at fast fell from
-62.8 pA to -1.5 pA in a single-bench run of ``tran`` on commit b8101f6.

3.5 Ripple from the share edges
-------------------------------

With the load of 3.4 the droop between shares was gone, but the ripple at
fast was still 235 µV, set by spikes about 0.1 ns wide at the share edges
(+54 µV and -176 µV). The share switches now hand the held level to VREF
through a 100 kΩ rppd, which with the 2 pF load is a 200 ns low-pass. The
``filter`` bench's ripple fell to 51 µV, and the ``tran`` ripple at fast to
51.6 µV at nominal and 54.1 µV and 55.9 µV on two sampled dies with splits
of 8.2 mV and 15.5 mV (single-bench runs on commit dae4ea5).

3.6 Chop rows that did not chop
-------------------------------

At nominal the two static states are equal, so the chop rows judged a flat
VRAW. Project rows now hold the mean offset, the ripple and the settling
residue on two fixed-seed dies at fast, where the ripple binds. The residue
is the change of the window's mean against the four periods before it,
scaled by the filter's worst shrink of 0.75 a period. The track errors are
taken 20 ns before S1 and S2 fall, since on the edge they read the switch's
own kick (-3.07 mV at nominal in both states).

3.7 Drawn DTMOSTs ran lower than the schematic
----------------------------------------------

The common centroid draws each DTMOST as four fingers of 5 µm. The kit's
model runs four fingers about 23 mV lower than one 20 µm finger at the same
current, so the extracted core gave 0.442 V at fast, below the 0.460 V of
``core_vraw``. The schematic now carries ng=4, and R3 went from 91 to 96
units, which centres VRAW between the fast and slow corners. The extracted
core gives 0.4667 V at fast and 0.5365 V at slow (``signoff run
signoff/cabvor_core.toml`` on commit 1b522d2).

3.8 Extracted core stalled the direct solver
--------------------------------------------

The extracted core has 362 rppd units, each its own instance, against about
110 segments in the schematic. With SPARSE, gmin stepping failed at the
slow corner and the operating point fell back to a transient start, which
took up to 13 minutes a sample in ``dc``. Every bench now solves with KLU,
which finds the same point in seconds (536.53 mV at slow, the value of
``core_vraw``).

3.9 Start-up that relaxes at the slow corner
--------------------------------------------

At ss, -20 °C, 1.08 V the start-up run does not settle. VREF swings
between about 0.23 V and 0.50 V with a period of 14 µs to 45 µs, and
``startup_post`` gives no figure because VREF still moves at the end of
the run. An instrumented run (VG, VA, VB, KICK and the OTA's nodes saved)
shows the cycle. The sink drives VG far down and the core far above its
final current, the OTA then raises VG past its operating point, and when
the current falls quickly node B lags node A, so the OTA keeps raising VG
until the core is off and the start-up fires again. The static open-loop
curve of ``startup_open`` has no wrong-signed region, so the cycle is
dynamic. Three attempts are recorded, each a single-bench run of
``startup`` at slow.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result at slow
   * - Sink of W = 1 µm, L = 4 µm (about 30 µA) in place of W = 8 µm,
       L = 2 µm (560 µA)
     - still relaxes (residue 179 mV at the end of the run), and
       ``startup_sink`` falls to 1.33 at ff, 105 °C, 1.08 V in the
       crossings
   * - OTA inputs from taps at 8/11 of R2A and R2B, with the weaker sink
     - settles on the schematic (0.535 V at 70 µs) but still relaxes on
       the extracted core (residue 92 mV to 112 mV on the nominal die and
       two sampled dies), and the tap ratios are not chopped, so the sigma
       at tt on the extracted core rose to 1.97 mV
   * - KLU, a start from zero with ``uic`` and a 10 ns maximum step
     - every run reaches its end, and the relaxation is unchanged

The taps and the weaker sink were taken out again. The start-up rows at the
slow corner stay in the pending list with the residue as their best figure.

A fourth attempt tested the lag itself. Node A sits on R2A and node B on
R2B, eight times larger, so node B's time constant is many times node A's.
A cap_cmim on node A in ``cabvor_analog`` was meant to bring the two
closer (single-bench runs of ``startup`` at slow, nominal die and two
sampled dies, commit 2111d00 with the capacitor added in a copy).

.. list-table::
   :header-rows: 1

   * - Capacitor on node A
     - Result at slow
   * - none
     - residue 244 mV, period means 0.23 V to 0.50 V
   * - 1.5 pF
     - residue 172 mV on the nominal die and 67 mV on sampled die 1,
       sampled die 2 stopped at 10.7 µs with "timestep too small"
   * - 3 pF
     - residue 13.7 mV on the nominal die, whose period means still swing
       between 0.43 V and 0.46 V, far below the final 0.537 V, and 37.9 mV
       on sampled die 2. Sampled die 1 stopped at 18.1 µs with "timestep
       too small"

The swing shrinks as node A slows, which supports the lag as the cause.
With 6 pF the start-up settles. The change was taken out again (note
3.17) and then kept (note 3.18).
The extracted core adds about 2.8 pF of wiring, part of it on the trim nodes
of R1 (about 100 fF each on t0 to t2), which slows node B, and a core drawn
with shorter B-side wiring or a loop that limits VG's slew after the
release are the next candidates.

3.10 Transient runs that stopped
--------------------------------

The start-up bench stopped with "timestep too small" at the slow corner,
most often near 10.7 µs of the ramp or at the first clock edge after it
(20.625 µs), always naming the bench's clock buffer node ``xbclk.net1``,
which is the first node of the netlist and so is named whatever fails.
These settings each moved the stop and none removed it: ``abstol=1e-13``,
``rshunt=1e12``, KLU alone, trapezoidal integration, ``vntol=1e-7``, a
5 ns maximum step, the clock source scaled with VDD, the clock buffer on a
fixed rail, RST_N tied to the rail, and RST_N released at 15 µs, 25 µs or
40 µs. The operating point at VDD = 0 is undetermined and its fallback left
the filter's output resistor at an internal voltage above the model's
9.9e9 V bound. The bench now starts from zero on every node (``uic``), as a
power-up does, with a 10 ns maximum step and KLU. With the tapped design of
3.9, the nominal runs at slow and fast and both sampled dies at slow ran
to their end under these settings (single-bench runs at commit 75ab328),
and the start-up at fast settled in 28.9 µs to 0.4688 V. The cost is run
time, not error, since no node is loaded and no tolerance is widened.

3.11 Crossings
--------------

``make crossings`` ran the switch, filter, open-loop start-up, stability and
static benches once at five crossings of the ranges
(``benches/crossings.toml``), on the extracted core at the commit that
records this note. The results are below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Result
   * - ss, 105 °C, 1.08 V
     - averaged VREF 534.2 mV, phase margin 67.7°. The open-loop start-up
       sweep found no operating point and gave no figure.
   * - ff, -20 °C, 1.08 V
     - averaged VREF 465.3 mV, phase margin 56.0°, sink ratio 51.3
   * - ff, 105 °C, 1.08 V
     - averaged VREF 466.5 mV, phase margin 61.6°, sink ratio 21.3
   * - ss, -20 °C, 1.08 V, passives bcs
     - averaged VREF 546.1 mV, above the 0.540 V bound, phase margin 56.0°
   * - ff, 105 °C, 1.32 V, passives wcs
     - averaged VREF 452.7 mV, below the 0.460 V bound, phase margin 69.1°

Every switch and filter row is met at every crossing. With the passives
against the transistors, VREF leaves the window of ``vref_main``, because
the level follows V_D1 one to one (note 1.4). The resistor ratios hold at
every corner, but the sheet resistance sets the branch currents and with
them V_D1, which adds about 10 mV to the process spread. The two
level misses and the start-up sweep at ss, 105 °C stay in the pending list.
No design change was tried for the level. Its spread is the DTMOST
voltage's own spread over process, scaled by R3/R2B, and the ratio of
R3/R2B to R3/R1 is fixed by the temperature coefficient, so within the
Banba core of the specification only a trim of the level could take it
out. The reference has none: TRIM0 to TRIM5 set R1, which trims the
temperature coefficient and moves the level only as a side effect, and
the rows judge the untrimmed level at code 32. The two crossings lie
93.4 mV apart, more than the 80 mV width of the window, so no shift of the
untrimmed level, such as a change of R3, could bring both inside. The
start-up sweep at ss, 105 °C was mended later (note 3.14).
A weaker sink tried for note 3.9 gave sink ratios of 1.45 and 1.33 at the
two hot, low-supply crossings, under the 1.5 of ``startup_sink``, which is
one more reason it was taken out.
With the node A capacitor of note 3.18 (``make crossings`` at commit
8a77e2e) the averaged VREF at each crossing was unchanged to 0.1 mV, every
switch, filter and start-up row was met again, and the phase margins rose
to 73.0°, 63.0°, 66.1°, 63.7° and 73.7° in the order of the table.

3.12 Open-loop start-up sweep without an operating point
--------------------------------------------------------

On the extracted core the ``startup_open`` sweep at ss, -20 °C found no
operating point near the point where the DTMOSTs begin to conduct. An
``abstol`` of 1e-13 carried it through at slow but then failed at tt in a
``signoff run`` at commit e54ef87. A 1 TΩ shunt on every node runs all three
corners (single-bench runs, same commit), and draws about 0.5 pA a node
against the microamperes that the sweep measures.

3.13 Start-up run too short at tt
---------------------------------

Ending the start-up run 70 µs after the ramp, to bring CI under 30 minutes
(27 min), left VREF at tt still moving by 0.67 mV between the last two
periods, so ``startup_post`` gave no figure (CI run of commit 35f147a). The
run again ends 80 µs after the ramp, where tt settles in 41.3 µs, and CI
takes 31 minutes (commit a7f528d), which stands in the pending list.

3.14 Operating points that were not the locked state
----------------------------------------------------

On the schematic core (``signoff sim ... --schematic`` after commit
a7f528d) the 30 dies at slow spread from 514.8 mV to 538.0 mV, a sigma of
5.02 mV, and the stab bench at fast gave no crossover. Neither was a
property of the circuit, and the extracted core is the same circuit at DC.

- At slow, dies 6 and 7 found no operating point in chop state 1 by
  Newton, gmin stepping or source stepping. ngspice then ran its 10 µs
  transient and took the end as the operating point, saying so only in
  the log ("Transient op started"). The filter capacitors were still
  charging (VREF 5.9 mV under VRAW with no DC load), and on die 7 VRAW sat
  42.7 mV below the solution found from a hint for the operating point.
  With that hint the two dies gave an averaged VREF of 536.3 mV and
  536.1 mV, inside the spread of the other 28.
- At fast, gmin stepping for code 0 in chop state 2 ended on a balance
  with VG at ground, VRAW at 1.02 V and a DC loop gain of -4.9 dB. A
  transient started from that point was back at the locked state within
  1 µs, so the balance is unstable, not a second state that the reference
  can hold. Gmin stepping starts from zero and drops the deck's hints.

Every bench that takes an operating point (dc, psr, stab, trim and the
core bench) now carries hints for VG, VA, VB and VRAW and a first Newton
run of up to 2000 iterations, which then converges from the hints. The
post script ``op_check.py`` voids a dc, psr, stab or core run whose log
shows the transient fallback, the trim search and the chopped run check
their logs the same way, and the stab bench gives no margin when any case
has less than 30 dB of DC loop gain. In single-bench runs on the schematic
core after the change, the 30 dies at slow give a sigma of 1.19 mV
(533.5 mV to 538.0 mV) and stab at fast a margin of 66.3°. A copy of the
earlier dc deck with the check added failed dies 6 and 7 as intended.
None of the 600 extracted dies of ``make mc`` or the dies of the CI run of
commit a7f528d took the fallback.

The open-loop start-up sweep at ss, 105 °C (note 3.11) failed the same way.
Its first point, with VG at VDD and the core dead, fell back to a transient
start, and the sweep then stopped at VG 0.54 V below VDD. Hints for the dead
core (VA, VB and VRAW at ground, the sink on) with the long Newton run carry
it through, and that crossing now gives a release fraction of 0.66, a sink
ratio of 24.3 and 0.123 µA after the release (single-bench run of
``benches/crossings.toml``). The figures at tt, slow and fast are unchanged
to the printed digits. Sweeping from the high-current end instead was tried
and dropped, because the start-up's hysteresis then gives the other
release point (0.48 at fast).

3.15 Start-up cases outside CI
------------------------------

``make startup-cases`` ran the three start-up cases at tt on the nominal
die and the two sampled dies of the start-up rows (extracted core, runs of
commit 328ae27). At slow the 20 µs start-up itself relaxes (note 3.9), so
a case there could not show its own effect, and none was run at slow.

.. list-table::
   :header-rows: 1

   * - Case
     - Nominal die
     - Sampled die 1
     - Sampled die 2
   * - RST_N released at 80 µs, 20 µs ramp
     - settled 1.6 µs after the ramp, 0.5051 V
     - settled 66.4 µs after the ramp, 0.5052 V
     - settled at the ramp's end, 0.5055 V
   * - clock started at 80 µs, 20 µs ramp
     - stopped at 84.4 µs, "timestep too small" at the bench's clock buffer
     - settled 66.4 µs after the ramp, 0.5052 V
     - stopped at 134.4 µs, "timestep too small" at the bench's clock buffer
   * - 1 ms ramp, every die
     - no figure, the run passed the bench's 30 minute time-out
     - no figure, as the nominal die
     - no figure, as the nominal die

While reset is held or the clock is stopped, the logic keeps chop state 1
with S1 and SH closed, so VREF follows the state 1 level of VRAW. On the
nominal die that level is the average, so VREF is within 1 % when the ramp
ends and stays there after the release. On sampled die 1 the split puts
the state 1 level more than 1 % from the average, and VREF comes within
1 % 6.4 µs after the release, once the filter averages the two states. The
stops with a late clock are the clock-edge stops of note 3.10, met here on
the first edges after the core has settled, and they stand in the pending
list. The 1 ms ramp was run again on the nominal die with longer
time-outs (``benches/long.toml``, commit d918878) and stopped at 645.6 µs,
on the ramp, with "timestep too small" at the same clock buffer.

3.16 Clock-edge stops of the late-clock and slow-ramp cases
-----------------------------------------------------------

Every stop of note 3.15 is at a rising edge of the bench's clock, with the
time step driven down to 1.25e-20 s. ngspice names ``xbclk.net1``, which is
the first node of the netlist and is named whatever fails (note 3.10), so
the failing node is not known. Three changes were tried on the late-clock case
at tt (nominal die and both sampled dies, single-bench runs of commit
d918878), each a setting of the bench alone.

.. list-table::
   :header-rows: 1

   * - Change
     - Nominal die
     - Sampled die 1
     - Sampled die 2
   * - ``abstol`` 1e-13
     - settled 1.6 µs after the ramp, 0.5051 V
     - stopped at 134.4 µs
     - settled at the ramp's end, 0.5055 V
   * - ``rshunt`` 1e12
     - settled 1.6 µs after the ramp, 0.5051 V
     - settled 66.4 µs after the ramp, 0.5052 V
     - stopped at 135.6 µs
   * - clock source edges of 1 ns instead of 0.2 ns
     - no figure, the run was stopped with the others
     - no figure, the run was stopped with the others
     - stopped at 100.6 µs

The 1 ns edges were also run on the start-up bench of CI at slow, where
sampled die 1, which runs to its end with 0.2 ns edges, stopped at 10.8 µs
at the reset buffer. In standalone runs of the nominal late-clock deck cut
at 90 µs, trapezoidal integration and a 5 ns maximum step both ran past the
84.4 µs stop. Note 3.10 found that both only move the stop at slow, the
first changes the integration of every start-up run and the second doubles
its CPU time, so neither was taken into CI. Each change moves the stop to
another die, which points at the solver at the clock edges rather than at
the circuit, since the dies that run to their end settle. The late-clock and
1 ms cases stay in the pending list with these figures.

3.17 Start-up at slow settled by 6 pF on node A, not kept
---------------------------------------------------------

With 6 pF of cap_cmim on node A (63 µm by 63 µm in ``cabvor_analog``, and
in the stab and core decks that place the blocks themselves) the start-up
at ss, -20 °C, 1.08 V no longer cycles. VREF rises without overshoot and
settles, in single-bench runs at commit cea00d5 with the run ending 100 µs
after the ramp (extracted core).

.. list-table::
   :header-rows: 1

   * - Run
     - Start-up time after the ramp
     - Final VREF
   * - slow, nominal die
     - 47.0 µs
     - 0.5367 V
   * - slow, sampled die 1
     - 51.3 µs
     - 0.5374 V
   * - slow, sampled die 2
     - 49.0 µs
     - 0.5369 V
   * - fast, nominal die
     - 33.8 µs
     - 0.4668 V
   * - tt, nominal die
     - stopped at 20.625 µs, the first clock edge after the ramp, with
       "timestep too small"
     -

The tail shrinks by about 0.6 a period, so a run ending 80 µs after the
ramp leaves a residue of 0.8 mV, above the tenth of the 1 % band that
``startup_post`` allows. The capacitor also raised the phase margin to
68.3°, 72.5° and 65.9° at tt, slow and fast (single-bench ``stab``), and
the chopped runs kept their rows (mean 0.14 mV, 0.26 mV and 0.14 mV). The
clean-clone CI run of commit cea00d5 failed, though. Besides the start-up
stop at tt, the trim search on sampled die 4 at tt took ngspice's transient
fallback for one operating point, which the trim bench rejects (note 3.14),
so two locked rows had no figure. There was no time left to mend the
operating point and run CI again, so the capacitor and the longer start-up
run were taken out, and the start-up rows at slow stay in the pending list.
Keeping the capacitor needs hints that carry the trim search's operating
points with it, and a way past the clock-edge stop at tt.

3.18 Start-up at slow settled, node A capacitor kept
----------------------------------------------------

The 6 pF of note 3.17 are back in ``cabvor_analog``, with the two faults
that took them out mended.

- The cap_cmim model draws its own mismatch factor, and mismatch draws
  follow the netlist order, so the capacitor turned every sampled die into
  another die. Trim sample 4 at tt was then a die whose operating point
  for code 1 in chop state 2 failed gmin and source stepping from the trim
  search's own hints (VG at VDD − 0.5 V, nodes A and B at 0.32 V), while
  the dc bench's hints (VDD − 0.6 V and 0.33 V) found it in a copy of the
  run. The dc, trim and model benches now share one fixture
  (``benches/static.spice``) with the dc bench's hints, and all eight trim
  runs at tt (nominal and five dies), slow and fast gave figures
  (``signoff sim signoff/cabvor.toml trim`` with the capacitor and the dc
  bench's hints in a copy of commit 556af28). The best codes were 34, 38
  and 30 with 53.2, 56.5 and 48.8 ppm/°C, and the sampled dies took codes
  33 and 34.
- The tt start-up stopped at 20.625 µs, the first clock edge after the
  ramp. With ``abstol=1e-13`` in the start-up deck it ran to its end, as
  did slow, fast and sampled die 2 at slow. Sampled die 1 at slow then
  stopped at 10.77 µs inside the ramp, with ``rshunt=1e12`` alone at the
  same time. With both options it ran to its end (939 s of analysis, on a
  machine with a core for each run), and with ``abstol=1e-13`` and
  ``reltol=5e-5`` and no shunt as well (1148 s). The two gave a final
  VREF of 0.537047 V and 0.536933 V, so the shunt's error is 0.11 mV,
  against a 5 mV band. The deck keeps the shunt rather than the tighter
  reltol, which took 22 % longer.

Single-bench start-up runs with ``abstol=1e-13`` (the same copy) settled in
41.3 µs at tt, 47.0 µs at slow, 33.8 µs at fast and 49.0 µs on sampled die
2 at slow, and sampled die 1 settled in 51.3 µs with the shunt added. The
runs end 100 µs after the ramp, where the slowest tail leaves 0.18 mV.

3.19 CI time with shared cores
------------------------------

With the start-up run 100 µs past the ramp, the ten whole-reference runs
take about 15 to 17 minutes of CPU each, and one job a core would need two
rounds of them. CI therefore gives ``signoff run`` more jobs than cores, so
that the long runs share the cores from the start. A copy of a short tran
deck took 33.1 s of CPU alone, 37.9 s with eight copies side by side and
38.1 s with sixteen, so sharing a core costs no CPU time beyond that of a
full machine. With two jobs a core the clean-clone CI run of commit
063e1a0 took 35 min (spec check 2000 s) and ended SIGNOFF PASS. The
sampled long runs started 350 s late, behind the trim and model runs, and
the last 300 s ran on fewer than eight cores.

Two cuts of CPU time were tried in copies of the trim and dc decks.

- The static fixture's first Newton run of up to 2000 iterations ends on a
  singular matrix on every die and falls to gmin stepping, so it tripled
  the iterations (2690 against 790 for a dc die at tt). On the schematic
  core at slow, eight dies gave the same averaged VREF to the printed digit
  with and without it, and die 7, which since the node A capacitor is
  another die, took the transient fallback in both, which the dc bench
  voids. The long first run was dropped from the fixture, but ``make mc``
  at tt then voided die 218, which took the transient fallback without it
  and converged by gmin stepping with it (504.1 mV). The long first run is
  back in the fixture (commit 7f86090).
- A nested sweep of chop state and temperature in the trim search, to halve
  its cold operating points, started gmin stepping at every outer step and
  took 4776 iterations a code against 2077, so it was not kept.

CI now runs four jobs a core, so every long run starts at once. The first
clean-clone run of that (commit 1975000) took 27 min, but the kernel killed
two of the eight trim searches for want of memory. Each held 3.5 GB, since
ngspice kept the plot of every one of its 128 sweeps, and eight at once
passed the machine's 24 GB. The trim deck now destroys each plot once it is
printed, and a trim search stays near 50 MB. The clean-clone CI run of
commit 4228eba then took 26 min (spec check 1529 s) and ended SIGNOFF PASS
with every figure as in the run of commit 063e1a0, and so did the run of
commit ada1b9b (26 min, spec check 1519 s). Both ran without the long
first Newton run, which adds about 1900 iterations to each of the 93 dc
runs. The CI run of commit 7f86090, with that run back, ended SIGNOFF PASS
with the same figures in 34 min, but the start-up cases and ``make mc``
shared the machine for its first 19 minutes, so its time on an idle
machine was not measured.

With these options ``make startup-reset-late`` and ``make
startup-clock-late`` (commit 7b967f0, tt) ran the nominal die and both
sampled dies to their end, where the late-clock runs of note 3.15 had
stopped on two of the three. Both cases settle on every die. The nominal
die is within 1 % of its final 0.5052 V 2.3 µs after the ramp, since the
core starts with the choppers static. Sampled die 1 moves by more than 1 %
when chopping begins at 80 µs and is within 1 % again 66.4 µs after the
ramp, and sampled die 2 never leaves the band. The two cases were also
started at slow (commit 7f86090) and stopped before their end to leave the
machine to a CI run, so they have no result at slow. The 1 ms ramp (``make
startup-ramp-1ms``, same commit) stopped with "timestep too small" at
799.4 µs, on a rising clock edge with VDD at 0.959 V, where it had stopped
at 645.6 µs before. VREF had already reached 0.506 V during the ramp. The
case stays in the pending list.

4 Drawn blocks
==============

The notes below were met while the mirror, amplifier, filter, start-up and
swap drivers were drawn. Each figure comes from ``make layout-BLOCK``, from
``signoff run signoff/cabvor_BLOCK.toml`` or from the kit's KLayout DRC
deck that it runs, on the commits that drew the blocks.

4.1 Bent resistors from Magic's generator
-----------------------------------------

The kit's rppd generator in Magic 8.3.629 draws a bent resistor with
``snake 1``, but Magic extracts it with both ends on one node and a length
taken from its outline: 4 × 20 µm of 0.5 µm wide snake read as 164.68 µm
long and 1 µm wide, and 2 to 8 bends of the start-up resistor read as
about 0.77 mm with one terminal. No long resistor uses it. The amplifier,
filter and start-up draw theirs as straight bars joined in series by
Metal1 (13, 4 and 12 instances), and the mirror draws each 1000 µm source
resistor as one rppd body of seven 142.39 µm fingers and U-turns in its
own script, whose centre-line length Magic reads as 1000.01 µm, so LVS
matches l = 1000 µm with one instance a unit.

4.2 EXTBlock gaps between separate resistor cells
-------------------------------------------------

With one rppd cell a mirror unit, the EXTBlock of neighbouring cells ended
0.08 µm apart and gave 117 EXTB.b and 46 EXTB.c markers. All 24 source
resistors are now one cell, so pSD and SalBlock merge as in a bar array.
The U-turns' salicide block then reached 0.2 µm past the body while the
contact ends did not, which left 94 notches of 0.1 µm (EXTB.b). The two
contact fingers now reach 0.2 µm past the turns too.

4.3 Minimum metal areas
-----------------------

Short pads broke the minimum area rules in four blocks: a Metal3 drain
track that served a single mirror unit (0.09 µm² against 0.144 µm², met
only in the copy with the bias-line fault), the 0.3 µm amplifier sinks
(M1.d), the rppd generator's via pads at series links (16 × M2.d), and the
narrow drain pads, bar-end pads and a via3 drop of the filter and start-up.
Each pad is now drawn to the minimum area, a single-unit track is 0.8 µm
long, and series links carry no generator via.

4.4 Gate contacts on 0.15 µm filter switches
--------------------------------------------

The generator's gate contact on a 0.15 µm finger sat 0.12 µm from the
widened drain pads (M1.b). The filter switches are drawn without the
generator's contacts and take their own poly contact further from the
channel.

4.5 Labels that Magic moved off their metal
-------------------------------------------

Magic moved several port labels onto a contact or into empty space: the
mirror's VDD onto the ring's contact, the filter's OUT (its pad belonged
to the resistor subcell) and VSS onto a tap contact. The labels now sit on
plain metal of the top cell. In the amplifier Magic still reports labels
moved onto via cuts of their own metal, which LVS and the traced
centroids read as the right nets.

4.6 A Tcl error that Magic did not report
-----------------------------------------

The filter's switch-length fault asked for a 3 µm switch for which the
script had made no cell. Magic stopped at the Tcl error with exit code 0,
so make failed only at the next step (scripts/gds_post.py). A loop
variable named ``output`` also overwrote the GDS path once. The script
now makes a cell for every length in its switch table, and the variable
was renamed.

4.7 Channel coupling in the amplifier
-------------------------------------

Left-edge packing of the amplifier's Metal3 channel put DRAIN1 beside PH2
(8.8 fF) and gave FOOT1 and FOOT2 13.5 fF and 6.4 fF, found by reading the
extracted netlist. Every amplifier net now has one track in a fixed order,
mirrored about TAIL with equal spans for each pair, so the pair nets see
14.5 fF against 13.1 fF (gates), 18.5 fF against 15.8 fF (drains) and
11.2 fF on both feet. It cost about 730 µm² and raised the phase margin by
about 0.3°.

4.8 Well and tap spacing of the swap drivers
--------------------------------------------

The swap drivers' n-tap rail came 0.13 µm from the well edge (NW.e) and
their first stage had too little Metal2 on its narrow strips (M2.d). The
rail is inset by 0.3 µm and the Metal2 extended away from the gate band.

4.9 Traced centroids that read kit pin labels
---------------------------------------------

The first version of ``scripts/layout_match.py`` could not find the
filter's capacitors. In the kit's extraction the inverters' own pin labels
join the port names (the S1 gate net reads ``A|S1``), the S1-gated
inverter put VSS among the tracked nodes, and KLayout places a MIM plate
by its corner, so two exactly mirrored plates read 16 µm apart. The script
now names a net by its port label, finds each capacitor through the
switch between IN and the plate, and takes a plate's centre.

4.10 Static operating points lost with the start-up resistor in bars
--------------------------------------------------------------------

Once the start-up's 2400 µm resistor was written in the schematic as the
twelve 200 µm bars that are drawn, the loop bench of the mirror and swap
driver configurations and the stab bench of the amplifier configuration
lost their operating point at tt (and the loop bench at slow): the first
Newton run ended on a singular matrix in the start-up's copies, gmin and
source stepping failed, and ngspice fell back to a transient operating
point, which the benches reject. The same benches at the commit before
the split met their rows, and putting back the single device alone mended
them. The schematic keeps one 2400 µm device, which LVS matches to the
twelve drawn bars since it merges resistors in series. The extracted
start-up keeps its bars, and the dc bench of the main configuration found
its operating point at tt with all six blocks extracted.

4.11 Start-up stopped inside the bench's clock buffer
-----------------------------------------------------

With all six blocks extracted, the nominal start-up at slow stopped at
10.72 µs, during the ramp, with "timestep too small" at an inner node of
the bench's clock buffer, after 37 s of CPU. Two changes were each run to
the end of the 120 µs run alone on an idle core. A clock source that
swings with the ramped rail, as a clock from the same supply domain
would, settled in 51.354 µs to 0.53703 V (837 s of CPU). A 5 ns maximum
step with the clock kept at full swing, as from an always-on domain,
settled in 51.359 µs to the same 0.53703 V (966 s of CPU). The bench
took the 5 ns step with the always-on clock then, and now takes both
(note 6.2).

4.12 Open-loop start-up sweep point without a DC solution
---------------------------------------------------------

In the first CI run with all six blocks extracted, the open-loop start-up
sweep at slow (``startup_open``) took a transient operating point at one
point of its VG sweep, after the first Newton run there ended on a
singular matrix in an rppd of the extracted core and gmin and source
stepping failed, so its three rows gave no value. Every other row of the
run was met. With 500 Newton iterations a point instead of the default
50 the sweep solved every point at slow, with a release fraction of 0.849,
a sink ratio of 38.0 and 0.144 µA after release, and the rows held at tt
and fast too (``signoff sim ... startup_open``).

4.13 CI over 30 minutes with six extracted blocks
-------------------------------------------------

The clean-clone CI runs with all six blocks extracted took 32 min each
(commits d47c229 and 001a972), over the 30 min aim, although every
configuration ran at once. The first also lost the open-loop sweep at
slow (note 4.12). The ngspice runs of the second used 13 100 s of CPU in
all, read from ``/proc``: 5 300 s for the five start-up runs (about
1 070 s each), 3 740 s for the five chopped runs, 2 500 s for the eight
trim searches and 880 s for the 90 dc dies, so eight cores cannot finish
them in under 27 minutes. Alone on an idle core a chopped run at fast took
582 s of CPU with only the core drawn, 681 s with all six blocks drawn and
447 s with every block a schematic. Most of the difference is the core's
368 rppd units, each its own device where the schematic joins ten units
into one.

Three attempts were recorded. A 10 ns start-up step with the clock
swinging with the ramped rail used about 8 % less CPU at slow, too little
to matter. Breakpoints every 5 ns through the ramp only, with a 10 ns step
after it, stopped at 10.72 µs as before. The third wrote each block's
extraction again with every chain of rppd units in series as one device,
with the capacitance of each merged node split between the chain's ends
(the core's 368 units became 25 devices and kept 2 731 fF of 2 854 fF).
Alone, the chopped run at fast then took 540 s of CPU and the start-up at
slow 769 s, the chopped mean at fast rose by 0.41 mV, since the merge
drops the contact heads between units (about 35 Ω each in the kit's
model), and the CI run of commit 13c3371 took 24 min. In that run the
trim search at fast and on one sampled die and the model's amplifier fit
at tt lost their operating points, and the new draws of the sampled dies
gave a settling residue of 43.6 µV on fast sample 2, over the 30 µV of
``chop_settled_sampled``. The merge was taken out again and the CI time
stays in the pending list. The dies of the full extraction meet the
residue row (19.8 µV and 22.8 µV), so it is no pending item, but its
margin over other draws is not shown.

4.14 Layout fault refused by its own build
------------------------------------------

While the merge of note 4.13 ran inside ``make layout``, it read Magic's
netlist through ``signoff extract``, which matches the layout to its
schematic first, so the build of the planted layout fault
``foot_switch_on_x_anode`` stopped on the mismatch, and signoff counted
the fault as not caught, since a fault's build must succeed for the check
that it targets to fail. A build step that checks the layout must not
sit in the target that a layout fault is built with.

5 Chopped output on sampled dies at slow
========================================

The notes below were met on fixed-seed mismatch dies of the whole
reference at the slow corner, with all six blocks extracted. Figures from
the whole reference come from ``signoff sim signoff/cabvor.toml tran
--corner slow --samples 10`` on the commit named. Filter figures come from
the ``filter`` bench on the extracted filter, or, where a note says so,
from scratch copies of it with the filter as a schematic; those copies are
not kept.

5.1 Filter switches without overdrive on the higher chop state
--------------------------------------------------------------

Sample 10 of the ``tran`` bench at slow has static chop states 88.4 mV
apart, the largest split of the bench's first 32 samples. It was found
with a copy of the deck that stops 20 µs after reset and keeps the
netlist, and so the draws, of the full deck. At commit e34d512 that die
gave a settled mean of -1.91 mV against averaged VREF and 1509 µV of
ripple over periods 12 to 16, and four of the first ten dies exceeded
300 µV. The filter switches were NMOS alone, 0.15 µm by 0.3 µm. At ss,
-20 °C, 1.08 V such a switch has 268 kΩ at 0.58 V and 56 kΩ at 0.48 V, so
with R3 and C1 the higher state is tracked by a smaller fraction of its
step, and the shared mean moves by (k1 - k2)/(k1 + k2) of half the split.
The share switches also pass the higher state more slowly, which dips
HOLD at every share.

Every tracking and share switch now has a PMOS beside it, 0.46 µm wide and
0.3 µm long, with its n-well on IN and a dummy of half its width on each
side that the NMOS has one. The pair has 40 kΩ to 45 kΩ from 0.46 V to
0.58 V at slow. In the CI run of commit 15a53fd the first ten dies at slow,
over the last four whole periods of 97 clock pulses, gave settled means of
-0.54 mV to +0.23 mV against averaged VREF and 62 µV to 268 µV of ripple;
sample 10, with its states 88.4 mV apart, gave -0.54 mV and 218 µV.

5.2 PMOS well on VDD
--------------------

With the PMOS well on VDD (scratch copy, schematic filter), the P+
junctions on N1, N2 and HOLD leaked about 23 pA per µm of drain width into
them at ff, 105 °C, reverse biased by about 0.8 V. HOLD drifted by about
0.1 mV through each hold, and a 79 mV square wave gave +0.18 mV to
+0.32 mV of mean offset and 110 µV to 155 µV of ripple at fast for PMOS
widths of 0.45 µm to 0.8 µm. With the well on IN those junctions sit within
the state split of zero bias, and the same copy gave -0.02 mV and 57 µV
with a 0.45 µm PMOS.

5.3 PMOS dummies of half length
-------------------------------

PMOS dummies of the switch's width and half its length, as the NMOS ones
are, put two overlaps on the node against the switch's one. With a
0.6 µm PMOS this took about 0.14 mV off HOLD at each share and moved the
mean by -0.23 mV at tt (scratch copy, schematic filter). The PMOS dummies
are now half the switch's width at its full length, which matches both
the channel half and the overlap. The NMOS dummies keep half the length,
since at 0.15 µm wide a half-width device cannot be drawn, and a
full-length one tunnels 19 pA into the node at ff, 105 °C.

5.4 Share lines beside the drain risers
---------------------------------------

The first drawing joined each gate net to its PMOS track above with a
Metal4 link in a switch column, between that column's drain risers, and
gave 0.75 fF from SH and 0.33 fF from SHB onto HOLD, against 0.11 fF and
0.13 fF before. The extracted filter then gave -0.29 mV and 181 µV at
fast, where its schematic gave -0.04 mV and 58 µV. Links beside the HOLD
spine on the axis raised SH to 1.0 fF. In a copy of the extracted netlist
with every gate-to-held-node capacitor removed, the filter gave -0.07 mV
and 38 µV, and with only SH and SHB to HOLD removed, +0.04 mV and 39 µV,
so the imbalance of the two share lines on HOLD was the cause. SH now
crosses the drain tracks left of the axis and SHB right of it at the same
distance, so that each held node sees them alike (0.53 fF and 0.56 fF on
HOLD), and S1 and S1B cross beyond the outer inverters, with the N1 and N2
plate drops moved out to 23.5 µm from the axis (0.11 fF and 0.14 fF on
N1). The extracted filter gives -0.06 mV, -0.07 mV and -0.02 mV with
55 µV to 59 µV of ripple at tt, slow and fast.

5.5 Phase margin with the filter on VRAW
----------------------------------------

With S1 and SH closed, as in reset, C1 loads VRAW, and the loop's phase
margin at ff, -20 °C, 1.32 V and code 0 is 55.01° with the NMOS-only
filter, against 62.26° in the ``stab`` bench, which leaves the filter out
(scratch copy of ``stab`` with the extracted filter added). A 0.3 µm NMOS
tracking switch with the PMOS beside it lowered its Ron there from about
9.0 kΩ to 7.6 kΩ and the margin to 54.98°. The tracking NMOS is now
0.46 µm long, which puts the pair at 9.6 kΩ to 9.9 kΩ and the margin at
55.02°. That case is no row of the sign-off configuration.

5.6 Window not settled on a wide split
--------------------------------------

The output starts from chop state 1, half the split away from its mean,
and at slow the filter takes about 36 % of the error off in a period. Over
periods 12 to 16, nine of the first ten dies at slow left 38 µV to 206 µV
in the window's mean with the first PMOS switches, and 53 µV to 288 µV
without them, against the 30 µV of the settled row, and only the die with
a split of 1.6 mV met it. The ripple of a wide split included the
decay (305 µV on sample 10, whose last whole period alone spanned
175 µV). The slow rows on sampled dies therefore run 97 clock pulses
instead of 73 and judge periods 18 to 22, the last four whole periods of
the run. Every other ``tran`` run keeps 73 pulses and periods 12 to 16.
With 105 pulses, samples 2, 3, 6 and 8 stopped at 123.125 µs, the 99th
clock edge, with "timestep too small" at an inner node of the bench's
clock buffer, after about 1 700 s of analysis each, while the other six
ran to 140 µs. All ten passed every edge before it, so the rows stop the
clock after its 97th pulse.

5.7 Ripple spread on wide splits
--------------------------------

The share still leaves a dip on HOLD when its two paths conduct unequally,
and the minimum NMOS carries about 10 mV of threshold mismatch. In the
``filter`` bench with an 89 mV square wave at slow, sixteen mismatch
samples of the schematic filter, its tracking NMOS then 0.3 µm long, gave
108 µV to 672 µV of ripple. Four changes were tried in that copy. Share
PMOS of 1.38 µm gave 100 µV to
396 µV, but in the extracted filter its larger junctions on the IN well
carried the chop swing onto HOLD and raised the nominal ripple at that
square wave from 164 µV to 388 µV. A third share switch between N1 and N2
gave 71 µV to 318 µV. Share PMOS in a well of their own on HOLD gave
103 µV to 619 µV. An output resistor four times longer gave 52 µV to
95 µV with a 26 mV square wave, against 62 µV to 219 µV, but the output
converged about five times more slowly. None was kept. The ten dies of the
slow rows meet 300 µV, and dies with a split near 90 mV at slow are
spread widely about it.

6 Benches lost in the clean-clone CI
====================================

The clean-clone CI run of commit d0ed83a on this machine ended SIGNOFF
PASS on the six block configurations and lost two benches of the whole
reference. The notes below come from single-bench runs (``signoff sim``)
and from copies of that CI run's start-up deck, run alone.

6.1 Trim search that fell back to a transient operating point
-------------------------------------------------------------

The trim search ran one temperature sweep for each code and chop state,
128 a die, and ngspice solves the first point of every dc sweep afresh
from the hints, with gmin and then source stepping when Newton fails. On
the nominal die at tt the sweep of code 40 in state 0 lost both and fell
back to a transient start, which the search voids. Each state is now one
nested dc analysis: VCODE steps the code from 0 to 63 and back to 0 inside
and the temperature steps outside, so every point starts from the one
before, and the first point at each new temperature is at the code where
the last one ended. Only the first point of a state, and the points where
Newton from the point before fails (none to three a die), solve afresh.
A first version that stepped the codes upward only, and so restarted each
temperature from code 63 at code 0, fell back to a transient start on
slow sample 3, with Newton's limit for a sweep point raised from 50 to 500
iterations too. In single-bench runs of the final version at tt, slow and
fast, on the nominal die and five samples each, no point fell back. The
two passes of a code differ by at most 28 µV of VRAW and are averaged.
The best codes at tt are those of the CI run, and the five sampled
coefficients moved by at most 0.014 ppm/°C. A die takes about 90 s
against about 1 480 s.

6.2 Start-up stopped inside the ramp on a sampled die
-----------------------------------------------------

Slow sample 2 of ``startup`` stopped at 11.66 µs, inside the 20 µs ramp
with VDD at about 0.63 V, with "timestep too small" at an inner node of
the bench's clock buffer. A copy of the deck run alone stopped at the same
time, and so did one with Newton's limit for a time point raised from 10
to 100 iterations, so the stop repeats and is no iteration limit. A copy
with ``trtol=1`` and one with the clock swinging with the ramped rail both
ran past that time, and were stopped soon after it, unfinished. The bench
now takes its clock from the ramped rail, as from an oscillator on the
same supply: a unit pulse scaled by VDD, through the same kit buffer. In
single-bench runs of that bench all five start-up runs ran to their end
(about 2 200 s of analysis each, five at once on eight cores): the
nominal die settled in 40.1 µs, 46.6 µs and 33.8 µs to 0.5051 V,
0.5369 V and 0.4665 V at tt, slow and fast, and the two sampled dies at
slow in 46.5 µs and 48.8 µs. A CI run of commit d0ed83a on another machine
also lost the nominal start-up at fast, which ran to its end here; only
the summary of that run was read, not its log.

6.3 A die of make mc at slow without a DC solution
--------------------------------------------------

In ``make mc`` at commit 15a53fd, die 215 at slow lost its operating point
in chop state 2: dynamic gmin stepping, true gmin stepping and source
stepping all failed from the dc bench's hints, and ngspice took the end of
its transient fallback, which the bench voids. State 1 of that die, and
both states of the other 299 dies at slow and 300 at tt, found a DC
solution. ``make mc`` is no CI target, so the die is left out of the
sigma, and the datasheet names it. No change was tried; the dc bench
solves each state afresh from the hints, as the trim search did before
note 6.1.
