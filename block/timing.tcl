# ==============================================================================
# timing.tcl    Static timing of the routed comparator block
# ==============================================================================
#
# Run from the project's root as `sta -no_init -exit block/timing.tcl`, with
# the environment that the Makefile's timing target sets.

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set corner   [setting TIMING_CORNER]
set block    [setting TIMING_BLOCK]
set liberty  [setting TIMING_LIBERTY]
set derates  [setting TIMING_DERATES]
set out      [setting TIMING_OUT]
set top      safebody_comparator16

# The second slew of each corner's Liberty grid, as the specify point.
set input_slew [dict create tt_027C 8 ss_m40C 640]
if {![dict exists $input_slew $corner]} {
    error "timing: no input slew for corner $corner"
}

foreach path [list $liberty $derates $block.routed.v $block.spef] {
    if {![file exists $path]} {
        error "timing: $path is missing"
    }
}
file mkdir $out

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $liberty
read_verilog $block.routed.v
link_design  $top
read_spef    $block.spef
read_sdc     [file join [file dirname [info script]] comparator.sdc]
set_input_transition [dict get $input_slew $corner] [all_inputs]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

proc report_worst {mode} {
    global out corner
    foreach endpoint {eq gt} {
        set report [file join $out $corner.$mode.$endpoint.rpt]
        report_checks -path_delay max -from [all_inputs] -to [get_ports $endpoint] \
            -unconstrained -format full -fields {slew cap input_pins} -digits 3 > $report
        puts "timing: $corner $mode worst path to $endpoint in $report"
    }
}

report_worst plain
source $derates
report_worst derated
