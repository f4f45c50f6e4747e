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
