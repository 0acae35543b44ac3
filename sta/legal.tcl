# INPUTS
set flow_home  $::env(FLOW_HOME)
set tech_lef   $::env(LEGAL_TECH_LEF)
set cell_lef   $::env(LEGAL_CELL_LEF)
set liberty    $::env(LEGAL_LIBERTY)
set netlist    $::env(LEGAL_NETLIST)
set top        $::env(LEGAL_TOP)
set driver     $::env(LEGAL_DRIVER)
set driver_pin $::env(LEGAL_DRIVER_PIN)
set buffer     $::env(LEGAL_BUFFER)
set load       $::env(LEGAL_LOAD)      ;# pF on every output
set out        $::env(LEGAL_OUT)
set report     $::env(LEGAL_REPORT)
set margin     $::env(LEGAL_MARGIN)    ;# % kept below max_capacitance and max_transition
set parasitics $::env(LEGAL_PARASITICS) ;# placement, or none where the library carries the wires
set avoid      $::env(LEGAL_AVOID)     ;# cells never inserted or sized to
set passes     $::env(LEGAL_PASSES)    ;# repair_design runs

# DESIGN
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $top

foreach cell $avoid {
    set_dont_use [get_lib_cells */$cell]
}

# BOUNDARY
set_driving_cell -lib_cell $driver -pin $driver_pin [all_inputs]
set_load $load [all_outputs]

# FLOORPLAN
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 2 -site unithd
source $flow_home/platforms/sky130hd/make_tracks.tcl
# Pins are placed without -random, which this OpenROAD ignores along with the
# whole pin placement, leaving every port unplaced.
place_pins -hor_layers met3 -ver_layers met2

# Input buffers are added before placement. Added after it, they stay
# unplaced and their nets keep the violations repair_design is meant to fix.
buffer_ports -inputs -buffer_cell $buffer

# PLACEMENT
global_placement -skip_io -density 0.5

# PARASITICS
# Without them the wires are those that the library adds to every input pin, as our own check reads them
if {$parasitics eq "placement"} {
    source $flow_home/platforms/sky130hd/setRC.tcl
    estimate_parasitics -placement
}

# REPAIR
# One pass can leave the buffers that it inserted over the limit where each load is a large part of it (a
# select input of etlow_mux2_1 takes 18 of the 20 fF of a buffer at 1.8 V), and the next pass splits them.
# A pass with nothing to repair inserts nothing.
for {set pass 0} {$pass < $passes} {incr pass} {
    repair_design -cap_margin $margin -slew_margin $margin
}

# CHECK
# The check goes to its own file, so that nothing else in the log is read as a row.
report_check_types -max_capacitance -max_slew -violators > $report
write_verilog $out
