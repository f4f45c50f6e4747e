telmar-drive S21 with the bond wire against an ideal supply
.include $ROOT/ip/core.sp
.include $ROOT/ip/telmar_drive.sp

* Two copies of the chip share one sp run. The first is fed through the bond
* wire on ports 1 and 2, the second straight from the bench on ports 3 and 4.

* bench supplies, through the bond wire and ideal
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n
Vsupi vddi 0 {vdd}

* 50 ohm ports, DC-blocked in the IP
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Vp3 rfini 0 dc 0 ac 0 portnum 3 z0 50
Vp4 rfouti 0 dc 0 ac 0 portnum 4 z0 50

* reference currents, static pins through 1 kohm
Iref vdd iref 50u
Vt2 t2 0 {vdd}
Rt2 trim2 0 1k
Rt1 t2 trim1 1k
Rt0 t2 trim0 1k
Rtest test 0 1k
Irefi vddi irefi 50u
Vt2i t2i 0 {vdd}
Rt2i trim2i 0 1k
Rt1i t2i trim1i 1k
Rt0i t2i trim0i 1k
Rtesti testi 0 1k

* tester loads
Rdet det 0 10meg
Cdet det 0 10p
Rdref dref 0 10meg
Cdref dref 0 10p
Vat at 0 {vdd-0.2}
Vatest at atest 0
Rdeti deti 0 10meg
Cdeti deti 0 10p
Rdrefi drefi 0 10meg
Cdrefi drefi 0 10p
Vati ati 0 {vdd-0.2}
Vatesti ati atesti 0

Xdut rfin rfout vdd 0 iref trim2 trim1 trim0 test det dref atest telmar_drive
Xideal rfini rfouti vddi 0 irefi trim2i trim1i trim0i testi deti drefi atesti telmar_drive

.control
* sweep the band
sp lin 16 1710meg 1785meg
let s21_bond = db(s_2_1)
let s21_ideal = db(s_4_3)
let shift = abs(s21_bond - s21_ideal)
let s21_bond_min_db = vecmin(s21_bond)
let s21_ideal_min_db = vecmin(s21_ideal)
let s21_supply_shift_db = vecmax(shift)
echo "s21_bond_min_db = $&s21_bond_min_db"
echo "s21_ideal_min_db = $&s21_ideal_min_db"
echo "s21_supply_shift_db = $&s21_supply_shift_db"
.endc
.end
