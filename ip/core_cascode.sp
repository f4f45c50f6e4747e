* Core of the cascode variant
.subckt core_cascode d2 g2 vg2 vg1 iqleg rfout det dref vdd vddp vss iref trim2 trim1 trim0
XOUT d2 g2 gc mid vddp vss output_stage_cascode
* The bias generator's own test chain reads M2/500 only with a drain at VDD, so it is
* left idle here, its drain at VSS, and the leg below takes its place.
XBIAS vdd vss iref trim2 trim1 trim0 vg1 vg2 vss vdb vsnk bias
XDET vdd vss rfout vdb vsnk det dref detector_cascode

* second replica finger beside the bias generator's M2R
* M2A is 300 fingers against M2's 150, so two replica fingers keep M2A/150 and its
* current near the common-source variant's at the same code.
XM2RB vg2 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* quiescent test leg
* Five fingers of M2A's own size on the gate bias carry M2A/60. Their drains sit on a node
* that the long fingers above hold near the mid node, so they share M2A's DIBL at every supply.
XMQS1 sq vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQS2 sq vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQS3 sq vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQS4 sq vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQS5 sq vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* cascode and splitter, eight equal fingers gated like M2B in their own isolated p-well
* One finger passes 1/8 to the leg (M2A/480 by count), the other seven return to VDD.
* L of 2 um keeps the split within 1% over mismatch, where one 0.45 um finger at this low
* current density spread it by 5%. The longer fingers set the node 0.2 V below the mid node,
* which takes about 3.5% off the count, so the leg reads M2A/500 within 1% over the corners.
* Through their gates and well the eight fingers load gc with 0.25 pF at the carrier, in parallel with Cb.
XMQC iqleg gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD1 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD2 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD3 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD4 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD5 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD6 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XMQD7 vddp gc sq sq sg13_hv_nmos w=10u l=2u ng=1
XISOQ sq vddp vss isolbox w=28u l=14u  $ eight 10 um by 2 um fingers with the well's enclosure

* estimated wiring until the core is drawn
* Twice the common-source core's 560 fF on the drain for a device twice as wide, and half that on the mid node.
XCWD d2 vss cparasitic c=1.1p
XCWM mid vss cparasitic c=0.5p
.ends core_cascode
