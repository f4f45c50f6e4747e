# telmar-drive

telmar-drive is a two-stage class AB transmit driver amplifier for the DCS1800 uplink (1710 to 1785 MHz) on IHP SG13G2. A common-source sg13_hv driver feeds a common-source sg13_hv output stage through an L-match interstage, and a pi network turns the 50 ohm load into the output stage's load-line resistance. Replica mirrors set each stage's quiescent current from a 50 uA bench reference, static trim pins set the output stage's conduction angle, and a replica-referenced MOS envelope detector on the 50 ohm output gives a tester a DC reading of the output power. A test mode powers the driver down and routes a scaled replica of the output-stage current to a tester pin.

```
 RFIN -pad- input L-match - driver M1 - interstage L-match - output M2 -+- pi network - DC block -pad- RFOUT -- 50 ohm
                                  |       (carries M2 bias)             |                                      |
 IREF -- bias generator ----------+----------------------+    feed coil to local 200 pF          detector -> DET, DREF
 TRIM2..0 -> output-stage replica legs         TEST -> test mux -> ATEST (I_q/500), driver power-down
```

## Results

Figures below come from schematic simulations, `signoff sim signoff/telmar-drive.toml BENCH --corner tt`, run on the first cut of the chain. Corners other than tt are in the CI log of `signoff run` and in signoff/pending.

| Figure | Limit | tt, schematic | Bench |
|---|---|---|---|
| Output power at -2 dBm, 1.8 V, worst of 1710 and 1785 MHz | at least 14 dBm | 14.2 dBm | power |
| Output power at -2 dBm, 1.62 V | at least 14 dBm | 13.5 dBm (unmet) | power |
| PAE at 1.62 V | at least 25% | 21.8% (unmet) | power |
| S21, 1710 to 1785 MHz | at least 17 dB | 20.8 dB | sparam |
| S11, 1710 to 1785 MHz (stretch) | at most -10 dB | -11.8 dB | sparam |
| Rollett K, 0.1 to 10 GHz | above 1 | -83 (unmet) | sparam |
| Quiescent current, 1.8 V, code 100 | at most 45 mA | 38.7 mA | idle |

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

You need ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Install the Python packages once:

```
python3 -m pip install -r requirements.txt
```

Run the power bench at the typical corner:

```
make power
```

Run the unit tests, `signoff run` on every configuration in signoff/, and print the open items (this is what CI runs):

```
make test
```

The blocks are in ip/, one subcircuit a file. Benches are in benches/, and the measurement code that reads their raw files is the Python package telmar/.
