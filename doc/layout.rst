Drawn core
==========

lna_core is drawn by ``layout/lna_core.tcl`` with Magic's own sky130 device
generators, and every bench simulates its extraction. ``make layout`` runs the
script, Magic's full rules, the kit's KLayout deck, netgen against the xschem
netlist and the extraction, all into ``build/layout``. The picture is the
datasheet's (``doc/plots/lna_core_layout.png``, written by ``make datasheet``
from the GDS through ``scripts/layout_picture.py``).

Floor plan
----------

M1 is ten units of eleven 5 um fingers at L = 0.35 um, each unit the size of
the replica Mr, in one row of eighteen places with a dummy at each end. The
four units of the sense copy Ms sit in two pairs about M1's centroid, so their
common centroid lies on M1's. Mr sits beside the centroid and the three boost
units are spread along the row. Every unit has one orientation. M2 and the
other cascodes sit in a second row over their units, so D1 is a short bar
between the rows. Cex (8 x 8 um MIM, bottom plate on G) and the S1 snubber
(96 ohm, 0.3 pF) sit at the row's end.

.. list-table::
   :header-rows: 1

   * - place
     - 1, 2
     - 3
     - 4, 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14, 15
     - 16
     - 17, 18
   * - unit
     - M1
     - boost
     - M1
     - Ms
     - M1
     - Ms
     - Mr
     - boost
     - Ms
     - M1
     - Ms
     - M1
     - boost
     - M1
   * - offset from M1's centroid, um
     - -68, -60
     - -52
     - -44, -36
     - -28
     - -20
     - -12
     - -4
     - +4
     - +12
     - +20
     - +28
     - +36, +44
     - +52
     - +60, +68

Source wiring
-------------

M1's source S1 runs on the fourth and fifth metal over the row and is fed at
the centroid. The sources of Mr and Ms are not tied to VSS through copy
resistors. A sense line on the fourth metal, tapped from S1 at the centroid,
carries only the mirror's own currents, so M1 and its copies share one source
potential whatever the coil's DC resistance is (row coil_dc_ratio). The boost
units conduct only while the macro wakes, so their sources go to VSS, which
keeps their junctions off S1.

The extraction is for capacitance only, so the script prints each route's
resistance from its squares, against ten times S1's for 0.2 mA:

.. list-table::
   :header-rows: 1

   * - route
     - drawn resistance
     - multiple of S1
   * - S1, effective for 2 mA, from the centroid
     - 0.0737 ohm
     - 1
   * - tap from S1 to the sense line
     - 0.0305 ohm
     - shared
   * - each Ms unit, for 0.2 mA in a search
     - 0.7365 to 0.7378 ohm
     - 9.99 to 10.00
   * - Mr, for 0.2 mA
     - 0.7399 ohm
     - 10.03
   * - the four Ms units together, for 0.8 mA
     - 0.1843 ohm
     - 2.500, against 2.500 for M1:Ms = 10:4

Mr's source sits 41.7 uV higher during a search than in operation, about
0.05 % of its current.

Gate resistance
---------------

Every M1 unit is contacted at both finger ends, and the top straps reach G
through thin first-metal bars between the units. The script prints M1's
effective gate resistance as 1.911 ohm: 0.522 ohm of poly (a twelfth of a
finger's 48.2 ohm a square, over the fingers in parallel), 0.733 ohm of
contacts and 0.656 ohm of straps and bus. Capacitance-only extraction loses
it, so ``spice/lna_top.spice`` places it as one resistor in series with G
(``m1_gate_ohm``), and ``make layout`` fails where the two values differ
(``scripts/gatecheck.tcl``).

Figures
-------

From ``make layout`` on 2026-12-26 and the ac bench's printout of the
extracted nets (``signoff sim signoff/lna.toml ac``, the four corners,
2026-12-26):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - Magic's full rules, KLayout's sky130A_mr deck
     - 0 errors, 0 errors
   * - netgen against the xschem netlist
     - unique match
   * - area (lna_core.area_um2)
     - 9976 um2
   * - wiring on G, on S1
     - 135.2 fF, 189.8 fF (55 fF of it between G and S1)

G carries more than the plan's 50 fF. About 47 fF is the devices' own, the
bars and straps of the two-ended gate contacts and Cex's bottom plate add the
rest, and each Ms unit adds about 4 fF to S1.
