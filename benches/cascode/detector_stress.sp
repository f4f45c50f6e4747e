telmar-drive cascode variant, detector follower stress at a set RFOUT level
.include $ROOT/ip/core_cascode.sp
.include $ROOT/ip/telmar_drive_cascode.sp
.param freq=1.71e9 prf=20
.csparam carrier={freq}

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* RFOUT held at the level prf (dBm into 50 ohm), the RF chain idle
* The bench source sets RFOUT's carrier directly, so the level is exact whatever the idle
* chain's output network presents. The chain's idle current drops VDDA less than full power
* does, which errs towards a higher follower drain.
Vrf rfout 0 dc 0 sin(0 {sqrt(0.1*pow(10, prf/10))} {freq})
Rsi rfin 0 50

* reference current, static pins through 1 kohm, code 011
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 trim2 0 1k
Rt1 t2 trim1 1k
Rt0 t2 trim0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 {vdd-0.2}
Vatest at atest 0
Rtest test 0 1k

Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive_cascode

.control
save v(rfout) v(xdut.vdda) v(xdut.xcore.xdet.gd) v(xdut.xcore.xdet.sd) v(xdut.xcore.xdet.gr) v(xdut.xcore.xdet.sr) v(det) v(dref)

* run 120 carrier periods, read the last 40
* The held peak settles with a time constant near 11 ns. At 20 dBm (ff_cold, 2.75 V) the
* follower's peaks and the reading moved by 3 mV or less from the window of periods 80 to 120
* to that of periods 120 to 160.
let period = 1/carrier
let stop = 120*period
let from = 80*period
tran 10p $&stop 0 10p

* take the follower terminals as the power bench does
let md_vds = abs(v(xdut.vdda) - v(xdut.xcore.xdet.sd))
let md_vgd = abs(v(xdut.xcore.xdet.gd) - v(xdut.vdda))
let md_vgs = abs(v(xdut.xcore.xdet.gd) - v(xdut.xcore.xdet.sd))
let md_vsb = abs(v(xdut.xcore.xdet.sd))
let mr_vds = abs(v(xdut.vdda) - v(xdut.xcore.xdet.sr))
let mr_vgd = abs(v(xdut.xcore.xdet.gr) - v(xdut.vdda))
let mr_vgs = abs(v(xdut.xcore.xdet.gr) - v(xdut.xcore.xdet.sr))
let reading = v(det) - v(dref)

* peaks over the whole run, means over the window
meas tran rfout_peak_v max v(rfout) from=$&from to=$&stop
meas tran md_vds_peak_v max md_vds
meas tran md_vgd_peak_v max md_vgd
meas tran md_vgs_peak_v max md_vgs
meas tran md_vsb_peak_v max md_vsb
meas tran mr_vds_peak_v max mr_vds
meas tran mr_vgd_peak_v max mr_vgd
meas tran mr_vgs_peak_v max mr_vgs
meas tran gate_bias_v avg v(xdut.xcore.xdet.gr) from=$&from to=$&stop
meas tran follower_source_v avg v(xdut.xcore.xdet.sd) from=$&from to=$&stop
meas tran replica_source_v avg v(xdut.xcore.xdet.sr) from=$&from to=$&stop
meas tran reading_v avg reading from=$&from to=$&stop
.endc
.end
