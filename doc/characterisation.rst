Characterisation
================

We characterise every logic cell on the netlist that ``signoff extract`` writes to ``build/extracted/CELL.spice``, because sign-off re-simulates exactly that netlist and other extractions differ by more than its 5 % tolerance. ``make characterise`` runs ``python3 -m gorse.characterise`` at each corner, writes one JSON file per cell and corner under ``build/characterise/``, and then ``gorse.characterise.liberty`` turns them into ``build/lib/gorse_tt.lib`` and ``build/lib/gorse_ss.lib``. ``make update`` copies both to ``lib/``, where they are committed as generated files.

Corners
-------

The corners come from the locked limits file.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD
     - temperature
   * - tt
     - ``mos_tt`` of ``cornerMOShv.lib``
     - 3.3 V
     - 25 °C
   * - ss
     - ``mos_ss`` of ``cornerMOShv.lib``
     - 3.0 V
     - 125 °C

Runs
----

A job is one arc with one side state, one walk of a state-holding cell (see below), or the leakage of one cell. Each job runs in its own folder under ``build/characterise/CORNER/CELL/`` as one ngspice process with one thread. It loops over all 25 grid points with ``alter`` on the load and the input source, so the models load once. The input is a straight ramp that spans the full swing in the table's transition divided by 0.6, and each point applies one pulse, which gives both output edges. The jobs of all cells run in parallel on a pool of workers. As the last job of a cell finishes, the command prints a line with the jobs done and left and the core-seconds so far, so that ``make`` shows its progress.

Before any ngspice run, each netlist must be the one that ``signoff extract`` wrote for the cell. Every device line must be an ``sg13_hv_nmos`` or ``sg13_hv_pmos`` with the parameters that extraction writes (w, l, ad, as, pd and ps), and the widths of each model and length must add up to those of the cell's schematic, so that fingers pass and a dropped or cut device does not. Without this check, a netlist cut short inside a device line still simulated and gave wrong delays and leakage. Now it is refused with the line that is wrong. The check does not compare connections, which sign-off's LVS of the layout does.

Any other failure ends the run with a message that names the cell, the arc and the corner, and no JSON or Liberty is written. This covers a missing or garbled netlist, an ngspice error or non-zero exit, a results file that is short or has an unparsed line, a threshold that is never crossed, and an output that has not settled within its window.

Measurements
------------

The Liberty header declares the thresholds that the measurements use.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50 % to output at 50 %
   * - slew
     - output from 20 % to 80 % of the swing
   * - internal energy
     - energy drawn from VDD over the edge, less leakage over the same window, and for a rising output less the load's C·VDD²
   * - pin capacitance
     - charge delivered by the input source over an edge divided by the swing, at the smallest load and 0.3 ns transition
   * - leakage
     - VDD times the supply current in an operating point, for every input state

Where an arc has more than one side state (for ``gorse_maj3_1`` the arc A to X with B = 0, C = 1 and with B = 1, C = 0), each is simulated and every table entry keeps the larger value. Sign-off asks that a table hold the slowest side state that its ``when`` allows, and our tables have no ``when``. The pin capacitance is also the largest over the side states. Note that the falling-output energy of the inverter is negative at fast inputs, because the PMOS gate hands charge back to VDD as A rises. The sum of rise and fall, which sign-off compares, stays positive.

State-holding cells
-------------------

The C-element ``gorse_cel2_1`` holds Q while A and B disagree, so an input edge moves the output only from the right stored state. Its description declares the internal node beside its function (``state={"IQ": "(A&B)|(IQ&(A|B))"}`` with ``outputs={"Q": "IQ"}``), and the characteriser works out the rest from that. For each input it finds every settled state from which an edge of that input moves the output, and then a walk from power-up (every input low) through all of them, one input edge at a time. For the arc A to Q the walk is B rising, A rising (measured, Q rises with B = 1), B falling, and A falling (measured, Q falls with B = 0). Each grid point runs the whole walk as one transient, with piecewise-linear sources that `alter` moves from point to point. Every edge of the walk, measured or not, has the same ramp and the same hold time as a pulse of a combinational arc, and only the measured edges fill the tables.

A walk that would put two output edges of one direction into one table is refused, as are an internal node that never settles, inputs at power-up that leave the node unknown, and a stored state that no input sequence reaches.

