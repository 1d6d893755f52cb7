# gorse_dfrq_1

A rising-edge D flip-flop with an active-low clear, 30 sites wide, which is also the core of `gorse_tmrdfrq_1`.

## Function

Q takes D at each rising edge of CLK, and RESET_B low clears Q in either clock phase. The Liberty writes an `ff` group with `next_state` D, `clocked_on` CLK and `clear` `!RESET_B`, and Q has the function IQ.

| pin | direction | role |
|---|---|---|
| D | input | data, a Metal1 landing on the Metal2 track at x = 7.44 |
| CLK | input | clock, a Metal1 landing on the track at x = 1.20 |
| RESET_B | input | active-low clear, a Metal1 bar across the two RESET_B gate columns |
| Q | output | a Metal1 landing on the track at x = 3.12 |
| VDD, VSS | inout | supply and ground rails |

Every pin is drawn on Metal1.

## Devices and drive

The 28 transistors are 14 NMOS of W 0.90 µm and L 0.45 µm and 14 PMOS of W 1.65 µm and L 0.40 µm. A local clock pair makes clk_n and clk_p, and an inverter turns D into d_n. The master is a transmission-gate latch, transparent while CLK is low, whose feedback is a NAND with RESET_B that sets the master while CLK is high. The slave is transparent while CLK is high, and its forward gate is a second NAND with RESET_B, so that reset clears Q in either clock phase. The output inverter (XMN14 and XMP14, one NMOS and one PMOS of those sizes) drives Q from slave_n. The cell is 30 sites of 0.48 µm on the 7.56 µm row, 14.40 µm wide.

## Layout

All transistors sit in the cell's own ptap1 and ntap1 rings (HR1), with the template's tie distance (HR2). The devices are kept wide for critical charge (Characterisation document, Results). The D inverter keeps a strike on the master from driving D, which the three cores of the TMR cell share (Design review document, Second review, shared D injection).

Both strips follow one gate order, and each transmission-gate column holds a clk_n gate in one band and a clk_p gate in the other. Both halves of a gate then sit over the same gaps, so d_n, master, master_n, slave and slave_fb each cross the middle on one join and every clock pad takes its own Via1 from a clock run. Each NAND pull-up drain comes down over the uncontacted series node to a run under the NMOS, which needs the NAND's P gates within 40 nm of its N gates, so both strips break between the RESET_B columns. Only internal nets go on Metal2, on runs 0.455 µm apart.

The Characterisation document (Flip-flops) describes how the constraints, the clear arc and the pulse widths are measured, and the latch nodes that steer its leakage runs are declared in the cell's description.

## Views

This folder holds the schematic `gorse_dfrq_1.spice`, which sign-off's LVS compares with the layout, and the Verilog model `gorse_dfrq_1.v`, a primitive table with a level-sensitive clear and a notifier. The delays and timing checks in its `specify` block come from the tt Liberty, and `make update` copies a rebuilt model here. The GDS is drawn by `gorse/cells/gorse_dfrq_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
