* Supply network of the cascode variant
.subckt supply_cascode vdd vdda vddd vss
XRF vdd vddd vss rppd w=40u l=7.7u b=0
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
XRA vdd vdda vss rppd w=10u l=0.5u b=0
XCA1 vdda vss cap_cmim w=66.4u l=66.4u
XCA2 vdda vss cap_cmim w=66.4u l=66.4u
XCA3 vdda vss cap_cmim w=66.4u l=66.4u
.ends supply_cascode
