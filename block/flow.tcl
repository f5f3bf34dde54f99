# ==============================================================================
# flow.tcl    Place and route a block of the library's cells
# ==============================================================================
#
# Run from the project's root as `openroad -exit -no_init block/flow.tcl`,
# with the environment that the Makefile's block target sets.

source [file join [file dirname [info script]] rows.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow: $name is not set"
    }
    return $::env($name)
}

proc input_path {name kind} {
    set path [setting $name]
    if {$kind eq "file" && ![file isfile $path] || $kind eq "folder" && ![file isdirectory $path]} {
        error "flow: $name names $path, which is not a $kind"
    }
    return $path
}

set top          [setting BLOCK_TOP]
set netlist      [input_path BLOCK_NETLIST  file]
set cells_folder [input_path BLOCK_CELLS    folder]
set tech_lef     [input_path BLOCK_TECH_LEF file]
set rc_rules     [input_path BLOCK_RC_RULES file]
set out          [setting BLOCK_OUT]

set site_width   0.46
set row_height   5.44
set tap_cell     safebody__tap_1
set tap_pitch    60           ;# sites, "safebody architecture" section 4.3
set fill         0.75         ;# logic cells over tap segments, at most
set aspect       2.0          ;# core width over core height, about
set margin_x     [expr {12 * $site_width}]
set margin_y     $row_height

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

file mkdir $out
read_lef $tech_lef
set site_lef [file join $cells_folder safebody_site.lef]
if {![file isfile $site_lef]} {
    error "flow: $cells_folder holds no safebody_site.lef"
}
read_lef $site_lef
set cell_lefs [lsort [glob -nocomplain [file join $cells_folder safebody__*.lef]]]
if {[llength $cell_lefs] == 0} {
    error "flow: $cells_folder holds no safebody__*.lef"
}
foreach lef $cell_lefs {
    read_lef $lef
}
if {[[ord::get_db] findMaster $tap_cell] eq "NULL"} {
    error "flow: $cells_folder holds no $tap_cell"
}

if {[catch {read_verilog $netlist} code]} {
    error "flow: $netlist does not read as Verilog ($code)"
}
# OpenROAD's own message above names an instance whose master is missing.
if {[catch {link_design $top} code]} {
    error "flow: $top does not link from $netlist with the cells of $cells_folder ($code)"
}

set block [ord::get_db_block]
set logic_cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_WELLTAP"} {
        incr logic_cells
    }
}
if {$logic_cells == 0} {
    error "flow: $top holds no logic cell"
}

# ------------------------------------------------------------------------------
# Core size
# ------------------------------------------------------------------------------

# Each 58-site segment between tap columns holds one logic cell. A quarter of
# the segments stay free so that the detailed placer finds one near each
# cell's global position, and the core is about twice as wide as high, which
# gives the comparator 10 columns by 14 pairs. At least two columns give both
# VDD and VSS a strap.
set segment_width [expr {$tap_pitch * $site_width}]
set pair_height   [expr {2 * $row_height}]
set segments      [expr {int(ceil($logic_cells / $fill))}]
set columns       [expr {max(2, round(sqrt($segments * $aspect * $pair_height / $segment_width)))}]
set pairs         [expr {int(ceil(double($segments) / $columns))}]
puts "flow: $logic_cells logic cells in $columns columns by $pairs row pairs of tap segments"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set tap_width   [expr {[[[ord::get_db] findMaster $tap_cell] getWidth] / [microns]}]
set core_width  [expr {$columns * $tap_pitch * $site_width + $tap_width}]
set core_height [expr {2 * $pairs * $row_height}]
set die_width   [expr {$core_width + 2 * $margin_x}]
set die_height  [expr {$core_height + 2 * $margin_y}]

initialize_floorplan -site safebody \
    -die_area  [list 0 0 $die_width $die_height] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Tracks of the template, "safebody architecture" section 4.1, which are the
# kit's technology LEF pitches.
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
check_rows

# ------------------------------------------------------------------------------
# Tap columns
# ------------------------------------------------------------------------------

# OpenROAD's tapcell staggers taps between the rows of a pair, which leaves
# no room for a double-height cell, so each column is placed here.
set row_index 0
foreach row [rows_bottom_up] {
    set box [$row getBBox]
    set y   [expr {[$box yMin] / [microns]}]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {$margin_x + $column * $tap_pitch * $site_width}]
        place_inst -name [format "tap_r%02d_c%02d" $row_index $column] -cell $tap_cell \
            -location [list $x $y] -orientation [$row getOrient] -status FIRM
    }
    incr row_index
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# met4 straps stand over the tap columns, where no logic cell lies under their
# via stacks; they join every row's rails and are the block's power pins.
set strap_width 1.6
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width \
    -pitch  [expr {2 * $tap_pitch * $site_width}] \
    -spacing [expr {$tap_pitch * $site_width - $strap_width}] \
    -offset [expr {$tap_pitch * $site_width + $tap_width / 2}] \
    -extend_to_core_ring
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# ------------------------------------------------------------------------------
# Pins and placement
# ------------------------------------------------------------------------------

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance [expr {2 * $row_height}]
global_placement -density 0.60 -skip_io
detailed_placement
check_placement -verbose
puts "placement: check_placement found no violation"
check_double_height_rows
check_tap_distance

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set_thread_count [exec nproc]
set_routing_layers -signal li1-met3
global_route -verbose
detailed_route \
    -output_drc [file join $out route_drc.rpt] -or_seed 1 -verbose 1

# The router ends with its remaining violations written out, not an error.
set drc_report [file join $out route_drc.rpt]
if {![file exists $drc_report]} {
    error "route: $drc_report was not written"
}
if {[file size $drc_report] > 0} {
    error "route: detailed routing left violations, see $drc_report"
}
puts "route: no violation in detailed routing"

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

set taps 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_WELLTAP"} {
        incr taps
    }
}
puts [format "flow: die %.2f by %.2f um, core %.2f by %.2f um, %d rows, %d instances of which %d taps" \
    $die_width $die_height $core_width $core_height [expr {2 * $pairs}] \
    [llength [$block getInsts]] $taps]
report_design_area

write_db      [file join $out $top.odb]
write_def     [file join $out $top.def]
write_verilog [file join $out $top.routed.v]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc_rules
write_spef    [file join $out $top.spef]
