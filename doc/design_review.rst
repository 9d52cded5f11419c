Design review
=============

The plan of the pixel (ATRIS Architecture) was reviewed before any design
work began. The table below lists the faults that this review showed with a
failing case, the fix that the plan now carries, and the test or run that
covers each one. No row of the specification was eased by the fixes. You can
find the full working of every case under the same identifier in the design
review of the plan.

The last column tells you whether the coverage exists yet. At present the fs
testbench runs in CI on the extracted netlist at the tt, slow and fast corners.
It drives 10 nA for one 100 us frame after FRST at the nominal trim code and
prints ``fs_count_untrimmed`` and ``supply_ua``. A pytest case compares the
simulated full-scale count at tt with ``floor(Tframe*Isens/(Creset*Vth))``,
taking Creset and Vth from the operating point of the same run. None of the
other covering tests or runs is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 14 26 8 22 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - DR-1
     - The input node sags during the dump and bows the transfer.
     - A hand-sized pixel at I1 = 200 nA gave an un-quantised INL of 0.84
       count over 16 currents from 0.1 nA to 10 nA, and 1.14 count at
       I1 = 150 nA, against the 1 count row. The 5-current short form read
       19 % below the 16-current figure.
     - high
     - The model carries the dump residue, the finite CTIA gain and the
       photocurrent integrated during Tres. I1 is sized against the INL row.
     - The inl testbench at 16 currents on the extracted netlist before each
       release, ``atris compare`` on ``inl_counts`` for 5 and for 16
       currents, and one model point against a schematic simulation.
     - no: the inl testbench, the model and ``atris compare`` are not built
       yet
   * - DR-2
     - Tres cannot last five time constants.
     - With the 97 fF photodiode the CTIA time constant is about 60 ns, and a
       60 ns Tres leaves 37 % of the packet unsettled. Five time constants
       plus the precharge exceed the 341 ns period at 293 counts.
     - high
     - Tres is about 3 tau with its residue modelled. The optimiser holds the
       dump and precharge settling at the largest count and trim code of
       every corner.
     - Unit tests of the settling conditions with a case just past each
       limit, the fs and inl testbenches at the fast corner, and the
       crossings run.
     - partly: the fs testbench runs at the fast corner at the nominal code.
       The settling tests, the inl testbench and the crossings run are not
       built yet.
   * - DR-3
     - The trim does not reach the fast corner.
     - Process and passives raise the fast count by about 27 %, which needs
       I2/I1 = 2.23 at r = 20, above the planned top of 2. The top code also
       doubles I2 and takes the supply near 0.9 uA.
     - high
     - The trim reaches 35 % of Vth each way (about 8:1 in I2/I1) around a
       centred nominal code, and the supply is measured at the largest code.
     - ``trim_code`` and ``supply_max_code_ua`` at every corner, and an
       optimiser unit test where the reach falls one code short.
     - no: the trim search and the optimiser are not built yet
   * - DR-4
     - The trim hides the ratio fault.
     - With M1:M3 halved, the search at tt finds I2/I1 = 2 and the count
       passes at tt and slow. Only the fast corner fails. Shrinking M3 changes
       nothing, because M2 sets the packet and M3 only the trip point.
     - high
     - The fault patch halves M1. The count at the nominal code is a binding
       row at tt (``fs_count_nominal``), and ``atris compare`` holds the trim
       code within six codes of its prediction.
     - Two ``[[fault]]`` entries, one failing ``spec:fs_count_nominal`` and
       one failing the trim-code comparison.
     - no: the fault patches, the trim search and ``atris compare`` are not
       built yet
   * - DR-5
     - The mismatch budget leaves out the bias ratio.
     - MP1 and MP2 with the periphery diodes add about 2.4 % to the
       full-scale sigma, for a total near 3.6 %. A sigma from 30 samples is
       itself uncertain by about 13 %.
     - high
     - The allocation in the plan (ATRIS Architecture, section Model and
       optimiser), MP1 and MP2 in strong inversion with an overdrive of 0.4 V
       or more, the matched area moved from M3 to M2, and a predicted sigma
       of 2.4 % or less.
     - The ``fs_sigma`` row with 30 samples in CI, ``make mc`` with 300
       samples, and the predicted sigma against the 300-sample figure.
     - partly: the 30-sample fs_sigma row runs in CI on the extracted
       netlist at the nominal code. ``make mc`` and the predicted sigma are not
       built yet.
   * - DR-6
     - The lowest current gives no period.
     - At 0.1 nA in the slow corner a frame holds one or two pulses, and the
       mean period and ``inl_counts`` are undefined. The inl and dark
       testbenches also ran without the trim search that sets the count.
     - high
     - A current with fewer than five pulses in a frame runs for five
       periods. Every testbench that judges a count repeats the 27 C trim
       search.
     - Unit tests of the post script with a one-pulse record, which must
       fail, and a five-period record, and the inl testbench at the slow
       corner.
     - no: the post script, the inl testbench and the trim search are not
       built yet
   * - DR-7
     - The INL comparison misses a factor of two.
     - An absolute bound of 0.5 count passes a predicted 0.3 count against a
       simulated 0.6 count, and also a bow of the wrong sign.
     - medium
     - A ratio of 0.75 to 1.33 where both values are above 0.2 count, within
       0.1 count below that, and the sign of the full-scale deviation.
     - Unit tests of ``atris compare`` with 0.3 against 0.6, with the values
       swapped and with the sign swapped.
     - no: ``atris compare`` is not built yet
   * - DR-8
     - M2 and M3 are not in weak inversion at the planned sizes.
     - With a specific current of about 0.37 uA per square, M3 at 150 nA and
       W/L = 1 sits near an inversion coefficient of 0.4. Even at 0.1 the
       weak-inversion formula is off by about 11 %, and the 0.25 V of the
       early probe came partly from the inversion level.
     - high
     - Gate voltages are read from the device tables at the real size and
       current. The weak-inversion formula is kept as the limit and tested as
       such, and unit transistors remain for matching.
     - The vth testbench against the prediction, and a unit test where the
       table lookup approaches n Ut ln(r) at low inversion.
     - partly: the device tables and their lookup are built, and
       ``tests/test_tables.py`` checks the lookup against n Ut ln(r) within
       5 % at 1 nA and its departure at 200 nA. The vth testbench is not
       built yet
   * - DR-9
     - The CTIA time constant is about 2.5 times its budget.
     - With the real loads (97 fF photodiode, 24 fF Creset and the M1 gate at
       the input, a matched M3 gate at the output) tau is about 130 ns at tt
       and 145 ns at slow, against 50 ns. A 180 ns Tres then loses 3.7 to
       4.6 % of the packet, and 3 tau no longer fits in the slow period,
       where M3 would never re-arm.
     - high
     - M3 is one small device outside the matched set, and tau is modelled
       with the output load. The period must hold Tres + Tpre + the
       comparator delay at the largest count of every corner.
     - A unit test of the time-constant formula against a schematic step
       response at one point, and the fs testbench at the slow corner.
     - yes: the fs testbench runs at the slow corner, and
       ``tests/test_invariants.py`` holds the formula (57.1 ns) to an ngspice
       step response of the CTIA at tt (52.0 ns) within 15 %
   * - DR-10
     - The supply current exceeds 1 uA at the largest trim code.
     - At code 63 the branches draw 200 + 200 + 396 nA, and about 50 fF of
       logic switching at 2.6 MHz adds 0.42 to 0.50 uA, for 1.2 to 1.3 uA in
       all. Periphery branches on the measured supply would add more.
     - high
     - M3 and the delays get their own low untrimmed bias, and the logic has
       few and small nodes. The periphery branches sit on a separate supply
       in the testbench, SPIKE drives a defined 10 fF, and the supply is
       measured at the code of every corner and at both ends of the trim.
     - ``supply_ua`` at the found code (the row), with
       ``supply_low_code_ua`` and ``supply_high_code_ua`` as figures held as
       goals.
     - partly: the fs testbench prints ``supply_ua`` at the nominal code at
       every corner. The found code and both ends of the trim are not
       measured yet.
   * - DR-11
     - Crowbar current flows in the delay stages.
     - The 180 ns delay node ramps at about 9 mV/ns, and a minimum inverter
       sensing it has both devices on for about 170 ns. That costs 0.15 to
       0.3 pC a pulse, or 0.4 to 0.8 uA at full scale, and the next stage
       also sees a slow edge.
     - high
     - Every stage driven by a slowly moving node is current-limited or
       hysteretic.
     - ``supply_ua`` at full scale at every corner on the extracted netlist,
       and the supply predicted per stage and compared.
     - partly: ``supply_ua`` at full scale runs at every corner on the
       extracted netlist. The prediction per stage and its comparison are not
       built yet.
   * - DR-12
     - The precharge does not fit at the code of the slow corner.
     - After trim at the slow corner I2 falls to 74 nA, and TH needs 268 ns
       for slew and five time constants while 241 ns remain. Raising I2
       breaks DR-10, and raising I1 through the shared bias raises I3 too.
     - high
     - Low codes raise I1 and high codes raise I2, each on its own bias line,
       and no branch runs below its nominal current. The precharge has a
       fixed length Tpre, and the M2 gate is counted on node TH.
     - The fs and inl testbenches at the code of every corner, and the
       crossings run (slow and cold gives the low code with a short period).
     - no: the trim search, the inl testbench and the crossings run are not
       built yet, and the fs testbench runs only at the nominal code
   * - DR-13
     - A five-time-constant rule uses up the INL budget.
     - A residue of 0.35 % of the packet that shrinks it only at high
       currents gives +0.89 count at 255, and a 16-point least-squares fit
       keeps 0.69 count of it. With the 0.55 count of the probe that is about
       1.2 count, while the 5-current short form keeps only 0.36 count and
       passes.
     - medium
     - Both phases have fixed lengths, which makes their residues the same
       for every pulse. The settling conditions come from the INL row (the
       moving part under 0.1 count).
     - The 16-current inl testbench before each release, and
       ``atris compare`` on both INL figures.
     - no: the inl testbench and ``atris compare`` are not built yet

