Hardening deck
==============

Our hardening rules sit beside the kit's rules inside the kit's RadHard marker. They keep every transistor in a tie ring of its own and close to a contacted tie, and they keep the redundant copies of a TMR cell apart. The deck is the Python package ``gorse.hardening``, run as ``python -m gorse.hardening``, and checks all four rules with KLayout's Python module on the top cell of each GDS it is given. The statements and limits live in ``gorse/hardening/rules.py``, and the deck reads its limits from there.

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

The deck takes the library cells from a folder and any further GDS files as arguments. ``--cells FOLDER`` checks ``FOLDER/NAME.gds`` for every cell in ``gorse.cells.NAMES``, in that order, and the files given as arguments are checked after the cells. The deck prints the figures of each file after a line that names the file and what was found in it. Sign-off's ``hardening`` bench runs::

    $ build/venv/bin/python -m gorse.hardening --netlist "$SIGNOFF_NETLIST" --report "$SIGNOFF_DIR/hardening.lyrdb" \
        --cells build/gds --def build/block/results/gorse/regbank16/base/6_final.def \
        build/block/results/gorse/regbank16/base/6_final.gds

Before it became a package, the deck was a script that took every file as an argument, and the examples below were printed by that script at the commits they name. On the cells and the routed bank in ``build/`` when the deck was moved, the package printed the same lines as the script and wrote the same report database, apart from the report's generator field. For one cell, at 26214a6::

    $ build/venv/bin/python -m gorse.hardening --report build/hardening.lyrdb build/gds/gorse_inv_1.gds
    build/gds/gorse_inv_1.gds: top cell gorse_inv_1, 2 transistors in 1 part, 10 contacted tie contacts
    unguarded_devices = 0
    tie_distance_um = 2.9565
    copy spacing not measured, no sensitive diffusions of two copies or branches to compare
    shared_wells = 0

Every line of the form ``name = number`` is a figure, so that sign-off can judge each value printed under a name. ``copy_spacing_um`` is printed only for a layout that has two copies or branches to compare, and a plain line without ``=`` stands in its place otherwise. The other three figures are printed for every layout.

A routed block is checked together with its DEF, which gives the instance names that the GDS lacks. On the bank that ``bash .ci/run`` routed at e208dcf it prints::

    $ build/venv/bin/python -m gorse.hardening --def build/block/results/gorse/regbank16/base/6_final.def \
        build/block/results/gorse/regbank16/base/6_final.gds
    build/block/results/gorse/regbank16/base/6_final.gds: top cell regbank16, 1648 transistors in 87 parts, 3814 contacted tie contacts, 48 redundant copies and 16 voters in 16 cells, 21 instances named in 6_final.def on branches 0, 1, 2
    unguarded_devices = 0
    tie_distance_um = 2.9565
    copy_spacing_um = 5.3800
    shared_wells = 0

``--def`` may be given more than once. Each DEF applies to the GDS whose top cell has the DEF's ``DESIGN`` name.

``--report`` writes a KLayout report database for the whole run, with one cell for each file. Its category HR1 holds the gate of each unguarded transistor with the reason, and HR2 holds the Activ that lies beyond the limit. Two sub-categories of HR2 help to find the figure in the layout: ``farthest`` marks where the tie distance was measured, and ``stranded`` holds tie contacts whose Metal1 does not reach their rail. HR3 holds, for each judged pair of parts closer than the limit, the edge pair where they come closest and the two part names, and its sub-category ``closest`` marks the pair that gave the figure. HR4 holds each shared NWell with the parts that share it.

``--netlist FILE`` compares the number of transistors in each layout with the subcircuit of the same name in a SPICE netlist, including the subcircuits it places, and fails on a difference. A layout without a subcircuit of its name is noted and not compared. This lets a sign-off command bench read the extracted netlist that it is handed, and it shows that the deck sees the same transistors as LVS.

The following figures were printed by sign-off's ``hardening`` bench in ``bash .ci/run`` at 26214a6, which runs the deck with ``--def`` on the eleven cells and the routed bank. ``gorse_tmrdfrq_1`` is the only cell with copies, so it is the only one that prints ``copy_spacing_um``.

