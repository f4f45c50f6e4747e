# Tester procedure

telmar-drive is tested through its DC pins and one RF power meter. In test mode (TEST high) the driver is powered down and the test mux switches a copy of the output stage's quiescent current I_q, scaled by 1/500, into ATEST. With TEST low the chain amplifies, and the detector gives a DC reading of the output power between DET and DREF. You run two steps on every part: a quiescent check in test mode, and a one-point trim of the detector's gain, whose coefficient you store off-chip with the part.

## Connections

Both steps use the same fixture. The static pins are driven as below in both steps, and only TEST and the RF drive change between them.

| Pin | Quiescent check | Detector trim |
|---|---|---|
| VDD | 1.8 V, current measured | 1.8 V |
| VSS | ground (exposed paddle) | ground |
| IREF | 50 uA, drawn from VDD | 50 uA, drawn from VDD |
| TRIM2, TRIM1, TRIM0 | code 100: TRIM2 at VDD, TRIM1 and TRIM0 at ground, each through 1 kohm | code 100 |
| TEST | VDD through 1 kohm | ground through 1 kohm |
| ATEST | held at VDD - 0.2 V, current into the pin measured | held at VDD - 0.2 V |
| RFIN | 50 ohm, no RF | 1747.5 MHz carrier from 50 ohm |
| RFOUT | 50 ohm | RF power meter, 50 ohm |
| DET, DREF | 10 Mohm in parallel with 10 pF each | the same load, both voltages read |

The reference current is drawn from VDD, so the VDD reading includes its 50 uA. The part is held at 25 C for the trim. You can run the quiescent check at 25 C and 1.8 V or at any locked corner's own supply and temperature, since the band was checked at both (see its derivation).

## Quiescent check

1. Apply VDD, IREF and the static pins with TEST high and no RF.
2. Wait for the currents to settle. The tester bench takes each as its mean from 150 to 200 ns after power-up, and stops with an error if either differs by more than 0.1% from its mean over the 50 ns before.
3. Read the current into ATEST (I_ATEST) and the VDD current (I_VDD).
4. Compute I_q = 500 x I_ATEST.
5. The part passes when both readings lie inside their bands.

| Reading | Low edge | High edge |
|---|---|---|
| I_q = 500 x I_ATEST | 18.0 mA | 24.3 mA |
| I_VDD with TEST high | 18.1 mA | 25.6 mA |

The band screens the quiescent operating point of the whole part. It is not a measure of the ATEST ratio, which the specification holds within 10% of M2's drain current (testmode and atest benches). No faulted part was simulated against the band.

### Derivation of the band