The review found no fault in the budgets for area, dark count and CI time. It
noted that the mismatch sum grows from 2.0 % to about 2.7 % at the code of the
slow corner, which is under the 3 % row but over the 2.4 % target, and the
optimiser therefore holds the target at the code of every corner.

Second review
=============

A second reading of the plan and the specification found the two cases below.
Both held for the plan. Each was run on the first pixel at one corner before
it was fixed or listed.

.. list-table::
   :header-rows: 1
   :widths: 6 14 26 8 22 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - SR-1
     - Light above full scale can lock the pixel.
     - The plan guards the re-arm only up to 293 counts. At 13 nA the 3.92 fC
       packet is used up in 302 ns, inside the 320 ns busy time, so an
       edge-triggered pixel sees no new trip and stops counting until the
       next FRST. At 10 times full scale the input node is driven below
       ground, and the kit's diode_pw2nd_05v5 model then stops ngspice
       (timestep too small), so that case could not even be simulated.
     - high
     - The latch is set by the comparator level, so a comparator that is
       still tripped when the precharge ends starts a new cycle with a new
       SPIKE edge. An anti-blooming nfet from VDD to IN, gated by TH, feeds
       the input node, but at 30 times full scale and above it no longer
       keeps IN above ground, and the photodiode is forward-biased.
     - The overload testbench at 1.3, 2 and 10 times full scale, a row of the
       project's own configuration (the smallest overload count may not fall
       below the full-scale count of the same run), at every corner on the
       extracted netlist.
     - yes: the margin is 48, 42 and 56 counts at tt, slow and fast on the
       extracted netlist (80, 65 and 81 on the schematic)
   * - SR-2
     - Five INL currents in CI pass pixels that fail the 16-current row.
     - With fewer points the least-squares line follows the end points more
       closely. A quadratic bow keeps 0.50 of its size with 5 even points and
       0.62 with 16, so a true INL of 1.2 count reads 0.96. A top current 2
       counts low reads 0.8 count with 5 points and 1.54 with 16.
     - high
     - CI cannot afford 16 currents at every corner within its 60 minutes
       on two cores, so it runs the specification's short form of 5
       currents. ``make release`` runs all 16 at every corner, and no release
       is cut on the 5-current figure. ``atris compare`` holds both figures
       to the model, so a bow that the short form hides shows there.
     - The inl testbench and its row, ``make release``, and ``atris
       compare`` on both INL figures.
     - no: the inl testbench and ``atris compare`` are not built yet, and
       the inl pending row carries the rule

