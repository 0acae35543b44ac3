* etlow $cell: $what at $corner
$models
$statistics
.temp $temp
.option $options

$netlist
xdut $ports $cell
vvgnd VGND 0 0
vvnb VNB 0 0
vvpb VPB 0 $vdd
vvpwr VPWR 0 $vdd
$inputs
cload $output 0 1f

.control
$control
$steps
quit
.endc
.end
