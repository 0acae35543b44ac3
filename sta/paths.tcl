# Procedures of etlow paths. A run file sets the design and calls them in turn.

# DESIGN
proc etlow_read {liberty netlist top} {
    read_liberty $liberty
    read_verilog $netlist
    link_design $top
}

# CONSTRAINTS
# Every port is timed from a virtual clock with no delay, so an arrival is the path's own delay. A
# transition is in library time units and a load in library capacitance units.
proc etlow_constrain {load} {
    create_clock -name virtual -period 1000
    set_input_delay 0 -clock virtual [all_inputs]
    set_output_delay 0 -clock virtual [all_outputs]
    set_load $load [all_outputs]
}

proc etlow_drive {port cell pin transition} {
    set_driving_cell -lib_cell $cell -pin $pin \
        -input_transition_rise $transition -input_transition_fall $transition [get_ports $port]
}

# NETLIST
# One line for each port and instance, fields separated by tabs.
proc etlow_netlist {file} {
    set out [open $file w]
    foreach port [get_ports *] {
        puts $out [join [list port [get_full_name $port] [get_property $port direction]] "\t"]
    }
    foreach cell [get_cells *] {
        set fields [list instance [get_full_name $cell] [get_property $cell ref_name]]
        foreach pin [get_pins -of_objects $cell] {
            set net [get_nets -quiet -of_objects $pin]
            set name [expr {$net eq "" ? "" : [get_full_name $net]}]
            lappend fields "[get_property $pin lib_pin_name]=[get_property $pin direction]=$name"
        }
        puts $out [join $fields "\t"]
    }
    close $out
}

# LEGALITY
proc etlow_violators {file} {
    report_check_types -max_capacitance -max_slew -violators -digits 4 > $file
}

# REPORTS
# JSON gives the structure of each path but only four digits of its arrivals, so the arrival of every
# point is written again from the path objects, in ps.
proc etlow_report {file args} {
    report_checks -path_delay max {*}$args -fields {slew cap input_pins} -format json > $file.json
    set_cmd_units -time ps
    set out [open $file.arrivals w]
    foreach end [find_timing_paths -path_delay max {*}$args] {
        puts $out "path"
        foreach point [get_property $end points] {
            puts $out "[get_full_name [get_property $point pin]]\t[get_property $point arrival]"
        }
    }
    close $out
    set_cmd_units -time ns
}

# CANDIDATE PATHS
# The worst paths into every output and edge that is timed, each in files of its own.
proc etlow_candidates {folder count outputs} {
    foreach port [all_outputs] {
        set name [get_full_name $port]
        if {[lsearch -exact $outputs $name] < 0} {
            continue
        }
        foreach edge {rise fall} {
            etlow_report [file join $folder "candidates.$name.$edge"] -${edge}_to $port -group_path_count $count \
                -endpoint_path_count $count -unique_paths_to_endpoint
        }
    }
}

# ONE PATH
# Timed once with the side inputs that the deck holds as case analysis, which selects the when arcs of
# the simulated state, and with worst once without, where the slowest state of each arc is taken.
proc etlow_path {file launch launch_edge throughs endpoint edge held worst} {
    set through_args {}
    foreach pin $throughs {
        lappend through_args -through [get_pins $pin]
    }
    set path_args [list -${launch_edge}_from [get_ports $launch] {*}$through_args -${edge}_to [get_ports $endpoint]]
    foreach {port level} $held {
        set_case_analysis $level [get_ports $port]
    }
    etlow_report $file.case {*}$path_args
    foreach {port level} $held {
        unset_case_analysis [get_ports $port]
    }
    if {$worst} {
        etlow_report $file.worst {*}$path_args
    }
}

# SDF
proc etlow_write_sdf {file} {
    write_sdf -no_timestamp -no_version -digits 6 $file
}

proc etlow_annotated {file} {
    report_annotated_delay -cell -net -report_unannotated > $file
}
