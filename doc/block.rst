Register bank block
===================

The register bank ``regbank16`` is placed and routed with OpenROAD-flow-scripts on a platform of our own, so that sign-off's ``routed`` check sees every row cell in a real block. It holds 16 ``gorse_tmrdfrq_1`` bits, the voted write strobe, a C-element on two strobe copies, the three reset trees and one plain register, and every later cell joins it when it is added.

Design
------

Each of the three strobe copies enters through two ``gorse_inv_1`` and feeds three ``gorse_maj3_1`` voters, one for each register copy, so that no single voter serves all three copies. Each voter drives two inverters, one for bits 7 to 0 and one for bits 15 to 8 of its copy. A ``gorse_cel2_1`` joins the first two strobe copies into ``strobe_pair``, which moves only when both copies agree, so a transient on one copy alone cannot reach it. A ``gorse_dfrq_1`` (``written_reg``) samples the voted strobe of copy 0 at each rising edge of ``clk`` and is cleared by reset tree 0, so ``written`` shows that the last clock cycle wrote the bank. It becomes a sticky flag once the multiplexer can feed its Q back. The three active-low resets pass through separate inverter pairs and stay three trees. The bits ``bit0`` to ``bit15`` are ``gorse_tmrdfrq_1`` cells that take ``d[15:0]`` on ``clk`` and drive ``q[15:0]``, and core k of every bit is cleared by reset tree k. D comes straight from the bus until the multiplexer exists, so for now the bank loads the bus at every clock edge rather than holding a word.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``clk``
     - input
     - 20 MHz slow-control clock
   * - ``strobe0``, ``strobe1``, ``strobe2``
     - input
     - write strobe copies
   * - ``reset_b0``, ``reset_b1``, ``reset_b2``
     - input
     - reset copies, active low
   * - ``strobe_n0_lo`` to ``strobe_n2_hi``
     - output
     - voted strobe, inverted, for each copy and half of the bank
   * - ``bank_reset_b0`` to ``bank_reset_b2``
     - output
     - the three reset trees
   * - ``strobe_pair``
     - output
     - strobe copies 0 and 1 joined by the C-element
   * - ``written``
     - output
     - voted strobe of copy 0, registered
   * - ``d[15:0]``
     - input
     - data bus
   * - ``q[15:0]``
     - output
     - the bits, voted

The voters, the C-element and the reset inverters are marked ``dont_touch`` after the netlist is read (``block/regbank16/dont_touch.tcl``), so no repair step can remove, resize or merge them.

The constraints put a 20 MHz clock on ``clk``. Inputs and outputs each take up to 20 ns of the 50 ns period, so a register's path from the inputs through the voter has 30 ns less its setup. Inputs are driven by ``gorse_inv_1`` and each output carries 0.02 pF.

Placement
---------

The three strobe copies and the three reset trees are branches 0, 1 and 2, named by their index (``strobe1_inv0``, ``voter1``, ``reset1_inv1`` and so on). A strike that upsets two branches of different index, or a branch and a core of another index in any bit, can outvote the third copy, so the hardening deck holds them to HR3 and HR4 as it holds the cores of one bit (see the hardening document). Regions alone would separate nothing, because the fill cells carry the NWell along the whole row, and rows that meet at a rail put cells 1.16 µm apart across VSS (core 2 of ``bit0`` and ``strobe1_inv0`` in the bank that ``bash .ci/run`` placed and routed at cdabcd9, before the placement below).

``block/regbank16/place.tcl`` therefore places every cell of the bank itself, after floorplanning and before global placement, and fixes it there. Row 0 holds branch 0, a ``gorse_wellbreak_9``, branch 1, a second well break and branch 2, each branch in one run of its seven cells (two input inverters, the voter, two fan-out inverters and the two reset inverters), and after them the C-element and ``written_reg``, which serve no single branch. Row 1 is left for fill. Rows 2 to 9 hold two bits each. A bit breaks its own NWell at both ends, so neighbouring bits never share a well.

The well break is nine sites of ties and rails with no NWell of its own. Across it, the nearest sensitive diffusions of two branches are the drains of their end inverters, 0.635 + 4.32 + 1.425 = 6.38 µm apart, and the NWells that reach into it from both sides stand 2.78 µm apart. The fill row keeps every branch cell at least 23.26 - 13.46 = 9.80 µm from the nearest core (the top of the PMOS band in row 0 against the bottom of the NMOS band in row 2).

``make block`` also writes ``build/block/regbank16.png``, a picture of the routed bank drawn by ``python -m gorse.block.picture`` from the routed GDS and DEF, with the three branches outlined in red, green and blue and the well breaks in grey.

Platform
--------

``make block-platform`` writes ``build/platform/gorse`` from the templates in ``block/platform``. It uses the kit's technology LEF and the ORFS IHP platform's layer map, KLayout technology, RC settings and extraction rules where they lie, together with our LEF, Liberty and GDS from ``build``.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - site
     - ``gorse_site``
   * - Metal1 tracks
     - horizontal, pitch 0.42, offset 0
   * - Metal2 tracks
     - vertical, pitch 0.48, offset 0.24
   * - core origin
     - (6.72, 7.56), on the site and row grids
   * - power
     - Metal1 followpins 0.30 wide on the rails, Metal4 straps
   * - taps
     - ``gorse_tap_1`` at both ends of every row
   * - fill
     - ``gorse_fill_8``, ``_4``, ``_2``, ``_1``

