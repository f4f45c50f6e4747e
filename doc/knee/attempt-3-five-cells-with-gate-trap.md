# Knee attempt 3: five driver cells with the gate's 2f0 trap

Five driver cells with the gate trap delivered a 2.03 V gate peak at ss_hot and ss_hot_bcs, and the knee bench gave 0.266 V, still over 0.25 V. HD2 at ff_cold and 1.62 V came to -35.0 dBc, with no margin on its row. The drive level that the knee needs at the slow hot corner overdrives the fast cold corner, so the attempt was dropped.

Runs: power and knee benches on the extracted core (design notes, "Knee row against the delivered gate peak").
