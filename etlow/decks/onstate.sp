* etlow $cell: on-currents into node $node at $corner
$models
.temp $temp
.option $options

$netlist
xdut $ports $cell
vvgnd VGND 0 0
vvnb VNB 0 0
vvpb VPB 0 $vdd
vvpwr VPWR 0 $vdd
$inputs
vhold $hold 0 0

.control
$steps
quit
.endc
.end
