Supply budget
=============

The pixel's supply at full scale is its static current plus the charge that
it switches once a count, times the count rate. The supply row allows 1 uA at
full scale in every case: each corner at the trim code that gives full scale
there, and both ends of the trim, each at the photocurrent that gives full
scale at that code. This page gives that budget on the schematic, so that
you can see how much of it the layout's wiring may still use.

Cases on the schematic
----------------------

``benches/supply_budget.py`` builds the table below. For each corner it finds
the trim code whose full-scale rate at 10 nA lies nearest 255 counts, at the
corner's process and passives but at 27 C and 3.3 V, as the once-per-die trim
does. At that code it measures the static current in the dark, then the rate
at 10 nA, scales the photocurrent to full scale (Ifs) and runs again at Ifs.
The switched charge a count is the supply above the static current, times
100 us, over the counts, in fF at the corner's VDD. Each run is a 14 us
window at the fs bench's stimulus and solver settings, read from
``benches/fs.sp``. To rebuild the table, run::

    python3 benches/supply_budget.py build/netlist/pdm_pixel.spice --out doc/supply_budget_table.rst

The table was written by that command from the schematic of the pixel as it
is sized for the floorplanned core (Cint and Creset 3.3 um, D1S 1.33/2, D2S
1.4/1). It took 76 s on eight cores.

.. include:: supply_budget_table.rst

These sizes are set for the extracted loads, so the schematic counts high at
the nominal code (324 at tt) and the trim codes that give full scale sit high
(48, 37 and 61 for tt, slow and fast). At each corner's code the schematic
switches 59 to 65 fF a count, as at the former sizes. The fast corner at its
code (1.051 uA) and the lowest code (1.132 uA, where I1 rises 2.87 times and
the static current alone is 0.64 uA) miss the row on the schematic, and the
other three cases meet it with 0.004 to 0.2 uA to spare. A reach of four codes
past the corners' codes would lower the lowest code's static current. That
choice belongs to the optimiser.

After extraction the floorplanned core switches about 165 fF a count at tt,
so the extracted supply misses at every corner; the README's status table and
the net capacitance document give the figures and the nets.

Cases after extraction
----------------------

The same command on the netlist that ``signoff run`` extracts from the
floorplanned core gives the table below. It took 58 s on eight cores,
after ``make test``::

    python3 benches/supply_budget.py build/signoff/pdm_pixel/netlists/pdm_pixel.spice --out doc/supply_budget_extracted_table.rst

.. include:: supply_budget_extracted_table.rst

After extraction every case switches 138 to 162 fF a count, against 59 to
65 fF on the schematic, so every case misses the row, by 0.74 to 0.98 uA.
The trim codes that give full scale sit lower than on the schematic (23, 6
and 37 for tt, slow and fast), because the extracted pixel counts 238 at tt
at the nominal code. The lowest code is the worst case at 1.98 uA, where I1
rises 2.87 times and the static current alone is 0.82 uA. The plan budgets
0.39 pC a count in all, 0.14 pC of it for the sequencer at the fast corner's
code and 0.08 pC at the lowest code. The extracted core spends about 0.74 and 0.78 pC a count in
all there, of which the static current takes 0.16 and 0.32 pC.

Crossings of passives against transistors
-----------------------------------------

The fs bench ran once on the extracted pixel at the two crossings, outside
CI, with ``signoff sim`` on a configuration in a scratch file that held
these two corners and the fs bench (``signoff sim CONFIG fs --corner NAME
--samples 0``), at the nominal trim code:

.. list-table:: Supply at the crossings, extracted, nominal code
   :header-rows: 1

   * - Crossing
     - Devices, supply, temperature
     - Capacitors and resistors
     - Counts
     - Supply (uA)
   * - ff devices, high capacitors
     - ff, 3.63 V, 0 C
     - high
     - 228
     - 1.729
   * - ss devices, low capacitors
     - ss, 2.97 V, 70 C
     - low
     - 243
     - 1.441

Both crossings miss the row, like the corners. The high capacitors cut the
count at ff from 284 to 228, and with it the supply from 2.05 to 1.73 uA.

