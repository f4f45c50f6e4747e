# Crossings

The locked corners pair slow devices with slow passives and the high temperature with the low supply. Each block's shortest bench was run once, outside CI, at the crossings below, which the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, ss and ff devices with wcs and bcs passives). Every run simulates the core extracted and regrouped as in every chain bench, without mismatch, at the nominal trim code 011. The tables are of version ea45450's chain: the drain with its damper and 4f0 trap, M1 at 9.8 mA and M2's widened straps.

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | wcs |
| x_ss_cold_bcs | ss | 1.62 V | -40 C | bcs |
| x_ff_hot_wcs | ff | 1.62 V | 85 C | wcs |
| x_ff_hot_bcs | ff | 1.62 V | 85 C | bcs |
| x_ff_cold_wcs | ff | 1.98 V | -40 C | wcs |

`python3 tools/crossings.py --write-only` writes build/crossings.toml, which includes signoff/telmar-drive.toml and adds these corners. `make crossings` runs every block's bench at every crossing, one run at a time. The figures here come from `signoff sim build/crossings.toml power sparam netloss knee vddz idle testmode --corner x_ss_cold_hv,x_ss_cold_bcs,x_ff_hot_wcs,x_ff_hot_bcs,x_ff_cold_wcs --samples 0 -j 4 --out build/xrun` and the same command for the detector bench, which run every row's supplies and input levels at each crossing.

## Output stage, networks, supply and bias

The knee is taken with the gate at 1.79 V, the lowest peak that the chain delivers at ss_hot and ss_hot_bcs, with M2's strap resistance in series, and the idle current at each crossing's own supply and temperature.

| Crossing | Knee (V) | Network loss (dB) | Drain at 2f0 (ohm) | Drain at 3f0 (ohm) | Drain 6.84 to 12.5 GHz (ohm) | VDD impedance (ohm) | Idle current (mA) |
|---|---|---|---|---|---|---|---|
| Limit | 0.25 | 0.9 | 5 | 5 | 40 | 3 | 45 at tt |
| x_ss_cold_hv | 0.206 | 0.856 | 4.05 | 4.11 | 26.3 | 2.10 | 39.1 |
| x_ss_cold_bcs | 0.206 | 0.747 | 3.82 | 3.65 | 20.3 | 2.43 | 36.0 |
| x_ff_hot_wcs | 0.271 | 0.856 | 4.07 | 4.13 | 26.5 | 2.16 | 37.3 |
| x_ff_hot_bcs | 0.271 | 0.747 | 3.81 | 3.63 | 20.3 | 2.51 | 37.2 |
| x_ff_cold_wcs | 0.160 | 0.856 | 4.05 | 4.11 | 26.3 | 2.08 | 41.0 |

The knee row is unmet at its own corner, ss_hot (0.375 V, listed in signoff/pending), and reaches 0.271 V with fast devices at 85 C. Every other row here holds at every crossing. The network's rows depend on the passives alone, so the wcs crossings repeat ss_hot's figures and the bcs crossings ff_cold's.

## Chain

Output power, PAE and HD2 are at 1.62 V and the worse of 1710 and 1785 MHz. S21, S11, K, delta, the ATEST ratio and the recovery are at each crossing's own supply.

| Crossing | Pout (dBm) | PAE (%) | HD2 (dBc) | S21 (dB) | S11 (dB) | K | Delta | ATEST ratio error (%) | Recovery (ns) |
|---|---|---|---|---|---|---|---|---|---|
| Limit | 14 | 25 | -35 | 17 | -10 (stretch) | 1 | 1 | within 10 | 200 |
| x_ss_cold_hv | 16.79 | 39.5 | -39.0 | 24.3 | -16.7 | 7.58 | 0.827 | +3.28 | 88.1 |
| x_ss_cold_bcs | 16.67 | 38.7 | -44.2 | 25.1 | -15.1 | 12.68 | 0.846 | +5.36 | 62.9 |
| x_ff_hot_wcs | 15.42 | 33.9 | -37.5 | 20.1 | -18.0 | 13.56 | 0.827 | +5.46 | 95.0 |
| x_ff_hot_bcs | 15.97 | 37.1 | -50.6 | 22.5 | -16.3 | 15.49 | 0.846 | +5.46 | 64.1 |
| x_ff_cold_wcs | 16.91 | 38.9 | -39.0 | 24.8 | -16.7 | 7.26 | 0.827 | +1.35 | 80.7 |

At each crossing's own supply the carrier on VDD is at most 12.5 mV, on M2R at most 4.0 mV and on the driver supply at most 5.2 mV. The quiescent row is stated at tt alone. At the crossings the idle current at the nominal code reaches 41.0 mA with fast devices at -40 C, wcs passives and 1.98 V, and 42.5 mA one step above the nominal code there.

## Drain peaks at 1.98 V

M2's drain and gate-to-drain peaks and M1's peaks at 1.98 V, the higher of 1710 and 1785 MHz, at -2 dBm of input unless the column names +2 dBm.

| Crossing | M2 drain, -2 dBm (V) | M2 drain, +2 dBm (V) | M2 gate-drain, -2 dBm (V) | M1 drain, gate-drain, -2 dBm (V) |
|---|---|---|---|---|
| Limit | 4.2 | 4.5 | reported | reported |
| x_ss_cold_hv | 3.78 | 3.96 | 3.87 | 2.68, 1.96 |
| x_ss_cold_bcs | 3.76 | 3.97 | 3.86 | 2.83, 1.93 |
| x_ff_hot_wcs | 3.56 | 3.75 | 3.61 | 2.52, 1.94 |
| x_ff_hot_bcs | 3.58 | 3.83 | 3.65 | 2.66, 1.91 |
| x_ff_cold_wcs | 3.85 | 4.01 | 4.07 | 2.66, 2.08 |

Both drain-peak rows hold at every crossing, with 0.35 V and 0.49 V to spare. The highest peaks lie with fast devices at -40 C and wcs passives (3.85 V at -2 dBm and 4.01 V at +2 dBm), below those of the locked corner ff_cold (3.94 and 4.15 V). On the chain before the drain's damping the same crossing gave 4.95 V at -2 dBm.

## Detector

The detector was trimmed at 25 C and 1.8 V with each crossing's devices and passives, and read at the crossing, without mismatch (`signoff sim build/crossings.toml detector --corner CROSSINGS --samples 0 -j 5 --out build/xdet`).

| Crossing | Detector error, 5 to 15 dBm (dB) | Settling still expected (dB) |
|---|---|---|
| Limit | 1 | 0.1 (budget) |
| x_ss_cold_hv | 0.112 | 0.009 |
| x_ss_cold_bcs | 0.231 | 0.011 |
| x_ff_hot_wcs | 0.198 | 0.022 |
| x_ff_hot_bcs | 0.216 | 0.030 |
| x_ff_cold_wcs | 0.109 | 0.015 |

Output power, PAE, HD2, S21, stability, the drain peaks and the detector hold with margin at every crossing. The lowest output is 15.42 dBm and the highest HD2 -37.5 dBc, both with fast devices at 85 C, 1.62 V and wcs passives. The knee row stays open in signoff/pending, and so does the device stress: M2's drain and gate-to-drain peaks exceed the model's 3.0 V limits at 1.98 V at every crossing.
