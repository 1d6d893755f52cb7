# gorse_wellbreak_9

A spacer of nine sites that breaks a row's NWell, so that cells of different redundant branches can share a row.

## Function

The cell has no logic. It carries the VSS ties and both rails across a gap with no NWell, and the Liberty marks it `dont_use` and `dont_touch`.

| pin | direction | role |
|---|---|---|
| VDD | inout | supply rail, Metal1 |
| VSS | inout | ground rail, Metal1 |

## Devices

The cell holds no transistors. It is 9 sites of 0.48 µm on the 7.56 µm row, 4.32 µm wide.

## Layout

The cell draws a ptap1 ring across its width, the rails and ThickGateOx, and neither NWell nor an ntap1 ring, because it has no well to tie. The NWell of each neighbour reaches 0.77 µm into it, so the two wells stand 2.78 µm apart, over NW.b. Since the nearest device Activ of a row cell lies 0.36 µm inside its edge, sensitive diffusions on either side are at least 0.36 + 4.32 + 0.36 = 5.04 µm apart, which keeps HR3. Its tie distance is given in the Hardening deck document (Running the deck).

The register bank places two of these as fixed cells in row 0, between branches 0, 1 and 2, and the Register bank block document (Placement) gives the distances across them in the routed bank. `gorse_tmrdfrq_1` does not use this cell. It draws 5-site breaks of its own at both ends, which keep a neighbour's NWell NW.b away from its end cores (TMR flip-flop document, Layout).

## Views

This folder holds the schematic `gorse_wellbreak_9.spice`, a subcircuit with the two supply pins and no devices, and the Verilog model `gorse_wellbreak_9.v`, an empty module. The GDS is drawn by `gorse/cells/gorse_wellbreak_9.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
