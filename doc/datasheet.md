# telmar-drive datasheet

telmar-drive is a two-stage class AB driver amplifier for the DCS1800 uplink (1710 to 1785 MHz) on IHP SG13G2. A common-source sg13_hv driver (M1, four cells) feeds a common-source sg13_hv output stage (M2) through an L-match interstage, and a pi network turns the 50 ohm load into M2's load-line resistance. Replica mirrors set the quiescent current of each stage from a 50 uA reference, and three static trim pins set the output stage's conduction angle. A replica-referenced MOS envelope detector on RFOUT gives you a DC reading of the output power, and a test mode powers the driver down and switches a scaled copy of M2's quiescent current to a tester pin.

```
 RFIN -pad- input L-match - driver M1 - interstage L-match - output M2 -+- pi network - DC block -pad- RFOUT -- 50 ohm
                                  |       (carries M2 bias)             |                                      |
 IREF -- bias generator ----------+----------------------+    feed coil to local 500 pF          detector -> DET, DREF
 TRIM2..0 -> output-stage replica legs         TEST -> test mux -> ATEST (I_q/500), driver power-down
```

The output stage, the bias generator and the detector form one drawn core. Neutralisation from M2's drain to its gate keeps the chain stable, a trap at M2's gate and traps in the output network short the second to fourth harmonics, a damper holds M2's drain low up to the seventh, and the supply network filters the driver's supply and returns the carrier locally.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input from a 50 ohm source, DC-blocked on chip |
| RFOUT | output | RF output into 50 ohm, DC-blocked on chip, sensed by the detector |
| VDD | supply | 1.62 to 1.98 V through one bond wire |
| VSS | ground | exposed paddle |
| IREF | input | 50 uA reference current, drawn from VDD |
| TRIM2, TRIM1, TRIM0 | input | static trim of the output stage's quiescent current, nominal code 011 |
| TEST | input | high: driver powered down, I_q/500 switched to ATEST |
| DET | analog output | detector output, RC-filtered |
| DREF | analog output | replica detector output, the detector's zero |
| ATEST | analog | in test mode, sinks I_q/500 into a tester pin held at VDD - 0.2 V |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V, through 0.1 ohm and a 1 nH bond wire |
| Ambient temperature | -40 to 85 C |
| Reference current IREF | 50 uA |
| Trim code TRIM2..0 | 011 (TRIM2 at ground, TRIM1 and TRIM0 at VDD, each through 1 kohm) |
| TEST | ground through 1 kohm in normal operation |
| Carrier | 1710 to 1785 MHz |
| Source and load | 50 ohm at RFIN and at RFOUT |
| DET and DREF load | 10 Mohm in parallel with 10 pF each |
| ATEST | held at VDD - 0.2 V |

The nominal trim code 011 is characterised at every corner. One step either side (codes 010 and 100) moves M2's quiescent current by about 1.5 mA, and both are characterised at tt for the quiescent current and the model's IMD3. The figures below are given at five corners, each at its own supply and temperature.

| Corner | Devices | Passives | VDD | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.8 V | 25 C |
| ss_hot | slow | wcs | 1.62 V | 85 C |
| ss_cold | slow | wcs | 1.62 V | -40 C |
| ss_hot_bcs | slow | bcs | 1.62 V | 85 C |
| ff_cold | fast | bcs | 1.98 V | -40 C |

## Absolute maximum ratings

| Parameter | Rating | Condition |
|---|---|---|
| Available input power at RFIN | +8 dBm | VDD up to 1.98 V, every corner |

The input rating bounds M2's drain peak alone: it keeps that peak under 4.5 V, 0.8 V below the device's 5.3 V minimum BVDSS. It does not cover M2's gate-to-drain peak or M1's peaks, which the input rating sweep does not read. At +8 dBm and 1.98 V, at ff_cold and at ss_cold, M2's gate-to-drain peak exceeds 5.3 V and M1's drain exceeds its 3.3 V rating, so those cases fail the limits of the section "Device stress". The drain peak grows slowly with input power once the output stage is in compression, and at +8 dBm it reaches 4.33 V at ff_cold, the highest of the five corners. Inputs above +8 dBm were not simulated, so the rating is the highest level that was. The table below gives M2's drain peak at 1.98 V, the worse of 1710 and 1785 MHz, from the input rating sweep (`make input-rating`, power bench, extracted core, version 8e7eef0).

