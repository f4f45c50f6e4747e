* telmar-drive top level
.subckt telmar_drive rfin rfout vdd vss iref trim2 trim1 trim0 test det dref atest
XPADI rfin vss pad
XSUP vdd vdda vddd vss supply
XIN rfin g1 vss input_match
XDRV g1 d1 vg1 vss driver
XIS d1 vddd g2 vg2 vss interstage
XCORE d2 g2 vg2 vg1 iqleg rfout det dref vdda vss iref trim2 trim1 trim0 core
XON d2 vdd rfout vss output_network
XNEU d2 g2 vss neutralisation
XMUX vdda vss test vg1 iqleg atest test_mux
.ends telmar_drive
