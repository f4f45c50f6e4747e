telmar-drive cascode variant, S-parameters
.include $ROOT/ip/core_cascode.sp
.include $ROOT/ip/telmar_drive_cascode.sp

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm ports, DC-blocked in the IP
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50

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

Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive_cascode

.control
sp dec 40 1e8 1e10
write sparam.raw
.endc
.end
