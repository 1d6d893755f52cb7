CELLS = ["gorse_inv_1", "gorse_maj3_1", "gorse_tap_1", "gorse_fill_1", "gorse_fill_2", "gorse_fill_4", "gorse_fill_8"]
