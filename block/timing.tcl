# ==============================================================================
# timing.tcl    Static timing of a routed block
# ==============================================================================
#
# Run from the project's root as `sta -no_init -exit block/timing.tcl`, with
# the environment that block/timing.py sets.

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
set top      [setting TIMING_TOP]
set block    [setting TIMING_BLOCK]
set sdc      [setting TIMING_SDC]
set liberty  [setting TIMING_LIBERTY]
set derates  [setting TIMING_DERATES]
set out      [setting TIMING_OUT]
set netlist  [file join $block $top.routed.v]
set spef     [file join $block $top.spef]

# The second slew of each corner's Liberty grid, as the specify point.
set input_slew [dict create tt_027C 8 ss_m40C 640]
if {![dict exists $input_slew $corner]} {
    error "timing: no input slew for corner $corner"
}

foreach path [list $liberty $derates $netlist $spef $sdc] {
    if {![file exists $path]} {
        error "timing: $path is missing"
    }
}
file mkdir $out

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

read_liberty $liberty
read_verilog $netlist
link_design  $top
read_spef    $spef
read_sdc     $sdc
set_input_transition [dict get $input_slew $corner] [all_inputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# all_outputs also holds the routed netlist's inout VDD and VSS, which no
# path reaches. A bus bit's brackets leave its report's name, so sum[0]
# reports to sum_0.
set outputs {}
set stems   [dict create]
foreach port [all_outputs] {
    if {[get_property $port direction] ne "output"} {
        continue
    }
    set name [get_full_name $port]
    set stem [string map {[ _ ] {}} $name]
    if {[dict exists $stems $stem]} {
        error "timing: outputs [dict get $stems $stem] and $name share the report name $stem"
    }
    dict set stems $stem $name
    lappend outputs [list $name $stem $port]
}
if {[llength $outputs] == 0} {
    error "timing: $top has no output"
}
set outputs [lsort -index 0 $outputs]

set handle [open [file join $out $corner.outputs] w]
foreach output $outputs {
    puts $handle [join [lrange $output 0 1] " "]
}
close $handle

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

proc report_worst {mode} {
    global out corner outputs
    foreach output $outputs {
        lassign $output name stem port
        set report [file join $out $corner.$mode.$stem.rpt]
        report_checks -path_delay max -from [all_inputs] -to $port \
            -unconstrained -format full -fields {slew cap input_pins} -digits 3 > $report
        puts "timing: $corner $mode worst path to $name in $report"
    }
}

report_worst plain
source $derates
report_worst derated