Leakage is written for every settled state, with the output in its ``when`` (``!A&B&Q`` and ``!A&B&!Q`` are both held states). Because an operating point alone cannot choose between two held states, each stored value gets its own deck with a ``.nodeset`` on the output, and the run fails unless the output settles within 2 % of the rail that was asked for. A C-element whose keeper is cut out (``tests/cases/characterise/cel2_no_keeper.spice``) fails this way, and sign-off plants ``tests/faults/held_state.patch``, which widens that tolerance to the whole supply, to show that ``tests/test_state_cells.py`` then fails.

The Liberty describes the cell with a ``statetable`` group on the internal node IQ, and Q carries ``internal_node`` and ``state_function`` in place of ``function``. We also tried a ``latch`` group with enable ``!(A^B)`` and data A, which describes the same behaviour, but OpenSTA reads it with warning 1121 (no latch enable found for A to Q), while it reads the statetable without a warning and Yosys reads both. The Verilog model keeps the stored value in a ``reg`` that follows A whenever A and B are equal.

Flip-flops
----------

A flip-flop's description declares an ``ff`` group (``flip_flop={"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}``), and ``gorse/characterise/sequential.py`` measures it. Each event of a run is a straight edge at a stated 50 % crossing, and outside the pulse width runs (below) pins that are not timed move with the ramp of a 0.1 ns transition, at least 1 ns from each other.

The clock and clear arcs, setup and hold start in the settled state just before their first timed edge: D, CLK and RESET_B at their levels and Q stored high or low. An operating point finds that state, steered by nodesets on Q and on the latch nodes of the cell's description, as in the leakage runs, and the first timed edge begins 0.2 ns later. A run fails unless Q begins within 2 % of the swing of its stored level, and an ngspice error in a run names the start it was given. Recovery, removal and the pulse widths still start with the clear active and bring the cell into its state with edges of their own (data high, and where Q must first hold a 1, a clock pulse), because starting them from the settled state moved a few of their boundaries by one bisection step (below).

.. list-table::
   :header-rows: 1

   * - figure
     - how it is found
   * - CLK to Q
     - one run for each grid point, in which Q rises at one clock edge and falls at the next, and a third rising edge leaves Q alone. That edge and the falling edges between give the clock pin's own energy
   * - RESET_B to Q
     - Q starts stored high with D and CLK in a side state, and RESET_B falls and rises with the timed ramp. The side states are chosen at the middle grid point, and each entry keeps the worse of them (below)
   * - setup and hold of D, both edges
     - bisection over the time between the 50 % crossings of D and CLK, on a 3 by 3 grid of CLK and D transitions (0.03, 0.3 and 2.0 ns) at 7 fF
   * - recovery and removal of RESET_B
     - the same bisection with RESET_B rising against CLK
   * - CLK high, CLK low and RESET_B low pulse widths
     - the same bisection over the pulse width, with 0.03 ns edges on every pin, the pulse included. Each CLK pulse is run twice, once storing a 1 into a cell that holds a 0 and once storing a 0 into one that holds a 1, and the Liberty keeps the larger width, because the master latch accepts a 0 later than a 1. D moves to the value to store while CLK sits at its level before the pulse
   * - leakage
     - an operating point in each settled state, steered by nodesets on Q and on the latch nodes that the cell's description names

Every window and every pass check of a flip-flop waits 1 ns longer than a combinational arc would, because CLK to Q alone is about 0.7 ns at ss. A bisection run passes when Q ends within 10 % of the swing from the level it should hold: the new value after a setup or recovery, the old one after a hold or removal. Both ends of the range are simulated first. The top must pass and the bottom must fail, or the job stops and prints no value, so a constraint outside the range is never written. Then 8 steps halve the range, and the passing end is written. All nine grid points of one constraint share each ngspice process, so a constraint costs 9 processes. A pass needs only the final level, so bisection runs let ngspice choose its own time step up to 50 ps. The delay tables take 20 steps over a guessed output edge, but never less than 6 ps. At the two smallest loads the guess gave steps of 1.25 to 2 ps, far finer than the cell's own internal edges need. The 25 grid points of a clock or clear arc with one side state run in one ngspice process, with ``alter`` on the load as well as on the sources. Runs of the TMR flip-flop's clock arc at 0.12 pF gave byte-equal waves with the load altered from 2 fF and in a process of its own, and ``gorse_dfrq_1`` at tt gave the same tables in both ways. On ``gorse_tmrdfrq_1`` at tt, in trials made while the cell was added (before 6a389c6, whose runs were not kept), a 50 ps step instead of 20 ps moved 5 of the 54 constraint entries by one bisection step (13.7 ps) and left the rest and the pulse widths as they were. The whole cell took 548 core-seconds against 819 in the trial before, though the two runs shared the machine with other work in different measure.

