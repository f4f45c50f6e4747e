telmar-drive cascode variant, knee of the stack at the driven gates
.include $ROOT/ip/output_stage_cascode.sp
.param vgpeak=1.71 vgcmin=1.82

* hold M2A's gate at its delivered peak and M2B's gate at its driven minimum
* Both come from the power bench at ss_hot and 2.25 V: vg2_peak_v is 1.71 V, and the cascode
* gate's lowest point, 1.82 V, falls with the drain's minimum. Move them with the chain.
Vd d 0 {vdd}
Vg g 0 {vgpeak}
Vgc gc 0 {vgcmin}

* stack alone on the drain, its isolation at the supply
Vsup vdd 0 {vdd}
Xstack d g gc mid vdd 0 output_stage_cascode

.control
* sweep the top drain
dc Vd 0 1.5 1m
let id = -i(Vd)

* find the knee at the 175 mA peak and the on-resistance at 50 mV
meas dc knee_v find v(d) when id=0.175
meas dc itriode find id at=0.05
let ron_ohm = 0.05/itriode
echo "knee_v = $&knee_v"
echo "ron_ohm = $&ron_ohm"
.endc
.end
