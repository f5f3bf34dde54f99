# ==============================================================================
# derate_inv_2.tcl    Late derate of 2 on inv_1, for a test block
# ==============================================================================

set_timing_derate -late -cell_delay 2.0 [get_lib_cells */safebody__inv_1]
