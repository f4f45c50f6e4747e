# Tester procedure

telmar-drive is tested through its DC pins and one RF power meter. In test mode (TEST high) the driver is powered down and the test mux switches a copy of the output stage's quiescent current I_q, scaled by 1/500, into ATEST. With TEST low the chain amplifies, and the detector gives a DC reading of the output power between DET and DREF. You run two steps on every part: a quiescent check in test mode, and a one-point trim of the detector's gain, whose coefficient you store off-chip with the part.

## Connections

Both steps use the same fixture. The static pins are driven as below in both steps, and only TEST and the RF drive change between them.

| Pin | Quiescent check | Detector trim |
|---|---|---|
| VDD | 1.8 V, current measured | 1.8 V |
| VSS | ground (exposed paddle) | ground |
| IREF | 50 uA, drawn from VDD | 50 uA, drawn from VDD |
| TRIM2, TRIM1, TRIM0 | code 011: TRIM2 at ground, TRIM1 and TRIM0 at VDD, each through 1 kohm | code 011 |
| TEST | VDD through 1 kohm | ground through 1 kohm |
| ATEST | held at VDD - 0.2 V, current into the pin measured | held at VDD - 0.2 V |
| RFIN | 50 ohm, no RF | 1747.5 MHz carrier from 50 ohm |
| RFOUT | 50 ohm | RF power meter, 50 ohm |
| DET, DREF | 10 Mohm in parallel with 10 pF each | the same load, both voltages read |

The reference current is drawn from VDD, so the VDD reading includes its 50 uA. The part is held at 25 C for the trim. You can run the quiescent check at 25 C and 1.8 V or at any locked corner's own supply and temperature, since the band was checked at both (see its derivation).

## Quiescent check

1. Apply VDD, IREF and the static pins with TEST high and no RF.
2. Wait until both readings are stable before you read them. After power-up both currents are still moving at 200 ns. The tester bench starts its 200 ns transient from the settled operating point, so its window does not show the time after power-up: it takes each current as its mean from 150 to 200 ns of that transient, and stops with an error if either differs by more than 0.1% from its mean over the 50 ns before.
3. Read the current into ATEST (I_ATEST) and the VDD current (I_VDD).
4. Compute I_q = 500 x I_ATEST.
5. The part passes when both readings lie inside their bands.

| Reading | Low edge | High edge |
|---|---|---|
| I_q = 500 x I_ATEST | 23.7 mA | 32.0 mA |
| I_VDD with TEST high | 23.2 mA | 32.8 mA |

The band screens the quiescent operating point of the whole part. It is not a measure of the ATEST ratio, which the specification holds within 10% of M2's drain current (testmode and atest benches). No faulted part was simulated against the band.

### Derivation of the band

Each edge lies four mismatch standard deviations beyond the extreme reading of the five locked corners, rounded outward to 0.1 mA. For I_q the standard deviation is 2.56%, pooled over the atest bench's 40 mismatch samples (8 at every corner, each about its own corner's mean), so the guard is 10.2%. For I_VDD it is 2.56%, pooled over the tester bench's 8 samples (4 each at ss_cold and ff_cold), so the guard is 10.3%.

| Corner | VDD | Temperature | I_q | I_VDD, TEST high |
|---|---|---|---|---|
| tt | 1.8 V | 25 C | 27.70 mA | 27.72 mA |
| ss_hot | 1.62 V | 85 C | 26.62 mA | 26.05 mA |
| ss_cold | 1.62 V | -40 C | 26.44 mA | 26.29 mA |
| ss_hot_bcs | 1.62 V | 85 C | 26.64 mA | 25.95 mA |
| ff_cold | 1.98 V | -40 C | 28.98 mA | 29.74 mA |
| Band | | | 23.7 to 32.0 mA | 23.2 to 32.8 mA |

The low edges come from ss_cold for I_q (26.44 x 0.898) and ss_hot_bcs for I_VDD (25.95 x 0.897), and the high edges from ff_cold (28.98 x 1.102 and 29.74 x 1.103). Over the atest bench's samples I_q lies between 25.57 and 28.00 mA at ss_cold and between 27.51 and 30.72 mA at ff_cold, and over the tester bench's samples I_VDD lies between 25.74 and 27.46 mA at ss_cold and between 28.87 and 31.02 mA at ff_cold. The nearest a sample comes to an edge is 1.28 mA (I_q at ff_cold, 30.72 mA).