.. list-table::
   :header-rows: 1

   * - layout
     - transistors
     - parts
     - ``unguarded_devices``
     - ``tie_distance_um``
     - ``copy_spacing_um``
     - ``shared_wells``
   * - ``gorse_inv_1``
     - 2
     - 1
     - 0
     - 2.9565
     - not printed
     - 0
   * - ``gorse_maj3_1``
     - 12
     - 1
     - 0
     - 2.9565
     - not printed
     - 0
   * - ``gorse_cel2_1``
     - 12
     - 1
     - 0
     - 2.9565
     - not printed
     - 0
   * - ``gorse_dfrq_1``
     - 28
     - 1
     - 0
     - 2.9565
     - not printed
     - 0
   * - ``gorse_tmrdfrq_1``
     - 96
     - 4
     - 0
     - 2.9565
     - 5.3800
     - 0
   * - ``gorse_tap_1``
     - 0
     - 0
     - 0
     - 1.3902
     - not printed
     - 0
   * - ``gorse_fill_1``, ``_2``, ``_4``, ``_8``
     - 0
     - 0
     - 0
     - 2.9565
     - not printed
     - 0
   * - ``gorse_wellbreak_9``
     - 0
     - 0
     - 0
     - 2.1625
     - not printed
     - 0
   * - ``regbank16``
     - 1648
     - 87
     - 0
     - 2.9565
     - 5.3800
     - 0

In ``gorse_tmrdfrq_1`` the least spacing is that of cores 1 and 2, which the TMR flip-flop document works out by hand (Layout), and ``tests/test_hardening.py`` holds the figure to the same calculation from the generator's coordinates.

The bank passes both rules. Its least spacing is that of cores 1 and 2 inside each bit, and no NWell holds PMOS of two branches or of a bit's core and another copy. Its branches sit in row 0, separated by ``gorse_wellbreak_9``, with a fill row between them and the bits (see the register bank document). In ``bash .ci/run`` at cdabcd9, where the placer still placed the branches, the ``hardening`` bench found ``strobe2_hi`` of branch 2 beside ``voter1``, 1.02 µm apart, and two shared wells.

In a single cell the farthest point is the outer corner of the ntap side bar on the middle bar, at (-0.15, 3.46). The nearest contact is the first one in the VDD tie, whose near corner is at (0.16, 6.40), which gives the 2.956 of the row template document (Tap policy). In the bank, neighbours and taps cover those corners, and the farthest points lie on the lower edge of the ntap middle bars, halfway between two VDD tie contacts.

Devices, ties and rings
-----------------------

All layers are taken flat from the top cell with the kit's layer numbers in ``gorse/layers.py``. A transistor is a piece of GatPoly over Activ. We count every such piece, not only those in ThickGateOx, so that a thin-oxide transistor can never pass for a tie. A transistor is PMOS when its gate overlaps NWell and NMOS otherwise.

Merged Activ that carries no gate is tie Activ. Tie Activ outside NWell and inside pSD is ptap1, and tie Activ inside NWell and outside pSD is ntap1. Any other tie Activ (N+ in the substrate, P+ in a well) is no tie of either kind, although HR2 still measures it.

A ring is a hole in a merged polygon of ptap1 or ntap1. Rings of abutted cells merge into one polygon with a hole for each cell, which is how neighbouring rings share a bar. A ring with a gap has no hole, so it guards nothing.

A transistor is guarded when the whole Activ that carries its gate lies inside a ring of its own kind, and the innermost such ring holds no gate of another part (see below). Otherwise it counts once in ``unguarded_devices``. An outer ring around the rings of two parts is allowed, but a part whose own devices lie in that outer ring shares it with the other.

Parts
-----

A part is a subcell instance that holds GatPoly, and a transistor belongs to the innermost part above it. The top cell's own shapes form one more part. One exception keeps a plain cell whole: ``CellDrawing.write`` turns each PCell variant into a static cell named ``CELL_stackN``, ``CELL_ringN`` or ``CELL_tap_rowN``, and a subcell whose name is its parent's name followed by ``_`` and one of our PCell names with a number belongs to its parent.

.. list-table::
   :header-rows: 1

   * - layout
     - parts
   * - a library cell
     - one, the cell itself
   * - a placed block
     - one for each placed cell that holds transistors (taps and fills hold none)
   * - a TMR cell
     - one for each core, one for the voter, and one for any transistors drawn in the cell itself

HR1 wants a ring for every part, so a TMR cell needs no name rule for its cores, only subcells.

