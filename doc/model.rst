Pixel model
===========

ATRIS predicts the pixel's figures from the device tables and the sizes that
the schematic carries, so that a change of size shows in the predictions
before anything is drawn. A first sizing search uses the same model for the
matched devices (section Sizing search), but its sizes do not reach the
schematic or the layout yet. It reads
the present sizes from the core's netlist and predicts the threshold, the
packet and the trim at every corner, and the count's mismatch at tt. To rebuild the predictions, run::

    make netlists
    python3 -m atris predict

The command reads ``specs/pdm_pixel.yaml``, the core netlist
(``build/netlist/pdm_core.spice``), the nominal code and bias currents of
``benches/fs.sp`` and the tables in ``tables/``, and writes
``design/pdm_pixel/predictions.yaml``.

How each figure is predicted
----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - How the model gets it
   * - ``vth_v``
     - TH - IN: the VGS of the M2 stack at I2 less the VGS of the M1 units
       at I1, each read from the nfet table of the corner's process and
       temperature at its real size and current. The stack is read as one
       device as long as its units together (at most the table's 8 um, at
       the same current a square).
   * - ``creset_ff``
     - The kit's MIM area and edge capacitance at the corner's capacitor
       corner (``camimc`` and ``cpmimc`` of its r+c file), with the edge term
       moved by the difference that the typical MIM table shows.
   * - ``fs_count_ideal_nominal``
     - Tframe * Isens / (Creset * Vth) at the nominal code.
   * - ``trim_code``
     - The code whose ideal count, with the corner's process and capacitors
       at 27 C, lies nearest 255. Codes below the nominal one raise I1 and
       codes above it raise I2, by 8^(1/63) a code, as the fs bench does.
   * - ``fs_count_ideal_trimmed``
     - The ideal count at that code, at the corner's temperature.
   * - ``static_ua_nominal``
     - I1 + I2 at the nominal code. The comparator and keeper currents are
       not in it.

The ideal count leaves out the dump and precharge residues, the CTIA's
finite gain and the charge injection. On the schematic these make the count
324 at tt where the ideal packet gives 233 to 241 counts, because the short dump
leaves about a third of the packet undelivered (README, Known misses).

Checks
------

``tests/test_model.py`` holds the threshold to a second simulation: an
ngspice operating point of the six M1 units and the five-unit M2 stack at
160 and 100 nA at tt and 27 C (``tests/cases/vth/reference.sp``) gives
179.3 mV, and the tables give 173.5 mV, within the 5 % that the case allows.
Reading the stack as one short unit at five times the current gave 169.2 mV,
6 % low, so the model reads it at the long length. The case also checks that
the threshold tends to n Ut ln(a b) at small currents, that the trim code
falls when Creset grows and rises when it shrinks, and that the model's
typical Creset agrees with the MIM table within 1 %.

Mismatch
--------

The model folds the count's mismatch at tt and the nominal code from the
Pelgrom coefficients of the device tables (a device, as the tables give
them) and the gate areas of the netlist. Each term is its sigma times its
sensitivity of the count from ``atris/invariants.py``.

.. list-table:: Mismatch of the full-scale count at tt, present sizes
   :header-rows: 1

   * - Contributor
     - Sigma of the contributor
     - Sensitivity
     - Sigma of the count (%)
   * - M1 (six 2/2 units) against M2 (five 2/2 units)
     - 11.9 mV um over the root of 24 and 20 um2 together, 3.6 mV
     - 1/Vth
     - 2.08
   * - I2/I1: MP1, MP2 and the two periphery branches, 0.42/8 each
     - 11.4 mV um over 3.36 um2 a device, times gm/ID at I1 and I2
     - n Ut/Vth
     - 2.03
   * - Creset, 3.3 um a side
     - 2.91 % um over 3.3 um
     - 1
     - 0.88
   * - M1 against M3 (0.42/2)
     - 11.9 mV um over the root of 24 and 0.84 um2 together
     - 1/(Vth times 255)
     - 0.03
   * - Folded
     -
     -
     - 3.04

