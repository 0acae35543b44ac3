* etlow $cell: leakage in every input state at $corner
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

.control
$steps
quit
.endc
.end
