telmar-drive output network loss and drain impedance
.param rline=18.5 cdevice=0.66p cdetector=0.16p

* supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* drain source at the load line
* The source sits at VDD so that no DC current flows through the feed coil.
* Cdevice stands in for M2 (small signal, 15 mA, 1.62 V, 1.75 GHz) and XCWD
* for the output stage's drain wire load.
Vdrv src 0 dc {vdd} ac 1
Rline src d {rline}
Cdev d 0 {cdevice}
XCWD d 0 cparasitic c=150f

Xnet d vdd rfout 0 output_network

* detector attenuator input and the 50 ohm load
Cdet rfout 0 {cdetector}
Rl rfout 0 50

.control
* sweep the band
ac lin 3 1710meg 1785meg
let available = 1/(8*rline)
let delivered = mag(v(rfout))^2/(2*50)
let loss = 10*log10(available/delivered)
let zdrain = rline*v(d)/(v(src)-v(d))
let netloss_db = vecmax(loss)
let loss_1710 = loss[0]
let loss_1785 = loss[2]
let zdrain_re_ohm = real(zdrain[1])
let zdrain_im_ohm = imag(zdrain[1])
echo "netloss_db = $&netloss_db"
echo "netloss_1710_db = $&loss_1710"
echo "netloss_1785_db = $&loss_1785"
echo "zdrain_re_ohm = $&zdrain_re_ohm"
echo "zdrain_im_ohm = $&zdrain_im_ohm"

* check the second harmonic
ac lin 1 3.5g 3.5g
let z2f0 = mag(rline*v(d)/(v(src)-v(d)))
let z2f0_ohm = z2f0[0]
echo "z2f0_ohm = $&z2f0_ohm"

* check the whole second-harmonic band
ac lin 7 3.42g 3.57g
let z2band = mag(rline*v(d)/(v(src)-v(d)))
let z2f0_band_ohm = vecmax(z2band)
echo "z2f0_band_ohm = $&z2f0_band_ohm"
.endc
.end
