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

``make netcap`` also checks one net by hand. It finds the shapes of VB3 in
the GDS with KLayout, sums area over field and perimeter on each layer times
the tech file's capacitance to substrate, and compares the sum with VB3's
extracted capacitance to VSS and VDD. The two must agree within a factor of
1.35, which a factor of 2 in either figure always breaks. VB3 is used because
it runs mostly over open field. On nets in dense routing the neighbours take
part of the fringe, and the hand sum reads high (SPIKE 1.84, FRST 1.50).

The placer-routed core
----------------------

The table below was written by ``layout/netcap.py`` from the extraction of
the placer-routed core by ``signoff run signoff/pdm_pixel.toml`` on commit
bb15d94 (the layout of commit 36aa226). Its hand check of VB3 gave 9.81 fF
against 9.49 fF extracted to the supplies, a ratio of 1.03.

The signal nets carry 258.1 fF of wiring in all. The nets that switch once a
count (QB, SPIKE, D1B, Q, D1, PRE, EN, CMP, D2B, R1, R2 and the ramp sources'
d1s and d2s) carry 5 to 18 fF each, two to six times their device load, so
the extracted pixel draws 1.34 uA at tt against 0.81 uA on the schematic. The
free plate X of Creset carries 8.1 fF beside a device load of 29.9 fF, nearly all of it Creset, which enlarges
the packet.

.. include:: netcap_table.rst
