telmar-drive output stage knee at the design gate peak

Vd d 0 {vdd}
Vg g 0 2.2
Xout d g 0 output_stage

.control
* sweep the drain, knee at 125 mA, on-resistance at 50 mV
dc Vd 0 1 2m
let id = -i(Vd)
meas dc knee_v find v(d) when id=0.125
meas dc itriode find id at=0.05
let ron_ohm = 0.05/itriode
echo "knee_v = $&knee_v"
echo "ron_ohm = $&ron_ohm"
.endc
.end