| Corner | -2 dBm | +0 dBm | +2 dBm | +4 dBm | +6 dBm | +8 dBm | Highest input under 4.5 V |
|---|---|---|---|---|---|---|---|
| tt | 3.65 V | 3.74 V | 3.82 V | 3.88 V | 3.94 V | 3.98 V | above +8 dBm |
| ss_hot | 3.50 V | 3.61 V | 3.70 V | 3.78 V | 3.87 V | 3.94 V | above +8 dBm |
| ss_cold | 3.78 V | 3.87 V | 3.96 V | 4.05 V | 4.12 V | 4.18 V | above +8 dBm |
| ss_hot_bcs | 3.51 V | 3.58 V | 3.66 V | 3.77 V | 3.86 V | 3.93 V | above +8 dBm |
| ff_cold | 3.94 V | 4.05 V | 4.15 V | 4.23 V | 4.29 V | 4.33 V | above +8 dBm |

## Normal operation

Drive RFIN from a 50 ohm source and load RFOUT with 50 ohm. Both pins are DC-blocked on chip. Feed VDD through one bond wire, draw 50 uA from VDD into IREF, and tie the trim pins to code 011 and TEST to ground, each through 1 kohm. Output power, PAE and HD2 are specified at -2 dBm of available input power and 1.62 V.

The detector's reading is V(DET) - V(DREF). DREF comes from a replica detector with no RF, so the difference carries only the envelope. The reading follows a stored typical law, and each part's gain coefficient comes from the one-point trim of the tester procedure. After the trim the estimate is specified within 1 dB of the true output power from 5 to 15 dBm. DET and DREF leave the chip through 115 ohm with no capacitor on chip, so your meter's capacitance completes the filter. With 10 pF there the carrier on DET is about 4 mV peak to peak at 15 dBm, and the reading follows a power step with a time constant near 6 ns (ss_hot, schematic of the detector and bias generator alone, from the run in the document "Design notes", section "Detector response and the on-chip filter").

## Electrical characteristics

Every figure comes from one sign-off run (`signoff run signoff/telmar-drive.toml`), which the caption names. Every chain bench simulates the core as Magic extracted it, with each PCell's fingers regrouped into one device, and the networks, driver, test mux, supply network, coils and pads from their schematics. The model's figures come from the Python two-stage model, which the model bench builds at each corner from block simulations of the same netlists, and OP1dB of the transistors comes from the same bench's power sweep of the whole chain. The output noise is an estimate from .noise at the quiescent point, with a 50 ohm source and a noiseless load.

<!-- generated by tools/datasheet.py: characteristics -->
Table: electrical characteristics, CI run of version 0a5b6b3. Each corner runs at its own supply and temperature unless the figure names a supply. "not run here" marks a corner at which the specification does not state the row.