Where the switched charge goes
------------------------------

The switched charge is about 62 fF a count in every case, against the
target of 50 fF that leaves 30 fF for wiring. The split below, taken at the
former sizes, is the charge that each pfet with its source on VDD draws over
one period at tt and 10 nA,
less its share of the static current, from a run with a 0 V source in each
of those sources. It adds up to the 62.9 fF of the same run.

.. list-table:: Switched charge a count at tt, 3.3 V
   :header-rows: 1

   * - Node or stage
     - Charge (fF at 3.3 V)
     - What it is
   * - SPIKE and its NOR gate
     - 14.3
     - the 10 fF column load, the SD, PA and PE1 gates and the gate's
       inner node
   * - D1
     - 8.8
     - six gates: D1T, D1F, SOA, SON2, D2R and D2G
   * - QB
     - 8.0
     - nine gates, for the latch, EN, SPIKE, the ramp 1 switches and D2F
   * - EN
     - 6.3
     - five gates, and the short overlap while QB falls
   * - D1B
     - 5.2
     - the precharge of the dump sense node, seven gates
   * - Comparator
     - 4.0
     - the MP3 load current above its dark value, while M3 conducts
   * - Q
     - 3.8
     - the trip flag, and its limited pull-down while it is high
   * - Ramps R1 and R2
     - 3.8
     - C1 and C2 to about 0.75 V, and the sources' drain nodes
   * - D2B
     - 3.3
     - the precharge of the end sense node
   * - PRE
     - 3.0
     - the SP gate and the gate's drains
   * - Keeper
     - 1.4
     - the starved keeper of QB while the pixel is idle

The 62 fF miss the 50 fF target by 12 fF. Three circuits were tried on the
way, each measured at tt on the schematic over a 12 us window by a probe
script outside the project, the first with the default trapezoidal rule at
1 ns and the others with the benches' present solver at 2 ns:

.. list-table:: Attempts at the switched charge
   :header-rows: 1

   * - Attempt
     - What changed
     - Switched charge
   * - 1
     - Ramps on 5 fF MIMs that stop at their trip, precharged sense nodes
       in place of starved inverters, and a NOR gate for SPIKE
     - 76 fF
   * - 2
     - The second ramp's sense inverter removed (D2B resets the latch
       itself) and PRE reduced to NOR(SPIKE, D1B)
     - 61 fF, with VB3 unloaded
   * - 3
     - The trip stage regenerated by QB, the latch held through RH during
       the dump, and 1 pF on each bias line
     - 62 fF

The rest lies in the gate count: about 40 minimum gates of the 5 V devices
swing once a count, at about 0.8 fF each. Reaching 50 fF needs a sequencer
with fewer switching nodes, for example one ramp with two trip levels in
place of two ramps, and a QB with fewer loads.

A later study of leaner sequencers kept the analog core and changed only the
logic. Each attempt ran through ``signoff sim signoff/pdm_pixel.toml fs timing
overload --schematic`` at the former sizes in a clone outside the project, and
its switched charge came from a tt probe over 20 us, which gave 62.6 fF on the
committed circuit. Every attempt kept clean cycles (no runts, the SPIKE peak at
VDD) and a positive overload margin.

.. list-table:: Leaner sequencers on the schematic, not drawn
   :header-rows: 1

   * - Attempt
     - What changed
     - Switched charge
     - Supply at tt, slow, fast (uA)
   * - A
     - RA removed from the latch keeper
     - 60.8 fF
     - 0.794, 0.660, 1.001
   * - B
     - A, and the PRE gate (PC, PB, PA, PF, PE1, PE2) removed: SP driven
       from D1 directly, FRST forcing D1 high
     - 55.2 fF
     - 0.717, 0.617, 0.839
   * - C
     - B, and NBS and NBD removed, QL 0.42/4 with its gate on TH
     - 54.9 fF
     - 0.700, 0.603, 0.822
   * - D
     - C, and break-before-make between SD and SP restored with a pass
       pfet and a pull-down on PRE, both gated by SPIKE
     - 57.4 fF
     - 0.756, 0.626, 0.947

