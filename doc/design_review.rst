Design review
=============

Before the first cells were drawn, three reviewers who had no part in the design read it with the requirements and worked concrete cases through it. One took ordinary operation, one limits, errors and mode changes, and one the budgets. A second, a third and a fourth reading followed, the third after the first bank was routed and the fourth after the bank of TMR bits. We keep each finding here with the case that showed it, what we changed, and the test or run that covers it. Where that test does not exist yet, the last column names the part of the library that will bring it, and ``signoff/pending`` holds a row for that part.

A case is serious when, as written, it ends in wrong register contents, in a check that passes a faulty part, or in a build or CI run that cannot pass. It is moderate when it makes a figure or a rule misleading but loses no data by itself.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Tie rows centred on the rails stick out 0.15 past the outline, so ThickGateOx 0.27 past the outline enclosed them by 0.12 (TGO.a asks 0.27), and every lone cell failed DRC.
     - ThickGateOx runs to y = -0.42. The VDD edge has no tie row (R2).
     - ``tests/test_template.py`` (TGO.a rows and their 0.01-short cases), and sign-off's ``drc`` on every cell alone.
   * - R2
     - serious
     - The flipped row above ran its NWell 0.62 past the shared VDD rail into a TMR cell, so all three copies shared one well once placed.
     - Every cell keeps its NWell 0.31 inside the VDD edge. The VDD tie bar moved inside the cell at 6.33 to 6.63, and the row stays 7.56 high.
     - The NW.b and NW.e1 rows of ``tests/test_template.py``. The ``hardening`` bench runs HR4 on every cell and on the routed bank, and ``gorse_tmrdfrq_1`` gives ``shared_wells = 0`` with a well for each core and for its voter. The planted ``shared_wells`` fault joins the wells of two cores and fails the ``shared_wells`` row. The routed bank of 16 bits also gives ``shared_wells = 0``.
   * - R3
     - serious
     - One reset tree fed all three cores, so a 1 pC strike on it cleared every copy of every bit.
     - ``gorse_tmrdfrq_1`` gets one reset pin per core, legal only when equal, fed by three filters and three trees. The strike bench also hits the reset nets and D.
     - The ``seu`` bench (row ``tmr_copy_strike``) at both corners, which comes with the single-event study.
   * - R4
     - moderate
     - The design text could be read as giving the keeper-gating transistors of the static C-element in *TDTB Error Detecting Latches: Timing Violation Sensitivity Analysis and Optimization* (section 4, Figure 7) to the semi-static element of its Figure 2, which would make the comparison meaningless.
     - ``gorse_cel2w_1`` has the stacks and an ungated long-channel keeper. The static ``gorse_cel2_1`` adds four gating transistors.
     - Sign-off's ``lvs`` of ``gorse_cel2_1`` matches its 12 devices against the schematic, in which the keeper halves XMN3 and XMP3 are gated by the parallel pairs XMN4, XMN5 and XMP4, XMP5. The LVS of ``gorse_cel2w_1`` and the comparison bench come with that cell (``release:cell:gorse_cel2w_1``).
   * - R5
     - serious
     - With a free-running clock and no hold path every bit reloaded D at each edge, so the bank could not hold a configuration.
     - ``gorse_mux2_1`` feeds each bit's voted Q back while the strobe is low.
     - ``make block-sim``, a gate-level run of the bank (one write, then 100 clocks with the bus toggling). Until ``gorse_mux2_1`` exists, D comes straight from the bus and the run checks only that every bit captures the word on the bus. The run with Q unchanged comes with the multiplexer (``release:cell:gorse_mux2_1``).
   * - R6
     - serious
     - Locked rows for unbuilt parts fail from the first landing, and a bank of central cells needs FILL, so CI would end in SIGNOFF FAIL.
     - FILL and TAP are built with the first cells. Every failing locked item whose part is not built has its key in ``signoff/pending``.
     - ``signoff run signoff/gorse.toml`` ends in SIGNOFF OPEN, and ``signoff validate`` passes on the locked limits.
   * - R7
     - serious
     - A master net struck while the master is transparent never flips, so an unbracketed bisection would print about 1 pC as its critical charge.
     - Strikes in the holding phase and at 150 and 50 ps before and 50 ps after the edge. Both bounds are simulated first.
     - Unit tests of the bisection with stubs, and one critical charge against C times VDD/2, which come with the single-event study.
   * - R8
     - serious
     - The rejection window came from the fit and a coarse width grid, so it reduced to a difference of two delays.
     - The window is measured by bisection over width at full height. The fit serves only the curve comparison and needs 4 points.
     - A second, direct bisection within one step, and fit tests on 3 points and on garbled data, which come with the glitch study.
   * - R9
     - moderate
     - A patch that cuts a filter's delay line from its C-element was meant to fail our deck, which has no rule that could see a cut.
     - The fault names sign-off's LVS of ``gorse_setf4_1``, since our deck checks nothing that sign-off checks.
     - The ``filter_cut`` fault entry, which comes with ``gorse_setf4_1``.
   * - R10
     - serious
     - The planned run counts came to well over an hour on 8 cores, so CI would not close on 2.
     - The budget is in core-seconds from measured run times, with fewer, shorter and batched runs. R14 later cut it from 7,200 to 5,400.
     - ``gorse/stages.py``, whose table ``make test`` prints at every CI run, and one CI run timed on 2 cores.
   * - R11
     - moderate
     - The stack-up text and table disagreed (3.68 against 3.60), and 0.44 rails brought M1.e next to them and killed their neighbour tracks.
     - One table that sums to 7.56, with 0.30 rails.
     - The M1.b and M1.e.width rows and ``test_template_leaves_four_whole_metal1_tracks`` in ``tests/test_template.py``.
   * - R12
     - moderate
     - The kit's technology LEF gives Metal2 offset 0.0 and the installed ORFS platform other pitches, so most pins would land off-track.
     - Our own ORFS platform sets ``make_tracks`` from the template, with the core origin on a multiple of 0.48.
     - The on-track access check after routing, which comes with the register bank.

