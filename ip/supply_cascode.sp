* Supply network of the cascode variant
.subckt supply_cascode vdd vdda vddd vss

* follow the reference onto the driver's feed, 30 cells of 100 um
* The follower's VGS cancels one of the reference's three drops, so the feed sits near two
* drops: 1.29 V at ff_cold and 1.45 V at ss_cold with 2.75 V and +2 dBm. At 2.25 V the mirror
* runs out of headroom and the feed is 1.25 V at ss_hot under drive. At 3 mm the follower
* runs near threshold, so its VGS moves little between idle and full drive.
XMF1 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF2 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF3 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF4 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF5 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF6 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF7 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF8 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF9 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF10 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF11 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF12 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF13 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF14 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF15 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF16 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF17 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF18 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF19 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF20 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF21 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF22 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF23 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF24 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF25 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF26 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF27 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF28 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF29 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XMF30 vdd vref vddd vddd sg13_hv_nmos w=100u l=0.45u ng=10
XISOF vddd vdd vss isolbox w=62u l=62u   $ own p-well on the feed, so no body effect lifts its VGS

* load the feed lightly
* With TEST high the driver is off and the feed had no DC path but the well's junction, so
* the tester bench's operating point failed at ff_cold (timestep too small in the well's diode).
XRLOAD vddd vss vss rhigh w=0.5u l=12u b=0   $ about 40 kohm, 33 uA

* hold the follower's gate at three diode drops, fed by a mirror
* A resistor from VDD left the reference 0.22 V higher at 2.75 V than at 2.25 V. The mirror's
* current follows VDD less VSG, so the feed now moves 0.07 V over the supply range at ff_cold.
XRREF pg vss vss rhigh w=0.5u l=30u b=0   $ about 100 kohm, 14 uA in each branch at tt and 2.5 V
XMP1 pg pg vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMP2 vref pg vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XMD1 vref vref nd1 nd1 sg13_hv_nmos w=10u l=0.45u ng=1
XMD2 nd1 nd1 nd2 nd2 sg13_hv_nmos w=10u l=0.45u ng=1
XMD3 nd2 nd2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XISOD1 nd1 vdd vss isolbox w=15u l=15u
XISOD2 nd2 vdd vss isolbox w=15u l=15u
XCREF vref vss cap_cmim w=40u l=40u   $ 2.4 pF beside the follower's gate

* bypass the driver's feed, 500 pF in 60 MIM units
* It returns the driver's carrier at the feed coil.
XCF1 vddd vss cap_cmim w=74.5u l=74.5u
XCF2 vddd vss cap_cmim w=74.5u l=74.5u
XCF3 vddd vss cap_cmim w=74.5u l=74.5u
XCF4 vddd vss cap_cmim w=74.5u l=74.5u
XCF5 vddd vss cap_cmim w=74.5u l=74.5u
XCF6 vddd vss cap_cmim w=74.5u l=74.5u
XCF7 vddd vss cap_cmim w=74.5u l=74.5u
XCF8 vddd vss cap_cmim w=74.5u l=74.5u
XCF9 vddd vss cap_cmim w=74.5u l=74.5u
XCF10 vddd vss cap_cmim w=74.5u l=74.5u
XCF11 vddd vss cap_cmim w=74.5u l=74.5u
XCF12 vddd vss cap_cmim w=74.5u l=74.5u
XCF13 vddd vss cap_cmim w=74.5u l=74.5u
XCF14 vddd vss cap_cmim w=74.5u l=74.5u
XCF15 vddd vss cap_cmim w=74.5u l=74.5u
XCF16 vddd vss cap_cmim w=74.5u l=74.5u
XCF17 vddd vss cap_cmim w=74.5u l=74.5u
XCF18 vddd vss cap_cmim w=74.5u l=74.5u
XCF19 vddd vss cap_cmim w=74.5u l=74.5u
XCF20 vddd vss cap_cmim w=74.5u l=74.5u
XCF21 vddd vss cap_cmim w=74.5u l=74.5u
XCF22 vddd vss cap_cmim w=74.5u l=74.5u
XCF23 vddd vss cap_cmim w=74.5u l=74.5u
XCF24 vddd vss cap_cmim w=74.5u l=74.5u
XCF25 vddd vss cap_cmim w=74.5u l=74.5u
XCF26 vddd vss cap_cmim w=74.5u l=74.5u
XCF27 vddd vss cap_cmim w=74.5u l=74.5u
XCF28 vddd vss cap_cmim w=74.5u l=74.5u
XCF29 vddd vss cap_cmim w=74.5u l=74.5u
XCF30 vddd vss cap_cmim w=74.5u l=74.5u
XCF31 vddd vss cap_cmim w=74.5u l=74.5u
XCF32 vddd vss cap_cmim w=74.5u l=74.5u
XCF33 vddd vss cap_cmim w=74.5u l=74.5u
XCF34 vddd vss cap_cmim w=74.5u l=74.5u
XCF35 vddd vss cap_cmim w=74.5u l=74.5u
XCF36 vddd vss cap_cmim w=74.5u l=74.5u
XCF37 vddd vss cap_cmim w=74.5u l=74.5u
XCF38 vddd vss cap_cmim w=74.5u l=74.5u
XCF39 vddd vss cap_cmim w=74.5u l=74.5u
XCF40 vddd vss cap_cmim w=74.5u l=74.5u
XCF41 vddd vss cap_cmim w=74.5u l=74.5u
XCF42 vddd vss cap_cmim w=74.5u l=74.5u
XCF43 vddd vss cap_cmim w=74.5u l=74.5u
XCF44 vddd vss cap_cmim w=74.5u l=74.5u
XCF45 vddd vss cap_cmim w=74.5u l=74.5u
XCF46 vddd vss cap_cmim w=74.5u l=74.5u
XCF47 vddd vss cap_cmim w=74.5u l=74.5u
XCF48 vddd vss cap_cmim w=74.5u l=74.5u
XCF49 vddd vss cap_cmim w=74.5u l=74.5u
XCF50 vddd vss cap_cmim w=74.5u l=74.5u
XCF51 vddd vss cap_cmim w=74.5u l=74.5u
XCF52 vddd vss cap_cmim w=74.5u l=74.5u
XCF53 vddd vss cap_cmim w=74.5u l=74.5u
XCF54 vddd vss cap_cmim w=74.5u l=74.5u
XCF55 vddd vss cap_cmim w=74.5u l=74.5u
XCF56 vddd vss cap_cmim w=74.5u l=74.5u
XCF57 vddd vss cap_cmim w=74.5u l=74.5u
XCF58 vddd vss cap_cmim w=74.5u l=74.5u
XCF59 vddd vss cap_cmim w=74.5u l=74.5u
XCF60 vddd vss cap_cmim w=74.5u l=74.5u

* feed the bias generator and detector, 20 ohm and 20 pF in three MIM units
XRA vdd vdda vss rppd w=10u l=0.5u b=0
XCA1 vdda vss cap_cmim w=66.4u l=66.4u
XCA2 vdda vss cap_cmim w=66.4u l=66.4u
XCA3 vdda vss cap_cmim w=66.4u l=66.4u
.ends supply_cascode
