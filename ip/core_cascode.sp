* Core of the cascode variant
.subckt core_cascode d2 g2 vg2 vg1 iqleg rfout det dref vdd vddp vss iref trim2 trim1 trim0
XOUT d2 g2 gc mid vddp vss output_stage_cascode
XBIAS vdd vss iref trim2 trim1 trim0 vg1 vg2 iql vdb vsnk bias
XDET vdd vss rfout vdb vsnk det dref detector_cascode

* second replica finger beside the bias generator's M2R
* M2A is 300 fingers against M2's 150, so two replica fingers keep M2A/150 and its
* current near the common-source variant's at the same code.
XM2RB vg2 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* second quiescent test chain beside the bias generator's, so the two read M2A/500
XMQ1 iql vg2 q1 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ2 q1 vg2 q2 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ3A q2 vg2 q3 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ3B q2 vg2 q3 vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ4A q3 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ4B q3 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XMQ4C q3 vg2 vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* cascode of the test chains, two fingers of M2B's type gated like it
* The chains' drains then sit near the mid node, as M2A's drain does.
XMQC1 iqleg gc iql iql sg13_hv_nmos w=10u l=0.45u ng=1
XMQC2 iqleg gc iql iql sg13_hv_nmos w=10u l=0.45u ng=1
XISOQ iql vddp vss isolbox w=12u l=10u

* estimated wiring until the core is drawn
* Twice the common-source core's 560 fF on the drain for a device twice as wide, and half that on the mid node.
XCWD d2 vss cparasitic c=1.1p
XCWM mid vss cparasitic c=0.5p
.ends core_cascode
