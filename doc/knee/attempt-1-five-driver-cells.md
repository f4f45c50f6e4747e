# Knee attempt 1: five driver cells

The knee row holds M2's gate at the lowest peak that the chain delivers at ss_hot and ss_hot_bcs (1.62 V) and needs about 2.1 V there to meet 0.25 V at 125 mA.

With five driver cells and no trap at M2's gate, the chain delivered a 2.2 V gate peak at ss_hot and the knee bench gave 0.228 V. The same drive took fast cold devices at 1.62 V into deep clipping, and HD2 at RFOUT rose to -26.9 dBc at ff_cold and 1.62 V, against the -35 dBc row. The attempt was dropped for the gate trap of attempt 2.

Runs: power and knee benches on the schematic chain of that version (design notes, "Overdrive at ff_cold with five driver cells" and "Knee row against the delivered gate peak").
