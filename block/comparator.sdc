# ==============================================================================
# comparator.sdc    Constraints of the comparator block
# ==============================================================================

# Each output drives the Liberty grid's second load, in fF.
set_load 14 [all_outputs]

# The input slew is the corner's, set by block/timing.tcl, because the two
# corners' grids differ by a factor of 80.
