# telmar-drive

telmar-drive is a two-stage class AB transmit driver amplifier for the DCS1800 uplink (1710 to 1785 MHz) on IHP SG13G2. A common-source sg13_hv driver feeds a common-source sg13_hv output stage through an L-match interstage, and a pi network turns the 50 ohm load into the output stage's load-line resistance. Replica mirrors set each stage's quiescent current from a 50 uA bench reference, static trim pins set the output stage's conduction angle, and a replica-referenced MOS envelope detector on the 50 ohm output gives a tester a DC reading of the output power. A test mode powers the driver down and routes a scaled replica of the output-stage current to a tester pin.

```
 RFIN -pad- input L-match - driver M1 - interstage L-match - output M2 -+- pi network - DC block -pad- RFOUT -- 50 ohm
                                  |       (carries M2 bias)             |                                      |
 IREF -- bias generator ----------+----------------------+    feed coil to local 500 pF          detector -> DET, DREF
 TRIM2..0 -> output-stage replica legs         TEST -> test mux -> ATEST (I_q/500), driver power-down
```

## Results

The output stage, bias generator and detector are drawn as one core (tools/draw_core.py), and every chain bench simulates that core as Magic extracted it, with each PCell's fingers regrouped into one device (tools/merge_fingers.py). The networks, driver, test mux, supply network, coils and pads are simulated from their schematics. The figures below come from the CI run of version 0a5b6b3, the version that these documents describe (`make test`, which runs `signoff run signoff/telmar-drive.toml` with every row's own corners, supplies and mismatch samples; logs in build/signoff/telmar-drive). The worst column is the worst of tt, ss_hot, ss_hot_bcs, ss_cold and ff_cold. Power and PAE are the lower of 1710 and 1785 MHz. The full `signoff run` in CI judges every row at every corner, and signoff/pending lists what is not met.

| Figure | Limit | tt | Worst | Worst at | Bench and figure's supply | Netlist |
|---|---|---|---|---|---|---|
| Output power at -2 dBm input, 1.62 V | at least 14 dBm | 16.47 dBm | 15.33 dBm | ss_hot | power, 1.62 V | extracted core |
| PAE at -2 dBm input, 1.62 V, all supply current | at least 25% | 37.6% | 34.0% | ss_hot | power, 1.62 V | extracted core |
| PAE at tt, 1.62 V (stretch) | at least 35% | 37.6% | | | power, 1.62 V | extracted core |
| S21, 1710 to 1785 MHz | at least 17 dB | 24.5 dB | 20.0 dB | ss_hot | sparam | extracted core |
| S11, 1710 to 1785 MHz (stretch) | at most -10 dB | -16.4 dB | -14.7 dB | ff_cold | sparam | extracted core |
| Rollett K, 0.1 to 10 GHz | above 1 | 13.3 | 9.48 | ss_cold | sparam | extracted core |
| Rollett delta, 0.1 to 10 GHz | below 1 | 0.836 | 0.846 | ff_cold | sparam | extracted core |
| Quiescent current, 1.8 V, 25 C, code 011 | at most 45 mA | 38.1 mA | 39.3 mA (16 mismatch samples) | tt | idle | extracted core |
| Quiescent current at codes 010 and 100 | at most 45 mA | 36.6 and 39.5 mA | | | idle | extracted core |
| Detector error, 5 to 15 dBm, after the trim, 8 mismatch samples | at most 1 dB | 0.19 dB | 0.36 dB | ff_cold | detector | extracted core |
| IMD3, two tones 200 kHz apart, each 6 dB below OP1dB | at most -28 dBc | -29.2 dBc | -29.2 dBc | ss_cold | model | model |
| IMD3 at codes 010 and 100 | at most -28 dBc | -28.5 and -29.9 dBc | | | model | model |
| OP1dB of the model against the transistors | at most 0.5 dB | 0.10 dB | 0.30 dB | ff_cold | model | model against extracted core |
| HD2 at RFOUT, 1.62 V | at most -35 dBc | -51.3 dBc | -37.5 dBc | ss_hot | power, 1.62 V | extracted core |
| Carrier on on-chip VDD | at most 20 mV | 11.7 mV | 15.5 mV | ff_cold | power, corner's supply | extracted core |
| Carrier on M2R | at most 10 mV | 3.2 mV | 4.3 mV | ff_cold | power, corner's supply | extracted core |
| Carrier on the driver supply | at most 20 mV | 4.7 mV | 6.2 mV | ff_cold | power, corner's supply | extracted core |
| ATEST ratio error, 40 mismatch samples | within 10% | | +7.3% | ss_hot_bcs | atest | extracted core |
| M2 drain peak, 1.98 V, -2 dBm input | at most 4.2 V | 3.65 V | 3.94 V | ff_cold | power, 1.98 V | extracted core |
| M2 drain peak, 1.98 V, +2 dBm input | at most 4.5 V | 3.82 V | 4.15 V | ff_cold | power, 1.98 V | extracted core |
| M2 gate-to-drain peak, 1.98 V, -2 dBm input (reported) | | 3.69 V | 4.15 V | ff_cold | power, 1.98 V | extracted core |
| Knee of M2 at 125 mA, gate at the delivered 1.79 V, straps included | at most 0.25 V | | 0.375 V (unmet) | ss_hot | knee | extracted core |
| Output network loss | at most 0.9 dB | 0.80 dB | 0.86 dB | ss_hot | netloss | schematic |
| Drain impedance, 6.84 to 12.5 GHz | at most 40 ohm | 23.3 ohm | 26.5 ohm | ss_hot | netloss | schematic |
| On-chip VDD impedance, 0.1 to 10 GHz | at most 3 ohm | 2.28 ohm | 2.53 ohm | ss_hot_bcs | vddz | schematic and extracted core |
| Cascode variant: output power at -2 dBm input, 2.25 V | at least 17 dBm | 18.39 dBm | 17.29 dBm | ss_hot_bcs | stress, 2.25 V | schematic core |
| Cascode variant: PAE at -2 dBm input, 2.25 V, all supply current | at least 30% | 34.2% | 30.2% | ss_hot_bcs | stress, 2.25 V | schematic core |
| Cascode variant: greatest VDS, VGD and VGS of every RF-path device, 2.75 V, -2 and +2 dBm | at most 3.0 V | 2.87 V | 3.20 V (unmet) | ff_cold | stress, 2.75 V | schematic core |

