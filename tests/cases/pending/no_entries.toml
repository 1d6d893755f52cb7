[library]
cells = ["gorse_inv_1"]