B and C let SP turn on about 0.5 ns before SD is off, so TH leaks into IN and
the count falls (311 to 263 at fast); D restores the order. C and D put a gate
on TH, the reference node of the packet, which the floorplanned core does not
take. None of them saves more than 8 fF a count, against the roughly 100 fF a
count that the extracted core adds, so the drawn core keeps the committed
sequencer.


Sequencer study
---------------

The floorplanned core swings about 165 fF a count after extraction, so the
study asks whether another sequencer could meet the supply row once it is
drawn. Three cores run through the project's own fs, timing and overload
benches on the schematic, at tt, slow and fast, with every net loaded by an
estimate of its wiring:

.. list-table:: Candidates
   :header-rows: 1

   * - Candidate
     - What it is
   * - ``committed``
     - The sequencer of the floorplanned core, for reference.
   * - ``lean_latch``
     - The comparator and the trip flag Q form the cycle latch: Q cuts the
       comparator load and pulls CMP down through a regenerating nfet, so
       no separate QB, EN or FRSTB is needed. SPIKE is the inverse of
       NAND(Q, D1B), and each ramp sense regenerates through a dynamic
       inverter that the next phase resets. FRST only holds Q low and closes
       a switch that precharges Creset.
   * - ``fed_ramps``
     - The same cycle latch, with SPIKE and PRE as dynamic NOR gates and each
       ramp source fed from the pulse that it times, so that no ramp needs a
       switch.

The rule of the estimate comes from the net capacitance table of the
floorplanned core. A least-squares fit over its signal nets with three
terminals or more gives 0.861 fF for each device terminal (drain, source,
gate or plate) of a net that stays in one strip and 1.369 fF for each
terminal of a net that crosses strips. A net of two diffusion terminals
inside a chain gets 0.1 fF. Each candidate names its crossing nets in its
netlist. On the committed core the rule predicts 1.69, 1.28 and 2.24 uA at
tt, slow and fast against 1.59, 1.25 and 2.05 uA extracted, so it reads
about 4 to 9 % high.

The charge a count is split by share with a 0 V source in the VDD of each
group of devices, over whole periods between 4 us and 16 us at 10 nA.
Static is MP1, MP2 and the bias of the trip keeper. Output is the drivers
of SPIKE and PRE, which also carry the ramp currents in ``fed_ramps``.
Comparator is MP3. Everything else is the sequencer.

To rebuild the table (about 11 minutes on eight cores), run::

    python3 benches/sequencer_study.py --out doc/sequencer_study_table.rst

.. include:: sequencer_study_table.rst

The figures are from that command on the commit that added the study, with
the benches' solver and step. The comparator delay and the packet are timed
from the OUT level where CMP falls through mid-rail.

``fed_ramps`` fails: at tt and fast it leaves runts, and at 10 times full
scale it counts 217 and 289 fewer pulses than at full scale, because the
ramp fed from SPIKE lags when SPIKE's own rise is slow. ``lean_latch`` meets
the clean-cycle, gap and overload rows at every corner and takes 21 to 27 %
less supply than the committed core, but its comparator delay grows to 162
to 227 ns, because the cycle latch puts five gates and its wiring on Q, so
its packet rises to 267 to 383 ns.

No candidate meets the row at tt or fast. At the counts of ``lean_latch``
the row allows 398, 500 and 326 fC a count at tt, slow and fast, and the
candidate needs 508, 504 and 525 fC, within 1 % at slow but 28 % and 61 %
over at tt and fast. At fast the static, output and comparator shares
alone take 224 fC, which leaves 102 fC for the sequencer against the 301 fC
that it needs with estimated wiring. The sequencer share would have to fall
by two thirds, while both new candidates save about 30 % of the
committed one, and most of what remains is the wiring of 10 to 11 switched
nets at the template's 0.86 to 1.37 fF a terminal. The study therefore does
not pick a sequencer to draw. The drawn core keeps the committed sequencer,
and the supply row stays on the pending list with these figures.

Charge by device
----------------