PAE takes the supply power as the on-chip VDD times the current of the bench's source, so the bond wire's 0.1 ohm and its loss lie outside the figure (0.13 to 0.15 points at ss_hot and ss_hot_bcs). M2's drain and gate-to-drain peaks exceed the model's 3.0 V limits at every supply, and the highest input power at which M2's drain stays under 4.5 V at every corner is stated in the datasheet as an absolute maximum rating. The SWSOA run and its counts are in doc/design-notes.md and doc/swsoa.md, and the current-density check of M2's straps in doc/straps.md. The crossings of the specification's ranges are in doc/crossings.md.

The cascode variant's lines come from the CI run of version be5bd94 of its own configuration, signoff/telmar-drive-cascode.toml (corners at 2.25, 2.5 and 2.75 V), with its core simulated from the schematic and estimated wiring, since it is not drawn yet. doc/cascode.md is its user guide, with every row, its stress table and a cross-check at the specification's supplies.

IMD3 and the OP1dB agreement come from the Python two-stage model (telmar/model.py), which the model bench builds at each corner from block simulations and compares with the chain's own power sweep. doc/datasheet.md is the user's datasheet, and doc/tester_procedure.md the production test through the DC pins.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC-blocked on chip |
| RFOUT | output | RF output into 50 ohm, DC-blocked on chip, sensed by the detector |
| VDD | supply | 1.62 to 1.98 V through one bond wire |
| VSS | ground | exposed paddle |
| IREF | input | 50 uA reference current |
| TRIM2, TRIM1, TRIM0 | input | static trim of the output stage's quiescent current, nominal code 011 |
| TEST | input | high: driver powered down, I_q/500 switched to ATEST |
| DET | analog output | detector output, RC-filtered |
| DREF | analog output | replica detector output, the detector's zero |
| ATEST | analog | in test mode, sinks I_q/500 into a tester pin held at VDD - 0.2 V |

## Running

You need ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, and SIGNOFF FAIL means that something failed that is not listed there.

Both commands below install the Python packages they need (numpy, scipy, scikit-rf, pytest, matplotlib) first, and gdstk into $PYTHON_EXE, which must hold the klayout module and draws the layout. Both then draw and extract the core, because every chain bench simulates it extracted.

Run the power bench at the typical corner:

```
make power
```

Run the cascode variant's power bench at its typical corner (2.5 V):

```
make power-cascode
```

Draw the core, extract it, run the unit tests, `signoff run` on every configuration in signoff/ (signoff/core.toml checks the drawn core with DRC, LVS and its own row, and the two variants' configurations then run side by side), and print the open items. CI runs this command:

```
make test
```

`make gds` draws the core into build/gds/core.gds, `make extract` extracts it and regroups its fingers, `make core-picture` draws a picture of it, and `make crossings` runs each block's shortest bench at the crossings outside CI. `make input-rating` sweeps the power bench at 1.98 V from -2 to +8 dBm of input at every corner for the datasheet's input rating. `$PYTHON_EXE tools/strap_check.py` computes the series resistance of M2's straps from the drawing, and with `--currents` writes their current-density table (doc/straps.md). `python3 tools/swsoa.py --out FILE` runs the power bench with the kit's safe-operating check at every corner and supply and counts its warnings. `make datasheet RUN=build/signoff/telmar-drive LABEL="..."` writes the datasheet's tables and plots from a sign-off run. `python3 tools/cascode_doc.py --label "..."` writes doc/cascode.md's results and stress tables from a sign-off run of the cascode variant, and `python3 tools/cascode_crosscheck.py --label "..."` runs the variant at the specification's supplies for its cross-check table. Other targets are `make tables`, which sweeps the gm/ID and fT tables of sg13_hv_nmos and sg13_hv_pmos into build/gmid, and `make detector-law`, which regenerates the typical detector law in telmar/detector_law.csv. The law must be regenerated whenever the chain changes.

The blocks are in ip/, one subcircuit a file. Benches are in benches/, and the measurement code that reads their raw files is the Python package telmar/. The review of the plan and its coverage are in doc/design_review.rst, and the failures met while designing are in doc/design-notes.md.
