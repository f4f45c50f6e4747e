telmar-drive cascode variant, quiescent current
.include $ROOT/ip/core_cascode.sp
.include $ROOT/ip/telmar_drive_cascode.sp

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* 50 ohm source with no drive
Vrf src 0 dc 0
Rs src s1 50
Vin s1 rfin 0

* trim code, nominal 011
.param code=3
Vcode code 0 {code}
Rcode code 0 1meg

* reference current, static pins through 1 kohm, trim pins decoded from the code
Iref vdd iref 50u
Vt2 t2 0 {vdd*floor(code/4)}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k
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
save i(vsup) v(code)
tran 100p 300n 0 100p

* refuse a code that the pins cannot take
let trim = v(code)[0]
let step = floor(trim + 0.5)
if trim lt 0 or trim gt 7 or abs(trim - step) gt 1e-6
  echo "error: trim code $&trim is not an integer from 0 to 7"
else
  meas tran idd avg i(vsup) from=250n to=300n
  let idd_ma = -idd*1e3
  echo "idd_ma = $&idd_ma"
end
.endc
.end