Repair of the drawn pixel
=========================

The first drawn pixel missed its count and supply rows after extraction, and
its CI ran over the hour. The design review of the plan adds five findings on
its repair (DR-14 to DR-18). The circuit repair added one more, RP-1, found
when its benches were run at half their step, and the layout repair RP-2. The
schematic figures below come from ``signoff sim signoff/pdm_pixel.toml BENCH
--schematic`` and the extracted ones from ``signoff run signoff/pdm_pixel.toml``,
on the circuit of each entry's last column.

.. list-table::
   :header-rows: 1
   :widths: 6 14 26 8 22 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - DR-14
     - The supply closes only at tt and the nominal code.
     - With 0.30 uA static and 80 fF switched a count, tt at the nominal code
       draws 0.97 uA, the fast corner's code at 0 C and 3.63 V about
       1.15 uA, and the lowest trim code, where I1 rises 2.9 times, about
       1.35 uA at full scale.
     - high
     - The supply is budgeted as a table of cases (each corner at its code,
       both ends of the trim), each at the photocurrent that gives full
       scale at that code, split into static current, switched charge a
       count and counts. The switched charge is sized against the worst
       case, and the trim reach becomes a choice of the optimiser.
     - The supply budget table (``benches/supply_budget.py``, the supply
       budget document), and ``supply_low_code_ua`` and
       ``supply_high_code_ua`` with the trim search.
     - partly: the table exists on the schematic. The trim search and its
       two figures are not built yet.
   * - DR-15
     - The linear delay capacitors use up the charge allowed a count.
     - Five times 3 fF of wiring asks for 15 fF a ramp, and two ramps that
       run to the rail swing 36 fF a count, which with the other nodes and
       SPIKE gives about 86 fF, 1.02 uA at tt before crowbar current.
     - high
     - Each ramp charges a 4.95 fF MIM (C1, C2) and stops within a gate
       delay of its trip at about 0.75 V: R1 through D1T, and R2 through the
       cycle reset that its own trip starts. The two ramps together swing
       about 7.4 fC a count, 2.3 fF at 3.3 V.
     - The timing testbench at every corner on the extracted netlist, and
       the supply budget table.
     - yes, with a miss: on the placer-routed core R1 and R2 carry 4.8 and
       5.3 fF of wiring, as much as their MIMs, so the drawn Tres and Tpre
       run 30 % and 140 % long. The floorplanned core must bring each ramp
       node near 1 fF.
   * - DR-16
     - MIM capacitors over the devices break the kit's capm.10.
     - The kit's capm.10 forbids capm straddling nwell, diff, tap, poly, li1
       or met1. The deck that signoff runs has no capm.10, so the layout
       passes CI.
     - high
     - Every MIM sits over met2 routing at most and no via2, and the
       project's own check enforces the rule strictly, with a planted case
       that moves a capacitor over the logic. Both come with the layout
       repair.
     - The project's capm.10 check in CI and its planted case.
     - yes: ``make capm10`` passes on both cells of the floorplanned core in
       every ``make test``, and the planted fault ``cap_over_chain_end``, which the kit's decks pass, makes it
       fail; the 'tool:' row ``atris:capm10`` stays, because the sign-off
       deck still holds no capm.10
   * - DR-17
     - CI needs several times its budget.
     - The first-release benches need about 87 extracted frames, 350 to 435
       core-minutes at 4 to 5 minutes a frame, against the 110 that two
       cores give in 60 minutes. The first pixel's CI alone spent about 378
       core-minutes and ended after 67 minutes on eight cores.
     - high
     - KLU for every simulation, a capacitance-only extraction, and saved
       vectors only bring a frame from about 430 s to 28 s of one core. A
       budget table in core-minutes plans every step and every bench still
       to come. Rate figures may move to a window of settled periods where
       that window agrees with the full frame.
     - The CI budget (a two-core run of ``.ci/run``, and the short-form
       comparison that the fs bench prints in every run).
     - partly: on the floorplanned core the two-core run takes 1871 s and
       55.1 core-minutes, and the first release is estimated at about 138
       core-minutes, over the 110, unless the trim search and the inl
       currents move to windows. The short form does not stand on the
       present pixel.
   * - DR-18
     - The benches drive the pixel faster than the period rule allows.
     - At the lowest code 10 nA asks for 392 counts at tt (255 ns a pulse),
       and at the fast corner with the nominal code about 346 counts
       (289 ns), while Tres, Tpre and the comparator delay were planned at
       about 320 ns.
     - medium
     - The packet (comparator delay, Tres and Tpre) is at most 250 ns at
       every corner. The trip stage senses the comparator output a pfet
       threshold below VDD, so the comparator delay is 69, 81 and 59 ns at
       tt, slow and fast on the schematic.
     - The timing testbench at every corner, its ``packet`` row and the
       clean-cycle rows, and the trim-end supply figures.
     - partly: on the floorplanned core with the ramp sources doubled, the
       schematic's packet is 123, 152 and 97 ns at tt, slow and fast, and the
       extracted pixel's 278, 338 and 232 ns, so the row stays a stretch
       row. The trim-end figures are not built yet.
   * - RP-1
     - The fs figures move with the simulator's time step.
     - On the first pixel the schematic count at tt read 283, 268, 253 and
       253 at 50, 5, 2 and 1 ns, and CI ran at 5 ns. On the repaired pixel
       the default trapezoidal rule with ``reltol=1e-3`` lets the period
       wander by 2 % at 1 ns and 0.5 ns alike, and at 10 times full scale
       it cuts some dumps to a few ns.
     - high
     - Every bench runs gear integration with ``reltol=1e-4`` at a 2 ns
       maximum step, in a ``.option`` line and in the configuration's
       ``[spice]`` table, so that ``alterparam`` and ``reset`` keep it.
     - A pytest case that runs the fs bench on the schematic at 2 ns and at
       1 ns and holds the count within 1 and the supply within 2 %, and a
       quarter-step run recorded in the README.
     - yes: ``tests/test_converge.py`` in CI, and the quarter step once
       outside CI
   * - RP-2
     - The drawn core loads its switched nodes two to six times over.
     - The placer-routed core put 5 to 18 fF of wiring on the logic and ramp
       nodes and 8.1 fF on the free plate X of Creset, and its MIMs sat over
       devices. The extracted pixel counted 157 at tt and drew 1.34 to
       1.75 uA.
     - high
     - A floorplanned template in four strips, with series chains on one
       diffusion, straps across back-to-back rows, met3 lines that land
       through their own row, a met4 tree for VB3 and MIM columns clear of
       every device layer. The ramp sources and Cint and Creset are sized
       for the extracted loads.
     - The per-net capacitance table in every ``make test`` with its hand
       check of VBR, the capm.10 check, and the fs, overload and timing
       benches on the extracted netlist.
     - partly: the signal nets carry 188 fF against 258 fF, the extracted
       count at tt is 238 and overload passes, but the pixel still
       switches about 165 fF a count and draws 1.25 to 2.05 uA