| Figure | Limit | tt | ss_hot | ss_cold | ss_hot_bcs | ff_cold | Bench and netlist |
|---|---|---|---|---|---|---|---|
| S21, least in 1710 to 1785 MHz (dB) | at least 17 | 24.46 | 20.00 | 23.35 | 20.94 | 27.48 | sparam, extracted core |
| S11, greatest in 1710 to 1785 MHz (dB) | at most -10 (stretch) | -16.45 | -17.67 | -16.91 | -16.46 | -14.69 | sparam, extracted core |
| Rollett K, least in 0.1 to 10 GHz | at least 1 | 13.27 | 13.78 | 9.48 | 17.42 | 11.41 | sparam, extracted core |
| Rollett delta, greatest in 0.1 to 10 GHz | at most 1 | 0.836 | 0.826 | 0.827 | 0.846 | 0.846 | sparam, extracted core |
| Output power at -2 dBm input, 1.62 V (dBm) | at least 14 | 16.47 | 15.33 | 16.79 | 15.35 | 16.97 | power, extracted core |
| PAE at -2 dBm input, 1.62 V (%) | at least 25 | 37.6 | 34.0 | 39.5 | 35.0 | 37.8 | power, extracted core |
| HD2 at RFOUT, -2 dBm input, 1.62 V (dBc) | at most -35 | -51.3 | -37.5 | -39.0 | -42.7 | -40.2 | power, extracted core |
| Quiescent current, 1.8 V, 25 C, code 011 (mA) | at most 45 | 38.1 | not run here | not run here | not run here | not run here | idle, extracted core |
| Quiescent current, 1.8 V, 25 C, code 011, worst of 16 mismatch samples (mA) | at most 45 | 39.3 | not run here | not run here | not run here | not run here | idle, extracted core |
| Quiescent current at trim code 010, 1.8 V, 25 C (mA) | at most 45 | 36.6 | not run here | not run here | not run here | not run here | idle, extracted core |
| Quiescent current at trim code 011, 1.8 V, 25 C (mA) | at most 45 | 38.1 | not run here | not run here | not run here | not run here | idle, extracted core |
| Quiescent current at trim code 100, 1.8 V, 25 C (mA) | at most 45 | 39.5 | not run here | not run here | not run here | not run here | idle, extracted core |
| M2 drain peak at -2 dBm input, 1.98 V (V) | at most 4.2 | 3.65 | 3.50 | 3.78 | 3.51 | 3.94 | power, extracted core |
| M2 drain peak at +2 dBm input, 1.98 V (V) | at most 4.5 | 3.82 | 3.70 | 3.96 | 3.66 | 4.15 | power, extracted core |
| Detector error after the trim, 5 to 15 dBm, worst of 8 mismatch samples (dB) | at most 1 | 0.19 | 0.26 | 0.36 | 0.29 | 0.36 | detector, extracted core |
| IMD3, two tones 200 kHz apart, each 6 dB below OP1dB (dBc) | at most -28 | -29.2 | -29.8 | -29.2 | -30.7 | -30.1 | model |
| Two-tone IMD3 at trim code 010 (dBc) | at most -28 | -28.5 | not run here | not run here | not run here | not run here | model |
| Two-tone IMD3 at trim code 011 (dBc) | at most -28 | -29.2 | not run here | not run here | not run here | not run here | model |
| Two-tone IMD3 at trim code 100 (dBc) | at most -28 | -29.9 | not run here | not run here | not run here | not run here | model |
| OP1dB of the model (dBm) | reported | 15.21 | 13.90 | 15.11 | 13.15 | 16.27 | model |
| OP1dB of the transistors (dBm) | reported | 15.11 | 13.81 | 15.01 | 12.90 | 15.97 | model bench, extracted core |
| OP1dB, model against transistors (dB) | at most 0.5 | 0.10 | 0.09 | 0.09 | 0.25 | 0.30 | model against extracted core |
| Small-signal gain at 1747.5 MHz, model (dB) | reported | 25.76 | 21.74 | 25.09 | 22.78 | 28.91 | model |
| S21 at 1747.5 MHz (dB) | reported | 24.85 | 21.13 | 24.64 | 22.25 | 28.10 | sparam, extracted core |
| Output noise estimate, greatest in 1710 to 1785 MHz (dBm/Hz) | reported | -142.2 | -144.2 | -143.1 | -143.6 | -140.6 | .noise, extracted core |
| Output noise estimate at 1842.5 MHz (dBm/Hz) | reported | -146.3 | -149.7 | -148.6 | -145.0 | -143.1 | .noise, extracted core |
<!-- end -->