The clear arc has four side states of D and CLK. In trials on both flip-flops before 6a389c6, whose runs were not kept, they changed the clear delay by under 2 % and its slew by up to 7 %, but the largest energy was up to 1.8 times the smallest, so one run at the middle grid point times all four, and the tables are then run in two of them, the one with the slowest clear edge and the one with the largest energy (one, where they agree). Each entry keeps the worse of the two. In the same trials at tt, the tables of both flip-flops came out within 0.04 % of a run over all four side states, at half the cost. The delay and energy of all four at the middle point are kept in the job's results as ``side_delays_ns``.

Inputs that are legal only when equal, such as the three resets of ``gorse_tmrdfrq_1``, are declared in the cell's description as a tied group (``tied=(("RESET_B0", "RESET_B1", "RESET_B2"),)``). The first pin of a group leads, and the others move with its edges in every run. States, walks and leakage take only legal states. The clear may be written over the whole group, and the characteriser finds the one free pin whose level alone decides it in every legal state. Every pin of the group then gets the leader's clear arc, recovery, removal and pulse width, each measured with the whole group moving, and its own capacitance from its own source.

The Liberty writes an ``ff`` group with its clear, ``setup_rising`` and ``hold_rising`` on D, ``recovery_rising`` and ``removal_rising`` on RESET_B, the pulse widths as ``min_pulse_width_high`` and ``min_pulse_width_low`` on their pins, a ``rising_edge`` arc and a ``clear`` arc (falling tables only) on Q, and the clock pin's energy when Q does not move. The Verilog model's ``specify`` block gets edge-sensitive paths and ``$setup``, ``$hold``, ``$recovery``, ``$removal`` and ``$width`` checks, each constraint taken as the larger of its rise and fall entries at the middle of its table. Every check toggles the model's ``notifier``, which drives Q to X in a simulator that honours timing checks. Icarus Verilog does not, so our gate-level runs check function and delays only.

Tables
------

Tables are 5 by 5.

.. list-table::
   :header-rows: 1

   * - index
     - values
   * - input transition (ns)
     - 0.03, 0.1, 0.3, 0.8, 2.0
   * - output load (pF)
     - 0.002, 0.007, 0.02, 0.05, 0.12

The inverter's input is about 5.6 fF (see Results), so the middle load of 0.02 pF is close to four inverter inputs, and its output slew at that load falls between the 0.1 and 0.3 ns transitions. The largest load is about 21 inverter inputs, which is as much as a single-finger cell should drive. In the committed Liberty files of 6a389c6, output slews over the whole table stay inside the transition index at both corners.

Results
-------

The figures below were printed by ``python3 -m gorse.characterise.datasheet`` on ``lib/gorse_tt.lib`` and ``lib/gorse_ss.lib`` as committed at 6a389c6 and on the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``. The FO4 load is four times the cell's own largest input capacitance, and the input slew is the cell's own output slew at that load. The delay is the mean of rise and fall, taken from the slowest arc.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - area (µm²)
     - input (fF)
     - FO4 delay (ps)
     - leakage (pW)
   * - ``gorse_inv_1``
     - tt
     - 18.14
     - 5.58
     - 145
     - 0.56
   * - ``gorse_inv_1``
     - ss
     - 18.14
     - 5.37
     - 216
     - 63
   * - ``gorse_maj3_1``
     - tt
     - 47.17
     - 10.85
     - 384
     - 1.42
   * - ``gorse_maj3_1``
     - ss
     - 47.17
     - 10.45
     - 576
     - 184
   * - ``gorse_cel2_1``
     - tt
     - 47.17
     - 12.49
     - 459
     - 1.40
   * - ``gorse_cel2_1``
     - ss
     - 47.17
     - 12.10
     - 691
     - 173
   * - kit ``sg13g2_inv_1``
     - typical, 1.2 V
     - 5.44
     - 2.87
     - 61
     - 63

