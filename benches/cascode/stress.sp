telmar-drive cascode variant, device stress at both band edges
.include $ROOT/ip/core_cascode.sp
.include $ROOT/ip/telmar_drive_cascode.sp
.param freq=1.71e9 vsrc=0.502

* trapezoidal integration at a 10 ps step, as in the power bench, so both follow the same waveform
.option method=trap

* 85 ns runs, read over 40 periods from 60 ns
* The split of the drain swing between M2A and M2B drifts as M2B's gate settles through Rb,
* so a shorter read moves the mid node's share. Read 40 periods from 60 ns, every device's
* VDS, VGD and VGS (and M2B's VGB and VSB) came within 0.017 V of the power bench's read from
* 100 ns at 2.75 V, 1710 and 1785 MHz (ff_cold at -2 and +2 dBm, tt and ss_cold at +2 dBm),
* at half its CPU time (55 s against 114 s at ff_cold and +2 dBm).
* At 2.25 V and -2 dBm the same read gave the output power within 0.025 dB (lower), PAE within
* 0.09 points and HD2 within 0.3 dB of the power bench (tt, ss_hot, ss_hot_bcs and ff_cold, version
* ae163e2), so the variant's power rows run here too.

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source at -2 dBm available (vsrc=0.795 for +2 dBm), DC-blocked in the IP
Vrf src 0 dc 0 sin(0 {vsrc} {freq})
Rs src s1 50
Vin s1 rfin 0

* reference current, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 trim2 0 1k
Rt1 t2 trim1 1k
Rt0 t2 trim0 1k
Rtest test 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 {vdd-0.2}
Vatest at atest 0

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive_cascode

.control
* read the M2 gate at idle
op
let g2 = v(xdut.g2)
write stress_op.raw g2

save v(rfin) i(vin) v(rfout) v(vdd) i(vsup) v(xdut.d2) v(xdut.g2) v(xdut.d1) v(xdut.g1) v(xdut.vg2) v(xdut.vddd)
+ v(xdut.xcore.mid) v(xdut.xcore.gc) v(xdut.xcore.xdet.gd) v(xdut.xcore.xdet.sd) v(xdut.xcore.xdet.gr) v(xdut.xcore.xdet.sr) v(xdut.vdda)
tran 10p 85n 0 10p
let d2 = v(xdut.d2)
let g2 = v(xdut.g2)
let d1 = v(xdut.d1)
let g1 = v(xdut.g1)
let m2r = v(xdut.vg2)
let vddd = v(xdut.vddd)
let vddc = v(vdd)
let mid = v(xdut.xcore.mid)
let gc = v(xdut.xcore.gc)
let gd = v(xdut.xcore.xdet.gd)
let sd = v(xdut.xcore.xdet.sd)
let gr = v(xdut.xcore.xdet.gr)
let sr = v(xdut.xcore.xdet.sr)
let vdda = v(xdut.vdda)
write stress_1710.raw v(rfin) i(vin) v(rfout) v(vdd) i(vsup) d2 g2 d1 g1 m2r vddd vddc mid gc gd sd gr sr vdda

* repeat at the upper band edge
alterparam freq=1.785e9
reset
tran 10p 85n 0 10p
let d2 = v(xdut.d2)
let g2 = v(xdut.g2)
let d1 = v(xdut.d1)
let g1 = v(xdut.g1)
let m2r = v(xdut.vg2)
let vddd = v(xdut.vddd)
let vddc = v(vdd)
let mid = v(xdut.xcore.mid)
let gc = v(xdut.xcore.gc)
let gd = v(xdut.xcore.xdet.gd)
let sd = v(xdut.xcore.xdet.sd)
let gr = v(xdut.xcore.xdet.gr)
let sr = v(xdut.xcore.xdet.sr)
let vdda = v(xdut.vdda)
write stress_1785.raw v(rfin) i(vin) v(rfout) v(vdd) i(vsup) d2 g2 d1 g1 m2r vddd vddc mid gc gd sd gr sr vdda
.endc
.end