S21 and S11 are the least and greatest across 1710 to 1785 MHz, and output power, PAE and HD2 the worse of 1710 and 1785 MHz. PAE counts all the supply current, and takes the supply power as the on-chip VDD times the current of the bench's source, so the 0.1 ohm of the bond wire and its loss (0.13 to 0.15 points of PAE at ss_hot and ss_hot_bcs and 1.62 V, power bench, extracted core, `signoff sim` run of version ea45450) lie outside the IP. The detector error is the largest magnitude over its points from 5 to 15 dBm and over the mismatch samples at each corner. The quiescent current is stated at tt alone, without and with mismatch.

## Figures

<!-- generated by tools/datasheet.py: figures -->
![Figure 1](datasheet/core.png)

Figure 1. Drawn core (output stage, bias generator and detector), the layout that the run extracted. CI run of version 0a5b6b3.

![Figure 2](datasheet/s21.png)

Figure 2. S21 at every corner, sparam bench, extracted core. CI run of version 0a5b6b3.

![Figure 3](datasheet/s11_s22.png)

Figure 3. S11 and S22 at every corner, sparam bench, extracted core. CI run of version 0a5b6b3.

![Figure 4](datasheet/stability.png)

Figure 4. Rollett K and |delta| at every corner, sparam bench, extracted core. CI run of version 0a5b6b3.

![Figure 5](datasheet/power_sweep.png)

Figure 5. Output power, gain and PAE against input power at 1747.5 MHz, model (lines) and transistors (dots, model bench, extracted core). CI run of version 0a5b6b3.

![Figure 6](datasheet/am_am_pm.png)

Figure 6. AM-AM and AM-PM against output power, model (lines) and transistors (dots, model bench, extracted core). CI run of version 0a5b6b3.

![Figure 7](datasheet/gain_corner.png)

Figure 7. Gain against corner, S21 at 1747.5 MHz (sparam bench, extracted core), the model's small-signal gain, and the gain at the lowest level of the chain's power sweep (model bench, extracted core). CI run of version 0a5b6b3.

![Figure 8](datasheet/detector.png)

Figure 8. Detector reading and error after the one-point trim against output power at every corner and mismatch sample, with the project's stored typical law, detector bench, extracted core. CI run of version 0a5b6b3.

![Figure 9](datasheet/noise.png)

Figure 9. Output noise estimate from .noise at the quiescent point, model bench, extracted core. CI run of version 0a5b6b3.
<!-- end -->

## Detector transfer error

The detector's transfer error is the distance between the estimate that the typical law gives and the true output power. Before the trim it carries the part's gain spread over process, temperature, supply and mismatch, and the one-point trim at 10 dBm, 25 C and 1.8 V removes the gain term. The table gives both from every point of every mismatch sample of the detector bench, computed by the project's detector model (the typical law and its inverse in telmar/detector.py).

<!-- generated by tools/datasheet.py: detector -->
Table: detector transfer error from 5 to 15 dBm against the typical law, before and after the one-point trim, over every point and mismatch sample, detector bench, extracted core, CI run of version 0a5b6b3.

| Corner | Samples | Error before the trim (dB) | Error after the trim, worst (dB) | Settling still expected, worst (dB) |
|---|---|---|---|---|
| tt | 8 | -0.19 to +0.34 | +0.19 | +0.017 |
| ss_hot | 8 | -0.26 to +0.19 | -0.26 | +0.033 |
| ss_cold | 8 | +0.09 to +0.57 | +0.36 | +0.010 |
| ss_hot_bcs | 8 | -0.44 to -0.01 | -0.29 | +0.041 |
| ff_cold | 8 | -0.21 to +0.39 | +0.36 | +0.008 |
<!-- end -->

## Device stress

M1 and M2 are sg13_hv_nmos devices, and three limits of the kit apply to them. The sg13_hv model's safe-operating limits VDS_MAX and VGD_MAX are 3.0 V, and the model checks them only when its parameter SWSOA is 1. The device's rating is 3.3 V, and its BVDSS is 5.3 V minimum (SG13G2 process specification, section 2.4). The power bench reports the peak drain and gate-to-drain voltages of both devices at -2 dBm input at 1.62, 1.8 and 1.98 V at every corner. It also reports M2's drain peak at 1.98 V and +2 dBm of input, which the absolute maximum input rating above bounds.

