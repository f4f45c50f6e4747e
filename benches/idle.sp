telmar-drive quiescent current
.include $ROOT/ip/core.sp
.include $ROOT/ip/telmar_drive.sp

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source with no drive
Vrf src 0 dc 0
Rs src s1 50
Vin s1 rfin 0

* reference current, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 t2 trim2 1k
Rt1 t2 trim1 1k
Rt0 trim0 0 1k
Rtest test 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 {vdd-0.2}
Vatest at atest 0

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive

.control
save i(vsup)
tran 100p 300n 0 100p
meas tran idd avg i(vsup) from=250n to=300n
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
