TMR flip-flop
=============

``gorse_tmrdfrq_1`` is the register bit that the library exists for. It holds three ``gorse_dfrq_1`` cores and a ``gorse_maj3_1`` voter on Q. D and CLK fan out to all three cores, each core keeps its own D and clock inverters, and each core has a reset pin of its own, so that a strike on one reset tree clears one copy only. The voter drives Q. The cell has no voted feedback. The register bank will feed Q back through a multiplexer whenever a bit is not written, so that a flipped copy is rewritten at the next clock edge.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - drawn on
     - function
   * - D
     - input
     - Metal2 spine
     - data, to the three cores
   * - CLK
     - input
     - Metal2 spine
     - rising-edge clock, to the three cores
   * - RESET_B0, RESET_B1, RESET_B2
     - input
     - Metal1, the reset bar of each core
     - active-low clear of core 0, 1 and 2
   * - Q
     - output
     - Metal1, the voter's output
     - majority of the three cores
   * - VDD, VSS
     - inout
     - Metal1 rails
     - supplies

The three resets are legal only when they are equal. The bank drives them from three trees that switch together, and a strike on one of them moves one copy only. The Liberty therefore reads them as one clear, written as the majority that the voter makes, ``(!RESET_B0&!RESET_B1)|(!RESET_B0&!RESET_B2)|(!RESET_B1&!RESET_B2)``. That is also what the cell does when one reset alone moves while the three cores agree. Sign-off's configuration declares the same with ``legal``, and our characteriser drives RESET_B1 and RESET_B2 with the waveform of RESET_B0 (see the characterisation document). The Verilog model keeps three copies, each cleared by its own reset, and votes them, so a simulation shows what a single reset does.

Layout
------

The cell is 132 sites wide. From left to right it holds a well break, core 0, the voter, core 1, core 2 and a second well break. Each core and the voter sit in a ring pair and an NWell of their own, which ``CellDrawing.frame`` draws from a list of NWell spans (see the template document). The cores and the voter are subcells, ``gorse_tmrdfrq_1_core`` placed three times and ``gorse_tmrdfrq_1_voter`` once, drawn by the same code as ``gorse_dfrq_1`` and ``gorse_maj3_1`` but without their frames and labels. The hardening deck tells the cores apart as copies and the voter as their voter from this structure.

.. list-table::
   :header-rows: 1

   * - part
     - x from
     - x to
     - sites
   * - well break
     - 0
     - 2.40
     - 5
   * - core 0
     - 2.40
     - 16.80
     - 30
   * - gap
     - 16.80
     - 19.20
     - 5
   * - voter
     - 19.20
     - 25.44
     - 13
   * - gap
     - 25.44
     - 27.84
     - 5
   * - core 1
     - 27.84
     - 42.24
     - 30
   * - gap
     - 42.24
     - 46.56
     - 9
   * - core 2
     - 46.56
     - 60.96
     - 30
   * - well break
     - 60.96
     - 63.36
     - 5

A gap of 5 sites is the least that keeps two NWells apart, 0.77 past each span's ntap side bars and NW.b (0.62) between them. The well breaks at both ends are as wide, because a neighbour's NWell reaches 0.77 into the cell. Each core's sensitive diffusions begin 0.57 inside its left edge (clk_n) and end 0.49 inside its right edge (slave_n), so the 9-site gap puts cores 1 and 2 0.49 + 4.32 + 0.57 = 5.38 apart, over the 5.0 of HR3. A gap of 8 sites would give 4.90. Cores 0 and 1 are 12.10 apart across the voter and its two gaps. Every NWell holds the PMOS of one core or of the voter alone (HR4).

All wiring between the parts is on Metal2. D and CLK cannot stay on Metal1, since no Metal1 track crosses a logic cell, so they run as horizontal spines above the cores' own Metal2 (CLK at y = 5.10, D at y = 5.60) and rise over the voter's Metal2 (to 5.80 and 6.30). Each core's clock and data gate columns are carried up to their spine on Metal1. Q of cores 0 and 2 leaves from the core's own Q landing on the lane at y = 4.60, below the spines, which for core 2 runs over the whole of core 1, and drops to the voter in the gap beside it. Q of core 1 leaves on the lane at y = 2.84, between the core's own clock runs, and runs straight into the voter. The voter takes core 0 on B, core 1 on C and core 2 on A. No Metal2 of the cell comes within 0.355 of a rail, because the block's power grid stacks its vias from Metal4 down to the rails with Metal2 pads 0.29 high. A first layout, drawn before 6a389c6 and not kept, ran two outputs under the cores at y = 0.335, and sign-off's ``routed`` check found four M2.b errors against those pads.

The spines are the LEF pins of D and CLK. Magic would write every Metal2 shape of a spine into the pin. In a trial before 6a389c6, not kept, with two pins of about 45 µm, OpenROAD's pin access had not finished after 10 minutes, still in its search over patterns of access points. ``lef/write.tcl`` therefore writes the pins of this cell as their labelled shapes only, a piece of each spine over core 0 that crosses three Metal2 tracks, and the rest of the spine as obstruction. The router lands a Via2 on a pin where it crosses a Metal2 track. ``tests/test_cells.py`` and ``python3 -m gorse.block.tracks`` accept such a pin when a Via2 with the kit's least Metal2 enclosure (V2.a 0.19, V2.c 0.005 across, V2.c1 0.05 along) fits on it at a Metal2 track, and reject it otherwise.

While the cores were subcells, Magic's LEF gave pin Q Metal2 of other nets, which sign-off's ``lef`` check refused, so ``lef/write.tcl`` flattens ``*_core`` and ``*_voter`` parts as it flattens our PCells.

Area
----

The cell covers 63.36 by 7.56, which is 479.0 µm². The three cores take 326.6 µm², the voter 47.2 µm² and the well breaks and gaps 105.2 µm². Our goal was at most 277 µm², what three kit flip-flops, a kit majority gate and a level shifter cost for one bit, so the cell is 1.73 times that goal. The cores alone already exceed it, since each ``gorse_dfrq_1`` is about twice the kit's ``sg13g2_dfrbp_1`` (characterisation document, Results).

Sign-off and checks
-------------------

Sign-off's configuration declares the resets ``legal`` only when equal and gives the cell a sequence of ``vectors``. Without them its logic check found that its sampled inputs never gave Q two known levels, and it asked for vectors. With vectors, sign-off simulates the delays, slews, energies, pin capacitances and leakage of the cell but not its constraints. ``tests/test_crosscheck.py`` therefore runs a plain ngspice deck of its own on the extracted cell at tt, one for each of setup, hold, recovery and removal at the middle of its table. The cell must capture or ignore the edge at the tabled value, and do the opposite three bisection steps (41 ps) short of it. Sign-off simulates no pulse width, so a further deck checks that a CLK pulse of the tabled high or low width stores either value and one of half that width does not.

Our hardening deck judges the cores as copies and the voter as their voter. ``tests/test_hardening.py`` holds the built cell to HR3 and HR4, and sign-off plants two faults in the generator (core 2 one site nearer core 1, and NWell across the gap between them), each of which must fail its row of the ``hardening`` bench, and fails those tests too. The hardening document has the figures.
