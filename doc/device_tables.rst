Device tables
=============

ATRIS sizes the pixel from tables of the kit's own device models, not from
textbook formulas. ``atris tables`` sweeps the 5 V transistors
(``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``) and the MIM capacitor
(``cap_mim_m3_1``) in ngspice, loaded from the kit's ``sky130.lib.spice``,
and writes one CSV file a table into ``tables/``. To rebuild them, run::

    python3 -m atris tables

Each table is one ngspice process on one thread, in a run folder of its own
under ``build/tables``, and the runs share the cores that the command may
use. The 30 tables took 87 s on six cores (8.1 core-minutes) in a
``--check`` run on the working tree of the commit that added them. ``make test`` runs
``python3 -m atris tables --check``, which regenerates every table in
``build/tables/fresh`` and fails unless each agrees with the committed one
within 0.1 %, so a change of kit or deck shows in CI.

.. list-table:: Tables
   :header-rows: 1

   * - File
     - What it holds
   * - ``nfet_P_T.csv``, ``pfet_P_T.csv``
     - Drain current against VGS (0 to 3.3 V in 25 mV steps) at VDS of 0.1,
       1.65 and 3.3 V, for W of 0.42, 1 and 4 um and L of 0.5, 2 and 8 um,
       at the library section P (tt, ss, ff) and T of 0, 27 and 70 C. The
       pfet is swept with its gate and drain below the grounded source, and
       every value is stored as a magnitude.
   * - ``mim_P.csv``
     - Capacitance of 16 MIM sizes (2 to 16 um a side) from the current at
       1 MHz, at 27 C.
   * - ``pairs_D_P.csv``
     - 100 pairs of each of four sizes (three for the MIM) with the kit's
       mismatch switched on (the ``_mm`` library sections, seed 17): the
       VGS of each diode-connected transistor at 100 nA a square, or the
       capacitance of each MIM.

Each file starts with a line that names its generator.

What ATRIS reads from them
--------------------------

``atris/tables.py`` extracts these figures:

- The weak-inversion slope n is the median of the local slope
  1/(Ut dlnID/dVGS) from 100 times the leakage current up to an inversion
  coefficient of 0.1, in saturation (VDS = 1.65 V). The kit's HV devices
  have no single slope. Near the leakage floor the local n dips to about
  1.6, and at the nanoamperes where the pixel's devices work it lies
  between 1.9 and 2.2.
- The specific current Ispec is the current at which gm/ID times n Ut falls
  to 1 - exp(-1), its EKV value at an inversion coefficient of 1. It is
  given a square (times L/W).
- The threshold is the VGS at that current, and the threshold against W and
  L is the VGS at 1 nA a square for each tabulated size.
- The Early voltage is the current over the output conductance between 1.65
  and 3.3 V, at the threshold.
- The MIM's capacitance per area and per edge come from a least-squares fit
  of C = Ca W L + Cp 2 (W + L).
- The Pelgrom coefficient is a least-squares fit through the origin of the
  standard deviation of the pair difference against 1/sqrt(W L), in VGS
  for the transistors and relative for the MIM.

``vgs_at(rows, W, L, I)`` returns the VGS that carries a current at a size.
It interpolates log ID at each tabulated size, then bilinearly in log W and
log L at the same current a square, so moderate inversion and the geometry
of the threshold are kept (DR-8). It refuses a size or current outside the
table.

To rebuild the figures below from the committed tables (no simulation),
run::

    python3 -m atris tables --figures doc/device_figures_table.rst

.. include:: device_figures_table.rst

Checks of the extraction
------------------------

Each figure is checked once against a hand calculation or the kit's own
parameter, in ``tests/test_tables.py``:

- n, Ispec and the threshold are recovered from a synthetic EKV device
  (n within 3 %, Ispec within 15 %, the threshold within 10 mV). On an EKV
  device the median reads n about 2 % high and Ispec about 10 % high,
  because the window reaches an inversion coefficient of 0.1.
- The VGS step between two currents in a ratio of 20 or 8 at one size
  tends to n Ut ln(ratio) at 1 nA (within 5 %), and departs from it at
  200 nA.
- The MIM's 2.000 fF/um2 matches the kit's typical ``camimc`` of 2.0 fF/um2.
  Its edge term (0.164 fF/um) lies below the kit's ``cpmimc`` of 0.19 fF/um,
  since the model grows each side by its edge bias.
- The Pelgrom fit recovers a known coefficient from synthetic pairs, with
  the sizes in either order.

The MIM tables are the same at tt, ss and ff, because those library
sections load the typical capacitor. The high and low capacitor corners of
the specification come from the corner's own library files in ``signoff``.

Pelgrom coefficients against the kit's
--------------------------------------

The coefficients named for the kit are 8.2 mV um for the nfet, 12 mV um for
the pfet and 0.47 % um for the MIM. The tables hold the pair difference, and
a single device spreads by that over sqrt 2. Taken a device, the pfet agrees
within 6 % at every corner, while the nfet reads 11.2 to 12.5 mV um (37 to
52 % high) and the MIM 2.91 % um (six times the named value). The MIM's
spread is written into the kit's model as 2.8 % um a device over the
capacitor's area, so the tables reproduce the model, and the named 0.47 % um
does not describe the model that the simulations use. The nfet's mismatch
file puts no spread on vth0 and puts it on voff and nfactor instead, which
act in weak inversion, where the pairs run. The two misses are listed as expected
failures in ``tests/test_tables.py`` and stand on the pending list. The
mismatch budget of the sizing tool must use the model's figures, because
the Monte Carlo runs of ``signoff`` use the same model.
