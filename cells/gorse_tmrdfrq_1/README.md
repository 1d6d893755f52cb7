# gorse_tmrdfrq_1

A triple-modular-redundant D flip-flop of three `gorse_dfrq_1` cores voted by a `gorse_maj3_1`, 132 sites wide.

## Function

D and CLK go to all three cores, each core has a reset pin of its own, and the voter drives Q. The three resets are legal only when equal, so the Liberty reads them as one clear in an `ff` group with `next_state` D, `clocked_on` CLK and `clear` `(!RESET_B0&!RESET_B1)|(!RESET_B0&!RESET_B2)|(!RESET_B1&!RESET_B2)`. The cell has no voted feedback. The Verilog model keeps three copies, each cleared by its own reset, and votes them.

| pin | direction | layer | role |
|---|---|---|---|
| D | input | Metal2 | data to the three cores, a spine at y = 5.60 |
| CLK | input | Metal2 | rising-edge clock to the three cores, a spine at y = 5.10 |
| RESET_B0, RESET_B1, RESET_B2 | input | Metal1 | active-low clear of core 0, 1 and 2, the reset bar of each core |
| Q | output | Metal1 | the voter's output |
| VDD, VSS | inout | Metal1 | supply and ground rails |

The LEF pin of D and of CLK is the piece of its spine over core 0 that crosses three Metal2 tracks, and `lef/write.tcl` writes the rest of each spine as obstruction. The router lands a Via2 on the pin.

## Devices and drive

The 96 transistors are those of three `gorse_dfrq_1` cores (28 each) and one `gorse_maj3_1` voter (12). Q is driven by the voter's output inverter, one NMOS of W 0.90 µm and L 0.45 µm and one PMOS of W 1.70 µm and L 0.40 µm. The cell is 132 sites of 0.48 µm on the 7.56 µm row, 63.36 µm wide.

## Layout

From left to right the row holds a 5-site well break, core 0, a 5-site gap, the voter, a 5-site gap, core 1, a 9-site gap, core 2 and a second 5-site well break. The cores are three placements of the subcell `gorse_tmrdfrq_1_core` and the voter is `gorse_tmrdfrq_1_voter`, drawn by the same code as `gorse_dfrq_1` and `gorse_maj3_1`. The hardening deck tells the cores apart as copies 0, 1 and 2 and the voter as their voter from this structure.

Each core and the voter sit in a ptap1 and ntap1 ring pair and an NWell of their own, so no NWell holds PMOS of two copies or of a copy and the voter (HR4). A 5-site gap is the least that keeps two NWells apart, and the end breaks are as wide because a neighbour's NWell reaches 0.77 µm into the cell. Cores 1 and 2 are 9 sites apart so that their sensitive diffusions keep HR3, and the TMR flip-flop document (Layout) works out that spacing and shows that 8 sites would fall short. The voter keeps cores 0 and 1 farther apart. The voter takes core 0 on B, core 1 on C and core 2 on A.

All wiring between the parts is on Metal2, and none of it comes within 0.355 µm of a rail, where the block's power grid stacks its vias. The TMR flip-flop document (Sign-off and checks) explains the sign-off vectors, the cross-check decks for the constraints and the two planted faults, one moving core 2 a site towards core 1 and one drawing NWell across the gap between them.

## Views

This folder holds the schematic `gorse_tmrdfrq_1.spice`, with the subcircuits `gorse_tmrdfrq_1_core` and `gorse_tmrdfrq_1_voter`, which sign-off's LVS compares with the layout, and the Verilog model `gorse_tmrdfrq_1.v`. The delays and timing checks in its `specify` block come from the tt Liberty, and `make update` copies a rebuilt model here. The GDS is drawn by `gorse/cells/gorse_tmrdfrq_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
