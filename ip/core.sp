* Core
.subckt core d2 g2 vg2 vg1 iqleg rfout det dref vdd vss iref trim2 trim1 trim0
XOUT d2 g2 vss output_stage
XBIAS vdd vss iref trim2 trim1 trim0 vg1 vg2 iqleg vdb vsnk bias
XDET vdd vss rfout vdb vsnk det dref detector
.ends core
