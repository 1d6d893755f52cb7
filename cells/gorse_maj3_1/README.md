# gorse_maj3_1

A three-input majority gate, which is also the voter of `gorse_tmrdfrq_1` and of the register bank's strobe copies.

## Function

X is high when at least two of A, B and C are high. The Liberty function of X is `(A&B)|(B&C)|(C&A)`.

| pin | direction | role |
|---|---|---|
| A | input | a Metal1 run along the top of the PMOS band that joins the two A gate columns, reached on the Metal2 tracks at x = 3.12 to 5.04 |
| B | input | the left of the two B gate columns, which meet under the NMOS, reached on the track at x = 2.16 |
| C | input | a Metal1 pad on its gate column, reached on the track at x = 3.60 |
| X | output | a Metal1 step joining both output drains, reached on the track at x = 0.72 |
| VDD | inout | supply rail |
| VSS | inout | ground rail |

Every pin is drawn on Metal1.

## Devices and drive

A mirror majority gate of five NMOS (W 0.90 µm, L 0.45 µm) and five PMOS (W 1.60 µm, L 0.40 µm) pulls the internal node XN, and an inverter like `gorse_inv_1` drives X. That output stage is one NMOS of W 0.90 µm and L 0.45 µm and one PMOS of W 1.70 µm and L 0.40 µm. The cell is 13 sites of 0.48 µm on the 7.56 µm row, 6.24 µm wide. Its width is set by the six gate columns, so the full-width fingers cost no area and let each series pair pull XN about as hard as one finger of half the width would.

## Layout

All twelve transistors sit in the cell's own ptap1 and ntap1 rings (HR1), with the template's tie distance (HR2). The gate columns run XN, B, A, C, B, A from left to right. Every input is joined on Metal1 alone, because Magic writes only the top layer of a pin into the LEF and an input joined on Metal2 would lose its Metal1 there. That is why the B columns meet under the NMOS and the A columns over the PMOS, and why the voter PMOS are 1.60 µm rather than 1.70 µm, which leaves room for the A run below the VDD strap. The pull-up puts B next to XN so that no VDD source stands between the A columns. Only XN and the split series nodes go on Metal2.

`gorse_tmrdfrq_1` draws the same devices and wiring, without frame or labels, as its voter subcell (see the TMR flip-flop document, Layout). An arc such as A to X has two side states, and every table entry keeps the larger value of the two (Characterisation document, Measurements).

## Views

This folder holds the schematic `gorse_maj3_1.spice`, which sign-off's LVS compares with the layout, and the Verilog model `gorse_maj3_1.v`. The delays in the model's `specify` block come from the tt Liberty, and `make update` copies a rebuilt model here. The GDS is drawn by `gorse/cells/gorse_maj3_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
