# Setup of a mapped design over the slow set of near and hold over its fast set, in one OpenSTA run a set:
#   ETLOW_SET=slow ETLOW_NETLIST=design.v ETLOW_TOP=design sta -no_init -exit sta/near_sets.tcl
# ETLOW_LIB (default lib), ETLOW_PERIOD (ns, default 10000), ETLOW_LOAD (pF, default 0.004) and
# ETLOW_DRIVER (default etlow_buf_1) may be set too.

# SETS
# Below 1.8 V the kit's sf and fs corners are slower than ss on one edge, so each set holds all three
set etlow_sets {
    slow {max {ss_n40C_0v72 ss_125C_0v72 sf_n40C_0v72 sf_125C_0v72 fs_n40C_0v72 fs_125C_0v72}}
    fast {min {ff_n40C_0v88 ff_125C_0v88 sf_n40C_0v88 sf_125C_0v88 fs_n40C_0v88 fs_125C_0v88}}
}

proc etlow_setting {name default} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    if {$default eq ""} {
        puts stderr "near_sets.tcl: set $name"
        exit 1
    }
    return $default
}

set set_name [etlow_setting ETLOW_SET slow]
if {![dict exists $etlow_sets $set_name]} {
    puts stderr "near_sets.tcl: ETLOW_SET is slow or fast, not $set_name"
    exit 1
}
lassign [dict get $etlow_sets $set_name] path_delay corners
set lib_dir [etlow_setting ETLOW_LIB lib]

# DESIGN
define_corners {*}$corners
foreach corner $corners {
    set library [file join $lib_dir etlow_$corner.lib]
    # a set without one of its libraries would sign off over the others and say nothing
    if {![file isfile $library]} {
        puts stderr "near_sets.tcl: $library of the $set_name set is missing"
        exit 1
    }
    read_liberty -corner $corner $library
}
read_verilog [etlow_setting ETLOW_NETLIST ""]
link_design [etlow_setting ETLOW_TOP ""]

# CONSTRAINTS
# Inputs launch from a virtual clock through the driving cell, so an arrival is the design's own delay
create_clock -name virtual -period [etlow_setting ETLOW_PERIOD 10000]
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load [etlow_setting ETLOW_LOAD 0.004] [all_outputs]
set driver [etlow_setting ETLOW_DRIVER etlow_buf_1]
set_driving_cell -lib_cell $driver -pin [get_full_name [lindex [get_lib_pins -of_objects [get_lib_cells */$driver] -filter "direction == output"] 0]] [all_inputs]

# REPORTS
# The worst path over the whole set first, then the worst arrival at each corner of it
report_checks -path_delay $path_delay -fields {slew cap} -digits 4
foreach corner $corners {
    set worst ""
    foreach end [find_timing_paths -path_delay $path_delay -corner $corner -group_path_count 1000 -endpoint_path_count 1] {
        set arrival [get_property [lindex [get_property $end points] end] arrival]
        if {$worst eq "" || ($path_delay eq "max" ? $arrival > $worst : $arrival < $worst)} {
            set worst $arrival
        }
    }
    puts [format "corner %s %s arrival %s" $corner $path_delay $worst]
}