The signoff run of the floorplanned core measured 3.27 % in CI's draw of 30
fixed seeds, whose own uncertainty is about 13 %, so the two agree on that
draw. Fresh draws with the periphery branches varied read well above both.
Charge injection and the spread of Tres are not folded yet. The mirrors run
at inversion coefficients of about 6 and 9, where gm/ID is 5.6 and 4.5 /V,
so each mirror device adds 2.8 to 3.5 % of current spread, and the bias
ratio's share is as large as the matched pair's. The fs_sigma row (3 %)
needs the matched area of M1 and M2 and a longer or wider mirror, which is
the optimiser's choice.

Predictions of the present core
-------------------------------

The predictions come from ``python3 -m atris predict`` on the commit that
added the model. The extracted counts and codes come from the sign-off run
and the supply budget table of the floorplanned core (supply budget
document, section Cases after extraction).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vth (mV)
     - Creset (fF)
     - Ideal count, nominal code
     - Extracted count, nominal code
     - Predicted over extracted
     - Predicted trim code
     - Extracted trim code
   * - tt
     - 173.5
     - 23.9
     - 240.7
     - 238
     - 1.01
     - 27
     - 23
   * - slow
     - 193.8
     - 28.6
     - 180.5
     - 194
     - 0.93
     - 12
     - 6
   * - fast
     - 162.5
     - 19.4
     - 316.9
     - 284
     - 1.12
     - 43
     - 37

Every count lies within the 0.75 to 1.33 that ``atris compare`` will ask,
and every code within its six codes, but with no margin at slow and fast.
The extracted core counts below the ideal count at tt and fast and above it
at slow. Its wiring on X adds about 4 fF to Creset, which lowers the count,
and its unsettled dump raises it. The residue terms are the next part of the
model.

Sizing search
-------------

``python3 -m atris size`` searches the matched devices for the least drawn
area that meets the model's constraints, and writes
``design/pdm_pixel/sizes.yaml``. It took 51 s on one core::

    python3 -m atris size

.. list-table:: Search grid
   :header-rows: 1

   * - Variable
     - Values
   * - M1 and M2 unit W (um)
     - 1, 1.5, 2, 3 and 4
   * - M1 and M2 unit L (um)
     - 1, 2, 3 and 4
   * - M1 units in parallel
     - 3 to 8
   * - M2 units in series
     - 2 to 6
   * - MP1 and MP2, and the periphery branches with them (W/L, um)
     - 0.42, 0.84 or 1.26 by 4 or 8

A candidate's area is the sum of the outlines that ``layout/primitives.py``
draws for M1 as fingers, M2 as a stack and the two mirrors. The search
tries the candidates in order of area and takes the first that meets every
constraint:

- the folded mismatch at tt is at most the specification's target of 2.4 %,
- the ideal count at the nominal code at tt lies in 217 to 293,
- every corner's trim code lies at least four codes inside the range, and
- every corner's ideal count at its trim code lies in 217 to 293.

A case just past each constraint is in ``tests/test_size.py``, and a case
checks that the committed ``sizes.yaml`` is what the search writes.

On the commit that added it, the search chose M1 of eight 4/2 units, M2 of
six 4/2 units and mirrors of 0.84/8. The folded sigma is 2.39 % (M1 against
M2 1.21 %, the mirrors 1.86 %, Creset 0.88 %), with trim codes of 19, 5 and
39 at tt, slow and fast. These devices take 234 um2 against 135 um2 at the
present sizes, so the core would grow by about 100 um2 unless they fit in
the rows' free ends. The fold leaves out charge injection and the spread of
Tres, and the counts leave out the residues, so the true sigma is higher and
the search is a lower bound on the matched area. The sizes are not written
into the schematic or the layout yet, so the signed-off pixel keeps its
present sizes.
