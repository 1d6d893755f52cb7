# A tap at both ends of every row
place_endcaps -left_edge gorse_tap_1 -right_edge gorse_tap_1
