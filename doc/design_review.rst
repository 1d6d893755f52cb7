Design review
=============

The review of the plan found the cases below by reading the plan against the layout rules, the sign-off manual and a prototype cell. We keep each finding here with the case that showed it, what we changed, and the test or run that covers it. Where that test does not exist yet, the last column names the part of the library that will bring it, and ``signoff/pending`` holds a row for that part.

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
     - ``tests/test_template.py`` (TGO.a rows and their 0.01-short cases), and sign-off's ``drc`` on each of the six cells alone.
   * - R2
     - serious
     - The flipped row above ran its NWell 0.62 past the shared VDD rail into a TMR cell, so all three copies shared one well once placed.
     - Every cell keeps its NWell 0.31 inside the VDD edge. The VDD tie bar moved inside the cell at 6.33 to 6.63, and the row stays 7.56 high.
     - The NW.b and NW.e1 rows of ``tests/test_template.py``. The ``shared_wells`` row on the routed bank and its planted fault come with the hardening deck and ``gorse_tmrdfrq_1``.
   * - R3
     - serious
     - One reset tree fed all three cores, so a 1 pC strike on it cleared every copy of every bit.
     - ``gorse_tmrdfrq_1`` gets one reset pin per core, legal only when equal, fed by three filters and three trees. The strike bench also hits the reset nets and D.
     - The ``seu`` bench (row ``tmr_copy_strike``) at both corners, which comes with the single-event study.
   * - R4
     - moderate
     - The plan could be read as giving the paper's keeper-gating transistors to the semi-static C-element, which would make the comparison meaningless.
     - ``gorse_cel2w_1`` has the stacks and an ungated long-channel keeper. The static ``gorse_cel2_1`` adds four gating transistors.
     - Sign-off's LVS of both cells and the comparison bench, which come with the two C-elements.
   * - R5
     - serious
     - With a free-running clock and no hold path every bit reloaded D at each edge, so the bank could not hold a configuration.
     - ``gorse_mux2_1`` feeds each bit's voted Q back while the strobe is low.
     - Gate-level simulation of the bank (one write, then 100 clocks with the bus toggling), which comes with the register bank.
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
     - The run counts of the plan came to well over an hour on 8 cores, so CI would not close on 2.
     - The budget is 7,200 core-seconds from measured run times, with fewer, shorter and batched runs.
     - ``gorse/stages.py``, whose table ``make test`` prints at every CI run, and one CI run timed on 2 cores.
   * - R11
     - moderate
     - The stack-up text and table disagreed (3.68 against 3.60), and 0.44 rails brought M1.e next to them and killed their neighbour tracks.
     - One table that sums to 7.56, with 0.30 rails.
     - The M1.b and M1.e.width rows and ``test_free_metal1_tracks`` in ``tests/test_template.py``.
   * - R12
     - moderate
     - The kit's technology LEF gives Metal2 offset 0.0 and the installed ORFS platform other pitches, so most pins would land off-track.
     - Our own ORFS platform sets ``make_tracks`` from the template, with the core origin on a multiple of 0.48.
     - The on-track access check after routing, which comes with the register bank.

Second review
-------------

Five more cases came from reading the plan and the specification. All concern parts that are not built yet, so none could be simulated on its own part. As far as reading shows, each holds for the plan as written, and each has a row in ``signoff/pending`` under ``release:case:`` until the part that carries its rule is built and shows it.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - case
     - failing case
     - rule for the part
   * - bank branches
     - Two buffers of different reset trees, abutted in one NWell, share one strike. Two copies of every bit clear and the hold path writes the vote into the third. The deck knows copies only as subcells of one cell, so it does not see this.
     - The bank labels each reset filter, reset buffer and strobe copy by branch and places each branch in a region of its own. The deck applies HR3 and HR4 between branches and against other branches' cores.
   * - filter strike width
     - A 1 pC strike on a one-finger gate output makes a pulse far wider than the filters reject, so a strike on the strobe voter lets every bit capture the bus.
     - The filters reject, at tt and ss, the widest pulse that 1 pC makes at the voter, strobe and multiplexer outputs, and a bench strikes these in the closed hold loop.
   * - filter protection
     - The filters look like buffers (pins A and X, X = A), so buffer removal or resizing in OpenROAD can delete or swap them and merge the three reset trees.
     - The filters are ``dont_use``, every filter, voter and reset-tree instance is ``dont_touch``, and a check of the routed netlist finds each filter and three reset trees that share no net after their filters.
   * - shared D injection
     - A strike on one master node just before the edge pulls D low through the open transmission gate, and the other masters can capture it. Ideal sources on D hide this.
     - Each core has an inverter between D and its transmission gate, and the seu bench drives D, CLK and each reset pin from the gorse cell that drives it in the bank.
   * - glitch polarity
     - The study measures only pulses that idle low, while the bank's reset idles high, so the dangerous 1-0-1 pulse, which uses the other stack, is never measured.
     - The glitch study measures both polarities for the filters and the latch, counts a crossing of VDD/2 away from the idle level as a failure, and reports the smaller window.

The first routed bank (see the register bank document) already shows the bank branches case. In its routed DEF, ``voter0`` and ``voter1`` abut in one row and so share one NWell, and so do an inverter of reset tree 0 and one of reset tree 2. The bank does not yet place branches in regions of their own, and the deck that would flag them is not written. The same bank already marks its voters and reset inverters ``dont_touch``, which is the part of the filter protection case that the existing cells allow.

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
