* etlow vth: $model w=$w l=$l, $what at $process, $temp C
$models
.temp $temp
.option $options

xdev d g s b $model w=$w l=$l
vsource s 0 $rail
vbody b s 0
vgs g s $vgs
vds d s $vds

.control
$steps
quit
.endc
.end
