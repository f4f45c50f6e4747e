telmar-drive test mode, TEST high then low
.include $ROOT/ip/core.sp
.include $ROOT/ip/telmar_drive.sp
.param freq=1.7475e9 vsrc=0.502 trf=100n tfall=200n tend=450n
.csparam freq={freq} tfall={tfall} tend={tend}

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source at -2 dBm available from trf, DC-blocked in the IP
Vrf src 0 dc 0 sin(0 {vsrc} {freq} {trf})
Rs src rfin 50

* reference current, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 trim2 0 1k
Rt1 t2 trim1 1k
Rt0 t2 trim0 1k

* TEST high, falling at tfall with a 1 ns edge
Vtest tst 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
Rtest tst test 1k

* tester loads, ATEST held at VDD - 0.2 V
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
tran 10p $&tend 0 10p

* read ATEST, M2 and the driver in two windows before RF starts
meas tran iatest_early avg i(vatest) from=50n to=75n
meas tran iatest avg i(vatest) from=75n to=100n
meas tran im2_early avg l.xdut.xon.xlf.l1#branch from=50n to=75n
meas tran im2 avg l.xdut.xon.xlf.l1#branch from=75n to=100n
meas tran idrv avg l.xdut.xis.xlf.l1#branch from=75n to=100n

* stop if the bias is still moving, because a failed operating point starts from a transient
if abs(iatest/iatest_early - 1) > 1e-3
  echo "ATEST current still moving before RF starts"
  quit 1
end
if abs(im2/im2_early - 1) > 1e-3
  echo "M2 current still moving before RF starts"
  quit 1
end

* compare 500 times the ATEST current with the M2 drain current
let atest_ratio_error_pct = (500*iatest/im2 - 1)*100
echo "atest_ratio_error_pct = $&atest_ratio_error_pct"
let m2_test_ma = im2*1e3
echo "m2_test_ma = $&m2_test_ma"

* read the driver supply current while powered down
* Read from the feed coil, which carries all of it now that the feed has no de-Q resistor.
let driver_off_na = idrv*1e9
echo "driver_off_na = $&driver_off_na"

* take the full output from the last 20 ns, which must have settled
linearize v(rfout)
let step = time[1] - time[0]
let out = v(rfout)
let last_index = length(out) - 1
let span = floor(20n/step)
let full_peak = vecmax(out[last_index - span, last_index])
let previous_peak = vecmax(out[last_index - 2*span, last_index - span])
if abs(db(full_peak/previous_peak)) > 0.02
  echo "output still moving at the end of the run"
  quit 1
end

* find the last carrier period after TEST falls whose peak is over 0.5 dB from full output
let period = 1/freq
let edge = tfall + 0.5n
let scan_end = tend - 40n
let t = edge
let last = 0
while t < scan_end
  let peak = vecmax(out[floor(t/step), floor((t + period)/step)])
  if abs(db(peak/full_peak)) > 0.5
    let last = t + period
  end
  let t = t + period
end

* fail where the output never left or never regained the band
if last = 0
  echo "output already within 0.5 dB of full when TEST fell"
  quit 1
end
if last > scan_end - period
  echo "output not within 0.5 dB of full by the end of the scan"
  quit 1
end
let recovery_ns = (last - edge)*1e9
echo "recovery_ns = $&recovery_ns"
.endc
.end