To see where a candidate's charge goes, the study can also put every
transistor that draws from VDD on a 0 V source of its own and split the
charge a count by device, over the same window as the shares. A pull-up's
charge is the charge of the net that it lifts, plus any current that it
passes while the net's pull-down still conducts. To rebuild the tables
(about 30 s), run::

    python3 benches/sequencer_study.py benches/sequencers/committed.spice benches/sequencers/lean_latch.spice --by-device fast --out doc/sequencer_device_table.rst

.. include:: sequencer_device_table.rst

The figures are from that command on the commit that added the split, at
fast, where the row is furthest away. The device sums read 2.262 uA for
``committed`` and 1.617 uA for ``lean_latch``. Over the whole frame, the fs
bench of the study table gives 2.244 and 1.628 uA, so the two simulations
agree within 1 %.

What the split shows for ``lean_latch`` at fast (308 counts, so the row
allows 325 fC a count):

.. list-table:: Where the charge of lean_latch goes at fast
   :header-rows: 1

   * - Part
     - Devices
     - Charge (fC)
   * - Static branches
     - MP1, MP2, NBS
     - 92.0
   * - Comparator
     - MP3
     - 16.6
   * - SPIKE and PRE drivers
     - SOP, PA
     - 115.9
   * - D1B, with 13 terminals
     - D1R
     - 70.8
   * - Q, with 9 terminals
     - QA
     - 54.0
   * - SPB
     - SBA, SBB
     - 52.8
   * - CMP, restored at the end of the cycle
     - CR
     - 39.1
   * - D2 and D2B
     - D2P, D2R
     - 48.3
   * - D1
     - D1P
     - 17.9
   * - Ramps
     - D1W, D2W
     - 18.2

The first three rows take 224.5 fC before the sequencer switches anything,
which leaves 100 fC. At 3.63 V that is 27.5 fF of switched capacitance a
count. Under the wiring rule, a net of three terminals in one strip carries
2.6 fF of wiring, and its gates and drains add about as much again, so
100 fC pays for about five or six such nets a count with nothing else. No
crowbar current may be left either. ``lean_latch`` switches nine nets
(Q, SPB, D1B, D1, R1, R2, D2B, D2 and CMP), and D1B and Q alone carry 22
terminals. A sequencer that meets the row at fast after extraction needs
few switched nets, and each of them needs few loads and a short route. It
also needs SPIKE's and PRE's routes kept near the 3 fF that the plan asks
for, where the rule estimates 6.8 fF each for ``lean_latch``.

Switched nets at a fixed wiring
-------------------------------

The study's estimates and the drawn attempts differ on every net. To see how
much wiring the row leaves, whatever the drawing, the study can also give
every switched net of a candidate one fixed wiring and report the supply.
The candidate names its switched nets on its ``study switched:`` line; every
other net keeps its estimate. The supply is the sum of the four shares over
the share window. To rebuild the table (about 60 s on two cores), run::

    python3 benches/sequencer_study.py benches/sequencers/committed.spice benches/sequencers/lean_latch.spice --fixed-wiring 0,3 --out doc/sequencer_fixed_wiring_table.rst

.. include:: sequencer_fixed_wiring_table.rst

The figures are from that command on the commit that added the option.
"Row allows" is the specification's 1 uA times the frame over the counts.

* With no wiring at all on its eleven switched nets, ``lean_latch`` draws
  0.789, 0.659 and 0.944 uA. So its gates, drains and static branches alone
  leave 0.06 uA at fast, which is about 5 fF of wiring in all at 3.63 V and
  327 counts.
* At the plan's 3 fF a net, ``lean_latch`` reads 1.031, 0.837 and 1.278 uA,
  so it misses at tt and fast even if every net were drawn as the plan asks.
  The committed sequencer reads 1.178, 0.936 and 1.497 uA there, and misses
  at fast with no wiring at all (1.154 uA).
* Each femtofarad of wiring on each of the eleven nets adds about 0.11 uA
  at fast.

A sequencer of this kind therefore meets the row only with less than about
half a femtofarad of wiring a switched net, which no drawing in the template
gives: the shortest switched net of attempt 1 (D1, one track and three
stubs inside one strip) carries 2.3 fF.

Drawn attempts
--------------

