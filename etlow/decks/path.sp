* etlow path $name: $what at $corner
$models
.temp $temp
.option $options

$netlists
vvgnd VGND 0 0
vvnb VNB 0 0
vvpb VPB 0 $vdd
vvpwr VPWR 0 $vdd
$circuit

.control
$steps
quit
.endc
.end
