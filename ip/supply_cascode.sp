* Supply network of the cascode variant
.subckt supply_cascode vdd vdda vddd vss

* feed the driver through a 50 ohm drop, bypassed by 500 pF in 60 MIM units
* The drop lowers M1's drain from VDD to about 1.5 V at idle and 1.44 V under drive at ss_hot,
* 2.25 V, where the five cells still reach their voltage and current limits together. It
* tracks VDD, so at 2.75 V M1's drain sits near 1.8 V and its peak passes 3.0 V at ff_cold.
* The bypass returns the driver's carrier at the feed coil, and with the drop it holds the
* RC near 25 ns, well inside the power bench's settling.
XRF vdd vddd vss rppd w=40u l=7.7u b=0   $ 40 um wide for the 15 to 24 mA it carries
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
