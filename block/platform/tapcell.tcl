# A tap at both ends of every row
place_endcaps -left_edge @TAP_CELL@ -right_edge @TAP_CELL@
