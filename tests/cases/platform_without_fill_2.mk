# The platform's physical cells with sfg_fill_2 left out
export TAP_CELL_NAME = sfg_tap_1
export FILL_CELLS = sfg_fill_1
