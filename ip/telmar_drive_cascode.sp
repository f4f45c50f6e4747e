* telmar-drive top level, self-biased cascode variant for 2.25 to 2.75 V
.subckt telmar_drive_cascode rfin rfout vdd vss iref trim2 trim1 trim0 test det dref atest
XPADI rfin vss pad
XSUP vdd vdda vddd vss supply_cascode
XIN rfin g1 vss input_match
XDRV g1 d1 vg1 vss driver_cascode
XIS d1 vddd g2 vg2 vss interstage_cascode
XCORE d2 g2 vg2 vg1 iqleg rfout det dref vdda vdd vss iref trim2 trim1 trim0 core_cascode
XON d2 vdd rfout vss output_network_cascode
XMUX vdda vss test vg1 iqleg atest test_mux
.ends telmar_drive_cascode
