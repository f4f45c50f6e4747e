telmar-drive cascode variant, VDD ramp from 0 in 1 us with and without RF
.include $ROOT/ip/core_cascode.sp
.include $ROOT/ip/telmar_drive_cascode.sp
* The post averages the gate over periods of 1.71 GHz, so freq must stay at that value.
.param freq=1.71e9 vsrc=0.502
.csparam carrier={freq} drive={vsrc}

* trapezoidal integration, reltol 3e-4, steps of at most 25 ps with RF and 1 ns without
* Against Gear at reltol 1e-4 and 10 ps (tt, 2.75 V, 400 periods after the ramp), every
* device's peak moved by 0.004 V or less and the gate's settling time not at all, at half
* the CPU time (173 s against 355 s with RF). Gear at reltol 1e-3 moved M2A's gate-to-drain
* peak by 0.035 V. Without RF the 1 ns steps moved no figure by more than 0.1 mV and took 2.4 s.
.option method=trap reltol=3e-4

* bench supply ramped through the bond wire
Vsup vsrc_n 0 dc 0 pwl(0 0 1u {vdd})
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source at -2 dBm available from the start, or none with vsrc=0
Vrf src 0 dc 0 sin(0 {vsrc} {freq})
Rs src s1 50
Vin s1 rfin 0

* reference current and pins that rise with the supply
* A bench reference and pull-ups on a supply that is still off would forward-bias
* the pins' junctions, so they ramp with VDD.
Iref vdd iref dc 0 pwl(0 0 1u 50u)
Vt2 t2 0 dc 0 pwl(0 0 1u {vdd})
Rt2 trim2 0 1k
Rt1 t2 trim1 1k
Rt0 t2 trim0 1k
Rtest test 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 dc 0 pwl(0 0 1u {vdd-0.2})
Vatest at atest 0

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive_cascode

.control
save v(vdd) v(xdut.d1) v(xdut.g1) v(xdut.xcore.mid) v(xdut.g2) v(xdut.d2) v(xdut.xcore.gc) v(xdut.vdda)
+ v(xdut.xcore.xdet.gd) v(xdut.xcore.xdet.sd) v(xdut.xcore.xdet.gr) v(xdut.xcore.xdet.sr)

* run the ramp and 1000 carrier periods after it
* Under RF the chain's bias settles after the gate does. With the regulated driver feed and
* Rb of 4 kohm, 700 periods (409 ns) left ss_cold still moving 0.23% at the end, over the
* post's limit of a tenth of the 2% band, and 1000 periods (585 ns) leave it 0.04%.
* The post takes the final value from the last 40 periods.
let period = 1/carrier
let finish = 1u + 1000*period
if drive > 0
  tran 25p $&finish 0 25p
else
  tran 25p $&finish 0 1n
end

let vddc = v(vdd)
let d1 = v(xdut.d1)
let g1 = v(xdut.g1)
let mid = v(xdut.xcore.mid)
let g2 = v(xdut.g2)
let d2 = v(xdut.d2)
let gc = v(xdut.xcore.gc)
let vdda = v(xdut.vdda)
let gd = v(xdut.xcore.xdet.gd)
let sd = v(xdut.xcore.xdet.sd)
let gr = v(xdut.xcore.xdet.gr)
let sr = v(xdut.xcore.xdet.sr)
write startup.raw vddc d1 g1 mid g2 d2 gc vdda gd sd gr sr
.endc
.end
