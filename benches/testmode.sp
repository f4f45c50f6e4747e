telmar-drive test mode, TEST high then low
.include $ROOT/ip/core.sp
.include $ROOT/ip/telmar_drive.sp
.param freq=1.7475e9 vsrc=0.502 trf=200n tfall=300n tend=500n

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source at -2 dBm available from trf, DC-blocked outside the IP
Vrf src 0 dc 0 sin(0 {vsrc} {freq} {trf})
Rs src s1 50
Cblk s1 rfin 100p

* reference current, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 t2 trim2 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

* TEST high, falling at tfall with a 1 ns edge
Vtest tst 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
Rtest tst test 1k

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
save v(rfout) i(vatest) l.xdut.xon.xlf.l1#branch l.xdut.xis.xlf.l1#branch
tran 10p 500n 0 10p

* compare 500 times the ATEST current with the M2 drain current
meas tran iatest avg i(vatest) from=150n to=200n
meas tran im2 avg l.xdut.xon.xlf.l1#branch from=150n to=200n
let ratio_error = (500*iatest/im2 - 1)*100
echo "atest_ratio_error_pct = $&ratio_error"
let m2_ma = im2*1e3
echo "m2_test_ma = $&m2_ma"

* driver supply current while powered down
meas tran idrv avg l.xdut.xis.xlf.l1#branch from=150n to=200n
let driver_off = idrv*1e3
echo "driver_off_ma = $&driver_off"

* find the last carrier period after TEST falls whose peak is over 0.5 dB from the final peak
let period = 1/1.7475e9
meas tran final_pk max v(rfout) from=470n to=500n
let t = 301n
let last = 301n
while t < 470n
  meas tran pk max v(rfout) from=$&t to=$&t+$&period
  if abs(pk/final_pk - 1) > 0.0559
    let last = t + period
  end
  let t = t + period
end
let recovery = (last - 300.5n)*1e9
echo "recovery_ns = $&recovery"
.endc
.end
