# Knee attempt 4: lower strap resistance, the bounded drive, and a wider M2

The straps of M2 were redrawn (both plates stacked from Metal3 to TopMetal2, the source bus pinned at both ends, 0.58 um Metal2 strips), so that they add 0.0835 ohm in series instead of about 0.2 ohm (tools/strap_check.py). The knee bench now carries that resistance, which the capacitance-only extraction leaves out.

The drive was bounded for the drain-peak rows by cutting M1's class-A current from 14 to 9.8 mA. The lowest gate peak that the chain delivers at ss_hot and ss_hot_bcs (1.62 V) fell from 1.83 to 1.79 V, and the knee at that gate is 0.375 V at ss_hot (knee bench, extracted core, version ea45450). Three source-degenerated drivers that hold M1's mean current under drive were tried so that a fifth driver cell could raise the slow hot corner's gate peak without overdriving ff_cold. None lowered ff_cold's drain peak by more than 0.07 V, and five cells raised it at -2 dBm (design notes, "Drive bounded by the driver's current").

A 2.0 mm M2 (20 cells of 100 um, the output replica's base cut to 10 units for the same quiescent current) was simulated on the schematic with the present driver and networks. At a 1.79 V gate the knee is 0.249 V at ss_hot (0.282 V at 1.70 V, 0.221 V at 1.90 V). In the chain, though, the third more gate capacitance lowers the gate peak at ss_hot to 1.52 V, and the output at 1.62 V falls to 12.54 dBm with 21.4% PAE at 1785 MHz, missing the locked rows of 14 dBm and 25% (power bench at ss_hot and ss_hot_bcs, schematic core, scratch copy of version ea45450; the interstage and the neutralisation were not retuned for the wider device).

Analysis: the knee needs about 2.1 V of gate peak at ss_hot with 1.5 mm, or the present 1.79 V with 2.0 mm driven into a third more capacitance. Either way the driver must deliver more swing at the slow hot corner, and every drive that did so overdrove the fast cold corner (attempts 1 and 3), where the drain-peak rows at 1.98 V now bind. A driver whose swing is bounded at ff_cold was tried and bounded it by under 0.1 V. The row is held unmet with its best figure, 0.375 V at ss_hot. The output at ss_hot and ss_hot_bcs still meets its row with 1.3 dB to spare (15.33 dBm), so the knee allowance of the load line is conservative there. The self-biased cascode output stage of later work, whose stack runs from a higher supply, is the cure.