Contacted ties
--------------

The rails are the merged Metal1 shapes under a text ``VDD`` or ``VSS`` on Metal1's text or pin layer. A contacted tie is a Cont inside ptap1 whose Metal1 is the VSS rail, or a Cont inside ntap1 whose Metal1 is the VDD rail, where the Metal1 must overlap the Cont. Only Metal1 counts, because in our cells every ring contact reaches its rail on Metal1, so a path through Via1 and Metal2 leaves the contact stranded. In a placed block the block's own Metal1 is merged with the cells' Metal1, so the follow-pins join rails as well. The router never joins a tie's Metal1, because the LEF has no pin on it.

Tie distance
------------

HR2 is measured over P+ and N+ Activ, which is every Activ outside GatPoly, ties included, and the distance is Euclidean to the nearest edge of a contacted tie contact. The deck searches for the least radius at which the contacts, each grown by that radius, cover all of that Activ. A contact is grown by a polygon inscribed in the circle, so the grown shape falls a little short of the circle and the figure can only come out high. The search works on a copy of the layout on a 0.1 nm grid and closes in with a 16-sided polygon first and a 256-sided one after. On the tie-distance cases of ``tests/test_hardening.py``, the deck at 26214a6 prints up to 0.0002 µm above the drawn distance.

Each step only has to look at what the previous step left uncovered, because a larger radius covers all that a smaller one did. This is what keeps the routed bank to seconds.

Copies, voters and branches
---------------------------

HR3 and HR4 protect the redundancy of a TMR design. One strike must upset one copy only, so that the voters can outvote it. They need to know which parts are copies of each other, and they find it from the hierarchy.

In any cell, at any depth, the parts are its GatPoly-holding subcell instances other than its own PCell statics. When one child cell is placed twice or more in a cell, those placements are the cell's redundant copies. They are numbered 0, 1, 2 and so on in the cell's own coordinates, by the left edge of the placed child and then by its bottom edge. A part placed once in a cell that has copies is that cell's voter, and so are the transistors drawn in the cell itself. A cell without a repeated child has no copies, and a cell that repeats two different children stops the check, because the deck cannot tell which of them are the copies.

``gorse_tmrdfrq_1`` places ``gorse_tmrdfrq_1_core`` three times and ``gorse_tmrdfrq_1_voter`` once. Its cores are copies 0, 1 and 2 from left to right, which is also the index of the reset pin ``RESET_Bk`` of each core, and the voter is its voter.

A routed block repeats the same library cells many times, so copies are no use there. The routed GDS carries no instance names, and ``--def`` takes them from the DEF of the block. Each top-level instance that holds a prBoundary or GatPoly is matched to the DEF component of the same master whose location is the lower-left corner of the instance's placed prBoundary, exactly in DBU, and whose orientation matches. The DEF orientations are those of KLayout's own DEF reader (``N`` r0, ``S`` r180, ``FN`` m90, ``FS`` m0, ``W`` r90, ``E`` r270, ``FW`` m45, ``FE`` m135). Every such instance must match exactly one component, and every placed component with a ``gorse_`` master must match one instance. Vias and other cells without prBoundary or GatPoly are not matched.

The name of the matched component gives the instance's branch through ``gorse.block.branches.branch``. In the register bank, ``strobeK_*``, ``resetK_*`` and ``voterK`` are branch K, as in ``strobe0_inv0``, ``reset2_inv1`` or ``voter1``. Every other instance (``strobe_join``, ``written_reg``, fills, taps and buffers that the flow inserted) is on no branch. Below the top level, the copy rule above still applies, so a TMR bit placed in the bank keeps its cores as copies.

Which pairs are judged
----------------------

At each level above it, a part may hold a role, which is a copy index, a branch index or voter, within a scope. The scope of a copy or a voter is the placed instance of the cell whose copies it belongs to, and the scope of a branch is the block. Two parts are judged against each other when

* they hold different copy or branch indices in the same scope, or
* one is a block branch and the other is not on a branch, but lies in a copy with another index.

So branch 0 of the bank must keep away from branch 1, and reset tree 0 must also keep away from core 1 of any TMR bit, because core 1 and reset tree 0 each carry a different one of the three votes. Core 0 of one bit and core 1 of another bit are not judged, because the two bits vote separately. For HR4, a voter is also judged against every copy of its own scope, because a well strike that reaches both can upset a copy and the vote together.