The library has no buffer, tie or diode cell yet, and several ORFS steps stop without one. We therefore switch off tie repair, port buffering, timing-driven placement, the repairs after CTS and after global routing, and antenna repair. Floorplanning calls ``repair_timing``, which stops with RSZ-0022 unless ``REMOVE_ABC_BUFFERS`` is set. The resize step always runs ``repair_design``, and the CTS step needs a clock buffer, so both are replaced by OpenROAD scripts of our own (``block/platform/resize.tcl`` and ``cts.tcl``) that pass the database on unchanged. ``global_connect`` skips instances that are already ``dont_touch``, so the supplies are connected before the voters are marked.

Checks
------

After routing, ``python3 -m gorse.block.tracks`` reads the routed DEF and our LEF. It fails unless the DEF's Metal1 and Metal2 tracks match the template and every signal pin of every placed cell has a Metal2 track that crosses its Metal1 with room for a Via1 landing, or, for the Metal2 pins D and CLK of ``gorse_tmrdfrq_1``, crosses its Metal2 with room for a Via2 landing. OpenSTA then reads our Liberty at each corner, the routed netlist and its SPEF, and reports the worst setup and hold slack of the whole block and of the paths into the registers' D pins (``block/sta.tcl``). The clock is ideal, since the library has no clock buffer yet, and it is routed as an ordinary net. Timed with a propagated clock instead, the bank fails, and this waits for the clock and reset trees. ``CORNER=tt sta -no_init -no_splash -exit benches/review/bank_propagated.tcl`` (and ``CORNER=ss``) printed the figures below on the bank that ``bash .ci/run`` routed at e208dcf. The SDC drives the clock port with one ``gorse_inv_1``, which carries 16 TMR clock pins of 31.5 fF and the 5.7 fF clock pin of ``written_reg``, 0.51 pF before wire. Each reset inverter carries 16 RESET_B pins of 10.2 fF and the 0.02 pF port load, 0.18 pF before wire, and the one of tree 0 also carries ``written_reg`` (0.19 pF). The capacitance limit of ``gorse_inv_1`` is 0.12 pF.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - hold slack with a propagated clock
     - -2.356 ns
     - -3.870 ns
   * - setup slack with a propagated clock
     - 9.015 ns
     - 8.505 ns
   * - clock slew (limit 2.0 ns)
     - 3.155 ns
     - 4.863 ns
   * - load of the clock port
     - 0.534 pF
     - 0.524 pF
   * - load of ``reset0_inv1`` to ``reset2_inv1``
     - 0.205 to 0.222 pF
     - 0.199 to 0.215 pF

The reset inverters exceed their limit with the ideal clock as well, since their load does not depend on the clock. Sign-off's ``routed`` check runs the kit's DRC and LVS on the block's GDS and checks that it uses every row cell as now drawn, and its ``hardening`` bench runs our deck on the routed GDS with the branch names from the routed DEF.

``make block-sim`` runs the bank's netlist in the cells' Verilog models with Icarus Verilog (``block/regbank16/regbank16_tb.v``). It resets all three trees, writes one word with every strobe copy high, and then runs 100 clocks with the bus toggling and every strobe copy low. Since D still comes straight from the bus, it checks that every bit captures the word on the bus at each edge and that ``written`` falls again. The run that shows Q unchanged while the strobe is low needs the multiplexer. ``tests/test_block_sim.py`` shows that the run fails with an inverted voter or with resets that set every copy, and passes when only one copy resets wrongly, which the voter outvotes. The run is compiled with ``-gspecify``, as are the benches of the two flip-flop models in ``tests/test_models.py``, so that the models' path delays apply. These runs check function and delays only. Icarus ignores the timing checks of the specify blocks, so no notifier fires in them even on a violation, which is a shortcoming of the simulator, and timing is left to OpenSTA.

Results
-------

The figures were printed by ``make block`` and ``make block-slack`` (the ``block`` and ``block-slack`` stages of ``make test``) in ``bash .ci/run`` at 26214a6, on a clean clone pinned to 2 cores. ``copy_spacing_um`` and ``shared_wells`` come from sign-off's ``hardening`` bench in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 141.12 by 90.72 µm
   * - core
     - 127.68 by 75.60 µm, 10 rows of 266 sites
   * - area
     - 9,653 µm² of core
   * - instances
     - 16 ``gorse_tmrdfrq_1``, 18 ``gorse_inv_1``, 3 ``gorse_maj3_1``, 1 ``gorse_cel2_1``, 1 ``gorse_dfrq_1``, 2 ``gorse_wellbreak_9``, 20 ``gorse_tap_1``, 43 fill (42 of size 8 and 1 of size 2)
   * - utilisation
     - 87 % with taps and well breaks
   * - pins with on-track access
     - 151 of 151, of which D and CLK of the 16 bits by a Via2 on their Metal2
   * - ``copy_spacing_um``, ``shared_wells``
     - 5.3800 and 0
   * - worst setup slack, tt and ss
     - 9.015 ns and 8.505 ns
   * - worst hold slack, tt and ss
     - 0.119 ns and 0.187 ns
   * - worst setup slack into the registers, tt and ss
     - 29.242 ns and 28.813 ns
   * - worst hold slack into the registers, tt and ss
     - 0.119 ns and 0.187 ns
   * - gate-level run
     - 101 clocks, every bit as expected

The least copy spacing in the bank is that of cores 1 and 2 inside each bit, so every pair of branches and every branch against a core of another index is farther apart than the ``copy_spacing_um`` of the table, and the distances under Placement show by hand how far.

The flow runs with one thread, router seed 7 and at most 32 detailed routing iterations, and ``bash .ci/run`` at 26214a6, 0838a18 and 6b8a4e0 routed the same DEF. Our budget gives this stage 150 core-seconds, counted twice because it runs on one thread, and CI prints what it took. ``make test`` runs the flow beside characterisation, so it reads the committed Liberty. The slack above is taken afterwards from the Liberty just built.
