* etlow $name: $what at $corner
$models
.temp $temp
.option $options

$netlists
vvgnd VGND 0 0
vvnb VNB 0 0
vvpb VPB 0 $vdd
vvpwr VPWR 0 $vdd
vin n0 0 pwl(0 0 1 0)
$stages

.control
$steps
quit
.endc
.end