The corner readings and the tester samples come from the tester bench (`signoff sim signoff/telmar-drive.toml detector tester -j 8`, every row's corners and samples), and the 40 samples of I_q from the atest bench (`signoff sim signoff/telmar-drive.toml power sparam netloss vddz idle testmode atest knee sparam_ideal -j 8`, 500 times the ATEST current), both at trim code 011 on version ea45450's chain. Every figure here is simulated on the extracted core, with the other blocks from their schematics. The trim's new output replica (a base of 14 units and legs of 1, 2 and 4) draws its mismatch anew, which widened the I_q spread from 2.27% to 2.56% and the band by 0.2 mA at its low edge and 0.4 mA at its high edge. No faulted part was simulated against the band.

## One-point detector trim

The detector's gain varies from part to part, so each part is trimmed at one point against the typical law that the project stores. The typical law is a table of the reading V(DET) - V(DREF) against output power, made at tt, 25 C and 1.8 V without mismatch on the extracted core (telmar/detector_law.csv, regenerated by `make detector-law` whenever the chain changes).

1. Hold the part at 25 C and VDD at 1.8 V, with TEST low.
2. Apply the 1747.5 MHz carrier to RFIN and set its level so that the power meter on RFOUT reads 10 dBm. The trim is refused when the output is more than 0.25 dB from 10 dBm.
3. Once the readings have settled, read DET and DREF, and take the reading V_trim = V(DET) - V(DREF). Note the output power P_trim that the meter reads.
4. Find the law's reading V_law at P_trim, interpolating log10 of the reading linearly in power between the two neighbouring rows of the law.
5. Compute the coefficient k = V_trim / V_law and store it with the part's identity.

To turn a later reading V into output power, divide it by the part's own k and look the result up in the law the other way round. Between the rows i and i + 1 that bracket V / k, the output power is

P = P_i + (P_(i+1) - P_i) x (log10(V / k) - log10 V_i) / (log10 V_(i+1) - log10 V_i)

where P_i and V_i are the power and reading of row i. A reading outside the law's range (0.087 to 0.666 V after division by k, 4.07 to 16.11 dBm) is refused. After the trim the estimate lies within 1 dB of the true output power from 5 to 15 dBm at every corner's own supply and temperature (detector bench, row detector_error, at most 0.28 dB over 8 mismatch samples at every corner, `signoff sim signoff/telmar-drive.toml detector -j 5` on this version's chain, extracted core).

The tester bench reads the trim point as the mean over 16 carrier periods ending 120 ns after the carrier is applied, and prints how much the coefficient would still move from the last three such windows.

| Corner or sample | k |
|---|---|
| tt | 1.0050 |
| ss_hot | 1.0226 |
| ss_cold | 1.0226 |
| ss_hot_bcs | 0.9853 |
| ff_cold | 0.9814 |
| ss_cold, samples 1 to 4 | 1.0269, 1.0228, 1.0143, 1.0278 |
| ff_cold, samples 1 to 4 | 0.9836, 0.9828, 0.9735, 0.9851 |

ss_hot and ss_cold give the same k, because the trim is taken at 25 C and 1.8 V and the two corners share their devices and passives.

## Tester bench

The tester bench (bench `tester`, `python3 -m telmar.tester_bench`) runs both steps on the whole chain through the pins and loads above. The quiescent check reads both currents from a 200 ns transient without RF at the corner's own supply and temperature, and checks that they have settled, because a failed operating point would silently turn into a transient one. The trim is taken at 25 C and 1.8 V at every corner, with the probe and placement of the detector bench. A failed simulation, an unsettled current, a trim point that does not settle, and a missing or garbled raw file or law stop the bench with an error.

| Figure | Meaning |
|---|---|
| iq_atest_ma | 500 times the ATEST current, TEST high, in mA |
| idd_test_ma | VDD current, TEST high, in mA |
| trim_coefficient | k of the one-point trim |
| quiescent_pass | 1 when both readings lie inside the band, else 0 |

Row tester_quiescent holds quiescent_pass at 1 at every corner, and row tester_quiescent_mismatch at 4 mismatch samples at ss_cold and at ff_cold, where I_q comes nearest the band's low and high edges. Rows tester_iq, tester_idd and tester_trim_coefficient report the figures. In the run above, with five other simulations sharing the machine, a corner or sample took 30 to 49 CPU seconds, and the 13 runs of the rows took 509 CPU seconds in all.

## Cascode variant

The self-biased cascode variant (top cell telmar_drive_cascode) is tested with the same fixture and the same quiescent check, at its own supply. Hold VDD at 2.5 V, or at a corner's own supply and temperature, and ATEST at VDD - 0.2 V. Its detector has its own law and trim, which are not derived yet, so the variant's tester bench runs the quiescent check alone and prints no trim coefficient.

In test mode the variant's quiescent leg copies the common-source device M2A with five of its fingers, whose drains are held near M2A's drain (the mid node) by eight long fingers gated like the common-gate device M2B. One of the eight passes its share to ATEST, so that ATEST carries M2A/500. Over the atest bench's 80 mismatch samples (8 at every corner at 2.25 and at 2.75 V) 500 times the ATEST current lies within -5.3% and +3.3% of M2A's drain current.

| Reading | Low edge | High edge |
|---|---|---|
| I_q = 500 x I_ATEST | 23.3 mA | 34.7 mA |
| I_VDD with TEST high | 23.6 mA | 38.0 mA |

### Derivation of the variant's band

The band is derived by the method above, at the variant's five corners. For I_q the standard deviation is 2.57%, pooled over the atest bench's 80 samples, each about the mean of its own corner and supply, so the guard is 10.3%. For I_VDD it is 3.41%, pooled over the tester bench's 8 samples (4 each at ss_cold and ff_cold), so the guard is 13.6%. The spreads are wider than the common-source variant's because the driver's regulated feed and the leg's splitter add devices whose mismatch moves both readings, and the band is wide for the same reason.

| Corner | VDD | Temperature | I_q | I_VDD, TEST high |
|---|---|---|---|---|
| tt | 2.5 V | 25 C | 28.34 mA | 30.00 mA |
| ss_hot | 2.25 V | 85 C | 26.05 mA | 27.47 mA |
| ss_cold | 2.25 V | -40 C | 25.99 mA | 27.72 mA |
| ss_hot_bcs | 2.25 V | 85 C | 26.05 mA | 27.38 mA |
| ff_cold | 2.75 V | -40 C | 31.40 mA | 33.41 mA |
| Band | | | 23.3 to 34.7 mA | 23.6 to 38.0 mA |

The low edges come from ss_cold for I_q (25.99 x 0.897) and ss_hot_bcs for I_VDD (27.38 x 0.864), and the high edges from ff_cold (31.40 x 1.103 and 33.41 x 1.136), each rounded outward to 0.1 mA. The nearest a sample comes to an edge is 0.66 mA (I_q at ss_cold, 2.25 V, sample 3).

The corner readings and the tester samples come from the tester bench (`signoff sim signoff/telmar-drive-cascode.toml tester atest -j 3`, every row's corners and samples), and the 80 samples of I_q from the atest bench of the same command, both at trim code 011 on version c8a9a51's chain. Every figure here is simulated on the schematic of the cascode core with its estimated wiring, and the other blocks from their schematics. The band follows M2A's quiescent current, so it must be derived again when the output replica, the gate bias, the output stage or the driver's feed changes. To do so, run the command above, which leaves its runs under build/signoff/, and then `python3 -m telmar.tester_band --tester build/signoff/telmar-drive-cascode.sim.tester+atest/spec/tester --atest build/signoff/telmar-drive-cascode.sim.tester+atest/spec/atest`, which prints each corner's readings, the pooled spreads, the band and the sample nearest an edge. No faulted part was simulated against the band.

The tester bench runs the variant with `python3 -m telmar.tester_bench --variant cascode` (bench `tester` of signoff/telmar-drive-cascode.toml). Row cascode_tester_quiescent holds quiescent_pass at 1 at every corner, and row cascode_tester_quiescent_mismatch at 4 mismatch samples at ss_cold and at ff_cold. Rows cascode_tester_iq and cascode_tester_idd report the figures.
