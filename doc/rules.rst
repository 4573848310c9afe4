Latch-up and wide-metal rules
=============================

``scripts/rules.py`` measures two groups of the kit's rules on a GDS cell, beside the kit's own DRC
deck. The first is LU.b, by which every part of an N+ area outside a well must lie within 20 um of a
substrate tie. The second is the space beside a wide line, which must be at least the value in the
table below wherever one of the two lines is wider than the width given and the two run side by side
for more than the run given.

.. list-table:: wide-line spacings
   :header-rows: 1

   * - figure
     - layers
     - width above (um)
     - run above (um)
     - least space (um)
   * - ``metal1_wide``
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - ``metal2to5_wide``
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - ``metal_very_wide``
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - ``topmetal2_wide``
     - TopMetal2
     - 5
     - 50
     - 5

Layers are derived as in the kit's deck. An N+ area is Activ without pSD or nSD block, a substrate
tie is Activ under pSD, and both must lie outside NWell and PWell block. The worst LU.b distance is
found by growing the ties with a 512-sided disk and halving the step until every N+ area is covered,
to 1 nm. Note that the kit's deck flags only an N+ area that lies wholly beyond its octagonal 20 um
reach, whereas this script counts an area if any part of it does. A wide line is what survives an
opening by half the width, and its neighbours are found with a projection separation check limited
to runs of at least 1 nm above the rule's run.

Use
---

``make rules`` runs the script on ``build/layout/felbiquad_gm.gds`` and
``build/layout/felbiquad_cmfb.gds`` and fails if either is missing or shows a violation.
``make rules-test`` runs its tests. The script prints one ``name = number`` line for each figure, with
the violation counts first.

.. list-table:: figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``violations``
     - sum of every count below
   * - ``lub_violations``
     - N+ areas with any part beyond 20 um of a tie
   * - ``lub_areas``, ``lub_ties``
     - N+ areas and substrate ties found
   * - ``lub_worst_um``
     - largest distance from any part of an N+ area to its nearest tie
   * - ``*_violations``
     - places where a wide line's neighbour is closer than the rule
   * - ``*_lines``
     - wide lines found
   * - ``*_space_um``
     - least space beside a wide line, searched up to four times the rule

A figure that could not be measured is not printed, and the reason goes to standard error. This
happens when a cell has no tie (every N+ area is then a violation), no N+ area, or no neighbour within
the search distance of a wide line. The exit status is 0 when every count is zero, 1 when any
violation is found, and 2 when the input cannot be read (a missing file, a file that is not a GDS
stream, a truncated stream, a layout without a top cell, or several top cells without ``--cell``).
TopMetal1 has no wide-line rule and is not read.

Tests
-----

The tests in ``tests/rules`` build small layouts in a temporary folder with ``klayout.db`` and check
the script's figures and exit status against known answers.

.. list-table:: tests
   :header-rows: 1

   * - case
     - expected
   * - tie 19, 20 and 21 um from the far side of an N+ area, to its right and to its left
     - worst distance exactly that, one violation at 21 um only
   * - tie at a 3-4-5 diagonal, 19 and 21 um from the far corner
     - Euclidean distance, one violation at 21 um only
   * - N+ area 30 um long between two ties
     - worst distance at its middle
   * - two N+ areas at 15 and 18 um, and at 15 and 22 um, in both orders
     - the larger distance, one violation when it exceeds 20 um
   * - N+ area in NWell, under nSD block or under PWell block
     - not counted
   * - P+ Activ in NWell near an N+ area
     - not a tie
   * - N+ area with no tie
     - one violation, no distance printed, exit 1
   * - Metal1 and Metal2 pairs at the rule and 5 nm under it, wide line on either side
     - space reported exactly, one violation under the rule
   * - width at the threshold and 5 nm above it (0.3, 0.39, 10 and 5 um)
     - a violation only above it
   * - run at the threshold and 5 nm above it (1, 10 and 50 um)
     - a violation only above it
   * - Metal3, Metal4 and Metal5 pairs 0.235 um apart
     - one violation each, from the Metal2 to 5 rule
   * - Metal1 pair at 0.23 um, Metal2 pair with a 0.35 um line at 0.215 um
     - no violation, each layer keeps its own rule
   * - very wide pairs on Metal1 and Metal3 at 0.6 and 0.595 um, both orders
     - one violation under 0.6 um
   * - TopMetal2 pairs at 5 and 4.995 um, both orders
     - one violation under 5 um
   * - TopMetal1 pair
     - not measured
   * - wide line between neighbours at 0.25 and 0.3 um, both orders
     - least space 0.25 um
   * - missing, garbled, truncated and OASIS files, no top cell, two top cells
     - exit 2 and nothing on standard output
   * - layer numbers of the script and of the tests
     - equal to the kit's layer table

Results
-------

The figures below are from ``make rules`` on the cells that ``make layout`` wrote from
``layout/felbiquad_gm.tcl`` and ``layout/felbiquad_cmfb.tcl`` of commit 9fb6e4e, redrawn for the
balanced common mode. The table is copied from its output, not generated, so it must be renewed with every
redraw until make writes it. No wide Metal1 line has a neighbour over a run above 1 um, and neither cell has a very wide
line or any TopMetal2.

.. list-table:: rule figures on the drawn cells
   :header-rows: 1

   * - figure
     - felbiquad_gm
     - felbiquad_cmfb
   * - ``violations``
     - 0
     - 0
   * - ``lub_areas`` / ``lub_ties``
     - 26 / 28
     - 22 / 22
   * - ``lub_worst_um``
     - 1.94
     - 2.44
   * - ``metal1_wide_lines``
     - 60
     - 27
   * - ``metal2to5_wide_lines``
     - 73
     - 32
   * - ``metal2to5_wide_space_um``
     - 0.7
     - 0.7
