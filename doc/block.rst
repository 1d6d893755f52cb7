Register bank block
===================

The register bank ``regbank16`` is placed and routed with OpenROAD-flow-scripts on a platform of our own, so that sign-off's ``routed`` check sees every row cell in a real block. For now it holds the part of the bank that the existing cells can build, the voted write strobe, a C-element on two strobe copies, the three reset trees, one plain register and the first TMR bit, and every later cell joins it when it is added.

Design
------

Each of the three strobe copies enters through two ``gorse_inv_1`` and feeds three ``gorse_maj3_1`` voters, one for each register copy, so that no single voter serves all three copies. Each voter drives two inverters, one for bits 7 to 0 and one for bits 15 to 8 of its copy. A ``gorse_cel2_1`` joins the first two strobe copies into ``strobe_pair``, which moves only when both copies agree, so a transient on one copy alone cannot reach it. A ``gorse_dfrq_1`` (``written_reg``) samples the voted strobe of copy 0 at each rising edge of ``clk`` and is cleared by reset tree 0, so ``written`` shows that the last clock cycle wrote the bank. It becomes a sticky flag once the multiplexer can feed its Q back. The three active-low resets pass through separate inverter pairs and stay three trees. The first bit of the bank, ``bit0``, is a ``gorse_tmrdfrq_1`` that takes ``d0`` on ``clk`` and drives ``q0``, with each of its cores cleared by its own reset tree. Its D comes straight from the port until the multiplexer exists.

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
   * - ``d0``
     - input
     - data of bit 0
   * - ``q0``
     - output
     - bit 0, voted

The voters, the C-element and the reset inverters are marked ``dont_touch`` after the netlist is read (``block/regbank16/dont_touch.tcl``), so no repair step can remove, resize or merge them.

The constraints put a 20 MHz clock on ``clk``. Inputs and outputs each take up to 20 ns of the 50 ns period, so a register's path from the inputs through the voter has 30 ns less its setup. Inputs are driven by ``gorse_inv_1`` and each output carries 0.02 pF.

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

After routing, ``python3 -m gorse.block.tracks`` reads the routed DEF and our LEF. It fails unless the DEF's Metal1 and Metal2 tracks match the template and every signal pin of every placed cell has a Metal2 track that crosses its Metal1 with room for a Via1 landing, or, for the Metal2 pins D and CLK of ``gorse_tmrdfrq_1``, crosses its Metal2 with room for a Via2 landing. OpenSTA then reads our Liberty at each corner, the routed netlist and its SPEF, and reports the worst setup and hold slack of the whole block and of the paths into the registers' D pins (``block/sta.tcl``). The clock is ideal, since two registers need no tree, and it is routed as an ordinary net. Sign-off's ``routed`` check runs the kit's DRC and LVS on the block's GDS and checks that it uses every row cell as now drawn.

Results
-------

The figures come from ``make block`` and ``make block-slack`` (the ``block`` and ``block-slack`` stages of ``make test``) on this change.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 79.68 by 37.80 µm
   * - core
     - 66.24 by 22.68 µm, 3 rows of 138 sites, so that a row holds the 132-site TMR bit between its taps
   * - instances
     - 18 ``gorse_inv_1``, 3 ``gorse_maj3_1``, 1 ``gorse_cel2_1``, 1 ``gorse_dfrq_1``, 1 ``gorse_tmrdfrq_1``, 6 ``gorse_tap_1``, 29 fill (8, 8, 6 and 7 of sizes 1, 2, 4 and 8)
   * - utilisation
     - 75 % with taps
   * - pins with on-track access
     - 61 of 61, of which D and CLK of ``bit0`` by a Via2 on their Metal2
   * - worst setup slack, tt and ss
     - 9.213 ns and 8.827 ns
   * - worst hold slack, tt and ss
     - 0.045 ns and 0.093 ns
   * - worst setup slack into the registers, tt and ss
     - 29.280 ns and 28.878 ns
   * - worst hold slack into the registers, tt and ss
     - 0.127 ns and 0.197 ns

The flow runs with one thread, router seed 7 and at most 32 detailed routing iterations, and two runs gave identical DEFs. Our budget gives this stage 150 core-seconds, counted twice because it runs on one thread, and CI prints what it took. ``make test`` runs the flow beside characterisation, so it reads the committed Liberty. The slack above is taken afterwards from the Liberty just built.
