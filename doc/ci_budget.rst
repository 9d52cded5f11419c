CI budget
=========

CI must end within 60 minutes on a machine of two cores. Everything that
``bash .ci/run`` does is therefore planned in core-minutes (one core busy for
one minute), and the whole run, first release included, must stay at or under
110 core-minutes. That leaves about 10 minutes of the hour for the parts of a
run that do not keep both cores busy.

Almost all of the cost is in the testbenches on the extracted pixel, so the
unit of the plan is one frame: the fs bench, 10 nA for one 100 us frame on the
extracted ``pdm_pixel`` at tt. It cost 24 s of one core in the measured run
below (0.4 core-minutes).

How an extracted frame was made cheaper
---------------------------------------

The first pixel's CI spent about 378 core-minutes on an eight-core machine and
ended after 67 minutes. Three changes bring one frame from about 430 s to about
28 s of one core:

- KLU. Every simulation that ``signoff`` runs gets ``options = "klu"`` in the
  ``[spice]`` table, and each bench sets ``option klu`` for runs by hand.
- Capacitance-only extraction. Both cells are extracted with ``parasitics =
  "c"``. The resistor mesh that Magic draws for ``"rc"`` holds 1811 resistors,
  465 of them over 1 Mohm, and adds about 1,800 nodes to a netlist of 74
  devices. No net needs it: every net stays in one piece through resistors
  under 1 Mohm, and the largest product of the end-to-end resistance of a
  signal net and its whole capacitance is 23 ps (IN, 1.18 kohm and 19 fF),
  against a 5 ns time step and phases of 100 ns or more. The wiring
  capacitance, which is what moves the figures, is kept whole.
