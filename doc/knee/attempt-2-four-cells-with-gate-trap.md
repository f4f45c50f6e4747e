# Knee attempt 2: four driver cells with the gate's 2f0 trap

With the 2f0 trap at M2's gate and four driver cells, HD2 met its row at every corner, but the lowest gate peak at ss_hot and ss_hot_bcs fell to 1.84 V. The knee bench at that gate gave 0.340 V at 125 mA at ss_hot, against 0.25 V.

Runs: power and knee benches on the extracted core (design notes, "Second harmonic made at M2's gate" and "Knee row against the delivered gate peak").
