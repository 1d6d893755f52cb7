Row template
============

Every gorse row cell is 7.56 µm high and a whole number of sites wide. The site ``gorse_site`` is 0.48 by 7.56 with SYMMETRY Y, and rows are flipped in the usual way, so neighbouring rows share a rail. All numbers below are in micrometres. The values live once in ``gorse/template.py``, the kit rule values that they rest on in ``gorse/kit_rules.py``, and rule sections refer to the SG13G2 Layout Rules. Our own hardening rules HR1 to HR4 apply inside the kit's RadHard marker, and their statements and limits live in ``gorse/hardening/rules.py``. The stack-up checks and the hardening deck ``python -m gorse.hardening`` (see the hardening deck document) read HR2 from there.

Design
------

A cell has two tie rings stacked on top of each other. The ptap1 ring encloses the NMOS band, and its bottom run is the tie row under the VSS rail. The ntap1 ring encloses the PMOS band inside the NWell, and its top run is the VDD tie bar, which a solid Metal1 strap joins to the VDD rail. The vertical runs of both rings are centred on the cell edges, so two abutted cells share their side bars. Only the tie row and the VDD tie bar carry contacts. The middle bars and side bars have no Metal1, so signals can cross them.

A gate never crosses from the N band to the P band, because it would form a transistor on the middle bars. Every input therefore has a gate contact in each band, and the two are joined on Metal1 across the middle bars.

The whole cell lies in ThickGateOx, which runs from 0.27 below the VSS tie row up to the VDD edge. The NWell stops 0.31 inside the VDD edge, so two flipped rows never share an NWell. We do not draw DigiBnd, because its relaxed well rules would trade latch-up margin for height.

Vertical stack
--------------

The y values are measured from the centre of the VSS rail.

.. list-table::
   :header-rows: 1

   * - y
     - feature
     - rule that sets it (section)
   * - -0.42
     - ThickGateOx lower edge
     - TGO.a 0.27 past the tie row (5.7)
   * - -0.15 to 0.15
     - ptap tie row under the VSS rail, contacted, and the VSS rail on Metal1
     - Cnt.c 0.07 (5.14)
   * - 0.58 to 1.48
     - NMOS Activ band, the widest NMOS finger is 0.90
     - pSD.j1 0.40 from the tie row's pSD, which encloses it by pSD.c1 0.03 (5.10)
   * - 1.62 to 1.78
     - N gate contacts on poly pads from 1.55 to 1.85
     - Cnt.e 0.14, Cnt.d 0.07 (5.14)
   * - 1.92 to 2.22
     - ptap middle bar, no contacts
     - Gat.d 0.07 (5.8), pSD.j1 (5.10)
   * - 2.84
     - NWell lower edge
     - NW.f1 0.62 (5.1)
   * - 3.46 to 3.76
     - ntap middle bar, no contacts
     - NW.e1 0.62 (5.1)
   * - 3.80 to 6.30
     - pSD of the PMOS band
     - pSD.i1 0.40, pSD.d1 0.03 (5.10)
   * - 3.90 to 4.06
     - P gate contacts on poly pads from 3.83 to 4.13
     - Gat.d, Cnt.e
   * - 4.20 to 5.90
     - PMOS Activ band, the widest PMOS finger is 1.70
     - Cnt.e, pSD.i1
   * - 6.33 to 6.63
     - VDD tie bar, contacted, with Metal1 from 6.33 up to the VDD rail
     - pSD.d1, Cnt.g1 0.09 (5.14)
   * - 7.25
     - NWell upper edge
     - NW.e1
   * - 7.56
     - VDD rail, 0.30 wide, over a 0.62 gap to the next row's NWell
     - NW.b 0.62 (5.1)

Both rails are 0.30 wide, so M1.b (0.18, section 5.16) and not M1.e applies next to them. Channel lengths are 0.45 for NMOS (Gat.a3) and 0.40 for PMOS (Gat.a4, section 5.8), longer only where a keeper must be weak.

Sides
-----

The side numbers are measured inwards from the cell edge, and a negative number lies in the neighbour.

.. list-table::
   :header-rows: 1

   * - x
     - feature
     - rule that sets it
   * - -0.77
     - NWell side edge
     - NW.e1 past the ntap side bar
   * - -0.42
     - ThickGateOx side edge
     - TGO.a past the side bar
   * - -0.15 to 0.15
     - side bars of both rings, shared with the neighbour
     -
   * - 0.18
     - PMOS pSD side edge
     - pSD.d1 from the ntap side bar, and pSD.b 0.31 to the neighbour's pSD
   * - 0.36
     - nearest device Activ
     - Act.b 0.21 (5.5) from the side bar, pSD.c 0.18 inside the pSD
   * - 0.58
     - nearest gate
     - pSD.i1 inside the PMOS pSD, pSD.j1 from the ptap side bar's pSD

In a one-site cell the side bars of its two neighbours would stand 0.18 apart, which breaks Act.b. ``gorse_tap_1`` and ``gorse_fill_1`` therefore fill their ring area with solid tie Activ instead of a ring.

Tap policy
----------

Every row cell ties its own wells through its rings (HR1), and no P+ or N+ Activ lies farther than 3.0 from a contact, ring Activ included. The 3.0 is the limit of our rule HR2 in ``gorse/hardening/rules.py``, far inside the kit's latch-up distance of 20 (LU.a, section 7.2). Ring contacts sit on the site centres, 0.48 apart, so the first contact of a run is 0.01 inside the ring hole. The farthest ring point is the outer corner of the ntap middle bar, 2.94 below and 0.31 beside the nearest VDD tie contact, which gives 2.956. The hardening deck measures the same distance on every built cell.