- Saved vectors only. Each bench saves the nodes and the supply branch that
  its figures read (``save v(spike) v(vdd) vdd#branch``).

The table gives one frame of the fs bench at tt on the extracted pixel, one
ngspice thread each, from probe runs outside CI with the kit's combined
library, six to eight runs at once on an eight-core machine.

.. list-table::
   :header-rows: 1

   * - Extraction
     - Solver
     - Vectors
     - Step
     - Seconds
     - Count
     - Supply (uA)
   * - rc
     - SPARSE
     - all
     - 5 ns
     - 385
     - 167
     - 1.537
   * - rc
     - KLU
     - all
     - 5 ns
     - 111
     - 165
     - 1.546
   * - rc
     - KLU
     - saved
     - 5 ns
     - 103
     - 165
     - 1.546
   * - rc
     - KLU
     - all
     - 2 ns
     - 130
     - 168
     - 1.667
   * - c
     - SPARSE
     - all
     - 5 ns
     - 38
     - 167
     - 1.581
   * - c
     - KLU
     - all
     - 5 ns
     - 33
     - 168
     - 1.557
   * - c
     - KLU
     - saved
     - 5 ns
     - 28
     - 168
     - 1.557
   * - c
     - KLU
     - saved
     - 2 ns
     - 36
     - 167
     - 1.662
   * - c
     - KLU
     - saved
     - 1 ns
     - 64
     - 167
     - 1.600

Note that the present pixel does not give a clean comparison of netlists.
Its delay ramps sit on depleted gate capacitors, so any small difference
(solver, step or netlist) changes the sequence of cycle lengths after the
first pulse, and the count scatters by a few counts whatever was changed. The
first SPIKE edge, before that scatter, moves by 0.2 ns at tt, 0.9 ns at slow
and 1.2 ns at fast between the rc and the c netlist (at 2 ns, out of about
1.5 us). The supply figure also moves by up to 7 % with the time step, which
the circuit repair takes up.

Solver check
------------

``signoff sim`` on the c netlist at tt, with KLU (the measured CI run below)
and without it (the same configuration and benches with every ``klu`` taken
out), gave these figures. The solver moves no count by more than 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - KLU
     - SPARSE
   * - fs_count_untrimmed
     - 168
     - 168
   * - supply_ua
     - 1.566
     - 1.551
   * - overload_count_min
     - 216
     - 217
   * - overload_margin
     - 48
     - 49

Measured run
------------

The run was ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit
5175aec, with an empty HOME and nothing but PATH, PDK_ROOT and CI in the
environment. It ended SIGNOFF OPEN (exit 0) after 682 s of wall time and used
20.3 core-minutes. ``.ci/run`` prints the wall, user and system time of each
of its steps. User and system time include every process that a step waited
for, so they are its core time. Inside ``signoff run``, each check reports its
wall time, and each simulation leaves its deck and log in a folder of its own.
The time from the writing of the deck to the last line of the log is taken as
that simulation's time. Two simulations ran side by side on the two cores, so
that time is close to its core time.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Core-minutes
   * - Install the Python packages
     - 1.7
     - 0.03
   * - Netlists, layouts and LEF (``make all``)
     - 1.4
     - 0.02
   * - pytest, of which the hand-calculation frame on the schematic takes 51 s
     - 53
     - 0.9
   * - signoff: lock, DRC, LVS, extraction, LEF and rebuilt views
     - 6 (side by side)
     - 0.2
   * - signoff: fault no_creset (``make gds`` and LVS in a copy)
     - 3
     - 0.06
   * - signoff: fs at tt, slow and fast (23, 22 and 27 s)
     - 72
     - 1.2
   * - signoff: fs at 30 mismatch samples (24 s each, 32 s at most)
     - 727
     - 12.1
   * - signoff: overload at tt, slow and fast (4 frames each, 126, 90 and
       124 s)
     - 340
     - 5.7
   * - Whole run
     - 682
     - 20.3

The longest extracted simulation took 126 s (overload at tt), far from
signoff's 30-minute limit, and under the 10 minutes that every extracted run
in CI must stay within.

Repaired pixel
--------------

The circuit repair moved every simulation to gear integration with
``reltol=1e-4`` at a 2 ns step, added the timing bench and the step
convergence test, and replaced the logic. The run was ``taskset -c 0,1 bash
.ci/run`` on a clean clone of commit 36aa226, under ``env -i`` with PATH,
PDK_ROOT, CI and an empty HOME. It ended SIGNOFF OPEN (exit 0) after 1092 s
of wall time and used 32.1 core-minutes. Simulation times are taken as in the
measured run above.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Core-minutes
   * - Install, netlists, layouts and LEF
     - 3
     - 0.04
   * - pytest, of which the step convergence test (the fs bench on the
       schematic at 2 ns and 1 ns, side by side) and the hand-calculation
       frame take most
     - 125
     - 2.9
   * - signoff: lock, DRC, LVS, extraction, LEF, rebuilt views and fault
     - 9
     - 0.3
   * - signoff: fs at tt, slow and fast (37 to 41 s each)
     - 112 (sum)
     - 1.9
   * - signoff: fs at 30 mismatch samples (34 s on average, 40 s at most)
     - 1029 (sum)
     - 17.2
   * - signoff: overload at tt, slow and fast (4 frames each, 227 s at most)
     - 555 (sum)
     - 9.3
   * - signoff: timing at tt, slow and fast (19 s at most)
     - 53 (sum)
     - 0.9
   * - Whole run
     - 1092
     - 32.1

An extracted frame now costs about 0.6 core-minutes against 0.4 at the old
5 ns step with the trapezoidal rule. The longest extracted simulation took
227 s (overload at tt). The first release, estimated as in the table below
with frames at 0.6 core-minutes, the timing bench at its measured 0.9
core-minutes and the convergence test at its measured cost, comes to about
83 core-minutes, under the 110 that two cores give in 60 minutes.

On this run the short form stands for the supply at 3 corners of 3 but not
for the count: the window count exceeded the frame count by 3.9 to 4.3
counts at the three corners, and agreed at 3 of 33 runs in all. On the
schematic it agreed within 1 count at tt and fast and missed by 1.3 counts at
slow. The extracted gap is an offset of the same sign at every corner, and its
cause is not separated yet, so every figure stays on full frames.

First release
-------------

The table adds the benches and checks that the first release still needs.
Each estimate is in frames at 0.4 core-minutes, from the measured run. A
frame's cost grows with its pulse count: the probe runs above gave, against a
full-scale frame, 0.37 for a dark frame, 0.61, 0.71 and 0.87 at 2.6, 5 and 7.5
nA, and 0.7 for 0.1 nA over the 200 us that five periods need. The trim search
and the trim ends are counted as full frames, because the short form does not
stand yet (see below). A window of 21 us, where it stands, costs about 0.25 of
a frame.

.. list-table::
   :header-rows: 1

   * - Item
     - Frames
     - Core-minutes
     - How the estimate was made
   * - Measured run above, as it stands
     -
     - 20.3
     - measured
   * - Trim search and trim ends in the fs bench
     - 18
     - 7.2
     - per corner three search frames, the trimmed frame and two trim ends
   * - inl at 5 currents
     - 21
     - 8.3
     - per corner three search frames and 3.9 frames for the five currents
   * - dark
     - 10
     - 4.0
     - per corner three search frames and one dark frame
   * - timing
     - 0.8
     - 0.3
     - per corner a 21 us window at full scale
   * - vth
     -
     - 0.2
     - an operating point at each corner, a few seconds each
   * - Faults half_ratio and the trim-code comparison
     - 14
     - 5.6
     - each the fs bench at tt with its search
   * - Faults for the guard ring and capm.10
     -
     - 0.1
     - a KLayout check on a patched GDS, seconds each
   * - Classic reference
     - 15
     - 6.0
     - its fs frame and 5 inl currents at each corner, without a trim, plus
       DRC, LVS and extraction as measured for the pixel
   * - Step convergence test
     -
     - 2.0
     - the fs bench on the schematic at the chosen step and at half of it,
       against the 51 s of the hand-calculation frame
   * - Device tables
     -
     - 3.0
     - batch DC sweeps of two devices and the MIM at three corners and three
       temperatures, with fixed-seed pair runs for the Pelgrom coefficients
   * - Sizing and the other unit tests
     -
     - 1.0
     - the optimiser and the writers, no transient
   * - First release at the 5 ns step
     -
     - 58
     -
   * - First release at 2 ns
     -
     - 65
     - the transient parts (53 core-minutes) times 1.13, from the probe
       runs at 5 and 2 ns
   * - First release at 1 ns
     -
     - 118
     - the same times 2.13

This table was made before the circuit repair, at 0.4 core-minutes a
frame. The repair settled the step at 2 ns with gear and ``reltol=1e-4``, and
the section above re-estimates the first release at about 83 core-minutes
from its measured run.

Short forms
-----------

A rate figure may be taken over a window of settled periods and scaled to the
100 us frame. The fs bench prints two such figures beside the frame figures
of the same run: ``fs_count_window``, the count over the 16 us from 5 us to
21 us (ten periods at least), and ``supply_window_ua``, the supply averaged
over the same window. No row reads them. ``benches/short_forms.py`` holds
every run of the fs bench against its full frame. A count agrees when it lies
within 1 count and within 2 % of the frame's, and the supply when it lies
within 2 %. The table gives its verdict on the measured run, at each corner and
at the first three mismatch samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Count, frame
     - Count, window
     - Agrees
     - Supply, frame (uA)
     - Supply, window (uA)
     - Agrees
   * - tt
     - 168
     - 171.4
     - no
     - 1.566
     - 1.594
     - yes
   * - slow
     - 145
     - 152.9
     - no
     - 1.246
     - 1.252
     - yes
   * - fast
     - 195
     - 204.9
     - no
     - 1.975
     - 1.970
     - yes
   * - sample 1
     - 165
     - 168.6
     - no
     - 1.532
     - 1.554
     - yes
   * - sample 2
     - 172
     - 174.2
     - no
     - 1.567
     - 1.581
     - yes
   * - sample 3
     - 171
     - 182.9
     - no
     - 1.556
     - 1.629
     - no

Over all 30 samples the window count agreed 6 times and the window supply 17
times. The window count differed from the frame by -5.7 to +11.9 counts, and
its spread over the samples was 3.6 % of the mean against 2.1 % for the
frames. The short form therefore does not stand on the present pixel, and
every figure stays on full frames. Its cycle lengths wander from about 70 ns
to 1.8 us, so 16 us do not hold enough of them for a steady mean. Run the
comparison again on the repaired pixel (``python3 benches/short_forms.py
build/signoff/pdm_pixel/spec/fs`` after ``make test``) before any bench moves
to a window.

Floorplanned core
-----------------

The floorplanned core brought the capm.10 check and the per-net capacitance
table into ``make test``, and the sizes changed for the extracted loads (ramp
sources at twice their current, Cint and Creset at 3.3 um). The run was
``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 9cfda4f, under
``env -i`` with PATH, PDK_ROOT, CI and an empty HOME, with nothing else
running on the machine. It ended SIGNOFF OPEN (exit 0) after 1871 s of wall
time and used 55.1 core-minutes. Simulation times are the wall time of each
run folder, two runs at a time on the two cores.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall (s)
     - Core-minutes
   * - Install, netlists, layouts and LEF
     - 3
     - 0.04
   * - pytest (143 cases), of which the step convergence test and the
       hand-calculation frame take most
     - 183
     - 3.4
   * - ``make capm10`` and ``make netcap``
     - 1
     - 0.02
   * - signoff: DRC, LVS, extraction, LEF, rebuilt views and both faults
     - 15
     - 0.4
   * - signoff: fs at tt, slow and fast (54 to 77 s each)
     - 204 (sum)
     - 3.4
   * - signoff: fs at 30 mismatch samples (57 s on average, 66 s at most)
     - 1712 (sum)
     - 28.5
   * - signoff: overload at tt, slow and fast (4 frames each, 421 s at most)
     - 1058 (sum)
     - 17.6
   * - signoff: timing at tt, slow and fast (33 s at most)
     - 83 (sum)
     - 1.4
   * - Whole run
     - 1871
     - 55.1

An extracted frame now costs about one core-minute, against 0.6 on the
placer-routed core, because the faster ramps give more pulses a frame and
more edges to follow (238 counts at tt against 157, 367 at 10 times full
scale at fast). The run ends well inside the hour, but the first release,
with the table's 79 frames still to come at one core-minute each and the 4
core-minutes of device tables and sizing, would come to about 138
core-minutes, over the 110 that two cores give in 60 minutes. The trim search
and the inl currents on windows of settled periods (about a quarter of a
frame each), where the short form stands, would save about 29 and bring it to
the budget's edge.

Layout checks
-------------

The capm.10 check and the net capacitance table add little. Their pytest
cases (23 for capm.10, two of them the known miss on the drawn cells, and 34
for the table) took 5.4 s together, and ``make netcap`` after the sign-off
run took 0.5 s, both measured on this machine outside CI. Together they
cost under 0.2 core-minutes.

Sequencer study
---------------

The sequencer study runs outside CI. Its three candidates at three corners
took 637 s of wall time and 49 core-minutes on eight cores (``time python3
benches/sequencer_study.py``). CI runs only its pytest cases, which read no
simulation and take under a second, and the timing bench's new SD to SP gap
figure, which the post script computes from the waveforms that the bench
already writes, so the CI budget is unchanged.

The run was ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit
3ac9ced, under ``env -i`` with PATH, PDK_ROOT, CI and an empty HOME. It
ended SIGNOFF OPEN (exit 0) after 1496 s of wall time and used 44.1
core-minutes, of which ``signoff run`` took 1493 s and pytest (172 cases)
142 s. The spec check took 1348 s of that.

Device tables
-------------

``make test`` runs ``python3 -m atris tables --check``, which regenerates all
30 device tables (18 transistor sweeps, three MIM sweeps and nine mismatch
runs, one ngspice process each) and compares them with the committed ones.
On the working tree of the commit that added them it took 87 s of wall time
on six cores and 8.1 core-minutes (``time python3 -m atris tables --check
--workers 6``), so about 4 minutes of wall time on two cores. The new pytest
cases of the tables, the specification loader and the invariants took
17 s together on one core, 14 s of it the CTIA step response in ngspice.

.. list-table::
   :header-rows: 1

   * - Step
     - Core-minutes
   * - ``atris tables --check``
     - 8.1
   * - pytest of the tables, the specification loader and the invariants
     - 0.3
   * - Added to a run
     - 8.4

The last run before the tables, ``bash .ci/run`` on a clean clone of
790365a under ``env -i`` with an empty HOME and ``taskset -c 0,1``, took
28 min 17 s of wall time and 50.2 core-minutes, so a run with the tables
comes to about 59 core-minutes, under the 110 that two cores give in 60
minutes.

Pixel model and sizing search
-----------------------------

The model's pytest cases take about 20 s, most of it the ngspice operating
point of the reference pair, and the sizing search's about 55 s, most of it
the case that reruns the whole search to check the committed sizes. Together
they add about 1.3 core-minutes to a run.
