# Every cell ties its own wells, so the tap only caps both ends of each row
cut_rows
place_endcaps -left_edge $::env(TAP_CELL_NAME) -right_edge $::env(TAP_CELL_NAME)
