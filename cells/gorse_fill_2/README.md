# gorse_fill_2

A fill cell of 2 sites with both tie rings, the NWell and ThickGateOx, and nothing else.

## Function

The cell has no logic. It fills a gap of 2 sites in a row so that the rings, the NWell and ThickGateOx stay continuous, and the Liberty marks it `dont_use` and `dont_touch`.

| pin | direction | role |
|---|---|---|
| VDD | inout | supply rail, Metal1 |
| VSS | inout | ground rail, Metal1 |

## Devices

The cell holds no transistors. It is 2 sites of 0.48 µm on the 7.56 µm row, 0.96 µm wide.

## Layout

The cell draws the row frame without devices. The ptap1 ring and the ntap1 ring run across its width with their side bars on the cell edges, shared with the neighbours, and only the VSS tie row and the VDD tie bar carry contacts. No pSD is drawn for a PMOS band, since there are no PMOS. Its tie distance is given in the Hardening deck document (Running the deck).

Because the fill carries the NWell, a row filled from tap to tap is one NWell. Cells of different redundant branches therefore cannot be kept apart by fill alone, and the register bank separates them with `gorse_wellbreak_9` (Design review document, R15). The block platform fills with `gorse_fill_8`, `_4`, `_2` and `_1`.

## Views

This folder holds the schematic `gorse_fill_2.spice`, a subcircuit with the two supply pins and no devices, and the Verilog model `gorse_fill_2.v`, an empty module. The GDS is drawn by `gorse/cells/gorse_fill_2.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
