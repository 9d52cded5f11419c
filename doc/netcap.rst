Net capacitance of the core
===========================

Every node of the core that switches once a count costs supply in proportion
to its capacitance, about 8.4 nA for each femtofarad at full scale and 3.3 V.
The net capacitance table shows where the drawn core puts that capacitance.
For each net it gives the wiring capacitance that Magic extracts beside the
device load that the schematic puts on the net, largest wiring first.

To build the table, run ``make test`` (or ``signoff run
signoff/pdm_pixel.toml`` and then ``make netcap``). The table goes to
``build/netcap/pdm_core.rst``.

How the figures are made
------------------------

The wiring capacitance of a net is the sum of every ``Cw`` capacitor of the
extracted core that touches it, so a coupling capacitor counts at both of its
nets. The device load is the gate capacitance of every gate on the net (W L
times the 5 V oxide's capacitance per area, plus the overlap per width), the
junction capacitance of every drain and source on it at zero bias, and the
MIM capacitance of every plate on it. Every constant is read from the kit's
model files and Magic tech file at tt, and the script prints them in its
header.

``make netcap`` also checks one net by hand. It finds the shapes of VBR in
the GDS with KLayout, sums area over field and perimeter on each layer times
the tech file's capacitance to substrate, and compares the sum with VBR's
extracted capacitance to VSS and VDD. The two must agree within a factor of
1.35, which a factor of 2 in either figure always breaks. VBR is used because
it is labelled (the check finds a net by its label) and runs mostly over open
field, as a met3 line from MP2's gate to the top edge. VB1 (0.88) and IN
(0.94) agree too. VB3 no longer does (0.68): it now runs as a met4 tree over
the rows' metal, whose coupling the hand sum leaves out.

The floorplanned core
---------------------

The table below was written by ``layout/netcap.py`` from the extraction of the
floorplanned core by ``make test`` (``signoff run signoff/pdm_pixel.toml``) on
this commit's layout, with Cint and Creset at 3.3 um and the ramp sources at
1.33/2 and 1.4/1. Its hand check of VBR gave 2.61 fF against 2.58 fF extracted
to the supplies, a ratio of 1.01.

The signal nets carry 188.4 fF of wiring in all, against 258.1 fF on the
placer-routed core that came before. The free plate X of Creset fell from 8.1
to 3.1 fF, the ramp nodes R1 and R2 from 4.8 and 5.3 to 3.7 and 3.6 fF, PRE
and Q by more than half, and CMP from 9.0 to 5.1 fF. The nets that cross from the latch strip to the
ramp strip (QB, D1B, EN and D2B) and SPIKE still carry 7 to 14 fF each, one to
three times their device load, so the extracted pixel switches about 165 fF a
count against 62 fF on the schematic.

.. include:: netcap_table.rst