Second review
-------------

Five more cases came from reading the design and the specification. All concern parts that are not built yet, so none could be simulated on its own part. As far as reading shows, each holds for the design as written, and each has a row in ``signoff/pending`` under ``release:case:`` until the part that carries its rule is built and shows it.

.. list-table::
   :header-rows: 1
   :widths: 12 8 27 27 26

   * - case
     - severity
     - failing case
     - rule for the part
     - covered by
   * - bank branches
     - serious
     - Two buffers of different reset trees, abutted in one NWell, share one strike. Two copies of every bit clear and the hold path writes the vote into the third. The deck knows copies only as subcells of one cell, so it does not see this.
     - The bank labels each reset filter, reset buffer and strobe copy by branch and places each branch in a region of its own. The deck applies HR3 and HR4 between branches and against other branches' cores.
     - The ``hardening`` bench on the routed bank, which names the branches from the routed DEF and gives the copy spacing and shared wells that the register bank document reports. ``block/regbank16/place.tcl`` places each branch in a run of its own in row 0, between well breaks, and the fill row 1 between the branches and the bits. The planted ``copy_spacing`` and ``shared_wells`` faults fail those rows.
   * - filter strike width
     - serious
     - A 1 pC strike on a one-finger gate output makes a pulse far wider than the filters reject, so a strike on the strobe voter lets every bit capture the bus.
     - The filters reject, at tt and ss, the widest pulse that 1 pC makes at the voter, strobe and multiplexer outputs, and a bench strikes these in the closed hold loop.
     - ``make review`` for the inverter today (below). The filter windows of the glitch study and a strike bench on the hold loop come with the filters. Pending as ``release:case:filter_strike_width``.
   * - filter protection
     - serious
     - The filters look like buffers (pins A and X, X = A), so buffer removal or resizing in OpenROAD can delete or swap them and merge the three reset trees.
     - The filters are ``dont_use``, every filter, voter and reset-tree instance is ``dont_touch``, and a check of the routed netlist finds each filter and three reset trees that share no net after their filters.
     - The check of the routed netlist, which comes with the filters. Pending as ``release:case:filter_protection``.
   * - shared D injection
     - serious
     - A strike on one master node just before the edge pulls D low through the open transmission gate, and the other masters can capture it. Ideal sources on D hide this.
     - Each core has an inverter between D and its transmission gate, and the seu bench drives D, CLK and each reset pin from the gorse cell that drives it in the bank.
     - Sign-off's ``lvs`` of ``gorse_dfrq_1`` matches its 28 devices against the schematic, in which the inverter XMN3 and XMP3 turns D into d_n and only d_n reaches the master's transmission gate. The ``seu`` bench (row ``tmr_copy_strike``) that drives D from a gorse cell comes with the single-event study. Pending as ``release:case:shared_d_injection``.
   * - glitch polarity
     - serious
     - The study measures only pulses that idle low, while the bank's reset idles high, so the dangerous 1-0-1 pulse, which uses the other stack, is never measured.
     - The glitch study measures both polarities for the filters and the latch, counts a crossing of VDD/2 away from the idle level as a failure, and reports the smaller window.
     - The ``glitch`` bench (rows ``setf4_window`` and ``setf6_window``) with a test that picks the smaller of two unequal windows in both orders. Pending as ``release:case:glitch_polarity``.