``gorse_tap_1`` is a cell of ties only, and it also contacts both middle bars, with a strap to each rail on the site centre. The register bank places it at both ends of every row, and sign-off places it beside each cell it checks. The FILL cells carry the rings, the NWell and ThickGateOx across their width, so a row stays continuous.

A cell may also split its NWell into spans, each with its own ntap1 ring, as ``gorse_tmrdfrq_1`` does for its cores and its voter. The ptap1 rings then run from each span edge to the next, so the VSS tie row stays whole. Two spans stand at least 2.16 apart, which is 0.77 of NWell past each span's side bars and NW.b between them. A span that stops inside the cell stops at least 2.16 from the cell edge, because a neighbour's NWell reaches 0.77 into the cell. ``CellDrawing.frame`` refuses spans that break either distance.

Checks of the template
----------------------

``gorse/stackup.py`` derives every enclosure and spacing above from ``gorse/template.py``, ``gorse/kit_rules.py`` and, for the tie distance, ``gorse/hardening/rules.py``, and ``python3 -m gorse.stackup`` prints them. ``tests/test_template.py`` compares each measure on the template with a value worked out by hand from the numbers above (for example 0.42 - 0.08 - 0.15 = 0.19 from the VSS rail to the first Metal1 track), so a formula that gives a wrong value on the template fails. It also passes the template, passes a case moved exactly to each limit, and fails a case moved 0.01 past it, one number at a time.

Metal1 tracks
-------------

Horizontal Metal1 tracks are 0.42 apart from y = 0. We call a track whole when a minimum-width wire on it keeps M1.b from every band where a cell may draw Metal1 (the device bands and the gate contacts), partial when it is free only where the cell draws nothing there, and blocked when it lies on or within spacing of the rails or the VDD strap. The strap and the rail together are 1.38 wide, so M1.e (0.22) applies next to them. The table is the output of ``python3 -m gorse.stackup`` at 1c4d436, which prints the same at 6b8a4e0.

.. list-table::
   :header-rows: 1

   * - state
     - tracks (y)
     - count
   * - rail
     - 0.00, 7.56
     - 2
   * - whole
     - 2.10, 2.52, 2.94, 3.36
     - 4
   * - partial
     - 0.42 to 1.26 over the NMOS band, 1.68 and 3.78 at the gate contacts, 4.20 to 5.88 over the PMOS band
     - 10
   * - blocked
     - 6.30, 6.72, 7.14
     - 3

Our first estimate was about six whole tracks. We count four, because the two other tracks near the middle bars (1.68 and 3.78) cross the gate contact rows.

Vertical Metal2 tracks are 0.48 apart from x = 0.24, on the site centres. Every pin is drawn on Metal1 so that a Metal2 track crosses it, with one exception. D and CLK of ``gorse_tmrdfrq_1`` must cross a core or the voter, so they are Metal2 spines that cross the Metal2 tracks, and the router lands a Via2 on them (see the TMR flip-flop document).

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - contents
   * - ``gorse_inv_1``
     - 5
     - one NMOS W 0.90 L 0.45 and one PMOS W 1.70 L 0.40
   * - ``gorse_maj3_1``
     - 13
     - a mirror majority gate of five NMOS W 0.90 and five PMOS W 1.60 on an internal node, then an inverter like ``gorse_inv_1``
   * - ``gorse_cel2_1``
     - 13
     - a static C-element of six NMOS W 0.90 and six PMOS W 1.65, whose keeper halves are gated by A and B
   * - ``gorse_dfrq_1``
     - 30
     - a transmission-gate D flip-flop with active-low reset, 14 NMOS W 0.90 and 14 PMOS W 1.65
   * - ``gorse_tmrdfrq_1``
     - 132
     - three ``gorse_dfrq_1`` cores and a ``gorse_maj3_1`` voter, each in rings and an NWell of its own
   * - ``gorse_tap_1``
     - 1
     - solid ties with all four bars contacted
   * - ``gorse_fill_1``
     - 1
     - solid ties, contacted only under the rails
   * - ``gorse_fill_2``, ``_4``, ``_8``
     - 2, 4, 8
     - both rings, with the NWell and ThickGateOx across the width, and no devices
   * - ``gorse_wellbreak_9``
     - 9
     - a ptap1 ring, the rails and ThickGateOx, with no NWell, so that it breaks a row's well between redundant branches

The inverter uses the full height of both device bands with one finger each. That costs no area, because the width of the cell is set by its gates, contacts and keep-outs and not by W, and it gives the output node more charge to upset. Its P to N width ratio of 1.9 is meant to offset the lower hole mobility, and characterisation will show how well rise and fall balance. We chose five sites so that both gates sit on the Metal2 track at x = 1.20, which crosses pin A, and the output strap on the track at x = 1.68, which crosses pin Y. A four-site inverter has not been tried.

In ``gorse_maj3_1`` the voter's PMOS are 1.60 wide rather than 1.70, which leaves room for a Metal1 run along the top of the PMOS band that joins its two A gates. Every input is joined on Metal1 alone. Magic writes a pin's top layer only, so an input joined on Metal2 would reach the LEF without its Metal1, and ``tests/test_cells.py`` fails on such a pin.
