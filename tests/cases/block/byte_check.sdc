# ==============================================================================
# byte_check.sdc    Constraints of the byte check test block
# ==============================================================================

# Each output drives the Liberty grid's second load, in fF.
set_load 14 [all_outputs]
