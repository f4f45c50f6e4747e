# Crossings

The locked corners pair slow devices with slow passives and the high temperature with the low supply. Each block's shortest bench was run once, outside CI, at the crossings below, which the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, ss and ff devices with wcs and bcs passives). All runs are of this version of the chain, with the core extracted and regrouped as in every chain bench, and without mismatch.

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | -40 C | wcs |
| x_ss_cold_bcs | ss | 1.62 V | -40 C | bcs |
| x_ff_hot_wcs | ff | 1.62 V | 85 C | wcs |
| x_ff_hot_bcs | ff | 1.62 V | 85 C | bcs |
| x_ff_cold_wcs | ff | 1.98 V | -40 C | wcs |

`python3 tools/crossings.py --write-only` writes build/crossings.toml, which includes signoff/telmar-drive.toml and adds these corners. `make crossings` runs every bench below at every crossing, one run at a time. The commands that made the figures here are given with each table.

## Output stage, networks, supply and bias

Commands: `signoff sim build/crossings.toml BENCH --corner CROSSING --samples 0`, for BENCH in knee, netloss, vddz and idle. The knee is taken with the gate at 1.94 V, and the idle current at each crossing's own supply and temperature.

| Crossing | Knee (V) | Network loss (dB) | Drain at 2f0 (ohm) | Drain at 3f0 (ohm) | VDD impedance (ohm) | Idle current (mA) |
|---|---|---|---|---|---|---|
| Limit | 0.25 | 0.9 | 5 | 5 | 3 | 45 |
| x_ss_cold_hv | 0.166 | 0.782 | 3.92 | 4.17 | 2.08 | 33.2 |
| x_ss_cold_bcs | 0.166 | 0.672 | 4.03 | 3.62 | 2.40 | 30.6 |
| x_ff_hot_wcs | 0.227 | 0.783 | 3.94 | 4.17 | 2.14 | 31.7 |
| x_ff_hot_bcs | 0.227 | 0.672 | 4.02 | 3.60 | 2.48 | 31.7 |
| x_ff_cold_wcs | 0.134 | 0.782 | 3.92 | 4.17 | 2.06 | 34.9 |

Every one of these rows holds at every crossing.

## Chain

Command: `signoff sim build/crossings.toml testmode sparam power detector --corner x_ss_cold_hv,x_ss_cold_bcs,x_ff_hot_wcs,x_ff_hot_bcs,x_ff_cold_wcs --samples 0 --out build/xrun`. Power, PAE and HD2 are at 1.62 V and the worse of 1710 and 1785 MHz. The stress columns are at 1.98 V.

| Crossing | Pout (dBm) | PAE (%) | HD2 (dBc) | S21 (dB) | S11 (dB) | K | Delta | M2 drain, gate-drain peak (V) | M1 drain, gate-drain peak (V) |
|---|---|---|---|---|---|---|---|---|---|
| Limit | 14 | 25 | -35 | 17 | -10 (stretch) | 1 | 1 | reported | reported |
| x_ss_cold_hv | 17.30 | 37.1 | -36.1 | 26.5 | -17.5 | 4.49 | 0.815 | 4.73, 5.34 | 2.70, 1.91 |
| x_ss_cold_bcs | 16.76 | 34.9 | -31.0 (unmet) | 26.1 | -19.5 | 7.04 | 0.834 | 4.56, 5.18 | 2.75, 1.88 |
| x_ff_hot_wcs | 16.26 | 34.8 | -44.5 | 22.0 | -18.7 | 8.80 | 0.814 | 4.06, 4.68 | 2.55, 1.90 |
| x_ff_hot_bcs | 15.98 | 34.4 | -37.1 | 22.7 | -20.6 | 9.48 | 0.833 | 4.03, 4.67 | 2.55, 1.88 |
| x_ff_cold_wcs | 17.42 | 36.0 | -35.1 | 26.5 | -19.1 | 4.32 | 0.816 | 4.91, 5.65 | 2.65, 2.03 |

The carrier on VDD is at most 11.7 mV, on M2R at most 8.5 mV and on the driver supply at most 6.0 mV at every crossing and supply.

| Crossing | ATEST ratio error (%) | Driver current in test mode (nA) | Recovery (ns) |
|---|---|---|---|
| Limit | within 10 | 1000 | 200 |
| x_ss_cold_hv | +0.10 | 0.00003 | 71.5 |
| x_ss_cold_bcs | +2.60 | 0.00003 | 45.2 |
| x_ff_hot_wcs | +3.79 | 8.8 | 73.2 |
| x_ff_hot_bcs | +3.79 | 8.8 | 48.6 |
| x_ff_cold_wcs | -1.47 | 0.0008 | 64.7 |

The detector was trimmed at tt, 25 C and 1.8 V and read at each crossing, without mismatch.

| Crossing | Detector error, 5 to 15 dBm (dB) | Settling still expected (dB) |
|---|---|---|
| Limit | 1 | 0.1 (budget) |
| x_ss_cold_hv | 0.166 | 0.038 |
| x_ss_cold_bcs | 0.242 | 0.037 |
| x_ff_hot_wcs | 0.239 | 0.076 |
| x_ff_hot_bcs | 0.245 | 0.066 |
| x_ff_cold_wcs | 0.147 | 0.030 |

Output power, PAE, S21, stability and the detector hold with margin at every crossing, the lowest output being 15.98 dBm with fast devices at 85 C, 1.62 V and bcs passives. Two findings stay open in signoff/pending. HD2 at RFOUT misses its -35 dBc row with slow devices at -40 C, 1.62 V and bcs passives (-31.0 dBc), where the bcs MIM tunes the 2f0 trap high as at ff_cold. M2's drain and gate-to-drain peaks at 1.98 V reach 4.91 V and 5.65 V with fast devices at -40 C and wcs passives, where the first chain's drain reached 5.00 V, so the drain peak fell but the gate-to-drain peak is now over the 5.3 V minimum BVDSS.
