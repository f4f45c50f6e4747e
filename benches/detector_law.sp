detector law against RFOUT amplitude
* supply and reference
Vsup vdd 0 {vdd}
Iref vdd iref 50u
Vt2 trim2 0 {vdd}
Vt1 trim1 0 0
Vt0 trim0 0 0
Xb vdd 0 iref trim2 trim1 trim0 vg1 vg2 iqleg vdb vsnk bias
Cg2 vg2 0 20p
Vq vdd iqleg 0

* RFOUT from a 50 ohm source into a 50 ohm load, amplitude steps of 150 ns at 5, 7.5, 10, 12.5 and 15 dBm
.param f0=1747.5e6 tstep=150n
Venv env 0 pwl(0 0 20n 0.5623 {tstep} 0.5623 {tstep+1n} 0.7499 {2*tstep} 0.7499 {2*tstep+1n} 1.0 {3*tstep} 1.0 {3*tstep+1n} 1.3335 {4*tstep} 1.3335 {4*tstep+1n} 1.7783 {5*tstep} 1.7783)
Bsrc src 0 v = 2*v(env)*sin(2*pi*f0*time)
Rsrc src rfout 50
Rload rfout 0 50

Xd vdd 0 rfout vdb vsnk det dref detector

* tester meter on DET and DREF
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p

.control
tran 20p 750n 0 20p
let reading = v(det) - v(dref)
meas tran det_5dbm_v avg reading from=130n to=150n
meas tran det_7p5dbm_v avg reading from=280n to=300n
meas tran det_10dbm_v avg reading from=430n to=450n
meas tran det_12p5dbm_v avg reading from=580n to=600n
meas tran det_15dbm_v avg reading from=730n to=750n
meas tran source_peak_v max v(xd.sd) from=600n to=750n
meas tran dref_v avg v(dref) from=730n to=750n
meas tran det_10dbm_early_v avg reading from=380n to=400n
.endc
.end