Copy spacing
------------

HR3 is measured between sensitive diffusions. The source and drain pieces of a transistor are its device Activ less GatPoly. A piece is on a rail when one of its Cont overlaps the Metal1 that carries the ``VDD`` or ``VSS`` label, found as for the ties, and every other piece is sensitive, uncontacted series nodes included. A piece belongs to the parts whose gates touch it.

``copy_spacing_um`` is the least Euclidean distance, edge to edge, between sensitive pieces of two judged parts. Pieces that touch or overlap are 0 apart. The deck takes the pairs of parts in the order of the gap between the bounding boxes of their pieces, which the true distance can never undercut, and stops once that gap reaches both the limit and the least distance found. It runs KLayout's separation check with the Euclidean metric on the 0.1 nm grid and computes the distance of each edge pair itself, so the figure is exact to the grid. No search radius applies, so a layout whose judged parts are all far apart still gets its true figure.

Shared wells
------------

HR4 is counted on the merged NWell of the whole layout. A PMOS belongs to a well when its gate overlaps it, and ``shared_wells`` is the number of wells that hold PMOS of two judged parts (voters included). In a single cell this catches two cores or a core and the voter in one well. In the routed block, the wells of abutted cells merge, which is where a cell is checked once it is placed.

Faults
------

The deck exits non-zero, with one line on stderr that names the file and the fault, in these cases:

* no GDS file is given, a file is missing, or it is not a readable GDS with one top cell
* ``--cells`` names a folder that does not exist, or one that lacks the GDS of a library cell
* the top cell holds no Activ
* no Metal1 shape carries a ``VDD`` label, or none carries a ``VSS`` label
* the layout has Activ but no contacted tie, so HR2 has no figure (a fill cell with ties only passes)
* a cell places two different children twice or more, so its copies are ambiguous (a routed block checked without ``--def`` ends here, after its HR1 and HR2 figures)
* a DEF is missing or holds a line that ``gorse.lefdef.read_def`` cannot read, two DEFs have the same ``DESIGN``, or a DEF's ``DESIGN`` is the top cell of no GDS given
* a top-level instance matches no component or more than one, an instance without prBoundary holds GatPoly, or a placed ``gorse_`` component matches no instance
* ``--netlist`` is given and a transistor count differs, the netlist holds no subcircuit, or it is truncated (a subcircuit without ``.ends``, or a last device line cut short)
* a netlist line names a model that is neither a MOS model nor one of its subcircuits, gives a device the wrong number of nodes, or closes a subcircuit that was never opened
* the report database cannot be written

The other files of the run are still checked and printed, so one bad file does not hide the rest.

What the deck leaves out
------------------------

The deck checks the whole top cell rather than only the RadHard marker, which every gorse cell draws over its whole outline. It checks nothing that the kit's DRC or LVS checks, such as spacings, enclosures, the latch-up distance LU.a, or which net a tie is on. For HR3 a rail is found on Metal1 only, so a source that reaches its rail through Via1 and Metal2 is taken as sensitive, which can only make ``copy_spacing_um`` smaller.

Code
----

Reading, judging and reporting are kept apart, so that each rule is one function of the shapes it needs.

.. list-table::
   :header-rows: 1

   * - module of ``gorse.hardening``
     - contents
   * - ``layout``
     - reads a GDS onto the 0.1 nm grid and finds its transistors, ties, rings, rail contacts and sensitive diffusions
   * - ``hierarchy``
     - finds the parts with their copy, voter and branch roles, and decides which pairs are judged
   * - ``designs``
     - reads the DEFs and matches their components to the top-level instances
   * - ``netlist``
     - counts the transistors of each subcircuit of the netlist
   * - ``checks``
     - ``guard_rings`` (HR1), ``tie_distance`` (HR2), ``copy_spacing`` (HR3) and ``shared_wells`` (HR4)
   * - ``deck``
     - runs the reading and the four rules on one layout
   * - ``report``
     - the printed lines and the report database
   * - ``rules``
     - the statements and limits of HR1 to HR4

Tests
-----

``tests/test_hardening.py`` draws its layouts at test time with ``tests/cases/hardening/draw.py`` into pytest's temporary folder, so that no GDS is committed, and calls the deck's command line in the test process on them. It runs ``python -m gorse.hardening`` as a process of its own on the layouts that ``make`` builds. The netlists and DEFs that it reads are in ``tests/cases/hardening``. Distances are in micrometres.