A drawn attempt puts a candidate sequencer into the floorplanned template
and runs the whole sign-off on it after extraction. Each attempt is kept as a
patch, not on the main line, until one of them meets the supply row and keeps
every row that passes today. All three draw ``lean_latch``, the study's best
working candidate, with its 58 transistors.

.. list-table:: Drawn attempts of a new sequencer
   :header-rows: 1

   * - Attempt
     - What it changes
     - Patch
     - Landed
   * - 1
     - ``lean_latch`` in the template, its seven latch-to-ramp nets on met3
       lines
     - ``benches/sequencers/lean_latch_drawn.patch``
     - no: the timing bench has no figure at slow, and the supply row is
       missed
   * - 2
     - 1, with the comparator's input device M3 moved beside its load, so
       that CMP stays in the latch strip and OUT crosses instead, and the
       dump sense D1K beside the ramp switch, so that R1 stays in the ramp
       strip
     - ``benches/sequencers/lean_latch_drawn_2.patch``
     - no: the supply row is missed
   * - 3
     - 2, with every channel track at the least met1 width and every stub at
       the least met2 width, widened to a via pad only where a stub or a
       line lands
     - ``benches/sequencers/lean_latch_drawn_3.patch``
     - no: the supply row is missed

To repeat an attempt, apply its patch to a copy of the project and run the
sign-off there::

    git apply benches/sequencers/lean_latch_drawn_3.patch
    make all
    signoff run signoff/pdm_pixel.toml

Each patch holds the schematic that ``xschem/from_spice.py`` wrote from the
candidate, the floorplan and the LEF view. It also moves the capm.10 fault
onto the ramp capacitor at the top row's left end, because the capacitor
that the fault moves on the committed core has R1's line within its keep.
A pytest case checks that each patch still applies to the project.

The figures below come from one sign-off run of each patched copy, and from
``make capm10`` and ``make netcap`` on the same copy. Attempt 1 ran on the
commit that added its patch (669 s of benches on six cores). Attempts 2 and 3
ran on copies of b75b8dd, the parent of the commit that added their patches;
that commit changes only the study's option, its tests, the candidates'
switched-net lines and the documents (717 s and 635 s of benches on six
cores). In every run DRC, LVS, pex, the LEF checks, capm.10 and both faults
passed, and the only failing spec rows were those on the pending list.
Attempt 2's run also failed the rebuilt check, because its copy's LEF view
had not yet been copied from the build. Its patch holds the rebuilt view,
which is the same file as attempt 3's, and attempt 3's run passed that check.

.. list-table:: Drawn attempts after extraction, tt, slow and fast
   :header-rows: 1

   * - Figure
     - Committed core
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - Supply (uA)
     - 1.59, 1.25, 2.05
     - 1.450, 1.147, 1.851
     - 1.552, 1.205, 2.007
     - 1.471, 1.147, 1.898
   * - Count at the nominal code
     - 238, 194, 284
     - 226, 183, 272
     - 242, 193, 297
     - 245, 196, 300
   * - Charge a count (fC)
     - 668, 644, 722
     - 642, 627, 681
     - 641, 624, 676
     - 600, 585, 633
   * - Charge a count that the row allows (fC)
     - 420, 515, 352
     - 442, 546, 368
     - 413, 518, 337
     - 408, 510, 333
   * - Comparator delay (ns)
     - 152.5, 177.7, 132.3
     - 226, no figure, 184.6
     - 232.2, 291.5, 186.9
     - 225.8, 268.0, 178.2
   * - Dump Tres (ns)
     -
     - 115.8, no figure, 95.1
     - 141.0, 161.3, 118.6
     - 129.3, 148.8, 108.1
   * - Precharge Tpre (ns)
     -
     - 39.3, no figure, 31.0
     - 38.7, 46.9, 30.4
     - 37.4, 45.5, 29.3
   * - Packet (ns)
     - 261.8, 317.8, 216.9
     - 383.5, no figure, 318.5
     - 412.7, 506.2, 336.8
     - 394.2, 464.7, 315.9
   * - SD to SP gap (ns)
     - 0.13, 0.20, 0.09
     - 0.87, no figure, 0.61
     - 0.81, 1.22, 0.57
     - 0.78, 1.18, 0.55
   * - Overload margin (counts)
     - 69, 59, 83
     - 66, 54, 80
     - 70, 57, 85
     - 71, 57, 87
   * - SPIKE peak over VDD, runts
     -
     - 1.004 and 0 at tt and fast
     - 1.001 and 0 at each corner
     - 1.001 to 1.002 and 0 at each corner
   * - fs sigma at tt, signoff's 30 fixed seeds (%)
     - 3.27
     - 4.01
     - 4.84
     - 4.87
   * - Core area (um2)
     - 863.7
     - 889.3
     - 891.1
     - 891.1
   * - Wiring of the eleven switched nets (fF)
     -
     - 83.6
     - 84.5
     - 75.3

