# gorse_inv_1

A single-finger 3.3 V inverter, five sites wide.

## Function

Y is the complement of A. The Liberty gives Y the function `!A`, and the Verilog model is a `not` gate.

| pin | direction | role |
|---|---|---|
| A | input | input, a Metal1 column over both gates on the Metal2 track at x = 1.20 |
| Y | output | output, a Metal1 strap over both drains, crossed by the Metal2 track at x = 1.68 |
| VDD | inout | supply rail |
| VSS | inout | ground rail |

Every pin is drawn on Metal1.

## Devices and drive

The cell holds one `sg13_hv_nmos` of W 0.90 µm and L 0.45 µm and one `sg13_hv_pmos` of W 1.70 µm and L 0.40 µm, each a single finger that fills its device band. It is 5 sites of 0.48 µm on the 7.56 µm row, which makes it 2.40 µm wide. The width is set by the gates, contacts and keep-outs and not by W, so the full-height fingers cost no area and give the output node more charge to upset. The P to N width ratio of 1.9 is meant to offset the lower hole mobility. The Liberty limits Y to 0.12 pF, the top of its load index.

## Layout

The NMOS sits in the ptap1 ring and the PMOS in the ntap1 ring inside the NWell, as HR1 asks, and both rings share their side bars with the neighbours. Its tie distance (HR2) is that of the template, worked out by hand in the Row template document (Tap policy). No gate crosses the middle bars, so A reaches the P gate contact from the N gate contact on Metal1. We chose five sites so that both gates sit on one Metal2 track, and a four-site inverter has not been tried.

The Characterisation document states the load index of the Liberty tables in inputs of this cell (Tables), gives its FO4 figures beside the kit's `sg13g2_inv_1` (Results), and describes the second-simulation decks that run on the extracted inverter (Second simulation).

## Views

This folder holds the schematic `gorse_inv_1.spice`, which sign-off's LVS compares with the layout, and the Verilog model `gorse_inv_1.v`. The delays in the model's `specify` block come from the tt Liberty, and `make update` copies a rebuilt model here. The GDS is drawn by `gorse/cells/gorse_inv_1.py` into `build/gds/`, the LEF is in `lef/gorse.lef`, and the Liberty at tt and ss is in `lib/`.