.. list-table::
   :header-rows: 1

   * - case
     - what it draws
     - what must happen
   * - ``test_nmos_is_guarded_only_inside_its_ring``
     - an NMOS 0.01 inside and 0.01 outside its ptap1 ring
     - 0 unguarded inside, 1 outside
   * - ``test_ring_with_a_gap_does_not_guard``
     - an NMOS in a ptap1 ring with a gap
     - 1 unguarded
   * - ``test_ring_of_the_wrong_kind_does_not_guard``
     - an NMOS in an ntap1 ring, a PMOS in a ptap1 ring
     - 1 unguarded
   * - ``test_ring_without_its_select_or_well_does_not_guard``
     - a ptap1 ring without pSD, an ntap1 ring without NWell
     - 1 unguarded
   * - ``test_pmos_in_ntap_ring_is_guarded``
     - a PMOS in an ntap1 ring
     - 0 unguarded
   * - ``test_copies_need_rings_of_their_own``
     - two parts in one ring, in neighbouring rings and in nested rings, and two PCell statics of the top cell in one ring
     - 2 unguarded in the shared ring, 0 otherwise
   * - ``test_report_lists_unguarded_devices``
     - two parts in one ring
     - two HR1 items in the report
   * - ``test_tie_distance_is_reported_only_past_the_limit``
     - Activ 2.99 and 3.01 from a tie contact
     - the drawn distance within 0.005, and an HR2 item only for 3.01
   * - ``test_larger_of_two_tie_distances_is_taken_in_either_order``
     - arms of 2.50 and 2.80 on either side of a contact, in both orders
     - 2.80
   * - ``test_tie_distance_of_a_cell_matches_hand_calculation``
     - ``gorse_inv_1`` and ``gorse_fill_1`` from their generators
     - the hand calculation above within 0.005
   * - ``test_copy_spacing_is_reported_only_under_the_limit``
     - two copies 4.99 and 5.01 apart
     - the drawn spacing within 0.001, and an HR3 item only for 4.99
   * - ``test_least_of_three_copy_spacings_is_taken_in_either_order``
     - three copies with gaps of 5.5 and 6.5, in both orders
     - 5.5
   * - ``test_nearest_copies_need_not_have_the_nearest_boxes``
     - copies whose nearest bounding boxes are not their nearest diffusions
     - 2.3 or 5.1, the true least distance
   * - ``test_report_names_the_nearest_copies``
     - three copies with gaps of 6.5 and 4.5
     - an HR3 item that names cores 1 and 2, 4.5000 um apart
   * - ``test_diffusion_on_a_rail_is_not_sensitive``
     - an NMOS or PMOS source/drain contacted to its rail, on a floating pad, or uncontacted
     - only the one on its rail is left out
   * - ``test_touching_copies_are_0_apart``
     - copies that abut, overlap or meet at a corner, in both orders
     - 0, with one HR3 item that marks the shared diffusion
   * - ``test_copies_1_nm_apart_do_not_touch``
     - copies 1 nm apart, in both orders
     - 0.001
   * - ``test_wells_shared_by_copies_or_a_voter_are_counted``
     - two copies in one NWell and in wells of their own, a voter in a copy's well and in its own
     - 1 shared well naming both holders, or 0
   * - ``test_plain_cell_has_no_copies``
     - two different subcells in one NWell
     - no ``copy_spacing_um`` and 0 shared wells
   * - ``test_two_repeated_subcells_cannot_be_told_apart``
     - a cell that places two different subcells twice each
     - fails as ambiguous, after its HR1 and HR2 figures
   * - ``test_pairs_are_judged_alike_in_both_orders``
     - no layout, 14 pairs of roles
     - the same answer in both orders
   * - ``test_branch_is_read_from_the_instance_name``
     - names with and without an index, and two-digit indices
     - the branch index, or none
   * - ``test_every_instance_of_the_bank_source_has_its_branch``
     - every instance of ``block/regbank16/regbank16.v``
     - ``strobeK``, ``resetK`` and ``voterK`` on branch K, the rest on none
   * - ``test_branches_are_taken_from_the_def``
     - ``draw.bank`` with two abutted branches of different and of the same index, and a branch beside a core of another and of its own index
     - 2.4, 4.8, 3.0 and 4.8 apart, with 1, 0, 1 and 0 shared wells
   * - ``test_def_that_does_not_fit_fails``
     - DEFs with a component 1 DBU off, a wrong orientation, a component without an instance, a garbled line and another ``DESIGN``
     - fails, naming the DEF
   * - ``test_missing_def_fails``, ``test_two_defs_of_one_design_fail``
     - a missing DEF, and two DEFs of one ``DESIGN``
     - fails, naming the DEF
   * - ``test_routed_bank_passes_with_its_def``
     - the routed bank from ``make block``
     - passes all four rules, with branches 0, 1 and 2
   * - ``test_cells_are_checked_in_library_order_before_further_files``
     - a folder with a passing layout under every cell name, and one more file
     - the cells in library order, then the file
   * - ``test_folder_without_a_cell_fails_naming_it``
     - the same folder without the first cell, the TMR cell or the last cell
     - fails with one line that names the missing GDS, and the other cells are still printed
   * - ``test_missing_cell_folder_fails``
     - no folder
     - fails with one line, and prints nothing
   * - ``test_every_built_cell_passes``
     - ``--cells build/gds``
     - every cell passes all four rules, and the test fails when a cell's GDS is missing
   * - ``test_tmr_cores_keep_hr3_apart``
     - the built ``gorse_tmrdfrq_1``
     - the hand calculation from the generator within 0.001, at least 5.0
   * - ``test_tmr_cores_and_voter_share_no_well``
     - the built ``gorse_tmrdfrq_1``
     - 0 shared wells
   * - ``test_transistor_count_must_match_the_netlist``
     - one NMOS against netlists of one and of two transistors
     - passes on one, fails on two
   * - ``test_transistor_count_sums_subcircuits``, ``test_continued_lines_are_joined``
     - netlists with a subcircuit placed in another, and with ``+`` lines
     - the count matches
   * - ``test_netlist_without_subcircuit_fails``
     - a netlist without ``.subckt``
     - fails, naming the netlist
   * - ``test_truncated_netlist_fails``
     - netlists without ``.ends``, cut in a device line, in a model name and before the next ``.subckt``
     - fails, naming the netlist and any line cut short, and prints nothing
   * - ``test_device_line_that_cannot_be_counted_fails``
     - an unknown model, a MOS with three nodes, a subcircuit given too few nodes and a stray ``.ends``
     - fails, naming the line
   * - ``test_missing_file_fails``, ``test_garbled_gds_fails``, ``test_truncated_gds_fails``
     - a missing, a garbled and a truncated GDS
     - fails, naming the file
   * - ``test_one_bad_file_among_good_ones_fails``
     - a good file and a missing one
     - fails, and still prints the good one
   * - ``test_empty_file_list_fails``
     - no file
     - fails with one line
   * - ``test_missing_rail_label_fails``
     - ties without a ``VDD`` or without a ``VSS`` label
     - fails
   * - ``test_transistors_without_ties_fail``, ``test_ties_whose_contacts_reach_no_rail_fail``
     - transistors without a tie, and a ring whose contacts reach no rail
     - fails
   * - ``test_ties_alone_pass``
     - a ring with no transistor
     - passes
   * - ``test_unwritable_report_fails``
     - a report in a missing folder
     - fails, naming the report

Sign-off runs the deck as the ``hardening`` bench of ``signoff/gorse.toml`` on every library cell and on the routed bank, and judges the rows ``unguarded_devices``, ``tie_distance``, ``copy_spacing`` and ``shared_wells`` on every value printed. Sign-off also plants ``tests/faults/ring_kind.patch`` in a copy of the project, which makes the deck look for a ptap1 ring around every transistor, and ``test_pmos_in_ntap_ring_is_guarded`` must fail on it. Two more faults change ``gorse_tmrdfrq_1`` itself (see the TMR flip-flop document, Sign-off and checks). ``copy_spacing.patch`` moves core 2 one site towards core 1, and ``shared_wells.patch`` draws NWell across the gap between them. Sign-off rebuilds the cell's GDS in the copy. The two tests of the built TMR cell fail on them as well. Each fault is a ``[[fault]]`` entry whose ``fails`` is the spec row, so sign-off runs the ``hardening`` bench on the copy and the row must fail.
