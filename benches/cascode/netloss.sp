telmar-drive cascode variant, output network loss and drain impedance
.param rline=23 cdevice=1.29p cdetector=0.16p
.csparam rline={rline}

* feed the supply through the bond wire
Vsup vsrc_n 0 {vdd}
Rbw vsrc_n bw 0.1
Lbw bw vdd 1n

* drive the drain from the load line
* The source sits at VDD so that no DC current flows through the feed coil.
* Cdevice stands in for the stack seen at M2B's drain (small signal, tt, 27 mA, 2.25 V,
* 1.75 GHz, with the gate network), and XCWD for the core's 1.1 pF wiring estimate.
Vdrv src 0 dc {vdd} ac 1
Rline src d {rline}
Cdev d 0 {cdevice}
XCWD d 0 cparasitic c=1.1p

Xnet d vdd rfout 0 output_network_cascode

* load with the detector input and 50 ohm
Cdet rfout 0 {cdetector}
Rl rfout 0 50

.control
* sweep the band
ac lin 3 1710meg 1785meg

* take the loss from the power that enters the drain node
* Mismatch against the load line is left out here, because zdrain shows it.
let idrive = (v(src) - v(d))/rline
let entering = real(v(d)*conj(idrive))/2
let delivered = mag(v(rfout))^2/(2*50)
let loss = 10*log10(entering/delivered)
let netloss_db = vecmax(loss)
let loss_1710 = loss[0]
let loss_1785 = loss[2]
echo "netloss_db = $&netloss_db"
echo "netloss_1710_db = $&loss_1710"
echo "netloss_1785_db = $&loss_1785"

* split the loss between feed coil, traps and pi
* Each coil's loss comes from its voltage and the current of its inductor.
* The pi takes the rest, its MIMs, the DC block and the drain damper included.
let feed = real((v(vdd) - v(d))*conj(i(l.xnet.xlf.l1)))/2
let trap2 = real((v(d) - v(xnet.t))*conj(i(l.xnet.xlt.l1)))/2
let trap3 = real((v(d) - v(xnet.t3))*conj(i(l.xnet.xlt3.l1)))/2
let trap = trap2 + trap3
let dissipated = entering - delivered
let feed_share = loss*feed/dissipated
let trap_share = loss*trap/dissipated
let pi_share = loss - feed_share - trap_share
let feed_loss_db = vecmax(feed_share)
let trap_loss_db = vecmax(trap_share)
let pi_loss_db = vecmax(pi_share)
echo "feed_loss_db = $&feed_loss_db"
echo "trap_loss_db = $&trap_loss_db"
echo "pi_loss_db = $&pi_loss_db"

* read the drain impedance at mid-band
let zdrain = rline*v(d)/(v(src) - v(d))
let zdrain_re_ohm = real(zdrain[1])
let zdrain_im_ohm = imag(zdrain[1])
echo "zdrain_re_ohm = $&zdrain_re_ohm"
echo "zdrain_im_ohm = $&zdrain_im_ohm"

* keep the output per unit drain current for the harmonic rejection
let transfer = rline*v(rfout)/(v(src) - v(d))
let zt_f0_min = vecmin(mag(transfer))
let zt_f0_db = 20*log10(zt_f0_min)
set zt_f0_db = $&zt_f0_db

* check the second harmonic
ac lin 1 3.5g 3.5g
let z2f0_ohm = mag(rline*v(d)/(v(src) - v(d)))
echo "z2f0_ohm = $&z2f0_ohm"

* check the whole second-harmonic band
ac lin 7 3.42g 3.57g
let z2band = mag(rline*v(d)/(v(src) - v(d)))
let z2f0_band_ohm = vecmax(z2band)
echo "z2f0_band_ohm = $&z2f0_band_ohm"

* compare the output per unit drain current at 2f0 with the fundamental's
* A second-harmonic drain current of a third of the fundamental adds about -9.5 dB.
let transfer2 = mag(rline*v(rfout)/(v(src) - v(d)))
let h2_transfer_db = 20*log10(vecmax(transfer2)) - $zt_f0_db
echo "h2_transfer_db = $&h2_transfer_db"

* check the whole third-harmonic band
ac lin 7 5.13g 5.355g
let z3band = mag(rline*v(d)/(v(src) - v(d)))
let z3f0_band_ohm = vecmax(z3band)
echo "z3f0_band_ohm = $&z3f0_band_ohm"

* find the drain peak above the traps, 4f0 of 1710 MHz to 7f0 of 1785 MHz
* The 2.8 MHz step resolves a peak with a Q of several hundred at 10 GHz.
ac lin 2001 6.84g 12.5g
let zhigh = mag(rline*v(d)/(v(src) - v(d)))
let zdrain_high_ohm = vecmax(zhigh)
let athigh = zhigh ge zdrain_high_ohm
let zdrain_high_mhz = vecmax(real(frequency)*athigh)/1e6
echo "zdrain_high_ohm = $&zdrain_high_ohm"
echo "zdrain_high_mhz = $&zdrain_high_mhz"
.endc
.end