<!-- generated by tools/datasheet.py: stress -->
Table: peak device voltages at -2 dBm input, least and worst of the five corners at each supply, power bench, extracted core, CI run of version 0a5b6b3.

| Peak | Supply | Least | Worst | Worst at | Over the model's 3.0 V limit | Over the 3.3 V rating | Below the 5.3 V BVDSS by |
|---|---|---|---|---|---|---|---|
| M1 drain | 1.62 V | 2.15 V | 2.54 V | ff_cold | no | no | 2.76 V |
| M1 drain | 1.8 V | 2.35 V | 2.74 V | ff_cold | no | no | 2.56 V |
| M1 drain | 1.98 V | 2.54 V | 2.93 V | ff_cold | no | no | 2.37 V |
| M1 gate-to-drain | 1.62 V | 1.39 V | 1.73 V | ff_cold | no | no | 3.57 V |
| M1 gate-to-drain | 1.8 V | 1.58 V | 1.91 V | ff_cold | no | no | 3.39 V |
| M1 gate-to-drain | 1.98 V | 1.77 V | 2.10 V | ff_cold | no | no | 3.20 V |
| M2 drain | 1.62 V | 2.89 V | 3.26 V | ff_cold | 0.26 V (VDS_MAX) | no | 2.04 V |
| M2 drain | 1.8 V | 3.20 V | 3.60 V | ff_cold | 0.60 V (VDS_MAX) | 0.30 V | 1.70 V |
| M2 drain | 1.98 V | 3.50 V | 3.94 V | ff_cold | 0.94 V (VDS_MAX) | 0.64 V | 1.36 V |
| M2 gate-to-drain | 1.62 V | 2.75 V | 3.44 V | ff_cold | 0.44 V (VGD_MAX) | 0.14 V | 1.86 V |
| M2 gate-to-drain | 1.8 V | 3.09 V | 3.81 V | ff_cold | 0.81 V (VGD_MAX) | 0.51 V | 1.49 V |
| M2 gate-to-drain | 1.98 V | 3.42 V | 4.15 V | ff_cold | 1.15 V (VGD_MAX) | 0.85 V | 1.15 V |

The M1 drain peak stays within the model's 3.0 V VDS_MAX at every supply. The M1 gate-to-drain peak stays within the model's 3.0 V VGD_MAX at every supply. The M2 drain peak exceeds the model's 3.0 V VDS_MAX at every supply, and the 3.3 V rating at 1.8 V and 1.98 V. The M2 gate-to-drain peak exceeds the model's 3.0 V VGD_MAX and the 3.3 V rating at every supply. The highest peak, M2 gate-to-drain at 1.98 V and ff_cold (4.15 V), lies 1.15 V below the 5.3 V minimum BVDSS.
<!-- end -->

The sentences under the table state which peaks exceed which limit in this run. The long-term reliability of M1 and M2 at these peaks has not been assessed, and a self-biased cascode output stage is the planned cure for M2's stress.

The kit's SWSOA check was run on this version's chain at all five corners at 1.62, 1.8 and 1.98 V and -2 dBm (document "Design notes", section "SWSOA check of M1 and M2", with its tables in doc/swsoa.md). M2 crosses VDS_MAX and VGD_MAX at every supply (VDS up to 3.26 V at 1.62 V and 3.94 V at 1.98 V, VGD up to 3.46 and 4.17 V, all at ff_cold). M1 crosses none of VGS_MAX, VGD_MAX, VDS_MAX, VGB_MAX and VSB_MAX. The detector followers MD and MR stay within VSB_MAX. VDB_MAX flags every drain held at VDD at DC and was set aside, and so was the same junction of the I_q/500 leg's first device, whose extracted terminals name it VSB (up to 2.14 V at ff_cold and 1.98 V), because the leg is parked at VDD in normal operation.

## Cascode variant

