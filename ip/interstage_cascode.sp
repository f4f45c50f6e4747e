* Interstage of the cascode variant
.subckt interstage_cascode d1 vddd g2 vb2 vss

* feed the driver drain from its regulated supply
XLF vddd d1 coil l=5.75n          $ with the trap and the series arm, shows the driver about 80 ohm in the band

* trap the fourth harmonic at the driver's drain, 2.07 nH and 0.25 pF, resonant near 7 GHz
* Without it M1's 4f0 and 5f0 added 0.44 V to its peak at ff_cold, 2.75 V and +2 dBm. With it
* M1 peaks at 2.79 V at ff_cold and 2.95 V at ss_cold there. The trap is capacitive at the
* carrier, so the feed coil is 5.75 nH instead of 7.08 nH. A 1 pF shunt at the drain cut M1's
* peak as well, but its smaller feed coil cost 0.2 dB of output power and 0.9 points of PAE
* at ss_hot_bcs and 2.25 V.
XLT1 d1 t1 coil l=2.07n
XCT1 t1 vss cap_cmim w=12.9u l=12.9u

* pass the carrier to M2A's gate through a 1.05 pF DC block and a series coil
* M2A's gate is about 6 pF and 12 to 15 mS at the carrier, so with the shunt coil the gate node
* is near 40 ohm. The series arm lifts it to the 80 ohm that lets the five driver cells reach
* both their current and their voltage limit together at ss_hot.
XCS1 d1 s cap_cmim w=26.4u l=26.4u
XLS s g2 coil l=4.79n

* trap the second harmonic at the gate, 1.38 nH and 1.5 pF, resonant near 3.5 GHz
* Kept from the common-source variant, since the input capacitance still changes over the swing.
XLTG g2 tg coil l=1.38n
XCTG tg vss cap_cmim w=31.6u l=31.6u

* return the gate to its bias through the shunt coil, bypassed by 33 pF at its far end
* The coil resonates the gate and the trap at the carrier. It dissipates about a quarter of
* the driver's power, which no Q-15 coil resonating a 6 pF gate can avoid. Four MIM units
* keep the bypass at -j2.7 ohm, so the coil's reactance is not spent on the bypass.
XLSH g2 vc coil l=1.37n
XCC1 vc vss cap_cmim w=74.4u l=74.4u
XCC2 vc vss cap_cmim w=74.4u l=74.4u
XCC3 vc vss cap_cmim w=74.4u l=74.4u
XCC4 vc vss cap_cmim w=74.4u l=74.4u

* feed the bias from the replica through 1 kohm, with 8.3 pF on the replica side
* The filter holds the carrier on the replica under 5 mV, so it does not rectify it.
XRF vc vb2 vss rppd w=1u l=3.58u b=0
XCM vb2 vss cap_cmim w=74.4u l=74.4u
.ends interstage_cascode
