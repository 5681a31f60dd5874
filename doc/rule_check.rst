Layout rule measurements
========================

Two of the SG13G2 layout rules are measured by the project's own script as well as by the kit's DRC deck: the latch-up rule LU.b and the spacing beside wide metal lines. The script reads a GDS with the KLayout Python module, flattens the top cell and prints its figures one a line as ``name = number``::

    python3 scripts/rule_check.py build/gds/column.gds [--top CELL] [--require Metal2,Metal3]

The interpreter must have the ``klayout`` module (``$PYTHON_EXE`` has it). The exit status is 0 once the layout has been read and measured, and the figures then tell pass or fail. The script exits with status 2 and one line on stderr where the GDS is missing or unreadable, where it holds several top cells and ``--top`` names none, where the named cell is absent, or where Activ or Metal1 has no shape under the top cell. ``--require`` adds layers that must be drawn, so that a layout which lost a metal level is not passed as clean.

Layers
------

The layer numbers and derived layers follow the kit's layer table and the derivations of its DRC deck.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Use
   * - Activ
     - 1/0
     - active area
   * - pSD
     - 14/0
     - P+ implant
   * - nSD.block
     - 7/21
     - blocks the N+ implant
   * - NWell
     - 31/0
     - n-well
   * - PWell.block
     - 46/21
     - removes the p-well
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
     - wide-metal spacing
   * - TopMetal2
     - 134/0
     - wide-metal spacing

N+ active is Activ outside pSD and nSD.block. A substrate tie is Activ inside pSD. Both count only outside NWell and PWell.block, which is where the kit has p-well.

Rules as measured
-----------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Applies to
     - Limit
   * - LU.b
     - N+ active, substrate tie
     - every point of N+ active
     - 20 um to the nearest tie, at most
   * - M1.e
     - Metal1
     - line wider than 0.3 um, parallel run above 1 um
     - 0.22 um space, at least
   * - M1.f
     - Metal1
     - line wider than 10 um, parallel run above 10 um
     - 0.6 um space, at least
   * - Mn.e
     - Metal2 to Metal5
     - line wider than 0.39 um, parallel run above 1 um
     - 0.24 um space, at least
   * - Mn.f
     - Metal2 to Metal5
     - line wider than 10 um, parallel run above 10 um
     - 0.6 um space, at least
   * - TM2.bR
     - TopMetal2
     - line wider than 5 um, parallel run above 50 um
     - 5 um space, at least

LU.b is measured as a distance. The substrate ties are grown by a radius with a 256-sided polygon inscribed in a circle (a Minkowski sum), and the smallest radius that covers all N+ active is found by bisection to one database unit. Because the polygon lies inside the circle, a distance reads long rather than short, by no more than 3 nm at 20 um. The parts of N+ active left outside the ties grown by 20 um are the violations. An N+ area with any part beyond 20 um fails, even where another part of it is close to a tie. Where the layout holds N+ active and no tie at all, the distance is infinite and every N+ area is a violation.

The wide parts of a metal layer are found by shrinking it by half the width limit and growing it back, so a line exactly at the limit is not wide. Every shape of the same layer is then checked against the wide parts with KLayout's separation check in projection metrics, with the parallel-run limit as the least projected length. Shielding is switched off because, with it on, the edges a wide line shares with its own metal hide a gap between two wide lines, and only a gap beside a narrow line is found. A gap measured from both sides, or breaking both the 1 um and the 10 um case, counts once: the markers of a layer are merged, less the metal itself, and each remaining area is one violation.

Note that the kit's deck differs in two places. Its LU.b flags an N+ area only where no part of it comes within 20 um of a tie, and its wide-metal checks keep shielding on, so two wide lines too close together are not flagged (seen on this machine with KLayout 0.30 on two 0.5 um Metal1 lines 0.2 um apart).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``lub_far_um``
     - largest distance of any N+ active point from the nearest tie, in um (0 without N+ active, ``inf`` without a tie)
   * - ``lub_violations``
     - N+ areas, or parts of them, beyond 20 um
   * - ``metal1_wide_spacing_violations`` and the like
     - violations on each metal layer that is drawn
   * - ``wide_spacing_violations``
     - violations over all the listed metals

A layer that is not drawn prints no count of its own.

Limitations
-----------

The script measures these two rules and no other. It does not check that a tie is contacted or connected to ground, the n-well ties of LU.a, the plain width and space rules, or the 45-degree rules M1.i and Mn.i. The kit excludes inductor regions (IND) from TM2.bR, and the script does not, so an inductor reads conservatively. The DigiSub gap ring of the kit's p-well derivation is left out, which changes no distance.