A self-biased cascode variant of telmar-drive runs from 2.25 to 2.75 V (doc/cascode.md gives its blocks, conditions and results). Its common-gate device sits in an isolated p-well tied to its own source, so its drain junction sees only its own VDS. The top drain peaks at 5.69 V against VSS at ff_cold, 2.75 V and +2 dBm of input, which spans the device's VDS (at most 3.20 V) and the isolated well's junctions, whose breakdown in the kit's isolbox model is 9.7 V (p-well to isolation) and 13.5 V (isolation to substrate). These figures come from the variant's stress bench on its schematic core (sign-off run of version ae163e2). The common-gate device's VDS exceeds the model's 3.0 V VDS_MAX at ff_cold and at ss_cold with +2 dBm of input, and that row is open.

## Production test

The document "Tester procedure" describes the test of each part through its DC pins and one RF power meter, with the fixture of the operating conditions above. Two steps are run on every part. The quiescent check reads the ATEST and VDD currents in test mode with no RF, and passes the part when both lie inside their bands. The one-point trim sets the output to 10 dBm at 25 C and 1.8 V, reads the detector, and stores the part's gain coefficient k, the reading divided by the typical law's reading at the same power. A later reading V gives the output power from the law at V / k.

| Step | Conditions | Reading | Pass |
|---|---|---|---|
| Quiescent check | TEST high, no RF, 1.8 V and 25 C or a corner's own supply and temperature | I_q = 500 x I_ATEST, and I_VDD | I_q from 23.7 to 32.0 mA, I_VDD from 23.2 to 32.8 mA |
| Detector trim | TEST low, 1747.5 MHz carrier set for 10 dBm at RFOUT, 25 C, 1.8 V | V(DET) - V(DREF) and the meter's power | output within 0.25 dB of 10 dBm, then k is stored |

The band's derivation and the law's interpolation are given in the "Tester procedure" document, sections "Derivation of the band" and "One-point detector trim".

## Open items

Every row of the specification that is not met, and every part of it not yet built, stands on the project's pending list. The table below is made from that list, with each row's figure in the run.

<!-- generated by tools/datasheet.py: pending -->
Table: rows and items not met or not built, from the pending list, with each row's figure in the CI run of version 0a5b6b3.

| Item | Figure in this run | Reason |
|---|---|---|
| telmar-drive:spec:knee | 0.374666 V (at most 0.25) at ss_hot; 2 values from 0.37467 to 0.37467, 2 outside | 0.375 V at ss_hot with the gate held at 1.79 V, the lowest gate peak that the chain delivers at ss_hot and ss_hot_bcs, and M2's straps of 0.0835 ohm in series; four attempts recorded in doc/knee/ and named in the row's out_of_reach: more drive for the slow hot corner overdrives ff_cold, where the drain-peak rows bind, and a 2.0 mm M2 meets the knee at 1.79 V (0.249 V) but then gets only a 1.52 V gate and misses the locked output power and PAE rows at ss_hot; the self-biased cascode of later work is the cure |
| device_stress | project item | M2's drain peak reaches 3.94 V and its gate-to-drain peak 4.15 V at ff_cold and 1.98 V at -2 dBm, and 3.26 V and 3.44 V at 1.62 V (power bench, extracted core, version ea45450), over the model's 3.0 V VDS_MAX and VGD_MAX at every supply, with the drain over the 3.3 V rating at 1.8 and 1.98 V and the gate-to-drain at every supply; the datasheet states it, and the self-biased cascode of later work is the cure |
<!-- end -->

## Regenerating this datasheet

The tables between the generated markers and the plots in doc/datasheet/ are written by tools/datasheet.py from one sign-off run, and the rest of this document is hand-written. Regenerate them with

```
make datasheet RUN=build/signoff/telmar-drive LABEL="CI run of version abc1234"
```

where RUN is the run's output folder and LABEL names the run in every caption. The picture of the core is drawn from gds/core.gds in the build folder that holds the run. The generator stops with an error when a file that it reads is missing or garbled, or when that drawing differs from the one the run used. A run that lacks the model bench or the detector's points.csv files can be tabled only with WITHOUT="model detector-points" (or one of the two), and its tables then mark those entries as absent.
