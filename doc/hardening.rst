Hardening deck
==============

Our hardening rules sit beside the kit's rules inside the kit's RadHard marker. They keep every transistor in a tie ring of its own and close to a contacted tie, and they keep the redundant copies of a TMR cell apart. The deck ``rules/hardening.py`` is a KLayout Python script that checks HR1 and HR2 on the top cell of each GDS it is given. HR3 and HR4 wait for the TMR cell. The statements and limits live in ``gorse/hardening_rules.py``, and the deck reads its limit from there.

.. list-table::
   :header-rows: 1

   * - rule
     - statement
     - limit
     - figure
   * - HR1
     - Every transistor lies inside a closed tie ring of its own well type, NMOS inside ptap1 and PMOS inside ntap1. A ring encloses the devices of one cell or of one redundant copy only. Neighbouring rings may share a bar.
     - at most 0 devices
     - ``hardening.unguarded_devices``
   * - HR2
     - No point of P+ or N+ Activ, ring Activ included, lies farther than the limit from a contacted tie, and every ring contact reaches its rail on Metal1 inside the cell.
     - at most 3.0 µm
     - ``hardening.tie_distance_um``
   * - HR3
     - Sensitive diffusions (source or drain Activ on any net but VDD and VSS) of two redundant copies are at least the limit apart, edge to edge.
     - at least 5.0 µm
     - ``hardening.copy_spacing_um``
   * - HR4
     - No NWell region holds PMOS of two redundant copies, or of a copy and its voter.
     - at most 0 wells
     - ``hardening.shared_wells``

Running the deck
----------------

The deck takes one or more GDS files and prints two figures for each, after a line that names the file and what was found in it::

    $ build/venv/bin/python rules/hardening.py --report build/hardening.lyrdb build/gds/gorse_inv_1.gds
    build/gds/gorse_inv_1.gds: top cell gorse_inv_1, 2 transistors in 1 copy, 10 contacted tie contacts
    unguarded_devices = 0
    tie_distance_um = 2.9565

Every line of the form ``name = number`` is a figure, so that sign-off can judge each value printed under a name. ``--report`` writes a KLayout report database for the whole run, with one cell for each file. Its category HR1 holds the gate of each unguarded transistor with the reason, and HR2 holds the Activ that lies beyond the limit. Two sub-categories of HR2 help to find the figure in the layout: ``farthest`` marks where the tie distance was measured, and ``stranded`` holds tie contacts whose Metal1 does not reach their rail.

``--netlist FILE`` compares the number of transistors in each layout with the subcircuit of the same name in a SPICE netlist, including the subcircuits it places, and fails on a difference. A layout without a subcircuit of its name is noted and not compared. This lets a sign-off command bench read the extracted netlist that it is handed, and it shows that the deck sees the same transistors as LVS.