Each edge lies 10% beyond the extreme reading of the five locked corners. The 10% is four times the mismatch spread of I_q, whose relative standard deviation is 2.5% pooled over 16 samples (8 at tt, and 4 each at ss_cold and ff_cold, each about its own corner's mean). I_VDD spreads less, 1.8% over the 8 samples at ss_cold and ff_cold, and the idle current with both stages on spreads by 2.0% over 16 samples at tt, so I_VDD takes the same guard. The edges are rounded outward to 0.1 mA.

| Corner | VDD | Temperature | I_q | I_VDD, TEST high |
|---|---|---|---|---|
| tt | 1.8 V | 25 C | 21.10 mA | 21.57 mA |
| ss_hot | 1.62 V | 85 C | 20.29 mA | 20.21 mA |
| ss_cold | 1.62 V | -40 C | 20.01 mA | 20.36 mA |
| ss_hot_bcs | 1.62 V | 85 C | 20.29 mA | 20.17 mA |
| ff_cold | 1.98 V | -40 C | 22.07 mA | 23.26 mA |
| Band | | | 18.0 to 24.3 mA | 18.1 to 25.6 mA |

The low edges come from ss_cold for I_q (20.01 x 0.9) and ss_hot_bcs for I_VDD (20.17 x 0.9), and the high edges from ff_cold (22.07 x 1.1 and 23.26 x 1.1). Over the mismatch samples I_q lies between 20.39 and 21.94 mA at tt, 19.78 and 20.92 mA at ss_cold, and 21.77 and 23.06 mA at ff_cold, and I_VDD between 20.11 and 20.87 mA at ss_cold and 22.79 and 23.84 mA at ff_cold. The nearest a sample comes to an edge is 1.24 mA (I_q at ff_cold sample 4, 2.3 standard deviations of I_q from the high edge).

The corner figures of I_q and the 8 samples at tt come from the CI run of version 3a8c1ed (`make test`, which runs `signoff run signoff/telmar-drive.toml`): the testmode bench at every corner gives M2's drain current and the ATEST ratio error, whose product is I_q, and the atest bench gives the same at 8 mismatch samples at tt. The idle spread comes from the idle bench's 16 samples at tt in the same run. No bench of that run prints I_VDD in test mode, so I_VDD and the samples at ss_cold and ff_cold come from the tester bench (`signoff sim signoff/telmar-drive.toml tester -j 2`, every row's corners and samples), whose I_q agrees with the CI run's at every corner within 0.1 uA. Every figure here is simulated on the extracted core, with the other blocks from their schematics.

At 25 C and 1.8 V the tester bench reads I_q and I_VDD of 20.76 and 21.12 mA with slow devices and wcs passives, 20.77 and 21.08 mA with slow devices and bcs passives, and 21.50 and 22.05 mA with fast devices and bcs passives (`--at vdd=1.8 --at temp=25` at ss_cold, ss_hot_bcs and ff_cold, without mismatch), all inside the band.

## One-point detector trim

The detector's gain varies from part to part, so each part is trimmed at one point against the typical law that the project stores. The typical law is a table of the reading V(DET) - V(DREF) against output power, made at tt, 25 C and 1.8 V without mismatch on the extracted core (telmar/detector_law.csv, regenerated by `make detector-law` whenever the chain changes).

1. Hold the part at 25 C and VDD at 1.8 V, with TEST low.
2. Apply the 1747.5 MHz carrier to RFIN and set its level so that the power meter on RFOUT reads 10 dBm. The trim is refused when the output is more than 0.25 dB from 10 dBm.
3. Once the readings have settled, read DET and DREF, and take the reading V_trim = V(DET) - V(DREF). Note the output power P_trim that the meter reads.
4. Find the law's reading V_law at P_trim, interpolating log10 of the reading linearly in power between the two neighbouring rows of the law.
5. Compute the coefficient k = V_trim / V_law and store it with the part's identity.

To turn a later reading V into output power, divide it by the part's own k and look the result up in the law the other way round. Between the rows i and i + 1 that bracket V / k, the output power is

P = P_i + (P_(i+1) - P_i) x (log10(V / k) - log10 V_i) / (log10 V_(i+1) - log10 V_i)

where P_i and V_i are the power and reading of row i. A reading outside the law's range (0.127 to 0.773 V after division by k, 4.07 to 16.11 dBm) is refused. After the trim the estimate lies within 1 dB of the true output power from 5 to 15 dBm at every corner's own supply and temperature (detector bench, row detector_error, at most 0.41 dB over 8 mismatch samples at every corner in the CI run of version 3a8c1ed, extracted core).

The tester bench reads the trim point as the mean over 16 carrier periods ending 120 ns after the carrier is applied. At tt the coefficient read there is 0.16% (0.01 dB) above the one read after 250 ns. At samples 1 to 4 of ss_cold and ff_cold it reads 0.16 to 0.25% above the detector bench's coefficient at the same sample numbers (CI run of version 3a8c1ed), which takes its 10 dBm point 160 ns after the carrier starts, after 60 ns at 7.5 dBm. At tt, where the detector bench takes the trim from the third point of its corner run, 300 ns after the carrier starts, the tester bench reads 0.52 to 0.55% (0.03 dB) above it at samples 1 to 4 (`signoff sim signoff/telmar-drive.toml tester --corner tt`, outside the rows).

| Corner or sample | k |
|---|---|
| tt | 1.0016 |
| ss_hot | 1.0188 |
| ss_cold | 1.0188 |
| ss_hot_bcs | 0.9825 |
| ff_cold | 0.9810 |
| ss_cold, samples 1 to 4 | 1.0258, 1.0115, 1.0444, 1.0163 |
| ff_cold, samples 1 to 4 | 0.9871, 0.9706, 1.0121, 0.9783 |

ss_hot and ss_cold give the same k, because the trim is taken at 25 C and 1.8 V and the two corners share their devices and passives.

## Tester bench

The tester bench (bench `tester`, `python3 -m telmar.tester_bench`) runs both steps on the whole chain through the pins and loads above. The quiescent check reads both currents from a 200 ns transient without RF at the corner's own supply and temperature, and checks that they have settled, because a failed operating point would silently turn into a transient one. The trim is taken at 25 C and 1.8 V at every corner, with the probe and placement of the detector bench. A failed simulation, an unsettled current, a trim point that does not settle, and a missing or garbled raw file or law stop the bench with an error.

| Figure | Meaning |
|---|---|
| iq_atest_ma | 500 times the ATEST current, TEST high, in mA |
| idd_test_ma | VDD current, TEST high, in mA |
| trim_coefficient | k of the one-point trim |
| quiescent_pass | 1 when both readings lie inside the band, else 0 |

Row tester_quiescent holds quiescent_pass at 1 at every corner, and row tester_quiescent_mismatch at 4 mismatch samples at ss_cold and at ff_cold, where I_q comes nearest the band's low and high edges. Rows tester_iq, tester_idd and tester_trim_coefficient report the figures. In the run above a corner or sample took 33 to 45 CPU seconds (3 to 5 in the quiescent transient, 8 to 15 in the probe and 20 to 26 at the trim point), and the 13 runs of the rows took 472 CPU seconds in all.