The first routed bank (see the register bank document) already shows the bank branches case. In its routed DEF, ``voter0`` and ``voter1`` abut in one row and so share one NWell, and so do an inverter of reset tree 0 and one of reset tree 2. The hardening deck, which names the bank's branches from the routed DEF, flagged that bank, and the bank of 16 TMR bits now places its branches apart and passes. The same bank already marks its voters and reset inverters ``dont_touch``, which is the part of the filter protection case that the existing cells allow.

For the filter strike width we ran the one part that exists. ``make review`` strikes the extracted ``gorse_inv_1`` output with 1 pC (rise 50 ps, fall 200 ps) while it drives four inverters at tt. The results below are from that run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - deck
   * - output below VDD/2
     - 817 ps
     - ``benches/review/strike_inv_1.sp``
   * - restoring current with the output at VDD/2
     - 0.36 mA
     - ``benches/review/hold_inv_1.sp``

As a hand check, the strike current stays above 0.36 mA for 579 ps, and the node then needs time to recharge from below ground, so 817 ps is of the expected size. This is more than five times the 150 ps that the 4-stage filter is sized to reject.

Third review
------------

After the first bank was routed, one more reviewer read the requirements, the design and the built documents, and worked the changed parts through by hand: the TMR cell under HR3 and HR4, the bank's branch regions, the filters sized against 1 pC, and the budget. Every case concerns a part that is not built yet, apart from the budget, whose new lines are in ``gorse/stages.py`` now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R13
     - serious
     - Delay lines near L = 2 µm make the 4- and 6-stage filters reject about 2.9 and 4.3 ns at tt and 4.6 and 6.9 ns at ss. A glitch sweep that stops at 2 ns finds no width that switches a filter, records every height as V0 above VDD, and measures neither window.
     - Each cell's width range comes from its own simulated delay, with the top at least twice its ss delay in geometric steps, and each transient lasts at least the pulse plus twice that delay.
     - The glitch study's own tests, where a filter whose window lies above 2 ns is still measured and a range whose top is below the cell's delay fails. Pending as ``release:case:glitch_width_range``.
   * - R14
     - serious
     - A budget of 7,200 core-seconds is exactly 2 cores for an hour with no margin, while the bank runs on one thread. Both glitch polarities and the flip-flop's bisections alone would need about 9,100 core-seconds.
     - We plan to 5,400 core-seconds and count a one-thread stage twice. The cuts that the requirements allow are fixed before the studies are written (fewer heights and loads in the fit, one-shot 1 pC strikes on the TMR cell, bisection on the core only), and ``make test`` runs the bank's flow beside characterisation.
     - ``python3 -m gorse.stages``, which prints every stage against its line at each CI run (``tests/test_stages.py`` checks that the lines add up to 5,400). One CI run timed on 2 cores once the studies land is pending as ``release:case:budget_on_two_cores``.
   * - R15
     - serious
     - FILL and TAP carry the NWell across their width, so each row is one NWell from tap to tap. Two branches in one row, or a branch beside a TMR core of another index, share a well, and cells in adjacent rows sit 1.16 µm apart across VSS and 3.32 µm across VDD, both under HR3.
     - A well-break spacer cell with no NWell across its middle (at least 9 sites, so that HR3 holds across it) is placed as a fixed cell before filling, a fill-only row separates branch rows of different index, and the TMR cell breaks its own well at both ends.
     - ``gorse_wellbreak_9`` and the fixed placement of ``block/regbank16/place.tcl``, checked by the ``hardening`` bench on the routed bank (figures in the register bank document) and the planted ``shared_wells`` fault. ``gorse_tmrdfrq_1`` breaks its well at both ends (``tests/test_hardening.py`` on the built cell).
   * - R16
     - serious
     - The three cores of the TMR cell sit in one row, so D and CLK must cross a core or the voter, and no Metal1 track crosses a logic cell. The pins must join on Metal2, and both the LEF pin test and the bank's track check reject a Metal2-only pin today.
     - A Metal2-joined input pin is a deliberate exception. Its LEF pin is the Metal2 spine on its tracks, both checks accept a Metal2 pin that lies on a Metal2 track, and the routed bank shows the router reaching it.
     - ``tests/test_cells.py`` holds every LEF signal pin to a Via1 landing on Metal1 or a Via2 landing on Metal2 at a Metal2 track, with a Metal2 pin on and off the tracks. ``tests/test_block_tracks.py`` does the same for placed pins in every orientation. In the routed bank the router reaches D and CLK of ``gorse_tmrdfrq_1`` on their spines, and ``python3 -m gorse.block.tracks`` and sign-off's ``lef`` and ``routed`` checks pass.
   * - R17
     - serious
     - A reset pulse slightly wider than the 6-stage reset filter's delay clears the cores, but D returns to 0 only after reset-to-Q, the voter, the multiplexer and the D filter (about 1.2 ns more at tt). A clock edge in that gap writes the old value back into all three copies, which then agree.
     - The reset filters reject longer than the hold loop at every corner, or reset forces the bit's D to 0 while it is held. The bank's constraints state the least reset width. The fourth review withdrew the first remedy (R20).
     - A run of one bank bit with a reset pulse swept across the reset filter's threshold at tt and ss, with Q cleared in every case, which comes with the filters and the bank of TMR bits. Pending as ``release:case:reset_hold_loop``.

