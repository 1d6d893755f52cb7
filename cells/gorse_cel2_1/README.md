# gorse_cel2_1

A static two-input C-element with a gated keeper, 13 sites wide.

## Function

Q follows A and B when they agree and holds its value while they differ. The Liberty describes this with a `statetable` on the internal node IQ, whose next state is `(A&B)|(IQ&(A|B))`, and Q carries `internal_node` and `state_function` IQ.

| A | B | next Q |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | Q held |
| 1 | 0 | Q held |
| 1 | 1 | 1 |

| pin | direction | role |
|---|---|---|
| A | input | two gate columns joined under the NMOS and over the PMOS, the pin on the run over the PMOS (Metal2 tracks x = 2.16 to 3.12) |
| B | input | two gate columns side by side, joined by a bar across the middle (tracks x = 4.56 and 5.04) |
| Q | output | a Metal1 bar from the output drains to the keeper's Q column (tracks x = 0.72 to 2.64) |
| VDD, VSS | inout | supply and ground rails |

Every pin is drawn on Metal1.

## Devices and drive

The twelve transistors are six NMOS of W 0.90 µm and L 0.45 µm and six PMOS of W 1.65 µm and L 0.40 µm. A series stack of A and B on each side pulls the internal node XN, and the output inverter (XMN6 and XMP6, one NMOS and one PMOS of those sizes) drives Q from XN. The cell is 13 sites of 0.48 µm on the 7.56 µm row, 6.24 µm wide.

## Keeper

The keeper pair XMN3 and XMP3 is gated by Q and holds XN while A and B differ. Each half reaches its rail through a parallel pair on A and B (XMN4 and XMN5, XMP4 and XMP5), so the pull-down half is cut off when A and B are both low and the pull-up half when both are high. The keeper therefore never fights the stacks, and its devices are as wide and as short as the rest. The semi-static `gorse_cel2w_1`, with an ungated long-channel keeper, is a separate cell still to come (Design review document, R4).

## Layout

All transistors sit in the cell's own ptap1 and ntap1 rings (HR1), with the template's tie distance (HR2). Only internal nets go on Metal2, so Q, A and B are wired on Metal1 alone and XN and the split keeper nodes are joined on Metal2. Every PMOS is 1.65 µm (four contact rows) rather than the 1.70 µm of `gorse_inv_1`, which leaves room for the A run between the PMOS drain straps and the VDD strap. The runs make pin A heavier than pin B (Characterisation document, Results).

A held state has to be reached by a walk of input edges, and its leakage needs a `.nodeset` on the output for each stored value. The Characterisation document (State-holding cells) describes both. In the register bank this cell joins strobe copies 0 and 1 into `strobe_pair`.

## Views

This folder holds the schematic `gorse_cel2_1.spice`, which sign-off's LVS compares with the layout, and the Verilog model `gorse_cel2_1.v`, which keeps the stored value in a `reg` that follows A whenever A equals B. The delays in its `specify` block come from the tt Liberty, and `make update` copies a rebuilt model here. The GDS is drawn by `gorse/cells/gorse_cel2_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
