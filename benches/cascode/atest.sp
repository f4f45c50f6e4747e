telmar-drive cascode variant, ATEST ratio in test mode, no RF
.include $ROOT/ip/core_cascode.sp
.include $ROOT/ip/telmar_drive_cascode.sp

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source with no drive
Rs rfin 0 50

* reference current, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 trim2 0 1k
Rt1 t2 trim1 1k
Rt0 t2 trim0 1k
Vtest tst 0 {vdd}
Rtest tst test 1k

* tester loads, ATEST held at VDD - 0.2 V
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 {vdd-0.2}
Vatest at atest 0

Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive_cascode

.control
save i(vatest) l.xdut.xon.xlf.l1#branch
tran 100p 200n 0 100p

* read ATEST and M2 in two windows
meas tran iatest_early avg i(vatest) from=100n to=150n
meas tran iatest avg i(vatest) from=150n to=200n
meas tran im2_early avg l.xdut.xon.xlf.l1#branch from=100n to=150n
meas tran im2 avg l.xdut.xon.xlf.l1#branch from=150n to=200n

* stop if the bias is still moving, because a failed operating point starts from a transient
if abs(iatest/iatest_early - 1) > 1e-3
  echo "ATEST current still moving"
  quit 1
end
if abs(im2/im2_early - 1) > 1e-3
  echo "M2 current still moving"
  quit 1
end

* compare 500 times the ATEST current with the M2 drain current
let atest_ratio_error_pct = (500*iatest/im2 - 1)*100
echo "atest_ratio_error_pct = $&atest_ratio_error_pct"
let m2_test_ma = im2*1e3
echo "m2_test_ma = $&m2_test_ma"
.endc
.end