The same reading worked several cases that held. The bank closes at 20 MHz at ss with 6.9 ns filters (about 38 of the 50 ns period), a delay line near L = 2 µm leaves at least three times the widest 1 pC pulse, a strike on a delay line is masked by its C-element, the farthest tie point lies inside HR2 (row template document, Tap policy), and a strike on one reset net clears one core only.

Fourth review
-------------

After the TMR cell and its bank landed, the design changed in six places: one description per cell, the hardening deck inside the package, X-pessimistic models, characterisation at half the cost, a real clock tree timed with a propagated clock, and new locked rows for the flip-flop's critical charge and for the filters' rejection and curves. One more reviewer who had no part in the design read the requirements, the design and the locked limits, and worked the changed parts through by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R18
     - serious
     - Each reset tree drives 17 RESET_B pins, far above what one ``gorse_inv_1`` may drive, so design repair would split the nets with buffers that it names itself. The deck gives a branch only to an instance named after one, so such buffers would be judged against nothing, and two trees' buffers could share one NWell behind the filters. One 1 pC strike there clears two cores of every bit.
     - The reset and strobe trees are built structurally from ``gorse_buf_2`` within their limits, and their nets and instances are ``dont_touch``. The deck gives a branch to every instance on a branch's nets and fails on one that has none.
     - The ``hardening`` bench on the routed bank and a planted patch that puts an unnamed buffer of tree 1 beside tree 0, which come with the clock and reset trees. Pending as ``release:case:branch_connectivity`` and ``release:fault:unbranched_buffer``.
   * - R19
     - serious, not taken
     - A hand estimate put the least critical charge of ``gorse_dfrq_1`` at ss near 25 to 30 fC, so the locked row of 50 fC could never pass.
     - None. The feedback devices are full width and the struck nodes carry more capacitance than the estimate took, so the row stays.
     - The ``seu`` bench and its hand check of one critical charge against the node's extracted capacitance and restoring current, which come with the single-event study. Pending as ``gorse:spec:dfrq_qcrit``.
   * - R20
     - serious
     - A reset filter can never reject longer than an odd bit's hold loop, because that loop holds a filter of the same kind. A reset pulse of about 3.5 ns at ss clears every core, and an edge shortly after writes the old word back into the odd bits. Forcing D low at the multiplexer fails the same way, because the force passes the D filter.
     - The first remedy of R17 is withdrawn. The release of each core's reset is delayed past the longest hold loop at ss, by combining the filtered reset with a delayed copy of itself, or D is forced low after the D filter.
     - The R17 run of one bank bit at tt and ss, with the reset width swept from the reset filter's reject width to beyond the hold loop and the clock edge across the gap, which comes with the filters and the multiplexer. Pending as ``release:case:reset_hold_loop``.
   * - R21
     - serious
     - The sign-off configuration lists the cells three times, and TOML cannot read the package's one list. A filter added to the library but not to the hardening command would never be opened by the deck.
     - The deck takes its cell list from the package and fails on a missing GDS. The sign-off lists are generated from the package or held equal to it by a unit test, and the TMR cell's ``legal`` line is generated from its tied pins.
     - Done in the restructuring that gave each cell one description. The sign-off lists, the ``legal`` line and the hardening bench are generated into ``signoff/gorse.cells.toml``, and ``tests/test_lists.py`` fails on a cell missing from either side, on lists out of library order and on a ``legal`` line that differs from the tied pins. The deck checks every cell of the package in a folder, and ``tests/test_hardening.py::test_folder_without_a_cell_fails_naming_it`` removes the first, the TMR and the last cell's GDS in turn.
   * - R22
     - moderate
     - Each cell's width range in the glitch study ended at twice its own ss delay, so the latch's widths and the filters' widths barely overlap. At every counted width one fitted curve is extrapolated, and ``curve_below`` could pass a filter whose threshold lies below the latch's.
     - One width grid for the three cells, from 20 ps to twice the slowest filter's ss delay. The count uses only widths where both cells have measured points, and the study fails with fewer than four of them.
     - The glitch study's test with a latch and a filter whose measured widths do not overlap, which must fail. Pending as ``release:case:glitch_common_widths``.
   * - R23
     - moderate
     - Icarus Verilog ignores ``$setup`` and ``$hold``, and the whole ``specify`` block unless run with ``-gspecify``, so the bank's gate-level run cannot show a violation and no notifier ever gives X.
     - Every gate-level run uses ``-gspecify`` and checks function and delays only. OpenSTA owns timing. The ignored timing checks are a shortcoming of the simulator, written down as such.
     - ``make block-sim`` and the model benches of ``tests/test_models.py``, all compiled with ``-gspecify``. ``test_run_without_specify_fails`` shows that the benches notice a run without it. The propagated-clock timing of the bank comes with the clock tree (``release:case:propagated_clock``).