The charge a count is the supply times the 100 us frame over the count, and
the charge that the row allows is 1 uA times the frame over the same count.

At slow, attempt 1's timing post script found 22 settled SPIKE pulses, none
of them after OUT crossed the trip level from the bench's DC sweep, so its
timing rows have no figure there. In that run's slow waveform OUT swings from
0.809 to 0.970 V after 5 us, while the trip level is 0.825 V, so OUT dips
only 16 mV below it after each dump. Whether the bench's trip definition or
the attempt's short dump at slow is at fault is not decided. Attempts 2 and 3
dump for longer than attempt 1 (Tres 141 and 129 ns at tt against 116 ns),
and the bench times them at every corner.

The wiring of each switched net, from ``layout/netcap.py`` on each attempt's
extracted core (fF):

.. list-table:: Wiring of the switched nets after extraction (fF)
   :header-rows: 1

   * - Net
     - Study estimate
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - D1B
     - 11.2
     - 17.2
     - 19.7
     - 17.1
   * - CMP
     - 6.0
     - 12.8
     - 7.5
     - 6.7
   * - Q
     - 7.8
     - 8.7
     - 10.3
     - 8.9
   * - SPB
     - 6.0
     - 7.9
     - 10.0
     - 8.8
   * - SPIKE
     - 6.8
     - 7.4
     - 7.8
     - 7.3
   * - PRE
     - 6.8
     - 7.1
     - 7.7
     - 7.0
   * - D2
     - 3.4
     - 6.2
     - 4.9
     - 4.5
   * - R1
     - 3.4
     - 6.0
     - 5.8
     - 5.1
   * - D2B
     - 4.3
     - 5.0
     - 4.3
     - 4.0
   * - R2
     - 3.4
     - 3.0
     - 3.0
     - 2.9
   * - D1
     - 2.6
     - 2.3
     - 3.5
     - 3.0

What the attempts show:

* **Moving a crossing moves wiring but does not remove it.** Attempt 2 took
  5.3 fF off CMP and 0.2 fF off R1, but the latch channel grew from 9 to 11
  track levels to make room for M3 and the OUT line, and Q, SPB, D1B and D1
  gained 7.4 fF between them. Its charge a count is within 1 % of
  attempt 1's. The lighter CMP and heavier D1B lengthened the dump
  (Tres 141 ns against 116 ns at tt), so the count rose by 10 to 25 and the
  supply with it.
* **Narrow wiring is the one drawing lever that paid.** Attempt 3 cut the
  switched nets' wiring by 11 % and the charge a count by 6 % against
  attempt 2, with DRC and LVS clean. It still needs 633 fC a count at fast,
  where the row allows 333 fC.
* **The best supply** at every corner stays attempt 1's 1.450, 1.147 and
  1.851 uA, because its count is the lowest. The lowest charge a count is
  attempt 3's 600, 585 and 633 fC.
* **The comparator delay** grows in all three attempts (178 to 292 ns
  against 132 to 178 ns on the committed core), because the cycle latch puts
  Q's gates and their wiring on the comparator's regenerating node, so the
  packet row (DR-23) moves further from 250 ns.

Charge by share after extraction
--------------------------------