For the flip-flop, ``--flip-flops`` prints the figures below on the same files. The load is four times the D input capacitance, and the clock slew is the flip-flop's own Q slew at that load, found as for FO4. CLK to Q is the mean of rise and fall, setup and hold are the larger of their rise and fall constraints at that slew on both pins, and the clock energy is the clock pin's rise plus fall energy when Q does not move.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - area (µm²)
     - CLK to Q (ps)
     - setup (ps)
     - hold (ps)
     - clock energy (fJ)
     - leakage (pW)
   * - ``gorse_dfrq_1``
     - tt
     - 108.86
     - 529
     - 73
     - 25
     - 446
     - 5.9
   * - ``gorse_dfrq_1``
     - ss
     - 108.86
     - 806
     - 118
     - 31
     - 341
     - 732
   * - ``gorse_tmrdfrq_1``
     - tt
     - 479.00
     - 1101
     - 90
     - -18
     - 1364
     - 18.6
   * - ``gorse_tmrdfrq_1``
     - ss
     - 479.00
     - 1679
     - 138
     - 8
     - 1046
     - 2325
   * - kit ``sg13g2_dfrbp_1``
     - typical, 1.2 V
     - 52.62
     - 202
     - 117
     - -34
     - 27
     - 567

The flip-flop is 2.07 times the area of the kit's, within our goal of 110 µm², because every NMOS fills its band and every PMOS is 1.65 of the widest 1.70, for critical charge and the transmission-gate columns each carry both clock phases. It is 2.6 times slower from CLK to Q and draws about 16 times the clock energy, which is the 7.6 times of the larger swing and about twice the gate capacitance. The kit's flip-flop also has a Q_N output that ours lacks.

The TMR flip-flop's D input is about 28 fF, the three cores and the spine, so its load of four D inputs is 0.11 pF against 0.024 pF for ``gorse_dfrq_1``, and its CLK to Q includes the voter driving that load. Its clock energy is about three times the core's, and its leakage a little over three times.

Pin A of the C-element has about 3.6 fF more than pin B, because its two gate columns are joined by Metal1 runs under the NMOS and over the PMOS. The 3.3 V inverter is 3.3 times the area of the kit's 1.2 V inverter and about 2.4 times slower at FO4. Its leakage at 25 °C is about a hundredth of the thin-oxide cell's.

Second simulation
-----------------

``tests/test_crosscheck.py`` runs two plain ngspice decks of its own (``tests/cases/crosscheck/``) with ``.meas`` on the extracted inverter at tt. The delay deck checks rise and fall delay and slew at 0.8 ns and 7 fF, a point that sign-off did not pick at tt in our runs, and the capacitance deck checks the charge over swing of pin A. Each must agree within 3 % for timing and 5 % for capacitance. Rise and fall delay at that point differ by a factor of two, so a swapped edge fails the test.

The flip-flops get decks of their own on their extracted netlists at tt. For ``gorse_dfrq_1`` they check CLK to Q and its energy. On both flip-flops they check that a CLK pulse of the tabled high or low width stores a 1 into a cell that holds a 0 and a 0 into one that holds a 1, with 0.03 ns edges on every pin, and that a pulse of half that width leaves Q as it was. For ``gorse_tmrdfrq_1``, whose constraints sign-off does not simulate (see the TMR flip-flop document), they check setup, hold, recovery and removal at the middle of each table, where the cell must capture or ignore the edge as the constraint says, and three bisection steps short of it, where it must not.

Budget
------

Our budget allows 1,100 core-seconds for the characterisation of the whole first release (``gorse/stages.py``). The five logic cells of today take 983.9 of them in ``bash .ci/run`` at 7d80032, on a clean clone pinned to 2 cores, and the table gives what ``python3 -m gorse.characterise`` printed in that run. The figure moves from run to run by more than any change since d0eaeab explains. The same command gave 884.6 at 7d80032 while other work ran on the other cores of the machine, and 720.2 at d0eaeab, though the four width jobs that store a 0, the only runs added since, take 27 core-seconds at both corners together (each job run once outside CI, two at a time on 2 cores).

.. list-table::
   :header-rows: 1

   * - cell
     - transients per corner
     - ngspice processes per corner
     - core-seconds at tt
     - core-seconds at ss
     - core-seconds per transient, both corners
   * - ``gorse_inv_1``
     - 25
     - 2
     - 1.1
     - 1.4
     - 0.05
   * - ``gorse_maj3_1``
     - 150
     - 7
     - 32.9
     - 37.0
     - 0.23
   * - ``gorse_cel2_1``
     - 50
     - 4
     - 18.5
     - 23.4
     - 0.42
   * - ``gorse_dfrq_1``
     - 670
     - 111
     - 81.7
     - 117.0
     - 0.15
   * - ``gorse_tmrdfrq_1``
     - 670
     - 111
     - 313.2
     - 340.9
     - 0.49