Findings of the repairs after the third review
----------------------------------------------

A seeded draw of 25 one-line mutations over our own checking and measuring code at 6b8a4e0 (seed 61307), each run against the tests of its file, left seven real survivors, and a probe with bad inputs found one traceback and five silent successes. The models and logs below were found by building the library as a new user would. Each row names the test that now fails on the fault.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - finding
     - repair
     - covered by
   * - ``pin == clock`` turned to ``pin != clock`` in the flip-flop's Liberty writer moved the clock energy from CLK to D and RESET_B.
     - A test holds the energy to CLK alone.
     - ``tests/test_liberty.py::test_clock_alone_carries_the_clock_energy``
   * - A trailing comma after the last row of every table, which liberty-parser accepts and OpenSTA refuses.
     - Every written Liberty is read back by OpenSTA, the one written from our test results and both built ones.
     - ``test_written_liberty_of_every_cell_reads_in_opensta`` and ``test_built_liberty_reads_in_opensta`` in ``tests/test_liberty.py``, with ``test_table_with_a_trailing_comma_is_refused_by_opensta`` showing the refusal
   * - The C-element walk's sources read the level before each step instead of after it, and no test built that deck.
     - A test builds the walk deck of ``gorse_cel2_1`` and checks each source's corners.
     - ``tests/test_state_cells.py::test_walk_deck_moves_each_input_in_the_order_of_the_walk``
   * - ``low <= high`` turned to ``low < high`` made an active-high majority clear "not unate".
     - Active-high and active-low clears, single and majority, are tested for their path and release edges.
     - ``tests/test_specify.py::test_clear_edge_follows_the_sense_of_the_clear``
   * - The leakage job's core-seconds could be subtracted, since the only test asked for a total above 0.
     - A test with two stubbed decks of 1.25 and 2.5 core-seconds asks for 3.75.
     - ``tests/test_state_cells.py::test_leakage_adds_the_core_seconds_of_each_deck``
   * - The side transition of the flip-flop runs could move from 0.1 to 0.2 ns unnoticed.
     - A test holds every untimed edge to the ramp of a 0.1 ns transition (0.1 / 0.6 ns).
     - ``tests/test_sequential.py::test_pins_that_are_not_timed_move_with_the_ramp_of_a_0_1_ns_transition``
   * - ``count < 1`` turned to ``count <= 1`` in the track check, since no case had one track.
     - Cases with one Metal1 track (passes) and with none (fails).
     - ``one_track.def`` and ``no_track.def`` in ``tests/test_block_tracks.py``
   * - No test had two copies that touch, so the spacing returned for touching parts was never checked.
     - Copies that abut, overlap or meet at a corner, in both orders, must give 0, and copies 1 nm apart must not.
     - ``test_touching_copies_are_0_apart`` and ``test_copies_1_nm_apart_do_not_touch`` in ``tests/test_hardening.py``
   * - ``block/picture.py`` (now ``gorse/block/picture.py``) gave a traceback on an empty or truncated GDS.
     - One line naming the file, and exit 1.
     - ``tests/test_picture.py::test_bad_gds_fails``
   * - The hardening deck passed a netlist whose subcircuit has no ``.ends``, and blamed the layout for one cut inside a device line.
     - The netlist is refused as truncated, naming the cut line where there is one.
     - ``tests/test_hardening.py::test_truncated_netlist_fails`` and ``test_device_line_that_cannot_be_counted_fails``
   * - ``python -m gorse.characterise.liberty --cells`` with no names wrote every cell.
     - The option needs at least one name, as in ``gorse.characterise``.
     - ``tests/test_liberty.py::test_no_cell_names_are_refused``
   * - ``python -m gorse.characterise --cells gorse_tap_1 gorse_fill_1`` printed an empty table and exited 0.
     - It refuses a list with no cell that has outputs.
     - ``tests/test_characterise.py::test_bad_arguments_fail_with_one_line``
   * - ``python -m gorse.pending`` passed a configuration holding no ``[[fault]]`` or ``[[bench]]``.
     - It refuses a configuration that lacks either, since the release rows of that kind could not be checked.
     - ``test_configuration_that_cannot_check_release_rows_fails`` and ``test_command_refuses_a_configuration_without_entries`` in ``tests/test_pending.py``
   * - ``python -m gorse.stages`` on a folder without stage files printed every stage as not run and exited 0.
     - It refuses such a folder.
     - ``test_folder_without_stage_times_fails`` and ``test_command_refuses_a_folder_without_stage_times`` in ``tests/test_stages.py``
   * - The flip-flop models were optimistic on X. A reset going from 1 to X loaded D, a clock going from 0 to X captured D, and a reset held low from time 0 could leave Q at X until the first edge.
     - Each model is a primitive table with a level-sensitive clear and a notifier, which gives X wherever the outcome is unknown. Every generated timing check toggles the notifier.
     - ``tests/test_models.py``, whose benches pass on the new models and fail on the old ones (``test_optimistic_always_block_model_fails``)
   * - Magic's log held one error line per cell for the RadHard marker, for which the kit's input style has no layer, so a real error would have gone unseen.
     - Magic reads copies of the GDS without the marker, and the LEF step fails on any error line of the log.
     - ``test_error_line_in_the_magic_log_fails`` and ``test_lef_step_fails_on_an_error_line_of_the_log`` in ``tests/test_abstracts.py``
   * - With a propagated clock the bank fails hold at both corners, because one ``gorse_inv_1`` drives all 17 clock pins (see the register bank document, Checks).
     - The clock and reset trees built from ``gorse_buf_2``.
     - The bank's propagated-clock timing, which comes with the clock tree. Pending as ``release:case:propagated_clock``.
