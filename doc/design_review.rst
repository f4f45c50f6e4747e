Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand from the kit's process specification and model parameters, and no simulation was run for the review itself. The cases S1 and S2 came from a second reading of the plan. The table keeps each finding with its failing case, its fix and the bench or run that now covers it. Bench names are those of ``signoff/telmar-drive.toml``, and every figure quoted is from the schematic.

Findings that are open are listed in ``signoff/pending`` and printed by CI.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - At ss_hot, 1.62 V and -2 dBm the pi leaves the second harmonic unshorted, so 0.4 to 0.6 V of 2f0 lowers the drain minimum, the output stays near 13 dBm, and HD2 at RFOUT moves a peak detector by up to 1 dB.
     - Series LC trap from the drain to VSS (1.0 nH and 2.09 pF), resonant near 3.48 GHz and absorbed into the pi's first shunt capacitor at f0.
     - ``netloss`` bench, drain impedance across 3.42 to 3.57 GHz at every corner (wcs and bcs MIM); ``power`` bench prints ``hd2_dbc``, ``vd_peak_v`` and ``pout_dbm`` at every corner.
   * - R2
     - serious
     - At ss_hot a 700 um M2 has a knee of 0.37 to 0.45 V at 120 mA, over the 0.40 V allowance, and needs a 2.5 V gate peak.
     - M2 is 1.5 mm as 15 cells of 100 um, because 1.3 mm still gave a knee of 0.277 V at ss_hot.
     - ``knee`` bench, DC sweep of M2 at the design gate peak, knee at 125 mA at every corner; ``power`` bench at ss_hot and ss_cold.
   * - R3
     - serious
     - The network loss budget left out the feed coil, and the series coil alone costs 1.1 to 1.3 dB when the pi's Q is read at the drain.
     - Pi loaded Q near 1.45 at the 50 ohm side, feed coil near 50 ohm, 0.9 dB for pi, feed and trap together.
     - ``netloss`` bench, the network driven from a drain source at the load line, loss printed at every corner.
   * - R4
     - serious
     - At ss_cold a transmission gate on DET has a dead band around 0.8 V, so the tester reads about 1.3 dB low.
     - DET and DREF have their own pins with no switch. The test mux switches only the I_q/500 current, through a pMOS, into ATEST held at VDD - 0.2 V.
     - ``detector`` bench with 10 Mohm and 10 pF on DET and DREF; ``testmode`` bench reads ATEST at every corner (row ``atest_ratio``).
   * - R5
     - serious
     - A detector follower whose sink is fixed by IREF loses overdrive with temperature, so the 25 C law reads 0.6 dB high at -40 C and 0.6 dB low at 85 C.
     - The follower sinks come from a replica held at constant overdrive.
     - ``detector`` bench, trim at 25 C and 1.8 V, reading at the corner's own temperature and supply with 8 mismatch samples at every corner (row ``detector_error``). The run without mismatch that isolates the temperature term is not built yet and is listed as pending.
   * - R6
     - serious
     - The bond wire and 30 pF resonate at 919 MHz, and the feed coil returns 26 to 47 mA of carrier into VDD, which closes a loop around both stages.
     - Feed coil returned to a local 500 pF MIM, a damped branch of 2 ohm and 400 pF for the bond wire, RC-filtered feeds for driver, bias and detector.
     - ``vddz`` bench, on-chip VDD impedance from 0.1 to 10 GHz; ``sparam`` bench K and delta at every corner with the bond wire; ``sparam_ideal`` bench compares S21 with an ideal supply; ``power`` bench prints ``vdd_ripple_mv``.
   * - R7
     - serious
     - At tt an RC filter of 10 kohm and 2 pF sees about 120 ns with the tester's 10 pF, so a 100 ns point keeps 43% of its step and the trim is read 1 dB off.
     - RC filter of 115 ohm into 10 pF on chip plus the 10 pF pin, points taken rising, trim point not the first after RF turns on.
     - ``detector`` bench prints ``settle_db``, the change still expected at each point, extrapolated from the last three windows of that point. The direct comparison with a run 1 us longer was run once outside CI, at ff_cold for two points (0.003 and 0.012 dB), and is listed as pending for tt and every point.
   * - R8
     - serious, reported
     - At ff_cold and 1.98 V the drain peaks near 3.7 V while the gate is near -0.8 V, so VGD exceeds the model's 3.0 V limit and the 3.3 V rating.
     - VDS and VGD are reported at 1.62, 1.8 and 1.98 V. The exceedance goes into the datasheet. A self-biased cascode is later work.
     - ``power`` bench prints ``vd_peak_v`` and ``vgd_peak_v`` at every corner and supply (row ``drain_peak``). The kit's SWSOA check is not switched on yet and is listed as pending.
   * - R9
     - serious
     - Planted faults aimed at the idle and sparam benches cannot move a figure of the model, and the model's rerun was not in the CI budget.
     - The fault that moves the model comes with the model. The first circuit fault comes with the circuits.
     - Circuit fault ``m2_replica_half_width`` (idle current). The model fault is listed as pending.
   * - R10
     - minor
     - DIBL makes M2 at VDD draw 8 to 24% more than its replica near 0.75 V, and the I_q/500 leg read into a 1.0 V pin under-reads M2.
     - Replica error carried in the quiescent budget. The tester holds ATEST at VDD - 0.2 V, close to M2's drain.
     - ``testmode`` bench, 500 times the ATEST current against M2's drain current within 10% at every corner (row ``atest_ratio``).
   * - S1
     - serious
     - M2's Cgd feeds the drain swing back into the high-Q gate network, so just below gate resonance the drain shows negative conductance and K falls below 1. Damping the drain instead costs 1.4 to 1.6 dB of output power. The first chain showed it: K of -101 at ff_cold.
     - Cgd of M2 (0.36 pF) neutralised by a coil of 22.9 nH with a 10 pF block from drain to gate, the driver gate loaded by 310 ohm through 5 pF, and a 450 ohm de-Q resistor across the driver feed coil. No drain damping is needed. K is 3.5 or more at every corner, S21 is 22.9 dB or more, and the output power at ss_hot and 1.62 V is 15.2 dBm with 30.7% PAE, with the driver near 11 mA.
     - ``sparam`` bench at every corner (rows ``stability_k``, ``stability_delta``, ``s21``); ``power`` bench at every corner (rows ``pout``, ``pae``).
   * - S2
     - serious
     - Output power and PAE were checked at one unstated frequency. At ss_hot the networks detune, and 1785 MHz can lose 0.8 dB more than mid-band.
     - The power bench runs at 1710 and 1785 MHz and prints the lower ``pout_dbm`` and ``pae_pct`` and the higher peak voltages.
     - ``power`` bench at every corner.