Supply sequencer
================

The floorplanned core missed the supply row after extraction, so the plan's
supply budget and its levers for a new sequencer were reviewed once more
(DR-19 to DR-23 in the design review of the plan, section Supply sequencer).
The sequencer study on the schematic (the supply budget document, section
Sequencer study) is the run that covers most of them. The extracted figures
come from ``make test`` on the commit that added the SD and SP gap figure.

.. list-table::
   :header-rows: 1
   :widths: 6 14 26 8 22 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - DR-19
     - The charge budget was sized at the wrong case.
     - With a four-code reach the lowest code draws 0.48 uA or more of
       static current, so the plan's shares give 1.02 to 1.17 uA there, and
       the fast corner's code draws 1.09 uA on the schematic.
     - high
     - The budget is held at the worst case of the table, which leaves the
       sequencer about 0.08 pC a count. The optimiser may lower the nominal
       I1 or the reach only as far as the INL row allows.
     - The supply budget table with the lowest-code case, and
       ``supply_low_code_ua`` with the trim search.
     - partly: the table holds the lowest and highest codes of the present
       range on the schematic. The reach is not chosen yet (no optimiser)
       and the trim search is not built.
   * - DR-20
     - A reduced-swing rail cannot feed the full-swing stages.
     - A 3.3 V gate driven from a 1.5 V high draws 17.6 uA of crowbar
       current at tt, and a cross-coupled level shifter into SPIKE's load
       draws 128 to 276 fC a pulse.
     - high
     - The stages that drive SPIKE, SD and SP stay on VDD with full-swing
       inputs, and a level shift gets its own measured budget line.
     - The charge a count by share in the sequencer study.
     - yes: no candidate of the study has a reduced rail, and the study
       splits the supply into static, output, comparator and sequencer
       shares on the schematic
   * - DR-21
     - A trip sense on a low rail makes the cycle outlast the period.
     - A trip pfet on a 1.5 V rail senses CMP only below about 0.72 V,
       which adds 74 to 99 ns and brings the extracted packet to 331 to
       427 ns.
     - high
     - The CMP sense stays on VDD, and every candidate is judged against its
       measured comparator delay.
     - The timing bench's packet in the sequencer study and on the
       extracted pixel.
     - yes: every candidate senses CMP on VDD, and the study prints each
       one's comparator delay and packet at tt, slow and fast
   * - DR-22
     - Separate level shifts for SD and SP break the switch order.
     - SP closing 0.5 ns before SD opens cut the count from 311 to 263 at
       fast on the schematic while the clean-cycle rows still passed.
     - medium
     - PRE is a gate on VDD with SPIKE as an input, and the timing bench
       measures the gap between one switch opening and the other closing.
     - ``sd_sp_gap_ns`` of the timing bench and its row ``sd_sp_gap`` (at
       least 0 ns), gating every run.
     - yes: 0.13, 0.20 and 0.09 ns at tt, slow and fast after extraction,
       met but with little to spare
   * - DR-23
     - The time budget did not add up.
     - The period row read 200 + 100 + 20 ns against the plan's 250 ns
       packet, with 20 ns for a comparator that measures 147 to 197 ns
       after extraction.
     - medium
     - The row is written from the measured comparator delay, which must
       fall while the dump and precharge settling still meet the INL row.
     - The packet row at every corner after extraction, gating once it is
       met.
     - no: the packet is 217 to 318 ns after extraction and stays a stretch
       row; neither new candidate of the study shortens the comparator
       delay, and the three drawn attempts of ``lean_latch`` (the supply
       budget document, section Drawn attempts) lengthen the packet to 316
       to 506 ns
