telmar-drive core quiescent current
* supply, reference and the nominal trim code 011
Vsup vdd 0 {vdd}
Iref vdd iref 50u
Vt2 trim2 0 0
Vt1 trim1 0 {vdd}
Vt0 trim0 0 {vdd}

* M2 drain from the supply through an ammeter, gate biased from vg2 as the interstage shunt does at DC
Vd vdd d2 0
Rg vg2 g2 1k

* test leg parked at VDD, RFOUT on 50 ohm with no RF, tester loads on DET and DREF
Rq vdd iqleg 1k
Rl rfout 0 50
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p

Xcore d2 g2 vg2 vg1 iqleg rfout det dref vdd 0 iref trim2 trim1 trim0 core

.control
save i(vd)
tran 1n 1u 0 1n
meas tran id avg i(vd) from=0.8u to=1u
let m2_idle_ma = id*1e3
echo "m2_idle_ma = $&m2_idle_ma"
.endc
.end
