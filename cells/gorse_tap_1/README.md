# gorse_tap_1

The well tap of the library, one site of solid ties with all four bars contacted.

## Function

The cell has no logic. It ties the substrate to VSS and the NWell to VDD, and the Liberty marks it `dont_use` and `dont_touch`.

| pin | direction | role |
|---|---|---|
| VDD | inout | supply rail, Metal1 |
| VSS | inout | ground rail, Metal1 |

## Devices

The cell holds no transistors. It is 1 site of 0.48 µm on the 7.56 µm row, with the NWell and ThickGateOx across its width.

## Layout

In a one-site cell the side bars of the two neighbours would stand 0.18 µm apart, which breaks Act.b, so the ring area is filled with solid tie Activ instead of a ring. A ptap1 block runs from the VSS tie row up through the ptap middle bar, and an ntap1 block from the ntap middle bar up to the VDD tie bar. Unlike `gorse_fill_1`, which has the same blocks, the tap also contacts both middle bars, each tied to its rail by a Metal1 strap on the site centre. Its tie distance is the shortest of the library (Hardening deck document, Running the deck).

The register bank places this cell at both ends of every row, the block platform uses it as its tap, and sign-off places it beside each cell it checks. Every row cell also ties its own wells through its rings (Row template document, Tap policy).

## Views

This folder holds the schematic `gorse_tap_1.spice`, a subcircuit with the two supply pins and no devices, and the Verilog model `gorse_tap_1.v`, an empty module. The GDS is drawn by `gorse/cells/gorse_tap_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
