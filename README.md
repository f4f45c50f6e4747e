# telmar-drive

telmar-drive is a two-stage class AB transmit driver amplifier for the DCS1800 uplink (1710 to 1785 MHz) on IHP SG13G2. A common-source sg13_hv driver feeds a common-source sg13_hv output stage through an L-match interstage, and a pi network turns the 50 ohm load into the output stage's load-line resistance. Replica mirrors set each stage's quiescent current from a 50 uA bench reference, static trim pins set the output stage's conduction angle, and a replica-referenced MOS envelope detector on the 50 ohm output gives a tester a DC reading of the output power. A test mode powers the driver down and routes a scaled replica of the output-stage current to a tester pin.

```
 RFIN -pad- input L-match - driver M1 - interstage L-match - output M2 -+- pi network - DC block -pad- RFOUT -- 50 ohm
                                  |       (carries M2 bias)             |                                      |
 IREF -- bias generator ----------+----------------------+    feed coil to local 200 pF          detector -> DET, DREF
 TRIM2..0 -> output-stage replica legs         TEST -> test mux -> ATEST (I_q/500), driver power-down
```

## Results

The figures below are from the schematic, simulated by `signoff run signoff/telmar-drive.toml` on this version of the chain. The tt column is the typical corner at 1.8 V (1.62 V where the row is stated at 1.62 V), and the worst column is the worst of tt, ss_hot, ss_cold and ff_cold. Power and PAE are the lower of 1710 and 1785 MHz. Items not yet met are listed in signoff/pending, which CI prints.

| Figure | Limit | tt | Worst | Worst at | Bench |
|---|---|---|---|---|---|
| Output power at -2 dBm input, own supply | at least 14 dBm | 16.6 dBm | 15.2 dBm | ss_hot | power |
| Output power at -2 dBm input, 1.62 V | at least 14 dBm | 15.8 dBm | 15.2 dBm | ss_hot | power |
| PAE at -2 dBm input, 1.62 V, all supply current | at least 25% | 33.3% | 30.7% | ss_hot | power |
| PAE at tt, 1.62 V (stretch) | at least 35% | 33.3% (unmet) | | | power |
| S21, 1710 to 1785 MHz | at least 17 dB | 24.5 dB | 22.9 dB | ss_hot | sparam |
| S11, 1710 to 1785 MHz (stretch) | at most -10 dB | -11.9 dB | -11.1 dB | ff_cold | sparam |
| Rollett K, 0.1 to 10 GHz | above 1 | 4.4 | 3.5 | ff_cold | sparam |
| Carrier on on-chip VDD | at most 20 mV | 15.7 mV | 16.5 mV | ff_cold | power |
| Rollett delta, 0.1 to 10 GHz | below 1 | 0.992 | 0.993 | ss_cold | sparam |
| Quiescent current, 1.8 V, 25 C, code 100 | at most 45 mA | 32.1 mA | | | idle |
| Detector error, 5 to 15 dBm, after the trim, 8 samples | at most 1 dB | 0.15 dB | 0.35 dB | ff_cold | detector |
| Peak drain voltage at 1.98 V (reported) | | 4.37 V | 4.74 V | ss_cold | power |
| Peak gate-to-drain voltage at 1.98 V (reported) | | 4.46 V | 4.79 V | ff_cold | power |
| HD2 at RFOUT, 1.62 V | at most -35 dBc | -54.9 dBc | -41.1 dBc | ff_cold | power |
| Knee of M2 at 125 mA, gate at 2.2 V | at most 0.25 V | | 0.233 V | ss_hot | knee |
| Output network loss | at most 0.9 dB | 0.80 dB | 0.88 dB | ss_hot | netloss |
| On-chip VDD impedance, 0.1 to 10 GHz | at most 3 ohm | 2.5 ohm | 2.7 ohm | ff_cold | vddz |
| 500 x ATEST against M2 drain current | within 10% | 0.6% | 3.9% | ss_hot | testmode |
| Recovery after TEST falls | at most 200 ns | 80 ns | 101 ns | ss_hot | testmode |

The rows of the model (IMD3 and OP1dB agreement) wait for the model, and stand in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC-blocked on chip |
| RFOUT | output | RF output into 50 ohm, DC-blocked on chip, sensed by the detector |
| VDD | supply | 1.62 to 1.98 V through one bond wire |
| VSS | ground | exposed paddle |
| IREF | input | 50 uA reference current |
| TRIM2, TRIM1, TRIM0 | input | static trim of the output stage's quiescent current, nominal code 100 |
| TEST | input | high: driver powered down, I_q/500 switched to ATEST |
| DET | analog output | detector output, RC-filtered |
| DREF | analog output | replica detector output, the detector's zero |
| ATEST | analog | in test mode, sinks I_q/500 into a tester pin held at VDD - 0.2 V |

## Running

You need ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, and SIGNOFF FAIL means that something failed that is not listed there.

Both commands below install the Python packages they need (numpy, scipy, scikit-rf, pytest, matplotlib) first.

Run the power bench at the typical corner:

```
make power
```

Run the unit tests, `signoff run` on every configuration in signoff/, and print the open items. CI runs this command, which takes about 10 minutes on 8 cores:

```
make test
```

Other targets are `make tables`, which sweeps the gm/ID and fT tables of sg13_hv_nmos and sg13_hv_pmos into build/gmid, and `make detector-law`, which regenerates the typical detector law in telmar/detector_law.csv. The law must be regenerated whenever the chain changes.

The blocks are in ip/, one subcircuit a file. Benches are in benches/, and the measurement code that reads their raw files is the Python package telmar/. The review of the plan and its coverage are in doc/design_review.rst, and the failures met while designing are in doc/design-notes.md.
