# Crossings

The locked corners pair slow devices with slow passives and the high temperature with the low supply. Each block's shortest bench was run once, outside CI, at the crossings below, which the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, ss and ff devices with wcs and bcs passives). Every run simulates the core extracted and regrouped as in every chain bench, without mismatch. The chain tables below are of the chain of version 6654750, whose power bench then integrated by Gear's method at a 5 ps step over 200 ns (within 0.006 dB of the present bench's trapezoidal rule at 10 ps), with the detector's former 100 uA sinks. Tripling them moved the output power by under 0.02 dB and PAE by under 0.2 points (ss_hot_bcs and tt at 1.62 V). The detector table is of the present detector.

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | wcs |
| x_ss_cold_bcs | ss | 1.62 V | -40 C | bcs |
| x_ff_hot_wcs | ff | 1.62 V | 85 C | wcs |
| x_ff_hot_bcs | ff | 1.62 V | 85 C | bcs |
| x_ff_cold_wcs | ff | 1.98 V | -40 C | wcs |

`python3 tools/crossings.py --write-only` writes build/crossings.toml, which includes signoff/telmar-drive.toml and adds these corners. `make crossings` runs every bench below at every crossing, one run at a time. The commands that made the figures here are given with each table.

## Output stage, networks, supply and bias

Commands: `signoff sim build/crossings.toml BENCH --corner CROSSING --samples 0`, for BENCH in knee, netloss, vddz and idle (run together with the chain's benches below, in build/xrun). The knee is taken with the gate at 1.83 V, the lowest peak that the chain delivers at ss_hot and ss_hot_bcs, and the idle current at each crossing's own supply and temperature.

| Crossing | Knee (V) | Network loss (dB) | Drain at 2f0 (ohm) | Drain at 3f0 (ohm) | VDD impedance (ohm) | Idle current (mA) |
|---|---|---|---|---|---|---|
| Limit | 0.25 | 0.9 | 5 | 5 | 3 | 45 |
| x_ss_cold_hv | 0.186 | 0.782 | 3.92 | 4.17 | 2.15 | 36.9 |
| x_ss_cold_bcs | 0.186 | 0.672 | 4.03 | 3.62 | 2.50 | 34.0 |
| x_ff_hot_wcs | 0.250 (unmet by 0.4 mV) | 0.783 | 3.94 | 4.17 | 2.20 | 35.3 |
| x_ff_hot_bcs | 0.250 (unmet by 0.4 mV) | 0.672 | 4.02 | 3.60 | 2.56 | 35.2 |
| x_ff_cold_wcs | 0.145 | 0.782 | 3.92 | 4.17 | 2.13 | 38.7 |

The knee row is unmet at its own corner, ss_hot (0.340 V, listed in signoff/pending), and fast devices at 85 C come to 0.2504 V at the same gate. Every other row here holds at every crossing.

## Chain at trim code 100

Command: `signoff sim build/crossings.toml testmode sparam power detector knee netloss vddz idle --corner x_ss_cold_hv,x_ss_cold_bcs,x_ff_hot_wcs,x_ff_hot_bcs,x_ff_cold_wcs --samples 0 -j 4 --out build/xrun`. Power, PAE and HD2 are at 1.62 V and the worse of 1710 and 1785 MHz. The stress columns are the higher of the two frequencies at 1.98 V.

| Crossing | Pout (dBm) | PAE (%) | HD2 (dBc) | S21 (dB) | S11 (dB) | K | Delta | M2 drain, gate-drain peak (V) | M1 drain, gate-drain peak (V) |
|---|---|---|---|---|---|---|---|---|---|
| Limit | 14 | 25 | -35 | 17 | -10 (stretch) | 1 | 1 | reported | reported |
| x_ss_cold_hv | 16.97 | 39.1 | -41.0 | 24.8 | -16.0 | 6.31 | 0.814 | 4.65, 4.48 | 2.75, 1.96 |
| x_ss_cold_bcs | 16.58 | 37.7 | -46.9 | 25.6 | -14.1 | 10.68 | 0.833 | 4.75, 4.66 | 2.90, 1.88 |
| x_ff_hot_wcs | 15.80 | 34.6 | -37.6 | 20.7 | -17.3 | 10.78 | 0.814 | 4.06, 4.04 | 2.59, 1.91 |
| x_ff_hot_bcs | 15.98 | 35.6 | -48.5 | 23.0 | -15.2 | 12.77 | 0.833 | 4.24, 4.26 | 2.75, 1.88 |
| x_ff_cold_wcs | 17.07 | 38.3 | -41.6 | 25.4 | -15.9 | 5.88 | 0.815 | 4.91, 4.84 | 2.74, 2.08 |

At every crossing and supply the carrier on VDD is at most 11.1 mV, on M2R at most 4.0 mV and on the driver supply at most 5.7 mV.

| Crossing | ATEST ratio error (%) | Driver current in test mode (nA) | Recovery (ns) |
|---|---|---|---|
| Limit | within 10 | 1000 | 200 |
| x_ss_cold_hv | +0.10 | 0.00003 | 75.5 |
| x_ss_cold_bcs | +2.60 | 0.00004 | 49.8 |
| x_ff_hot_wcs | +3.79 | 11.8 | 79.5 |
| x_ff_hot_bcs | +3.79 | 11.8 | 53.2 |
| x_ff_cold_wcs | -1.47 | 0.001 | 70.4 |

## Chain at trim code 110

The nominal trim code moved from 100 to 110 for IMD3 (doc/design-notes.md, entry on IMD3 at trim code 100), so the chain's benches were run again at the crossings at 1.62 and 1.98 V. Command: `signoff sim build/crossings.toml power sparam testmode idle --corner x_ss_cold_hv,x_ss_cold_bcs,x_ff_hot_wcs,x_ff_hot_bcs,x_ff_cold_wcs --at vdd=1.62,1.98 --samples 0 -j 4 --out build/x110`, on the chain with the 300 uA detector sinks and the power bench read from 100 ns of a 150 ns run. Power, PAE, HD2, S21, S11, K, delta, the ATEST ratio, the recovery and the idle current are at 1.62 V, and the stress columns at 1.98 V.

| Crossing | Pout (dBm) | PAE (%) | HD2 (dBc) | S21 (dB) | S11 (dB) | K | Delta | M2 drain, gate-drain peak (V) | M1 drain, gate-drain peak (V) | ATEST ratio error (%) | Recovery (ns) | Idle current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 14 | 25 | -35 | 17 | -10 (stretch) | 1 | 1 | reported | reported | within 10 | 200 | 45 at tt |
| x_ss_cold_hv | 17.00 | 38.4 | -41.9 | 24.6 | -16.4 | 7.54 | 0.815 | 4.69, 4.47 | 2.75, 1.95 | +5.52 | 74.4 | 40.0 |
| x_ss_cold_bcs | 16.67 | 37.0 | -44.4 | 26.5 | -14.3 | 10.36 | 0.834 | 4.78, 4.66 | 2.89, 1.93 | +5.52 | 47.5 | 39.9 |
| x_ff_hot_wcs | 15.86 | 34.1 | -38.6 | 21.4 | -17.5 | 10.59 | 0.815 | 4.10, 4.03 | 2.58, 1.90 | +5.61 | 79.0 | 41.4 |
| x_ff_hot_bcs | 16.13 | 35.4 | -52.9 | 24.1 | -15.4 | 12.38 | 0.834 | 4.28, 4.25 | 2.74, 1.89 | +5.61 | 50.4 | 41.3 |
| x_ff_cold_wcs | 17.10 | 37.6 | -42.6 | 25.1 | -16.3 | 7.71 | 0.816 | 4.95, 4.82 | 2.74, 2.07 | +3.93 | 69.2 | 42.1 |

Every row holds at every crossing at code 110. At every crossing and both supplies the carrier on VDD is at most 11.2 mV, on M2R at most 4.4 mV and on the driver supply at most 5.7 mV. The quiescent row is stated at tt alone; at the crossings the idle current reaches 45.3 mA with fast devices at -40 C, wcs passives and 1.98 V.

## Detector

The detector was trimmed at 25 C and 1.8 V with each crossing's devices and passives, and read at the crossing, without mismatch. These runs are of the detector without its on-chip filter capacitors and with 15 kohm gate feeds, on the bench's 40 ns points, at trim code 110; the detector reads the output node and takes no bias from the trim. Command: `python3 tools/crossings.py --bench detector`, which runs `signoff sim build/crossings.toml detector --corner CROSSING --samples 0` at each crossing in turn. The earlier detector, with 10 pF on chip, gave errors of 0.125 to 0.261 dB and settling of 0.020 to 0.062 dB at the same crossings, at trim code 100.

| Crossing | Detector error, 5 to 15 dBm (dB) | Settling still expected (dB) |
|---|---|---|
| Limit | 1 | 0.1 (budget) |
| x_ss_cold_hv | 0.115 | 0.010 |
| x_ss_cold_bcs | 0.229 | 0.011 |
| x_ff_hot_wcs | 0.194 | 0.021 |
| x_ff_hot_bcs | 0.219 | 0.030 |
| x_ff_cold_wcs | 0.104 | 0.016 |

Output power, PAE, HD2, S21, stability and the detector hold with margin at every crossing. At code 110 the lowest output is 15.86 dBm, with fast devices at 85 C, 1.62 V and wcs passives, and the highest HD2 -38.6 dBc at the same crossing. The second harmonic that the first versions showed with slow devices at -40 C, 1.62 V and bcs passives (-31.0 dBc) is gone with the trap at M2's gate (-44.4 dBc there). Two findings stay open in signoff/pending. The knee row, unmet at ss_hot, comes to 0.2504 V with fast devices at 85 C. M2's drain and gate-to-drain peaks at 1.98 V reach 4.95 V and 4.82 V with fast devices at -40 C and wcs passives, over the model's 3.0 V limits and under the 5.3 V minimum BVDSS.