The study can also split the charge a count of an extracted core by share.
Extraction renames the devices, so each pfet on VDD is classed by what its
channel reaches: a gate on VB1 or VBR, or VB3 feeding vbn, is static, VB3
feeding CMP is the comparator, a chain that ends on SPIKE or PRE is the
output, and every other pfet is the sequencer. The core runs inside the
study's pixel with the kit's photodiode, over the share window. After
``make test``, or a sign-off run of an attempt's patched copy, run::

    python3 benches/sequencer_study.py --extracted committed=build/signoff/pdm_pixel/netlists/pdm_core.spice --out doc/sequencer_extracted_table.rst

The table below came from that command on two netlists at once (10 s on
six cores): the committed core's, from the two-core CI run of the commit
that recorded attempts 2 and 3 (790365a), and attempt 3's, from its sign-off
run.

.. include:: sequencer_extracted_table.rst

The shares add up to 1.598, 1.255 and 2.036 uA for the committed core and
1.472, 1.151 and 1.881 uA for attempt 3, within 1 % of the full frames of
the fs bench (1.59, 1.25 and 2.05 uA, and 1.471, 1.147 and 1.898 uA), so the
split accounts for the whole supply.

.. list-table:: The fast corner after extraction against the plan's budget (fC a count)
   :header-rows: 1

   * - Share
     - Plan, fast corner's code
     - Committed core, 284 counts
     - Attempt 3, 300 counts
   * - Static branches
     - 120
     - 100
     - 95
   * - SPIKE and PRE drivers
     - 70
     - 131
     - 125
   * - Comparator
     - 20
     - 28
     - 14
   * - Sequencer
     - 140
     - 457
     - 394
   * - Margin
     - 40
     -
     -
   * - Sum
     - 390
     - 716
     - 627

The static and comparator shares sit within the plan. The output share is
nearly twice the plan's: SPIKE and PRE together switch about 36 fF a count
at 3.63 V with their drawn routes and loads, against the plan's 20 fF. The
sequencer's share is three times the plan's even in the best drawn attempt.

Out of reach
------------

The supply row is out of reach for a sequencer of this kind drawn in this
template, at the analog core's present bias currents:

1. Without any wiring on its eleven switched nets, ``lean_latch`` on the
   schematic draws 0.944 uA at fast (section Switched nets at a fixed
   wiring). Each femtofarad of wiring on each of those nets adds about
   0.11 uA at fast, so the row holds only below about 0.5 fF a net. The
   committed sequencer misses at fast with no wiring at all (1.154 uA).
2. At the plan's 3 fF a net, ``lean_latch`` reads 1.031 and 1.278 uA at tt
   and fast on the schematic, so even a drawing that met the plan's wiring
   target everywhere would miss.
3. Three drawn attempts brought the switched nets' wiring from 83.6 fF to
   75.3 fF in all, 6.8 fF a net on average; the least is 2.9 fF (R2), and
   SPIKE, which must reach SD and the port, carries 7.3 fF. The extracted
   charge a count at fast fell from 681 to 633 fC against the 333 to 368 fC
   that the row allows.
4. The fixed part of the charge does not depend on the sequencer: on the
   schematic at fast (section Charge by device), the static branches take
   92 fC a count and the comparator 17 fC, and SPIKE's 10 fF column load
   at 3.63 V takes 36 fC. Together that is 145 fC, about 40 % of what the
   row allows at fast.

Two other sequencers of the study fared no better on the schematic:
``fed_ramps`` leaves runts, and a candidate with SPIKE as its own trip latch
drew 586 fC a count at fast in a scratch run (a 15 us window at fast only).
Two variants of ``lean_latch`` without a sense node's regeneration ran
once at fast through the device split, from scratch candidates outside the
project, and neither works. Without the dump sense's regenerating pull-down
there was no SPIKE edge in the window; a likely cause is that SPB turns the
ramp off as soon as D1B starts to fall, but the waveform was not examined.
Without the end sense's regeneration, with the latch reset by R2 directly,
the core ran at about 25 counts a microsecond.

The levers that remain lie outside the sequencer: the static current of
the integrator and the reference (MP1 and MP2), which the optimiser sets
with the INL row and the trim reach (DR-19), and the count at fast, which
the trim brings to full scale. The supply row therefore stays on the pending
list with attempt 1's figures as the best, and these attempts as its record.
