Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand from the kit's process specification and model parameters, and no simulation was run for the review itself. The cases S1 and S2 came from a second reading of the plan, and F1 to F9 from a review of the first whole chain, which ran it at the crossings of the specification's ranges as well as at its corners. G1 to G5 came from a review of the finished chain with its extracted core, and H1 to H5 from the review of the plan beyond the specification, of which H1, H2 and H4 concern the cascode variant, whose bench names are those of ``signoff/telmar-drive-cascode.toml``. The table keeps each finding with its failing case, its fix and the bench or run that now covers it. The other rows' bench names are those of ``signoff/telmar-drive.toml``. Figures of the first chain are from its schematic; figures of this version are from the power, sparam and other benches with the core extracted, as each row says.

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
     - Series LC trap from the drain to VSS, first 1.0 nH and 2.09 pF, now 1.18 nH and 1.75 pF beside a 3f0 trap, resonant near 3.5 GHz and absorbed into the pi's first shunt capacitor at f0. A second trap at M2's gate (1.38 nH and 1.5 pF) keeps the 2f0 that M2's nonlinear input capacitance makes off the gate. HD2 at RFOUT is -37.4 dBc or lower at 1.62 V at every corner (extracted core).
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
     - ``detector`` bench, trim at 25 C and 1.8 V, reading at the corner's own temperature and supply with 8 mismatch samples at every corner (row ``detector_error``). Run without mismatch on the extracted core, with the detector's on-chip filter capacitors removed, outside CI (``signoff sim signoff/telmar-drive.toml detector --corner ss_cold,ss_hot --samples 0``), the temperature term alone is 0.191 dB at ss_cold and 0.180 dB at ss_hot, inside the 0.4 dB budget.
   * - R6
     - serious
     - The bond wire and 30 pF resonate at 919 MHz, and the feed coil returns 26 to 47 mA of carrier into VDD, which closes a loop around both stages.
     - Feed coil returned to a local 500 pF MIM, a damped branch of 2 ohm and 400 pF for the bond wire, RC-filtered feeds for driver, bias and detector.
     - ``vddz`` bench, on-chip VDD impedance from 0.1 to 10 GHz; ``sparam`` bench K and delta at every corner with the bond wire; ``sparam_ideal`` bench compares S21 with an ideal supply; ``power`` bench prints ``vdd_ripple_mv``.
   * - R7
     - serious
     - At tt an RC filter of 10 kohm and 2 pF sees about 120 ns with the tester's 10 pF, so a 100 ns point keeps 43% of its step and the trim is read 1 dB off.
     - RC filter of 115 ohm into the 10 pF pin with no capacitor on chip, points taken rising, trim point not the first after RF turns on. The follower sinks draw 300 uA and the gate feeds are 15 kohm, so the held peak follows a step with a time constant near 6 ns at ss_hot. This departs from the review's 20 pF counting the pin: the carrier on DET is 4.0 mV peak to peak at 15 dBm (ss_hot), against 2.5 mV with 10 pF on chip, which doubled the settling time.
     - ``detector`` bench prints ``settle_db``, the change still expected at each point, extrapolated from the last three windows of that point. The direct comparison with a run 1 us longer was run once on the first chain, at ff_cold for two points (0.003 and 0.012 dB). On the extracted core without the on-chip filter capacitors it was run at tt and ss_hot without mismatch, outside CI (``signoff sim build/crossings.toml detector_held --corner tt --samples 0``, 635 CPU s, and the same at ``--corner ss_hot``, 727 CPU s). Holding every point 1 us longer moved the five points at tt by -0.012, 0.000, -0.002, +0.009 and +0.013 dB, and at ss_hot by -0.010, +0.006, +0.012, +0.018 and +0.022 dB, against +0.030 dB extrapolated at the last, all inside the 0.1 dB settling budget. With mismatch the extrapolation reaches 0.040 dB (ss_hot_bcs, 40 samples, CI run of version a8098a2).
   * - R8
     - serious, reported
     - At ff_cold and 1.98 V the drain peaks near 3.7 V while the gate is near -0.8 V, so VGD exceeds the model's 3.0 V limit and the 3.3 V rating.
     - VDS and VGD are reported at 1.62, 1.8 and 1.98 V. The exceedance goes into the datasheet. A self-biased cascode is later work.
     - ``power`` bench prints ``vd_peak_v`` and ``vgd_peak_v`` at every corner and supply (row ``drain_peak``). The kit's SWSOA check was run once at every corner and supply and is recorded in ``doc/design-notes.md``.
   * - R9
     - serious
     - Planted faults aimed at the idle and sparam benches cannot move a figure of the model, and the model's rerun was not in the CI budget.
     - The fault that moves the model comes with the model. The first circuit fault comes with the circuits.
     - Circuit fault ``driver_power_down_inverted`` (S21), layout faults ``m2_source_vias_missing`` and ``m2_replica_half_width_drawn`` (LVS of the core), and the model's fault ``gate_trap_capacitor_on_gate``, which ties the gate trap's MIM to M2's gate and moved the model's OP1dB error from 0.05 to 1.57 dB at tt at trim code 100 on a scratch copy, and from 0.10 to 0.89 dB on this version's chain at code 011; signoff's faults check reruns it at tt in every CI run (row ``model_op1db_typical``, ``model`` bench). The model bench runs at every corner, about 110 to 150 CPU seconds each.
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
   * - F1
     - serious
     - Slow devices at 85 C and 1.62 V with bcs passives tune every network high while the devices are weakest. The first chain gave 13.36 dBm and 25.09% PAE at 1710 MHz there.
     - The interstage is a low-pass arm (series coil and a 7.9 pF block that only blocks DC), so the MIM corner hardly moves the band. The output match runs at a loaded Q of 1.35. On the extracted core the chain gives 15.42 dBm and 34.3% PAE at ss_hot_bcs and 1.62 V.
     - Locked corner ``ss_hot_bcs`` in every row that runs at every corner (``power``, ``sparam``, ``detector``); crossings in ``doc/crossings.md``.
   * - F2
     - serious
     - M2's drain saw 1.4 + j20.8 ohm at 3f0, and its 3f0 and 4f0 added 0.4 to 0.9 V to the drain peak, over the model's 3.0 V limits at every supply. M1's stress was not reported.
     - A series 3f0 trap beside the 2f0 trap, both part of the pi's first shunt capacitance. The power bench prints M1's and M2's drain and gate-drain peaks. The SWSOA run is recorded in ``doc/design-notes.md``. M2 still exceeds 3.0 V at every supply and M1 reaches 3.02 V at ff_cold and 1.98 V (power bench, extracted core), which the datasheet must state; the self-biased cascode of later work is the cure.
     - ``netloss`` rows ``drain_2f0`` and ``drain_3f0``; ``power`` rows ``m2_stress_drain``, ``m2_stress_gate_drain``, ``m1_stress_drain`` and ``m1_stress_gate_drain`` at 1.62, 1.8 and 1.98 V; SWSOA run in the design notes.
   * - F3
     - serious
     - M2's gate peaked at only 1.75 to 1.79 V in the chain at ss_hot while the knee row held it at 2.2 V DC, and M1 fell into triode.
     - The knee row holds the gate at the lowest peak that the chain delivers at ss_hot and ss_hot_bcs, now 1.79 V with four driver cells at 9.8 mA and the gate's 2f0 trap, and the knee bench carries M2's strap resistance (0.0834 ohm). Four attempts are recorded in ``doc/knee/`` and named in the row's ``out_of_reach``: every drive level that gives the 2.1 V the row needs overdrives M2 at ff_cold, where HD2 and now the drain-peak rows bind, and a 2.0 mm M2 meets the knee at 1.79 V but then gets only 1.52 V of gate and misses the output power and PAE rows at ss_hot (schematic). The row is missed (0.375 V) and listed in ``signoff/pending``; the self-biased cascode of later work is the cure.
     - ``power`` prints ``vg2_peak_v``, ``vd_min_v`` and ``vd1_min_v`` at every corner; ``knee`` row at the delivered gate peak.
   * - F4
     - moderate
     - M2R, the bias node itself, carried 0.15 to 0.21 V of carrier and rectified it, so M2's gate DC fell by up to 68 mV under drive.
     - M2R feeds the shunt coil through 1 kohm with its own MIM at each end. The carrier on M2R is 2.5 to 4.3 mV and the gate DC falls by 5 to 9 mV under drive (power bench, extracted core, 1.62 V).
     - ``power`` row ``m2r_carrier`` and figure ``vg2_drop_mv``.
   * - F5
     - moderate
     - The driver feed (1.2 ohm, 50 pF) left 23 to 47 mV of carrier on the driver supply.
     - The driver feed holds 500 pF behind 1.43 ohm, which returns the driver's carrier locally and damps the bond wire. The carrier is under 7 mV at every corner and supply (power bench, extracted core).
     - ``power`` figure ``vddd_carrier_mv`` (row ``driver_supply_carrier``).
   * - F6
     - moderate
     - The detector's filter MIMs were over the kit's single-device limit (MIM.g) inside the drawn core.
     - Every MIM in the IP is an array of repeated units within MIM.g. The detector's filter units were later removed, so that its reading settles in half the time.
     - ``signoff run signoff/core.toml`` (KLayout DRC of the drawn core).
   * - F7
     - moderate
     - The neutralisation coil was tuned to the schematic's Cgd, with no drain-to-gate wiring term.
     - The drawn core has 45 fF of drain-to-gate wiring. The coil was retuned on the extracted core to 25.5 nH, where the in-band S12 is lowest.
     - ``sparam`` rows ``s21``, ``stability_k`` and ``stability_delta`` on the extracted core at every corner.
   * - F8
     - minor
     - M2R and the I_q/500 leg rested on widths that M2 does not share, and no run showed the quiescent current or the ATEST ratio under mismatch.
     - M2R is one of M2's 10 um fingers and the I_q/500 leg a chain of 1, 1, 2 and 3 such fingers, drawn beside M2 between dummies.
     - ``idle`` row ``idle_current_mismatch`` (16 samples at tt); ``atest`` row ``atest_ratio_mismatch`` (8 samples at every corner).
   * - F9
     - minor
     - Rollett delta peaked at 0.9925 at ss_cold, because both ports were nearly lossless near 10 GHz.
     - 100 ohm through 0.2 pF loads the input pad above the band. Delta is at most 0.84 on the extracted core.
     - ``sparam`` row ``stability_delta`` at every corner.
   * - G1
     - serious
     - At ff_cold, 1.98 V and 1785 MHz M2's drain peaked at 5.08 V at -2 dBm and 5.61 V at +2 dBm of input, past the 5.3 V minimum BVDSS. Above their resonances the 2f0 and 3f0 traps were inductive and resonated the drain capacitance (about 1.25 kohm near 10 GHz), so the 4th to 7th harmonics added 1.55 V. The 7.6 dB gain spread over the corners drove the fast cold corner 8 dB into compression, with M2's gate at -1.0 V.
     - A damper (MIM in series with a coil shunted by an rppd) and a 4f0 trap beside the 2f0 and 3f0 traps, tuned together with the feed coil and the pi. The drain sees at most 26.5 ohm from 6.84 to 12.5 GHz at every corner, with the extracted drain wiring. M1's class-A current was cut from 14 to 9.8 mA, which lowered M2's gate minimum at ff_cold. M2's drain peaks at 3.94 V at -2 dBm and 4.15 V at +2 dBm at ff_cold and 1.98 V (power bench, extracted core, version ea45450). A source-degenerated driver that holds M1's mean current was tried and not kept (design notes, "Drive bounded by the driver's current"). The datasheet states the highest input power at which M2's drain stays under 4.5 V.
     - ``netloss`` row ``drain_high_harmonics`` at every corner; ``power`` rows ``m2_drain_peak`` (1.98 V, -2 dBm) and ``m2_drain_peak_overdrive`` (1.98 V, +2 dBm) at every corner; ``power`` prints ``vg2_min_v`` at every corner and supply; ``sparam`` row ``s21`` and the datasheet's S21 at 1747.5 MHz at every corner; crossings and the input rating sweep (``make input-rating``) in ``doc/crossings.md`` and the datasheet.
   * - G2
     - moderate
     - At tt and 1.8 V code 111 drew 45.06 mA against the 45 mA quiescent row, and IMD3 was -26.97 dBc at code 100 and -28.0 dBc at code 101, so only the nominal code 110 met both rows. M1 idled near 14 mA.
     - M1 idles at 9.8 mA. The output replica has a base of 14 units and legs of 1, 2 and 4 units, and the nominal code is 011 (the same M2 current as the old 110). Codes 010, 011 and 100 draw 36.6, 38.1 and 39.5 mA (idle bench, extracted core, version ea45450), and the model gives IMD3 of -28.5, -29.2 and -29.9 dBc at tt.
     - ``idle`` row ``idle_current_codes`` and ``model`` row ``imd3_codes``, both at tt at codes 010, 011 and 100; ``idle_current_mismatch`` at the nominal code.
   * - G3
     - minor
     - The drawn core's row ``m2_idle`` and its bench ran at trim code 100, not the nominal code.
     - The core row runs at code 011, with its band derived again from the core-alone current at tt, ss_hot and ff_cold widened by four mismatch standard deviations (22 to 32 mA).
     - ``signoff run signoff/core.toml``.
   * - G4
     - minor
     - M2's drain and source buses added about 0.15 ohm in series, fed from opposite ends, and the straps had been sized for 44 mA DC against about 82 mA at ff_cold and 1.98 V under drive. No current-density check had been made.
     - Both plates are stacked from Metal3 to TopMetal2, the source bus has a pin at each end, and the Metal2 strips are 0.58 um. The straps add 0.0834 ohm in series, computed from the drawing, and the knee bench carries that resistance. Every strap holds the process specification's maximum current density at DC and, held to the same figure, at RMS, with a lowest margin of 1.20 at ff_cold, 1.98 V and +2 dBm.
     - ``tools/strap_check.py`` and its table ``doc/straps.md``; ``knee`` bench; ``signoff run signoff/core.toml``.
   * - G5
     - minor
     - PAE takes the supply power as on-chip VDD times the source current, which leaves the bond wire's 0.1 ohm loss outside the figure.
     - The definition is stated in the datasheet and the README. Taken at the bench's source instead, PAE is 0.13 to 0.15 points lower at ss_hot and ss_hot_bcs and 1.62 V (power bench, extracted core, version ea45450).
     - ``power`` rows ``pae`` and ``pae_typical``.
   * - H1
     - serious
     - The cascode at 2.25 V and ss_hot_bcs needs a 174 mA peak for 66 mW into its load, not the 125 mA that the knee was budgeted at, and with 1.5 mm devices and body effect the stage gives about 16.3 dBm and 29% PAE.
     - M2A and M2B are 3 mm each (30 cells of 100 um), and the knee is budgeted at 175 mA: 0.557 V at ss_hot with M2B's gate at its driven minimum. M2B's gate is held by 10.8 pF, so that it stays within 0.5 V of VDD when the drain bottoms. The load line is about 23 ohm, since at 16 to 20 ohm the drive limited the current and the chain gave 15.9 to 16.3 dBm. The driver is five cells near 12 mA, and the interstage is tuned for the 6 pF gate. Pout and PAE at 2.25 V are in doc/cascode.md (schematic).
     - ``knee`` row ``cascode_knee`` at ss_hot; ``power`` rows ``cascode_pout`` and ``cascode_pae`` at 2.25 V at every corner, in ``signoff/telmar-drive-cascode.toml``.
   * - H2
     - serious
     - On the substrate, body effect lifts the common-gate device's VT to about 1.16 V at 2.75 V and ff_cold, so its gate passes VGB_MAX, the mid node passes VSB_MAX, and the top drain stands 5.05 to 5.35 V above the substrate.
     - M2B sits in the kit's isolated p-well (isolbox, 62 by 62 um) tied to its own source, with the n-type isolation at VDD, so its VSB is 0 and its VGB equals its VGS. Every RF-path device's peaks at 2.75 V, -2 and +2 dBm are printed by the stress bench and tabled in doc/cascode.md. M2B's VDS still reaches 3.20 V at ff_cold and +2 dBm, and the row stays open with its attempts (signoff/pending). The cascode core is not drawn yet, so signoff's LVS has not read the isolated well.
     - ``stress`` rows ``cascode_device_peak``, ``cascode_top_drain`` and ``cascode_device_peak_typical``; ``startup`` row ``cascode_startup``.
   * - H3
     - serious
     - A gm-tracking reference makes the driver's gm follow 1/R of its rppd, which moves with the passive corner on the same side as the devices, so it cannot close the gain spread between ss_hot and ff_cold alone.
     - No gm-tracking reference was added, so there is no self-biased loop and no start-up to show. The drive is bounded by M1's lower class-A current, and the drain-peak rows bind. S21 still spreads from 20.0 dB (ss_hot) to 27.5 dB (ff_cold).
     - ``power`` prints ``vg2_min_v`` at every corner and supply, rows ``m2_drain_peak`` and ``m2_drain_peak_overdrive``; ``sparam`` row ``s21`` at every corner.
   * - H4
     - serious
     - In the cascode the common-source device's drain is the mid node, about 0.65 V below VDD, so a quiescent leg whose drain sits at VDD reads about 18% high.
     - The leg is five fingers of M2A's own size on its gate bias, whose drains are held near the mid node by eight long fingers gated like M2B in their own isolated well, one of which passes its share to ATEST (M2A/500). The error is -5.3% to +3.3% over 80 mismatch samples at every corner at 2.25 and 2.75 V, and the tester's band was derived again (doc/tester_procedure.md, "Cascode variant").
     - ``atest`` row ``cascode_atest_ratio`` with 8 samples at every corner at 2.25 and 2.75 V; ``tester`` rows ``cascode_tester_quiescent`` and ``cascode_tester_quiescent_mismatch``.
   * - H5
     - moderate
     - A plain series RC at the drain that holds 30 ohm near 8 GHz costs the network loss row (about 1.10 dB at ss_hot against 0.9 dB).
     - A damper that the carrier sees as a small capacitance (the coil shorts its resistor there), tuned with the traps and a 4f0 trap. The network loss is 0.856 dB at ss_hot, the tightest of the network's rows.
     - ``netloss`` rows ``network_loss`` and ``drain_high_harmonics`` at every corner (wcs and bcs MIM); the drain-peak rows.