A flip-flop's transients differ widely in length. The bisection runs take 50 ps steps, while the clock and clear arcs take steps of 6 to 31 ps over up to 60 ns. Most of the time goes to the arcs and the constraints of ``gorse_tmrdfrq_1``, whose transients simulate three cores and a voter, and a walk of the C-element runs four edges at each grid point.

Speed
-----

The characterisation of these five cells took 1,582.3 core-seconds in ``bash .ci/run`` at 01934ae. We cut it with five changes to the flip-flop runs and none to those of the other cells.

.. list-table::
   :header-rows: 1

   * - change
     - what it saves
   * - the clock and clear arcs, setup and hold start in their settled state instead of from the clear
     - the 1.2 to 5.7 ns that each run spent bringing the cell into that state, at the fine step of the delay tables
   * - setup and hold place the earlier of the two timed edges first
     - the quiet time that each run spent ahead of the clock edge, up to the top of the range
   * - the fine step is never under 6 ps
     - steps of 1.25 to 2 ps at the two smallest loads
   * - the 25 points of an arc share one ngspice process, with the load altered between runs
     - four of every five process starts of the delay tables
   * - a clear run stops as its timed edge's window ends, except at the capacitance point
     - the release window, which leaves Q alone and gives only the clear pin's capacitance

We also looked at two ways that did not fit. Every ``tran`` computes its own operating point, but in one transient of a TMR constraint at tt (``rusage all`` in ngspice) it took 58 of 466 iterations, and starting an ngspice process costs about ten such operating points, so computing it once per state in a process of its own would save nothing. Running several bisection trials in one transient, with the cell brought back to a known state between them, changes the numbers of every run that follows the first, and any change to the runs of recovery, removal or the pulse widths moved some boundaries by one bisection step (three of 18 recovery and removal entries of ``gorse_dfrq_1`` at tt, and the CLK low width of ``gorse_tmrdfrq_1`` at ss). Their runs therefore still start from the clear, and the decks of recovery and removal are byte-equal to those before the change. A step floor of 10 ps instead of 6 ps moved three fall transitions of ``gorse_dfrq_1`` at the smallest load by 1.1 ps, so we kept 6 ps.

Same answers
------------

``python3 -m gorse.characterise.compare BEFORE AFTER`` compares two Liberty files table by table. A value passes when it lies within 1 % of the value before it, or 1 ps for times, whichever is larger. We compared the Liberty files committed at 01934ae with those that ``make update`` wrote at 54035eb, which ``bash .ci/run`` at d0eaeab rebuilt byte for byte. The combinational cells, every constraint, the pulse widths, leakage, area and the capacitance limits came out with no difference at either corner. The table gives the largest difference of the other kinds, as a share of each value's own limit.

.. list-table::
   :header-rows: 1

   * - table kind
     - tt
     - ss
   * - pin capacitance
     - 0.4 %
     - 0.4 %
   * - ``cell_rise``
     - 5.5 %, 0.65 ps
     - 2.1 %, 0.30 ps
   * - ``cell_fall``
     - 10 %, 0.69 ps
     - 178 %, 14.6 ps (1.78 %)
   * - ``rise_transition``
     - 38 %, 0.38 ps
     - 23 %, 0.23 ps
   * - ``fall_transition``
     - 47 %, 0.47 ps
     - 31 %, 0.31 ps
   * - ``rise_power``
     - 4.9 %
     - 3.0 %
   * - ``fall_power``
     - 29 %
     - 175 % (1.75 %)

At tt every value passes. At ss, 12 values of the clear arc (``cell_fall`` and ``fall_power`` at the largest load and the three fastest transitions, in ``gorse_dfrq_1`` and on the three resets of ``gorse_tmrdfrq_1``) lie 1.0 to 1.8 % from the old ones. The old values were wrong. Their runs set Q with a clock pulse 3.5 ns before the clear edge, and at ss with 0.12 pF Q had reached only 2.95 V of 3.0 V by then (the run folder of ``gorse_dfrq_1`` at ss in ``bash .ci/run`` at 01934ae), so the clear had less to discharge. The same runs with 10 ns more before the clear edge give the new values to within 0.2 ps and 0.05 % (``gorse_dfrq_1`` at ss, the code of 01934ae with the clear arc's schedule moved by ten leads, run once outside CI).
