telmar-drive on-chip VDD impedance
.include $ROOT/ip/core.sp
.include $ROOT/ip/telmar_drive.sp

* bench supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* probe current into the on-chip VDD node
Iprobe 0 vdd dc 0 ac 1

* 50 ohm source with no drive, DC-blocked in the IP
Rs rfin 0 50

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

* 50 ohm load, DC-blocked in the IP
Rl rfout 0 50
Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive

.control
save v(vdd)

* sweep the stability range
ac dec 100 0.1g 10g
let zvdd = mag(v(vdd))
let zvdd_max_ohm = vecmax(zvdd)
echo "zvdd_max_ohm = $&zvdd_max_ohm"

* find the frequency of the VDD peak
let atpeak = zvdd ge zvdd_max_ohm
let zvdd_peak_mhz = vecmax(real(frequency)*atpeak)/1e6
echo "zvdd_peak_mhz = $&zvdd_peak_mhz"

* check the carrier return in the band
ac lin 3 1710meg 1785meg
let zband = mag(v(vdd))
let zvdd_band_ohm = vecmax(zband)
echo "zvdd_band_ohm = $&zvdd_band_ohm"
.endc
.end