The following figures were printed by ``build/venv/bin/python rules/hardening.py build/gds/*.gds build/block/results/gorse/regbank16/base/6_final.gds`` in a full build of the nine cells and the routed bank.

.. list-table::
   :header-rows: 1

   * - layout
     - transistors
     - copies
     - ``unguarded_devices``
     - ``tie_distance_um``
   * - ``gorse_inv_1``
     - 2
     - 1
     - 0
     - 2.9565
   * - ``gorse_maj3_1``
     - 12
     - 1
     - 0
     - 2.9565
   * - ``gorse_cel2_1``
     - 12
     - 1
     - 0
     - 2.9565
   * - ``gorse_dfrq_1``
     - 28
     - 1
     - 0
     - 2.9565
   * - ``gorse_tap_1``
     - 0
     - 0
     - 0
     - 1.3902
   * - ``gorse_fill_1``, ``_2``, ``_4``, ``_8``
     - 0
     - 0
     - 0
     - 2.9565
   * - ``regbank16``
     - 112
     - 23
     - 0
     - 2.9446

In a single cell the farthest point is the outer corner of the ntap side bar on the middle bar, at (-0.15, 3.46). The nearest contact is the first one in the VDD tie, whose near corner is at (0.16, 6.40), which gives the 2.956 of ``doc/template.rst``. In the bank, neighbours and taps cover those corners, and the farthest points lie on the lower edge of the ntap middle bars, halfway between two VDD tie contacts.

Devices, ties and rings
-----------------------

All layers are taken flat from the top cell with the kit's layer numbers in ``gorse/layers.py``. A transistor is a piece of GatPoly over Activ. We count every such piece, not only those in ThickGateOx, so that a thin-oxide transistor can never pass for a tie. A transistor is PMOS when its gate overlaps NWell and NMOS otherwise.

Merged Activ that carries no gate is tie Activ. Tie Activ outside NWell and inside pSD is ptap1, and tie Activ inside NWell and outside pSD is ntap1. Any other tie Activ (N+ in the substrate, P+ in a well) is no tie of either kind, although HR2 still measures it.

A ring is a hole in a merged polygon of ptap1 or ntap1. Rings of abutted cells merge into one polygon with a hole for each cell, which is how neighbouring rings share a bar. A ring with a gap has no hole, so it guards nothing.

A transistor is guarded when the whole Activ that carries its gate lies inside a ring of its own kind, and the innermost such ring holds no gate of another copy. Otherwise it counts once in ``unguarded_devices``. An outer ring around the rings of two copies is allowed, but a copy whose own devices lie in that outer ring shares it with the other.

Copies
------

A copy is a subcell instance that holds GatPoly, and a transistor belongs to the innermost copy above it. The top cell's own shapes form one more copy. One exception keeps a plain cell whole: ``CellDrawing.write`` turns each PCell variant into a static cell named ``CELL_stackN``, ``CELL_ringN`` or ``CELL_tap_rowN``, and a subcell whose name is its parent's name followed by ``_`` and one of our PCell names with a number belongs to its parent.

.. list-table::
   :header-rows: 1

   * - layout
     - copies
   * - a library cell
     - one, the cell itself
   * - a placed block
     - one for each placed cell that holds transistors (taps and fills hold none)
   * - a TMR cell
     - one for each subcell that holds transistors (such as ``*_copy0``), one for the voter if it is a subcell, and one for the transistors drawn in the cell itself

A TMR cell therefore needs no name rule for its copies, only subcells. Transistors drawn straight into the TMR cell are all one copy with the cell.

Contacted ties
--------------

The rails are the merged Metal1 shapes under a text ``VDD`` or ``VSS`` on Metal1's text or pin layer. A contacted tie is a Cont inside ptap1 whose Metal1 is the VSS rail, or a Cont inside ntap1 whose Metal1 is the VDD rail, where the Metal1 must overlap the Cont. Only Metal1 counts, because in our cells every ring contact reaches its rail on Metal1, so a path through Via1 and Metal2 leaves the contact stranded. In a placed block the block's own Metal1 is merged with the cells' Metal1, so the follow-pins join rails as well. The router never joins a tie's Metal1, because the LEF has no pin on it.

Tie distance
------------

HR2 is measured over P+ and N+ Activ, which is every Activ outside GatPoly, ties included, and the distance is Euclidean to the nearest edge of a contacted tie contact. The deck searches for the least radius at which the contacts, each grown by that radius, cover all of that Activ. A contact is grown by a polygon inscribed in the circle, so the grown shape falls a little short of the circle and the figure can only come out high. The search works on a copy of the layout on a 0.1 nm grid and closes in with a 16-sided polygon first and a 256-sided one after. On drawn test cases the printed figure lies up to 0.0002 µm above the drawn distance.

Each step only has to look at what the previous step left uncovered, because a larger radius covers all that a smaller one did. This is what keeps the routed bank to seconds.

Faults
------

The deck exits non-zero, with one line on stderr that names the file and the fault, in these cases:

* no GDS file is given, a file is missing, or it is not a readable GDS with one top cell
* the top cell holds no Activ
* no Metal1 shape carries a ``VDD`` label, or none carries a ``VSS`` label
* the layout has Activ but no contacted tie, so HR2 has no figure (a fill cell with ties only passes)
* ``--netlist`` is given and a transistor count differs, or the netlist holds no subcircuit
* the report database cannot be written

The other files of the run are still checked and printed, so one bad file does not hide the rest.

What the deck leaves out
------------------------

HR3 and HR4 wait for ``gorse_tmrdfrq_1``, because they need its copies and its voter. The deck checks the whole top cell rather than only the RadHard marker, which every gorse cell draws over its whole outline. It checks nothing that the kit's DRC or LVS checks, such as spacings, enclosures, the latch-up distance LU.a, or which net a tie is on.

Tests
-----

``tests/test_hardening.py`` draws its layouts at test time with ``tests/cases/hardening/draw.py`` into pytest's temporary folder, so that no GDS is committed. It has a transistor 0.01 inside and 0.01 outside its ring, a ring with a gap, rings of the wrong kind and rings without their pSD or NWell, two copies in one ring, in neighbouring rings and in nested rings, and two PCell statics in one ring. For HR2 it has tie distances 0.01 either side of the limit, two unequal distances drawn in both orders, and the corner of ``gorse_inv_1`` and ``gorse_fill_1`` against the hand calculation above. It also runs every library cell from ``build/gds`` and fails when one is missing, and checks that missing, garbled and truncated files, a missing rail label and transistors without a tie all fail.

Sign-off runs the deck as the ``hardening`` bench of ``signoff/gorse.toml`` on every library cell and on the routed bank, and judges the rows ``unguarded_devices`` and ``tie_distance`` on every value printed. Sign-off also plants ``tests/faults/ring_kind.patch`` in a copy of the project, which makes the deck look for a ptap1 ring around every transistor, and the tests above must fail on it.
