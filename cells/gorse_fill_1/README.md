# gorse_fill_1

A one-site fill cell of solid ties, contacted only under the rails.

## Function

The cell has no logic. It fills a one-site gap in a row and carries the ties, the NWell and ThickGateOx across it, and the Liberty marks it `dont_use` and `dont_touch`.

| pin | direction | role |
|---|---|---|
| VDD | inout | supply rail, Metal1 |
| VSS | inout | ground rail, Metal1 |

## Devices

The cell holds no transistors. It is 1 site of 0.48 µm on the 7.56 µm row.

## Layout

In a one-site cell the side bars of the two neighbours would stand 0.18 µm apart, which breaks Act.b, so the ring area is filled with solid tie Activ instead of a ring, as in `gorse_tap_1`. A ptap1 block runs from the VSS tie row up through the ptap middle bar, and an ntap1 block from the ntap middle bar up to the VDD tie bar. Only the row under the VSS rail and the row under the VDD strap carry contacts, and the middle bars are left without Metal1, as in a ring. The block platform fills with `gorse_fill_8`, `_4`, `_2` and this cell, and its tie distance is given in the Hardening deck document (Running the deck).

## Views

This folder holds the schematic `gorse_fill_1.spice`, a subcircuit with the two supply pins and no devices, and the Verilog model `gorse_fill_1.v`, an empty module. The GDS is drawn by `gorse/cells/gorse_fill_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
