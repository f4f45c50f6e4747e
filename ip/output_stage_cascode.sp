* Self-biased cascode output stage
.subckt output_stage_cascode d g gc mid vdd vss

* common-source device M2A, 30 cells of 100 um (10 fingers of 10 um), 3.0 mm
* Sized with M2B for the 175 mA peak that 17 dBm at 2.25 V needs. The stack's knee there is
* 0.56 V at ss_hot with both gates at their driven extremes. Each cell keeps the model's own
* gate resistance, so it is repeated, not merged.
XM2A_1 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_2 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_3 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_4 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_5 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_6 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_7 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_8 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_9 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_10 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_11 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_12 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_13 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_14 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_15 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_16 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_17 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_18 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_19 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_20 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_21 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_22 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_23 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_24 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_25 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_26 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_27 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_28 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_29 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10
XM2A_30 mid g vss vss sg13_hv_nmos w=100u l=0.45u ng=10

* common-gate device M2B, 30 cells of 100 um, in the isolated p-well tied to its own source
* With no body effect its VT stays near 0.7 V, so its gate and the mid node keep within
* VGB_MAX and VSB_MAX at 2.75 V, and its drain junction sees only its VDS.
XM2B_1 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_2 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_3 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_4 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_5 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_6 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_7 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_8 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_9 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_10 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_11 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_12 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_13 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_14 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_15 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_16 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_17 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_18 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_19 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_20 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_21 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_22 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_23 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_24 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_25 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_26 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_27 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_28 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_29 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10
XM2B_30 d gc mid mid sg13_hv_nmos w=100u l=0.45u ng=10

* isolated p-well under M2B, its n-type isolation at VDD
* The 30 cells of 9.1 by 11.0 um sit in six columns and five rows 0.5 um apart, 57 by 57 um,
* inside a 1 um p-tap ring and the well's 1.05 um ring. Keep the well this tight, because its
* junction loads the mid node: at 68 by 66 um PAE fell by a point at ss_hot and ss_hot_bcs.
XISO mid vdd vss isolbox w=62u l=62u

* gate network of M2B
* Rb gives the gate the drain's DC and is large against Cb at every frequency of the
* carrier and its harmonics. With about 16 pF on the gate (Cb and M2B's gate) its time
* constant is near 65 ns, which sets how fast the gate follows VDD at power-up. At 16 kohm
* the gate also sat 0.09 V below the drain's DC at ff_cold and 2.75 V; at 4 kohm it sits
* 0.03 V below, which takes 0.07 V off M2B's peak there. Its loss of the drain swing costs
* 0.2 points of PAE at ss_hot_bcs and 2.25 V.
XRB d gc vss rhigh w=1u l=2.6u b=0   $ about 4 kohm
* Cb sets the part of the drain swing that the gate follows. At 10.8 pF the gate stays within
* 0.5 V of VDD when the drain bottoms, so M2B adds little to the stack's knee. Each smaller
* size tried, down to 3.75 pF, gave up to 1 dB less power and 5 points less PAE at ss_hot,
* 2.25 V. It leaves M2B the larger share of the drain's peak at 2.75 V: at ff_cold and +2 dBm
* M2B's VDS reaches 3.20 V while M2A's gate-to-drain peak is 2.58 V. At 8.4 pF M2B peaked
* at 3.16 V but PAE fell to 29.5% at ss_hot_bcs; at 6 pF the two shared 3.02 and 2.78 V,
* and ss_hot_bcs gave 16.9 dBm and 27.9%.
XCB1 gc vss cap_cmim w=75u l=75u   $ 8.4 pF, the largest single MIM unit
XCB2 gc vss cap_cmim w=40u l=40u   $ 2.4 pF, for PAE margin at ss_hot_bcs
.ends output_stage_cascode
