telmar-drive output stage knee at the delivered gate peak
.param vgpeak=1.79

* hold the gate at the lowest peak that the chain delivers at ss_hot and ss_hot_bcs, 1.62 V
* Taken from vg2_peak_v of the power bench, and lowered with it whenever the chain changes.
Vd d 0 {vdd}
Vg g 0 {vgpeak}

* M2's drain and source straps, which the capacitance-only extraction leaves out
* 0.0834 ohm is the mean per-finger series resistance of both, printed as strap_series_ohm by tools/strap_check.py.
Rstrap d dcore 0.0834

* core at its own supply and reference, M2 alone on the drain
Vsup vdd 0 {vdd}
Iref vdd iref 50u
Vt2 trim2 0 {vdd}
Vt1 trim1 0 0
Vt0 trim0 0 0
Rdet det 0 10meg
Rdref dref 0 10meg
Rq vdd iqleg 1k
Rout rfout 0 50
Xcore dcore g vg2 vg1 iqleg rfout det dref vdd 0 iref trim2 trim1 trim0 core

.control
* sweep the drain
dc Vd 0 1 1m
let id = -i(Vd)

* find the knee at the 125 mA peak and the on-resistance at 50 mV
meas dc knee_v find v(d) when id=0.125
meas dc itriode find id at=0.05
let ron_ohm = 0.05/itriode
echo "knee_v = $&knee_v"
echo "ron_ohm = $&ron_ohm"
.endc
.end
