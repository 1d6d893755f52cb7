# Taps at both row ends
place_endcaps -left_edge @TAP_CELL@ -right_edge @TAP_CELL@
