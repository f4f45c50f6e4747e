# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic, from `signoff sim signoff/telmar-drive.toml BENCH --corner CORNER` unless another run is named.

## Gate resistance of a merged output device
A single sg13_hv_nmos instance of 1.3 mm (130 fingers) showed an input conductance of 11 mS and a transconductance falling to 70% at 1.5 GHz. The kit's model adds its gate resistance (rgo) once for each instance, whatever the finger count, so one large instance carried about 35 ohm in series with 2 pF. The chain reached only 12.4 dB of S21. M2 is now built from cells of 100 um and M1 from three, which is how they will be drawn, and S21 rose to 20.8 dB at tt.

## Negative resistance below the band
The first chain had K down to -101 at ff_cold and -23 at best near 1 GHz (sparam bench). Two loops caused it. The Cgd of M2 feeds the drain swing back into a high-Q gate network, so the drain shows negative conductance just below gate resonance and |S22| passes 1. The driver's own Cgd gives its gate a negative resistance near 1 GHz. The driver gate is now loaded by 310 ohm through 5 pF, the driver feed coil carries a 450 ohm de-Q resistor, and a coil with a 10 pF block from the M2 drain to its gate neutralises Cgd.

## Neutralisation coil sized for the wrong Cgd
The first neutralisation coil was 8.5 nH, sized for a Cgd of 1.4 pF. K rose above 1, but S21 fell to 14.3 dB at ss_hot and the output power at ss_hot to 11.3 dBm. The gm/ID tables (`make tables`) give a Cgd of only 0.31 pF for 13 cells at 20 mA (0.36 pF for 15 cells), so the coil gave about 2.5 times the Cgd susceptance with the opposite sign, and the feedback was still there, only inverted. A trial with the match and interstage detuned by hand, and another with the M2 drain damped by 70 ohm through 10 pF, only traded S21 against K. A coil of 22.9 nH now resonates Cgd in the band. With the input match and interstage searched again (a simplex search on the lowest S21 over the four corners, with K held above 1.25), S21 is 22.9 to 26.4 dB and K is 3.5 or more at every corner.

## Split of the gain loss at ss_hot
Before the neutralisation was corrected, split corners showed where the tt to ss_hot loss of 3.6 dB went: 85 C at constant bias current took 1.7 dB, slow process 0.8 dB, wcs MIM 0.7 dB and the 1.62 V supply 0.45 dB. The replicas hold each stage's current, not its transconductance, so the gain falls with temperature. The gain margin of the corrected chain covers this spread, so the bias stays a plain replica of the bench reference.

## Knee of a 1.3 mm output device
The knee bench gave 0.277 V at 125 mA at ss_hot with the gate at 2.2 V, over the 0.25 V allowance. A DC sweep at ss_hot gave 0.253 V for 1.4 mm and 0.233 V for 1.5 mm. M2 is now 15 cells of 100 um, M2R is 5.8 um for about 20 mA, and the I_q/500 leg fingers are 10.6 um.

## Second harmonic at the MIM corners
With the first trap (1.2 nH and 1.7 pF), HD2 at RFOUT reached -34.8 dBc at ss_cold and -33.0 dBc at ff_cold, over the -35 dBc target, because the trap's L/C ratio spread too far with the MIM corner. The trap is now 1.0 nH and 2.09 pF, still resonant near 3.48 GHz, with the pi retuned to hold the fundamental load (19.0 ohm at tt). The network loss rose by 0.035 dB.

## VDD impedance near 200 MHz
The on-chip VDD impedance peaked at 3.6 ohm near 190 MHz, over the 3 ohm target, with 200 pF in the damped branch. The branch now holds 400 pF with 2 ohm, and the feed coil's local return is 400 pF, which gives 2.4 to 2.7 ohm at the four corners (vddz bench).

## Detector settling with the tester load
With a 1 kohm filter into 10 pF on chip and the tester's 10 pF, a 2.5 dB power step was still 0.2 dB short after 100 ns, because the follower charges all 22 pF at each step. The filter resistor is now 115 ohm. The follower gate feeds went from 200 kohm to 59 kohm, because the follower's Cgs pumps the gate at each step and left a tail of about 0.01 dB.

## Floating node at the bench's RF input
The power, idle and testmode benches put a 100 pF DC block in front of the IP's own 5 pF block, so the node between them had no DC path. The operating point failed with a singular matrix and ngspice fell back to a transient start. The benches now drive RFIN straight through 50 ohm, since the IP blocks DC itself.

## Detector settling check at ff_cold
In the first whole run, every ff_cold sample of the detector bench stopped on its settling check. At the 7.5 dBm point the error moved by -0.0012 dB and then -0.0027 dB in consecutive windows, which no decaying tail explains. Two runs of ff_cold sample 1 with one point held 1 us longer showed why. The reading wobbles by 0.01 to 0.02 dB from window to window even 1 us into a point, while the point's error moved only 0.003 dB (7.5 dBm) and 0.012 dB (15 dBm) against the normal run, well inside the 0.1 dB settling budget. Moves under 0.005 dB a window are now taken as the wobble and reported as they are, and larger moves that do not decay still stop the bench.

## Third harmonic on the drain
The first output network showed the drain 1.4 + j20.8 ohm at 3f0, because the 2f0 trap is inductive above its resonance. At 1785 MHz and 1.98 V the drain carried 0.24 to 0.26 V of 3f0 and 0.37 to 0.52 V of 4f0, which added 0.4 to 0.9 V to its peak. A plain MIM at the drain could not reach a few ohms at 5.2 GHz, because the 2f0 trap still looks like +j18 ohm there and about 12 pF would have been needed, at about 0.6 dB of feed loss. A second series trap (0.86 nH and 1.12 pF, 5.12 GHz) now sits beside the 2f0 trap (1.18 nH and 1.75 pF, 3.50 GHz), and the two together form the pi's first shunt capacitance at f0. The drain sees 2.3 to 4.2 ohm across 5130 to 5355 MHz (netloss bench, every corner), and the drain peak at 1.62 V fell by 0.14 to 0.34 V.

That network left the drain undamped above 3f0, and its comment said that M2's own output loss held the drain near 30 ohm there. It does not. An .ac of the network alone (the netloss bench's source, 18.5 ohm with 0.66 pF for M2, version 4665e25, schematic) shows about 1.25 kohm near 10 GHz at every corner, and 30 to 130 ohm from 8 to 9.5 GHz, and the power bench at ff_cold and 1.98 V put 0.60 V of 6f0 on the drain (extracted core). The entries "Drain resonance above the traps" and "4f0 and 5f0 on the drain" give the cure.

## Output power lost to the first trap retune
The first retune with the 3f0 trap lowered the output at ss_hot_bcs and 1710 MHz from 13.36 to 13.28 dBm, because the drain's real load with bcs MIM fell from 20.6 to 20.0 ohm, and that point is current-limited. The match now holds the drain's real part at each passive corner and band edge at or above its old value, with a loaded Q of 1.35 at the 50 ohm side and an 80 pF DC block.

## Damping lost to MIM arrays
Splitting the large supply MIMs into units within MIM.g divided their series resistance, so the bond-wire resonance was damped less and the VDD impedance rose from 2.74 to 2.88 ohm at ss_hot_bcs. The driver feed now holds 500 pF behind 1.43 ohm, which damps the bond wire as well, so the separate 2 ohm and 400 pF branch was dropped. The VDD impedance is 2.2 to 2.65 ohm at every corner (vddz bench).

## Carrier on the driver supply
The driver feed (1.2 ohm and 50 pF) left 33 to 43 mV of carrier on the driver's supply at 1.62 V. The feed capacitor is now 500 pF, which returns the driver's carrier locally, and the carrier is 5.5 to 8.4 mV at 1.62 V and at most 9.3 mV at 1.98 V (power bench). The DC drop across the feed is 18 to 24 mV.

## Gate-to-drain stress after the harmonic traps
With the drain nearly sinusoidal, its peak lines up with the gate's trough, so M2's peak gate-to-drain voltage rose at several corners although the drain peak fell (ss_cold, 1.62 V: 3.70 to 3.96 V). The gate reaches -0.86 V there, with 0.36 V of 2f0 and 0.20 V of 3f0 from the driver. The cure lies on the gate side.

## ATEST leg built from unit fingers
With M2R and the I_q/500 leg rebuilt from M2's own 10 um finger, every chain of unit fingers whose count ratio was 500 read about 14% low, and longer chains read 14 to 24% low, because the lower fingers of a chain sit in triode without the DIBL that M2 has at VDD. The leg is now a chain of 1, 1, 2 and 3 fingers (a count ratio of 425), which reads M2/500 within -1.4 to +4.7% over the corners (testmode bench) and -0.8 to +4.9% over 8 mismatch samples at tt.

## Shorted supplies in the first drawing
The first drawing of the core shorted VDD to VSS, because the replica row's VSS track and the detector's VDD track ran at the same height where both met the spine. The detector was moved down 9 um.

## TopMetal1 notches in the MIM rows
The cmim PCell insets its top plate unevenly (0.49 and 0.495 um on opposite sides), so bridges drawn from the nominal plate edges left notches that DRC flagged. The bridges are now drawn from the plate's real edges.

## RF coupling into the replica detector
In the first drawing RFOUT coupled 5.2 fF into the replica follower's gate, and the two follower gates shared 28 fF, so the detector's zero moved with output power. The replica's series capacitors now sit in the outer places of their row and the gate wiring is separated, which cuts these to under 0.5 fF and 5 fF (extracted core).

## Simulation time of the extracted core
Magic extracts each finger of a PCell as its own device, so M2 came out as 150 single-finger devices. The detector bench went from about 105 to 517 CPU seconds a sample, the testmode bench at ff_cold did not finish within its 30 minute limit, and the model's per-instance gate resistance gave M2 a tenth of its drawn value (S21 rose by 1.2 dB at tt). tools/merge_fingers.py now regroups parallel fingers into devices of at most the PCells' 10 fingers, and the chain benches simulate that netlist, which keeps all of Magic's capacitance. The detector bench took 110 CPU seconds a sample at tt on it; the entry on the detector bench's probe below gives its time on the present chain.

## Neutralisation against the extracted core
The extracted M2 carries no fringe term of its own (pre_layout=0) but adds 45 fF of drain-to-gate wiring. A sweep of the neutralisation coil on the sparam bench at tt gave the lowest in-band S12 at 25.5 to 26 nH (-58.5 dB), against -54.4 dB with the schematic's 22.9 nH, so the coil is now 25.5 nH.

## Replica fault on a drawn block
Once the core was drawn, the planted fault that halved M2R in the bias schematic stopped reaching the simulated netlist, since the benches simulate the extracted core and signoff refuses an extraction that differs from its schematic. The same slip is now planted in the drawing script, where LVS catches it, and the circuit fault moved to the test mux, outside the core.

## SWSOA check of M1 and M2
The power bench was run with the kit's safe-operating check switched on at tt, ss_hot, ss_cold, ss_hot_bcs and ff_cold, each at 1.62, 1.8 and 1.98 V and -2 dBm (`python3 tools/swsoa.py --out doc/swsoa.md -j 4`, extracted core, version 3050e6d, whose chain is that of version ea45450). The runner sets `.param SWSOA=1` in a copy of the power deck, drops the warnings of the operating-point solves (gmin stepping passes through absurd iterates), reads each device's terminal order from the run's own netlist, and sets VDB_MAX aside, since it flags every drain held at VDD. Its counts are model evaluations over both transients, Newton iterates included, so they measure how widely a limit is crossed, not for how long. doc/swsoa.md holds its tables.

M2 crosses VDS_MAX and VGD_MAX at every supply, with worst values of 3.26 and 3.46 V at 1.62 V and 3.94 and 4.17 V at 1.98 V, all at ff_cold. M1 crosses no limit but VDB_MAX. Neither device crosses VGS_MAX, VGB_MAX or VSB_MAX, and neither do the detector followers MD and MR, whose VSB stays within 1.6 V once each device's terminal order is read from the netlist. The VSB_MAX counts under "other" (1.72 V at 1.62 V, 2.14 V at 1.98 V, ff_cold) come from the first device of the I_q/500 leg, whose extracted terminal order puts its source on the leg's drain. In normal operation that node is parked at VDD, so this is the VDB_MAX case of a drain held at VDD, which is set aside; the runner reads the terminal order only of M1, M2, MD and MR. The kit's resistors warn of a body voltage over their vmax only in the operating-point solves, at ff_cold, and never in the transients.

The earlier run of this check, on the output network before its damping and on the former driver, was made by hand on copies of the sign-off decks. It found M2 up to 4.34 V (VDS) and 4.80 V (VGD) at ss_cold and 1.98 V, M1 up to 3.84 V (VDS) and 3.10 V (VGD) at ff_cold and 1.98 V, and MD over VSB_MAX at 1.69 V, a figure that did not correct MD's reversed terminals.

## Interstage that stepped the gate down
In the first chain the M2 gate swung only 0.58 to 0.85 times the driver's drain at ss_hot_bcs, and the driver saw 28 to 63 ohm with about +j50 ohm. The 1.06 pF series MIM and the 2.4 nH shunt coil put the arm's resonance near 1.95 GHz, the bcs MIM moved it higher still, and the 450 ohm de-Q resistor took driver current. The interstage is now a low-pass arm (series coil and a 7.9 pF MIM that only blocks DC), which steps the swing up 1.5 to 2 times, and the driver sees 40 to 65 ohm.

## Stability lost below the band in a trial
A trial with four driver cells had K of 0.32 at 1.58 GHz, because the gain peaked at 35 dB below the band, where the neutralisation over-compensates Cgd. The networks were retuned so the gain peaks in the band, with 130 ohm of gate damping.

## Rollett delta near 10 GHz
Delta peaked at 0.9925 at 10 GHz, where both ports are lossless reactances (|S11| and |S22| near 0.996). 100 ohm through 0.2 pF at the input pad loads it above the band, and delta is at most 0.84 at every corner (sparam bench, extracted core).

## Bias recovery of the M2 gate
A first bias-node filter of 5 kohm and 20 pF left M2's gate 45 mV low under drive, recovering over about 240 ns. The drain's DC falls under drive through the feed coil's resistance, the neutralisation's 10 pF couples that step to the gate, and the gate recovers through M2R and the filter. The filter became 1 kohm with 6 pF and 4 pF, a time constant near 120 ns, and the carrier on M2R was under 10 mV. Since the gate trap (below) the two MIMs are 16.6 pF and 8.3 pF.

## Overdrive at ff_cold with five driver cells
Five driver cells (18 mA) gave M2 a 2.2 V gate peak at ss_hot and met the knee row, but on the extracted core with the trapped output network they drove M2 into hard clipping at ff_cold and 1.62 V. The drain bottomed at 0.002 V, its 2f0 rose from 0.01 to 0.18 V, HD2 at RFOUT was -26.9 dBc, and the drain peaked at 4.4 V with 5.2 V gate-to-drain at 1.62 V. Four cells gave -27.5 dBc, three -28.8 dBc and two -32.3 dBc, while the output at ss_hot_bcs fell from 16.5 to 15.2 dBm, so the drive level alone cannot meet both rows. The driver then stayed at three cells (15.95 dBm and 35.0% at ss_hot_bcs), with the knee row at the delivered 1.94 V gate peak (0.293 V) and HD2 at ff_cold (-28.8 dBc) open. The next entry found the cause of the second harmonic at M2's gate.

## Second harmonic made at M2's gate
With three driver cells, HD2 at ff_cold, 1.62 V and 1710 MHz was -28.8 dBc, and the same at slow devices, -40 C and bcs passives gave -31.0 dBc. The power bench's harmonics showed why: the M2 gate carried 0.33 V of 2f0 at 1.42 V of carrier, more than the driver's drain (0.23 V), so it did not come through the interstage. M2's input capacitance changes several-fold as the gate swings from accumulation to strong inversion, and the gate node, fed through a series coil, let that nonlinear charge build a 2f0 voltage, which M2's transconductance turned into drain current at 2f0. The fix is a series trap at the gate (1.38 nH and 1.5 pF, near 3.5 GHz), with the shunt coil cut to 3.25 nH to cancel the trap's 3.5 pF at 1.75 GHz and its bypass grown to 16.6 pF to keep the larger carrier in the shunt arm off M2R. The trap's loss cost drive, which a fourth driver cell restores. Gate 2f0 fell to 0.02 to 0.05 V and HD2 at 1.62 V to -37.4 dBc or lower at every corner and crossing (power bench, extracted core, runs build/run_all and build/xrun). A 2 pF trap with an 11.5 nH arm left at the old value had collapsed the gate swing, since the 6 pF bypass then resonated the shorter arm; a 1 pF trap and a 6 pF bypass gave -37.4 dBc but 18.5 mV of carrier on M2R.

## Knee row against the delivered gate peak
The knee row holds M2's gate at the lowest peak that the chain delivers at ss_hot and ss_hot_bcs, and needs a 2.1 V peak to meet 0.25 V at 125 mA (0.251 V at 2.1 V, knee bench at ss_hot). Three attempts are recorded. Five driver cells without the gate trap gave 2.2 V and 0.228 V, but HD2 of -26.9 dBc at ff_cold. Four cells with the gate trap give 1.84 V and 0.340 V, with HD2 met. Five cells with the gate trap give 2.03 V and 0.266 V, with HD2 of -35.0 dBc at ff_cold and 1.62 V, no margin. The drive level cannot serve both rows, because fast cold devices at 1.62 V take the same gate swing into deep clipping. The output at ss_hot and ss_hot_bcs still meets its row with 1.4 dB to spare (15.42 dBm), so the knee budget of the load line is conservative there; the row stays printed as unmet. A wider M2 (about 2 mm for 0.25 V at 1.84 V, from the knee's inverse scaling with width in triode) would meet it, at the cost of redrawing the core, retuning the neutralisation and the interstage, and a third more gate capacitance for the driver.

A fourth attempt took the cure named there (doc/knee/, attempt 4). With M1 at 9.8 mA for the drain-peak rows, the lowest delivered gate peak fell to 1.79 V, and with the straps' 0.0835 ohm in the bench the knee is 0.375 V at ss_hot (knee bench, extracted core, version ea45450). A 2.0 mm M2 (20 cells, the output replica's base cut to 10 units) on the schematic gave 0.249 V at a 1.79 V gate, but in the chain its third more gate capacitance lowered the gate peak at ss_hot to 1.52 V, and the output at 1.62 V and 1785 MHz to 12.54 dBm with 21.4% PAE (power bench, schematic core, scratch copy of version ea45450, interstage and neutralisation not retuned). The wider device therefore trades the knee row for the locked output power and PAE rows unless the driver delivers a third more swing at the slow hot corner, which the fast cold corner's drain-peak rows forbid. The row stays printed as unmet with its four records named in its out_of_reach list.

## Detector bench: an overdriven probe, and a probe at another step
With the fourth driver cell and the gate trap, the detector bench stopped with "Timestep too small" in 3 of 8 mismatch samples at tt and at two crossings (fast devices at 85 C with bcs passives, and at -40 C with wcs passives), always in the probe's last level, +9 dBm at the input. There M2's gate swung from -2.2 to 3.1 V and the ATEST leg, which couples 9.4 fF to M2's drain in the drawing, swung from 1.34 to 2.22 V, above VDD, so the parked ATEST switch conducted a few microamperes into the tester's source. That level is 11 dB beyond the chain's -2 dBm drive, and the probe now stops at +3 dBm, which still lies above 15 dBm of output at every corner. The ATEST leg's swing was seen only in that probe; it was not measured at the operating drive. The same runs took 280 to 490 CPU seconds a sample, because nearly every sample missed its points and ran a second time: the probe stepped at 20 ps and the bench at 10 ps, and Gear integration's damping read the small-signal output 0.35 dB lower at 20 ps than at 10 ps (and 10 ps 0.17 dB lower than 5 ps). The probe now takes the bench's step, the carrier runs use trapezoidal integration (at 10 ps within 0.01 dB of Gear at 5 ps, with 12% less CPU), the trim's probe covers only -24 to -9 dBm, and at tt the corner run's 10 dBm point is the trim. Reading against power is the same at every step to 0.01 dB, and the law regenerated with trapezoidal integration reads within 0.012 dB of the one before (make detector-law). In the full detector run (`signoff sim signoff/telmar-drive.toml detector -j 6`, 40 samples, build/run_det) a sample took 149 CPU seconds on average at tt and 177 to 200 at the other corners, 213 s at most, against 280 to 490 s before, which is still over the aim of 2 CPU minutes a sample. KLU did not shorten the run (144 against 148 s): the PSP devices' evaluation sets the cost, about 0.2 CPU seconds per simulated nanosecond of the chain, and the dwells are held by the detector's 0.1 dB settling budget.

## Detector settling set by the sink current
The detector bench's dwells were set by the held peak, not by the gate feeds. With every point of ss_hot mismatch sample 1 held 240 ns, the error approached its final value with a time constant near 24 ns, and a run with the gate feeds cut from 59 to 15 kohm settled exactly as before (extracted core, scratch copies of the CI run's deck). The follower conducts only near the carrier's peaks, so it charges the 2 pF hold capacitor and, through the 115 ohm filter, the 10 pF on chip and the tester's 10 pF through an output resistance near 1 kohm at a 100 uA sink. Halving the on-chip filter capacitor gave 17 ns, but would leave less than the 20 pF that design review R7 asks for at the pin. Doubling the sink current gave 16 ns, tripling it 11 ns and quadrupling it about 10 ns, with the first point of a run then overshooting by 0.04 dB. The sinks are now three times as wide (300 uA each), so the hold capacitor droops by about 90 mV a period and the reading is about 30% lower (0.107 V against 0.151 V at 5 dBm on the typical law, regenerated). The dwells went from 60 and 100 ns to 45 and 65 ns for the trim and from 90 to 60 ns at the corner's later points. Over the 40 mismatch samples (`signoff sim signoff/telmar-drive.toml detector -j 5`, build/det_new) the error is at most 0.080 dB at tt and 0.276 dB in all (ss_hot_bcs), against 0.219 and 0.411 dB before, and the settling still expected is at most 0.079 dB (ss_hot), inside the 0.1 dB budget. The corner's first point was at first cut to 80 ns as well, and the runs below were made so. In the first CI run of that version, tt mismatch sample 6 stopped on the settling check at that point, which moved by +0.0038 and then +0.0051 dB in consecutive windows, because the chain's gate bias is still recovering from the carrier's start there; the other samples at tt extrapolated 0.03 to 0.036 dB still to come. The first point is held 120 ns again. A 20 ps step saved only 6% of the CPU time and read the small-signal output 0.2 dB low, so the carrier runs kept the 10 ps step then; the entry on the detector bench's CPU a sample below takes them to 14 ps.

## IMD3 at trim code 100
The model put two-tone IMD3, each tone 6 dB below OP1dB, at -27.0 dBc at tt and -27.9 dBc at ss_hot with trim code 100, over the specification's -28 dBc. At that level the envelope's peaks reach OP1dB, and M2 at 21 mA of quiescent current compresses too abruptly there. A higher code widens M2's conduction angle. At tt the model gave -28.0 dBc at code 101, -29.4 dBc at code 110 and -30.5 dBc at code 111, but code 111 would idle over the 45 mA quiescent limit. The nominal code is now 110 (TRIM2 and TRIM1 high), where M2 idles near 27 mA and the chain near 42 mA. These trial figures come from the model's first version on scratch copies; the model as committed gives -26.97 dBc at code 100 and -29.43 dBc at code 110 at tt. At code 110 IMD3 is -29.4 to -30.7 dBc over the five corners (model bench, build/model110), the quiescent current 42.2 mA at tt and at most 43.1 mA over 16 mismatch samples, the worst output power 15.66 dBm (ss_hot_bcs), the worst PAE 34.3% (ss_hot) and the worst HD2 -36.6 dBc (ff_cold, against -38.9 dBc at code 100), all at 1.62 V (power bench), and the ATEST ratio -0.9 to +7.8% over 40 mismatch samples. The core row keeps code 100, at which its limits were set.

## CI time
The first whole CI run of this version took 2112 s, over the aim of 30 minutes on 8 cores: the detector bench took 7321 CPU seconds over its 40 samples, the power bench 6987 over its 20 runs and the testmode bench 1291 over 5, out of about 15,750 in all. Five of the power runs repeat another at the same supply, since the locked function_corners row runs the bench at each corner's own supply and the stress rows sweep 1.62, 1.8 and 1.98 V. The power bench now integrates by the trapezoidal rule at a 10 ps step, which gave the same output power within 0.006 dB, PAE within 0.14 points and HD2 within 0.5 dB against Gear at 5 ps, at about a quarter less CPU (tt, ss_hot_bcs and ff_cold at 1.62, 1.8 and 1.98 V, worktree run). A 50 ps step cap in the testmode bench's DC part cut its time points by 18% but not its CPU time, since the carrier part sets it, and was not kept. The CI run after the change took 2078 s, still over the aim: the power bench fell to 5165 CPU seconds, but with eight runs at a time each detector sample took 172 to 223 CPU seconds on average (255 s at most) against 149 to 200 with six at a time, so the detector bench came to 8278, out of about 14,870 in all. A third run of the same benches, after a change that left every deck as it was, took 1780 s (detector 7312, power 4352, about 13,100 in all), so the aim holds by 20 s at best. The next levers are the detector's dwells, which its gate feed's time constant (about 32 ns) and the chain's bias recovery set, and a coarser step for the detector's carrier runs, whose reading against power held within about 0.01 dB at 20 ps (5 dBm point, tt, mismatch sample 2). Those levers were then taken, with others. The detector's sinks were tripled so that its points settle in about half the time (entry on detector settling above), its probe ends at 0 dBm, the power bench reads from 100 ns of a 150 ns run, the testmode bench runs 450 ns instead of 600 ns, and the simulated core leaves out its shorted dummies (56 devices of 61). The model bench (about 110 to 150 CPU seconds a corner) and the tester bench (about 30 to 50 a run, 13 runs) were added. The next clean-clone CI run (version fb5c746) took 1642 s, of which 1471 s went to the telmar-drive rows and 116 s to the faults, which rerun the model bench at tt after the rows. It stopped on one detector sample at tt (see the entry on detector settling). A detector sample then took 93 CPU seconds on average at tt, 121 at ss_hot, 123 at ss_hot_bcs, 139 at ss_cold and 150 at ff_cold (166 s at most), so the aim of 2 CPU minutes a sample is met only at tt, where the corner run also serves as the trim. The other corners run a trim at 25 C and 1.8 V of their own, and the cold corners cost more CPU for the same simulated time.

With the corner's first point held 120 ns again, the clean-clone CI run of version 130ea8f passed (exit 0, SIGNOFF OPEN with only the knee row open) in 1502 s: 1334 s for the telmar-drive rows and 112 s for the faults. The detector bench took 4956 CPU seconds over its 40 samples, 106 on average at tt, 132 at ss_hot, 119 at ss_hot_bcs, 129 at ss_cold and 134 at ff_cold (150 s at most), so the aim of 2 CPU minutes a sample is still missed at every corner but tt.


## Model: gain lost to the Miller term at M2's gate
The first two-stage model read the small-signal gain 0.9 dB above the chain at tt (27.11 against 26.20 dB), because the interstage's impedances were taken with M2's drain held at its quiescent voltage. The neutralisation leaves a little drain-to-gate coupling through its coil's loss, and its Miller term loads M2's gate. With the drain held that term vanished, and M1's stage read 0.6 dB high. The interstage and input runs of the model bench now keep M2 on its own output network, and the model reads 26.25 dB against the chain's 26.18 dB (tt).

## Model: AM-PM from M2's gate
With every network taken at the quiescent point, the model's phase moved by 1 degree up to the 1 dB point, where the chain's moved by 8 degrees, and the model gave an IMD3 of -31.5 dBc at tt. The model's AM-AM with the chain's AM-PM, through the same two-tone code, gave -27.5 dBc, so the AM-PM sets the figure. A probe of the chain showed the phase turning at M1's drain. M2's gate capacitance falls as the gate swings below threshold (by 0.16 pF at 0.49 V of swing and 0.36 pF at 0.92 V, tt), and that retunes the interstage. A first fix took the gate capacitance from small-signal runs against gate voltage. The model's phase then kept rising to 20 degrees at 3 dB beyond the 1 dB point, where the chain's stays near 8, because M2's drain swing compresses and the neutralisation then feeds less current into the gate, which offsets the falling capacitance. The model now takes M2's gate admittance from a stepped transient of the core, with the drain on the output stage's own describing-function swing, and adds the neutralisation's share from the compression of that swing. Its phase lies within about 1 degree of the chain's up to 3 dB beyond the 1 dB point (tt). The DC table has no delay, so that swing led the real drain by about 6 degrees, which misplaced the phase of the current that Cgd and the neutralisation carry into the gate. The swing is now turned by the device's own small-signal drain gain at f0, taken from the interstage run, and the model's OP1dB moved 0.08 to 0.1 dB toward the chain's at tt and ss_hot_bcs.

## Model: settling of the chain sweep
A first chain sweep with 25 ns at each level read OP1dB 0.10 dB below the same sweep with 100 ns at each step (tt). Each rise in drive lowers M2's drain DC, the neutralisation's DC block carries that step to the gate, and the gate's DC node recovers through M2R and the bias filter with a time constant near 90 ns (76 to 109 ns over the corners). After one step to the 1 dB point the output was still 0.074 dB low at 100 ns and 0.025 dB low at 200 ns (tt). Longer dwells alone would have cost too much CPU time, since a sweep of 60 ns a step still read OP1dB 0.107 dB below one with every dwell 2.5 times as long at ss_hot_bcs. The bench now reads the recovery time from the tail of its large step and extrapolates each step's tail with it. The two sweeps at ss_hot_bcs then agree within 0.002 dB, and at tt a sweep of 40 ns, 120 ns and then 60 ns a step gives 0.013 dB above the same sweep with every dwell three times as long, whose own tail was under the 0.002 dB floor. The gate recovers to its quiescent voltage, which is the bias that the model holds.

## Model: IMD3 and OP1dB against the rows
At trim code 100 the model bench gave the figures below (`signoff sim signoff/telmar-drive.toml model --corner CORNER`, extracted core with the schematic blocks, one run at each corner). IMD3 and the model's OP1dB and gain come from the model, and the chain's OP1dB and gain from the transistors. The noise floor is an estimate from .noise on the chain at the quiescent point, with a 50 ohm source and a noiseless load, and the kit's rppd and rhigh gave 1.000 times their thermal noise in the same runs. IMD3 is given with each tone 6 dB below the model's OP1dB and with both tones together 6 dB below it. CPU is the whole bench's time at that corner.

| Corner | IMD3, each tone (dBc) | IMD3, both tones (dBc) | OP1dB, model (dBm) | OP1dB, chain (dBm) | OP1dB error (dB) | Gain, model (dB) | Gain, chain (dB) | Noise, 1710 to 1785 MHz (dBm/Hz) | Noise, 1842.5 MHz (dBm/Hz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -26.97 | -31.75 | 15.79 | 15.74 | 0.05 | 26.25 | 26.18 | -142.0 | -145.8 | 150 |
| ss_hot | -27.75 | -33.64 | 14.68 | 14.62 | 0.06 | 22.22 | 22.14 | -144.1 | -149.4 | 137 |
| ss_cold | -27.63 | -31.83 | 15.68 | 15.68 | 0.00 | 25.55 | 25.44 | -142.9 | -148.2 | 165 |
| ss_hot_bcs | -29.46 | -37.21 | 13.13 | 12.64 | 0.49 | 23.16 | 23.19 | -143.3 | -144.6 | 110 |
| ff_cold | -27.70 | -34.57 | 16.70 | 16.32 | 0.38 | 29.40 | 29.36 | -140.3 | -142.7 | 215 |

At code 100 IMD3 missed the -28 dBc row at tt, ss_hot, ss_cold and ff_cold, by 0.25 to 1.03 dB. The model is memoryless, so the 200 kHz spacing enters only as the envelope's period. That holds here, because the slowest network, M2's gate DC node with its 76 to 109 ns recovery time, follows a 5 us beat. The third-order products come mostly from AM-PM: the chain's phase turns by about 7 degrees between 10 dB below the 1 dB point and the 1 dB point (tt and ff_cold), over the range that the two-tone envelope sweeps, and the model's phase follows it within 1 degree at tt, ss_hot_bcs and ff_cold and within 2.5 degrees at ss_hot and ss_cold. At tt the chain's own stepped AM-AM and AM-PM, through the same two-tone code, gave -27.2 dBc from a sweep at 25 ns a step and -27.8 dBc from one at 100 ns a step, so the transistors agree with the model's miss. The conduction angle that the trim code sets is the first lever, within the 45 mA quiescent limit, and the nominal code is now 110 (see the entry on IMD3 at trim code 100). At code 110 the same bench gives the figures below (`signoff sim signoff/telmar-drive.toml model -j 5`, build/model110).

| Corner | IMD3, each tone (dBc) | IMD3, both tones (dBc) | OP1dB, model (dBm) | OP1dB, chain (dBm) | OP1dB error (dB) | Gain, model (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -29.43 | -39.18 | 15.42 | 15.33 | 0.09 | 27.01 | 131 |
| ss_hot | -29.99 | -39.71 | 14.04 | 13.95 | 0.09 | 22.96 | 126 |
| ss_cold | -29.60 | -39.96 | 15.20 | 15.15 | 0.06 | 26.26 | 139 |
| ss_hot_bcs | -30.72 | -40.05 | 13.37 | 13.05 | 0.32 | 24.21 | 113 |
| ff_cold | -30.16 | -40.98 | 16.56 | 16.21 | 0.34 | 30.21 | 145 |

At code 100 the model's OP1dB met its 0.5 dB row at every corner, but with 0.013 dB to spare at ss_hot_bcs and 0.12 dB at ff_cold; at code 110 the error is 0.32 and 0.34 dB there. The model's gain lies up to 0.18 dB above the chain's at mid drive, and near the 1 dB point the gain falls by about 0.25 dB per dB of drive, so an excess that grows from the reference level to the 1 dB point moves the model's OP1dB about four times as far. At ss_hot_bcs the excess grows from -0.04 dB at the reference to 0.11 dB at the 1 dB point, and at ff_cold from 0.04 to 0.17 dB. A probe of the chain at ss_hot_bcs, before the drain swing was turned, put 0.2 dB of the excess in M1's stage and 0.1 dB in the interstage, and showed M2's gate susceptance falling by 0.90 and 1.99 mS at 0.41 and 0.62 V of gate swing, against 0.8 and 1.6 mS in the model's transient of the core. M1's own drain charge was ruled out: in a transient of the driver on its describing-function swing, the current beyond the DC table's changed by about 1% of its small-signal value at 0.2 V and 2% at 0.3 V of gate swing (ss_hot_bcs). The cause is not yet found.

## Model: planted fault
The fault gate_trap_capacitor_on_gate ties the gate trap's MIM to M2's gate. The model, which takes the gate's harmonics as shorted, then reads OP1dB 14.47 dBm and the chain 12.90 dBm, an error of 1.57 dB against 0.05 dB without the patch (`signoff sim signoff/telmar-drive.toml model --corner tt` on a patched copy), so the model_op1db_typical row fails. On this version's chain (M1 at 9.8 mA, the damped drain, the model with drain harmonics) the same run on a patched copy gives 14.57 dBm for the model and 13.68 dBm for the chain, an error of 0.89 dB against 0.10 dB without the patch, so the row still fails by 0.39 dB. The model of the version before the drain harmonics gave 0.95 dB on the same copy, so most of the fault's smaller signature comes from the chain, whose lower driver current leaves less drive for the faulted gate to absorb.

## Core sign-off: two drawn faults built at once
The core sign-off builds its two drawn faults side by side, each with `make gds` in a copy of its own. In the CI of version d86125b the build of m2_source_vias_missing stopped with a missing file in the kit's PCell library (bondpad_code.py), and in the project's CI of the same version it was m2_replica_half_width_drawn; three earlier CI runs had built both. Cause: the kit's PCell loader writes each module that it preprocesses to one fixed name in the temporary folder and removes it once loaded, so one build removed the file that the other was loading, and the loader's message names the kit's source instead of the temporary file. Fix: tools/draw_core.py points the temporary folder at a fresh folder of its own while the kit's library loads. Four drawings started at once then all built, with byte-identical GDS.

## Detector bench: CPU a sample
After the CI run of version 130ea8f a detector sample still took more than the aim of 2 CPU minutes at every corner but tt (132 s on average at ss_hot, 150 s at most). The cost is about 1.7 ms a time point, three Newton iterations of the PSP devices each, and the bench's step capped nearly every point at 10 ps. The bench now steps at 14 ps at most, solves with KLU, and probes the trim's condition from -24 to -12 dBm of input. Runs on scratch copies of that CI run's sample decks (extracted core), with the trapezoidal rule at 5 ps as the reference:

| Sample | 5 ps: errors at the five points (dB) | 10 ps: largest change (dB) | 14 ps: largest change (dB) |
|---|---|---|---|
| tt sample 6 | -0.025, -0.015, 0.000, +0.013, +0.017 | 0.008 | 0.015 |
| ss_hot sample 1 | -0.199, -0.227, -0.208, -0.198, -0.184 | 0.007 | 0.010 |
| ff_cold sample 1 | +0.116, +0.125, +0.122, +0.110, +0.096 | 0.012 | 0.006 |

At 14 ps the same samples took 16 to 27% less CPU than at 10 ps, and KLU 4% less than SPARSE. The trim's probe loses its -9 dBm level, which drove the output to 15 dBm: the trim's inputs lay between -20.3 and -14.8 dBm in that CI run. The typical law keeps the 10 ps step. With these three changes the clean-clone CI run of version 58ef8b5 passed in 1277 s (exit 0, SIGNOFF OPEN with only the knee row open), and a detector sample took 75 CPU seconds on average at tt, 90 at ss_hot, 98 at ss_hot_bcs, 98 at ss_cold and 103 at ff_cold, 115 s at most (ff_cold sample 3), with no second placement. Before that run, all 40 samples run eight at a time (`signoff sim signoff/telmar-drive.toml detector -j 8`, worktree run) took 82 s on average at tt, 103 at ss_hot, 96 at ss_hot_bcs, 98 at ss_cold and 98 at ff_cold, 121 s at most (ss_hot sample 2, which took 83 s when the machine ran 16 samples of two corners). Each sample's error moved by at most 0.009 dB against the CI run of version 130ea8f, and none needed a second placement.

The bench now also runs in one ngspice process in pipe mode, and pauses the probe at the end of each level (`stop when`, then `resume`): the probe stops one level after its output first reaches the run's highest target, so that target still lies between two probe levels and the placement is the same, and the costliest top levels are left out where the gain allows. The points then take their inputs through `alter` of the envelope, each run in a transient of its own from the chain's start as before. At ff_cold the probe ends at -9 dBm instead of 0 dBm, and at tt at -6 dBm; at ss_hot and ss_hot_bcs it still needs every level. Every error moved by at most 0.0008 dB against the CI run of version 58ef8b5. Run eight at a time (`signoff sim signoff/telmar-drive.toml detector -j 8`, run of this change before its commit), a sample took 63 CPU seconds on average at tt, 112 at ss_hot, 108 at ss_hot_bcs, 87 at ss_cold and 74 at ff_cold, 124 s at most (ss_hot sample 6), and 3547 CPU seconds in all against 3813 before. The same ss_hot sample 6 took 77 CPU seconds with nothing else running: the CPU time of a sample grows by up to 1.6 times when eight simulations share the machine's 8 MiB cache, and in that run the slow corners' samples ran together. So the aim of 2 CPU minutes a sample holds only with the margin that the machine's load leaves.

Tried and not kept:
- **Looser tolerance.** reltol 1e-3 in the bench's decks cut the CPU by a further 14% at 14 ps and by 36% at 20 ps, and moved the errors by up to 0.022 and 0.036 dB against the 5 ps reference (tt sample 6 and ff_cold sample 1). At 16 ps, though, ngspice stopped with "Timestep too small" at ss_hot sample 1, so the project's reltol of 1e-4 stays.
- **A 20 ps step** at reltol 1e-4 saved only 7% more than 14 ps, since more Newton iterations a point ate most of the gain in time points.
- **The trim point held straight after the trim's probe**, in the same transient, from the probe's own slope, so that it ended 107 ns after the carrier's start. Run eight at a time beside the kept bench, it saved nothing at ss_hot (99.7 against 96.9 s, and 93.1 against 94.2 s), and the errors at ss_hot moved by 0.015 dB, with 0.009 dB more settling still to come. The trim keeps its own run from the chain's start.
- **Points stepped down from the probe's top**, to skip the chain's start at the first point. Down-steps settle more slowly than up-steps: at ss_hot sample 1 the 12.5 dBm point read 0.13 dB off its rising value, with 0.14 dB still to come after 60 ns.
- **A corner probe ending as soon as it passed 15.3 dBm** placed the top point of tt sample 6 at 15.15 dBm, against 15.10 from the full probe. The settling check then stopped that sample: its error moved +0.0050 and then +0.0056 dB in consecutive windows, just above the 0.005 dB floor. The check stays as it is. It rests on three windows, and it sits near its floor at tt, where the trim is the run's own 10 dBm point and the two points' tails nearly cancel.

The clean-clone CI run of version b10d5c4, with the probe that pauses, passed in 1342 s (exit 0, SIGNOFF OPEN with only the knee row open, both faults of each configuration caught). A detector sample took 72 CPU seconds on average at tt, 110 at ss_hot, 108 at ss_hot_bcs, 100 at ss_cold and 96 at ff_cold, 119 s at most (ss_hot_bcs sample 1), 3889 CPU seconds in all, with no second placement. The aim of 2 CPU minutes a sample was met in these two CI runs, by 5 s and 1 s at the slowest sample, but not in the local run above (124 s), nor in the clean-clone CI run of version 0cd339e, which changed only documents: it passed in 1444 s, and a detector sample took 87 CPU seconds on average at tt, 116 at ss_hot, 117 at ss_hot_bcs, 103 at ss_cold and 97 at ff_cold, 129 s at most (ss_hot_bcs sample 5). The aim therefore stays open in signoff/pending (detector_cpu_time). The margin left is the machine's load, not the bench's: with nothing else running, a sample at ss_hot takes about 77 CPU seconds. Further cuts would come from the detector's settling, about a 14 ns time constant at ss_hot, which sets every dwell.

## Detector response and the on-chip filter
With a sample at ss_hot near 77 CPU seconds alone and up to 129 s in CI, the detector's own response set the bench's cost. The follower charges every capacitor on its source at each power step: the 2 pF hold capacitor, the 10 pF on chip behind the 115 ohm filter and the tester's 10 pF. A bench of the bias generator and detector alone (scratch deck after the detector law's, ss_hot without mismatch, RFOUT from 50 ohm into 50 ohm, 2.5 dB steps every 150 ns) gave the reading below against its value at the end of the 12.5 to 15 dBm step, each from a window of 16 periods ending at the time given.

| Detector | 20 ns (dB) | 30 ns (dB) | 40 ns (dB) | 50 ns (dB) | 60 ns (dB) | 80 ns (dB) |
|---|---|---|---|---|---|---|
| 10 pF on chip, 59 kohm gate feeds (as drawn) | -1.048 | -0.520 | -0.259 | -0.125 | -0.055 | -0.002 |
| 10 pF on chip, 15 kohm | -1.045 | -0.526 | -0.274 | -0.145 | -0.077 | -0.021 |
| sinks twice as wide, 59 kohm | -0.816 | -0.324 | -0.124 | -0.040 | -0.005 | +0.013 |
| 5 pF on chip, 15 kohm | -0.758 | -0.313 | -0.133 | -0.057 | -0.024 | -0.003 |
| no capacitor on chip, 59 kohm | -0.408 | -0.092 | -0.001 | +0.024 | +0.028 | +0.020 |
| no capacitor on chip, 15 kohm | -0.415 | -0.114 | -0.030 | -0.006 | +0.001 | +0.002 |

The held peak settles with a time constant near 14 ns as drawn. Without the on-chip capacitor it is near 6 ns, but the gate feeds then show: the follower's Cgs pumps its gate at each step, and the gate recovers through 59 kohm and about 0.7 pF in some 40 ns, so the reading overshot by up to 0.045 dB. Cause: the filter capacitor on chip doubled the load that the follower charges, and its slow tail hid the gate's. Fix: the on-chip filter capacitors are gone, so DET and DREF are filtered by 115 ohm into the pin's own 10 pF, and the gate feeds are 15 kohm. The carrier on DET rose from 2.5 to 4.0 mV peak to peak at 15 dBm, and RFOUT sees 55 kohm in parallel with 159 fF instead of 573 kohm (tt), about 30 uW at 15 dBm. This departs from design review R7's fix of at least 20 pF counting the pin, whose aim was a low filter resistance, and the drawn core loses its four 3330 um2 filter units (110 um tall instead of 180 um). The typical law moved by under 0.1% (regenerated).

The bench's points are now 40 ns and each run's first point 45 ns, against 60 and 120 ns. The trim point is held 60 ns, because every point is read against it window by window. With 40 ns there the trim's tail and each point's nearly cancelled, and their difference failed the settling check in all 8 samples at ss_hot_bcs and 3 at tt. All 40 samples run eight at a time (`signoff sim signoff/telmar-drive.toml detector -j 8`, worktree runs on one machine) gave these CPU seconds a sample:

| Detector and bench | tt | ss_hot | ss_hot_bcs | ss_cold | ff_cold | Most | Wall time |
|---|---|---|---|---|---|---|---|
| as drawn, version babe551 | 42.3 | 66.8 | 68.4 | 68.8 | 60.7 | 76.2 | 5 min 33 s |
| without the on-chip capacitor | 36.3 | 50.4 | 47.9 | 43.3 | 45.2 | 54.4 | 4 min 1 s |

The error reaches 0.311 dB at most (ss_hot_bcs sample 1) against 0.252 dB, and the settling still expected 0.040 dB at most against 0.075 dB. The mismatch draws differ between the two versions, because the kit draws each device's mismatch in netlist order and four MIMs left the netlist, so the errors compare only as spreads. Holding every point 1 us longer moved the five points at tt by -0.012, 0.000, -0.002, +0.009 and +0.013 dB and at ss_hot by -0.010, +0.006, +0.012, +0.018 and +0.022 dB (`signoff sim build/crossings.toml detector_held --corner tt --samples 0`, and the same at ss_hot, extracted core, 635 and 727 CPU seconds).

The clean-clone CI run of version a8098a2 passed in 822 s (exit 0, SIGNOFF OPEN with only the knee row open, both faults of each configuration caught). A detector sample took 29.8 CPU seconds on average at tt, 44.0 at ss_hot, 50.3 at ss_hot_bcs, 43.9 at ss_cold and 45.1 at ff_cold, 53.2 s at most (ss_hot_bcs sample 4), with no second placement, and the errors and settling equal those of the worktree run above. That run and the CI run were made on a machine with a 32 MiB cache, where the bench of version babe551 took 76.2 s at most, against 129 s in the CI run of version 0cd339e on the earlier machine with 8 MiB. Scaled by that ratio, the slowest sample would take about 90 s there, an estimate that no run on that machine has checked. The aim of 2 CPU minutes a sample is met, and detector_cpu_time is off the pending list.

## Drain resonance above the traps
Above their own resonances the 2f0 and 3f0 traps are inductive and resonate the drain capacitance near 10 GHz, where the drain reached about 1.25 kohm (netloss bench, schematic, every corner). At ff_cold and 1.98 V the 4th to 7th harmonics carried M2's drain to 5.08 V at -2 dBm of input and 5.61 V at +2 dBm (power bench, extracted core). A plain series RC low enough there costs the network loss row, so a damper was added: a MIM in series with a coil that is shunted by an rppd. The coil shorts the resistor at the carrier, so the damper dissipates almost nothing there, and above 7 GHz the resistor takes over. A first tune with series R, L and C left 46 to 57 ohm near 12.5 GHz, because such a damper is inductive above its own resonance. The first damper (0.43 pF, 0.89 nH, 73 ohm) held 6.84 to 12.5 GHz at 30 to 34 ohm and brought the ff_cold peak to 4.20 V at -2 dBm, with no margin on the 4.2 V row. The feed coil and the pi's series coil and output capacitor were retuned so that the real drain load stays within 0.1 ohm of its old value at each passive corner, because the ss_hot_bcs point at 1710 MHz is current-limited.

## Third-harmonic trap under the damper
Across 5130 to 5355 MHz the damper is capacitive. It pulled the 3f0 trap down, and that band rose to 4.6 ohm with wcs MIM. The 3f0 trap now has a lower L/C ratio and sits at 5.24 GHz, and the 2f0 trap was recentred at 3.53 GHz, which evens its band edges over the MIM corners.

## 4f0 and 5f0 on the drain
The drawn drain carries 563 fF of extracted wiring (495 fF of it between the widened Metal2 strips and VSS), against the 150 fF that the netloss bench assumed. With that capacitance the traps resonated the drain near 7.8 GHz, between the 4f0 and 5f0 bands, and left 25 to 29 ohm at 4f0 and 31 ohm at 5f0. At ff_cold, 1.98 V and 1785 MHz the drain then carried 0.39 V of 4f0 and 0.24 V of 5f0, and peaked at 4.22 V (power bench, extracted core, M1 at 9.8 mA). A series 4f0 trap (1.21 nH and 0.45 pF, 6.8 GHz) now holds 4f0 at 4.5 to 10 ohm, and the damper was retuned (0.63 pF, 0.52 nH, 76 ohm) so that it holds 5f0 at 8.5 to 16.5 ohm and 6.84 to 12.5 GHz at 27 ohm at most. The feed coil went from 2.8 to 2.33 nH to resonate the added capacitance at the carrier. The ff_cold drain's 4f0 fell from 0.39 to 0.04 V and its peak to 3.73 V at 1785 MHz. The netloss bench's drain wire load is now the extracted 560 fF.

A 1.0 pF 4f0 trap held 4f0 under 5 ohm, but once the feed coil was retuned it took the ss_hot network loss to 0.891 dB against the 0.9 dB row. The trap that was kept is 0.45 pF with a 52 ohm L/C ratio, and the loss is 0.856 dB. That is the tightest margin of the network's rows, and it is the price of the trap's 0.48 pF at the carrier. Centred at 7.0 GHz, the trap left 9.5 ohm at the bcs corner and 4.3 ohm at wcs, because the network beside it is inductive at 4f0, so it is centred at 6.8 GHz. The new trap also makes a pole near 6 GHz, between the 3f0 and 4f0 bands, which pulled the 3f0 band's top edge to 4.6 ohm at ss_hot until the 3f0 trap was raised to 5.24 GHz.

At ff_cold, 1710 MHz and +2 dBm the drain still carries 0.23 V of 3f0 and 0.21 V of 4f0, although the chain's own small-signal drain impedance there is only 3.3 and 6.5 ohm. The drain current is that distorted at the fast cold corner, so further trapping buys little, and this carrier is now the binding case of both drain-peak rows.

## Drive bounded by the driver's current
At 14 mA of class-A current M1 drove M2's gate to -1.01 V at ff_cold and 1.98 V at -2 dBm, and to -1.63 V at +2 dBm. With the driver replica cut from 43 to 30 units, M1 idles at 9.8 mA, the gate minimum is -0.77 and -1.44 V, the drain peak fell from 5.08 to 4.85 V and from 5.61 to 5.46 V (before the drain damping), and HD2 at ff_cold and 1.62 V improved from -36.6 to -40.2 dBc. The cost was 0.04 V of gate peak at ss_hot (1.84 to 1.80 V) and about 0.3 dB of output at ss_hot_bcs (power bench, extracted core). The bound is weak, because M1 is not current-limited under overdrive: its gate DC is held at the replica voltage, so its mean current rises with drive, and when it cuts off, its feed coil flies its drain up to 1.5 V above VDD. A driver feed of 20 ohm in place of 1.4 ohm gave a gate minimum of -1.30 V at ff_cold and +2 dBm, but raised the VDD impedance to 5.75 ohm at ss_hot_bcs, because that feed also damps the bond wire, so it was not kept.

Three drivers with a source resistor bypassed at RF, matched by a resistor under M1R, were then tried to hold M1's mean current under drive (power bench, extracted core, ff_cold and 1.98 V). Four cells with 9.9 ohm and 100 pF held M1's mean current at +2 dBm to 15.5 mA against 18.6 mA, but lowered the drain peak by only 0.05 and 0.07 V, and cost 0.17 dB of output and 0.03 V of gate peak at ss_hot. Five cells with 12.2 ohm and 125 pF raised ss_hot's output by 0.21 dB, but also ff_cold's gate fundamental, so the drain peak at -2 dBm rose from 4.219 to 4.255 V, and the capacitive source node moved S11 at ff_cold to -9.77 dB. None was kept: a stronger bound needs a larger drop, which at 1.62 V comes out of the driver's headroom. The drain-peak rows are met by the drain network instead (entry "4f0 and 5f0 on the drain").

## Schematic core against the extracted core at the drain's harmonics
The first comparisons of the driver candidates used `--schematic`, so that edits of the bias generator took effect without a new drawing. The schematic core gave 4f0 and 5f0 drain harmonics of 0.318 and 0.157 V at ff_cold, 1.98 V, -2 dBm and 1785 MHz, where the extracted core gave 0.408 and 0.253 V with the same driver current. A gain of 0.20 V in drain peak on the schematic became a loss of 0.04 V extracted. Every candidate that touches the core is now drawn (`make extract`) and compared on the extracted core.

## Trim range
With legs of 2, 4 and 8 units, one step moved M2 by 3.2 mA and IMD3 by about 1.4 dB, so only code 110 met both the quiescent and the IMD3 rows (code 111 drew 45.06 mA, code 101 gave -28.0 dBc). The output replica now has a base of 14 units and legs of 1, 2 and 4 units, and the nominal code is 011 (17 units, the same M2 current as the old 110). With M1 at 9.8 mA, codes 010, 011 and 100 give 36.6, 38.0 and 39.5 mA at tt, 1.8 V and 25 C (idle bench, extracted core), and the model gives IMD3 of -28.7, -29.4 and -30.1 dBc at tt. Code 100 as the nominal was tried first, but the ATEST ratio error then reached 9.59% over 8 mismatch samples at ss_cold, so the nominal is 011. The drawn core's row m2_idle runs at code 011, with a band of 22 to 32 mA: the core alone draws 26.83 mA at tt, 25.21 at ss_hot and 28.84 at ff_cold, and 16 mismatch samples at tt gave a standard deviation of 0.70 mA, so the band is those currents widened by four standard deviations and rounded outward.

## Latch-up spacing in the replica row
Widening the output replica's base to 14 units put 15 pMOS units between the middle two well ties of the common-centroid row, which broke LU.a (20 um from P+ in the well to a tie). Each half of the row is now split at eight units, so the longest run between ties is 13 units again.

## M2's straps
M2's drain bus (Metal3 to TopMetal2) and source bus (Metal3 to TopMetal1) added about 0.15 ohm in series, fed from opposite ends, and all the straps from the Metal1 strips up about 0.2 ohm. Both plates are now stacked from Metal3 to TopMetal2 over their whole length, and the source bus has a pin at each end. tools/strap_check.py reads the strips, vias, plates and buses back from the drawing and solves each as a resistor ladder with the process specification's target sheet and via resistances: the straps now add 0.0834 ohm in series (mean over the fingers, 0.095 ohm at the worst finger; the figure for the buses' TopMetal2 as now drawn, see "TopMetal2 spacing of M2's buses"). The knee bench adds that resistance in series with the extracted core's drain, since the capacitance-only extraction leaves it out.

The current-density check (`tools/strap_check.py --currents`, table in doc/straps.md) holds each strap against the maximum current densities of the process specification (section 2.15, 11 years at 105 C), at ff_cold and 1.98 V at -2 and +2 dBm, with M2's DC and RMS drain current from the power bench (on the present chain 77.3 and 115.0 mA at -2 dBm, 89.1 and 139.0 mA at +2 dBm, extracted core, version 0a5b6b3). The kit gives one figure for each layer, so the same figure is held against the RMS current, which is the stricter reading. The 0.3 um Metal2 strips carried up to 0.56 mA DC and 0.89 mA RMS against 0.6 mA, because the current that a strip collects on its half without Via2 runs along it. The strips are now 0.58 um (the wide-metal spacing rule leaves 0.25 um on the 0.83 um finger pitch), with Via1 and Via2 at 0.42 um pitch and Via2 run to the strip's end. The tightest straps at +2 dBm on the present chain are below (the table of every strap, via array and feed at both drives is doc/straps.md, generated by the script).

| Strap | Layer | Width (um) | Parallel paths | DC (mA) | RMS (mA) | Limit (mA) | DC margin | RMS margin |
|---|---|---|---|---|---|---|---|---|
| Drain and source strips | Metal2 | 0.58 | 75 and 90 | 0.567 | 0.885 | 1.16 | 2.04 | 1.31 |
| Drain and source strips | Metal1 | 0.21 | 75 and 90 | 0.101 | 0.157 | 0.36 | 3.58 | 2.29 |
| Drain bus | TopMetal2 | 10.6 | 1 | 83.2 | 129.7 | 169.6 | 2.04 | 1.31 |
| Drain feed at the d2 pin | TopMetal2 | 10.6 | 1 | 89.1 | 139.0 | 169.6 | 1.90 | 1.22 |
| Source feed at the vss pin | TopMetal2 | 13.6 | 1 | 89.1 | 139.0 | 217.6 | 2.44 | 1.57 |

The source feed is charged with the whole current at one pin, although the bus now has a pin at each end, and the two pins share it only if the level above ties VSS to both. The wider strips add 166 fF from drain to VSS, which raised the ff_cold drain peak by 17 mV at -2 dBm and 77 mV at +2 dBm before the 4f0 trap.

In the first cut of the wider strips, the new via pitch reused the name of the output stage's cell pitch inside the cell loop, so every cell after the first was placed 0.42 um on and the strips piled up. The strap check's solve then found a singular matrix, because 67 drain strips had no vias where the drawing said they were, and the variable was renamed.

## TopMetal2 spacing of M2's buses
M2's drain and source buses were both drawn on TopMetal2 wider than 5 um (10.6 and 13.6 um) and side by side over the whole 143 um row, 2.8 um apart, which breaks the kit's TM2.bR (5.0 um between TopMetal2 lines of which one is wider than 5 um over a parallel run of more than 50 um). The kit's KLayout deck runs TM2.bR as a separation check, with shielding on, between TopMetal2 and the part of it that is wider than 5 um, whose edges lie on the metal's own edges. Run here on the drawn core, that check reports nothing with shielding on and finds the pair with it off, so the deck and the sign-off's DRC passed the core. The source bus's TopMetal2 now sits 2.2 um lower, in free space above the cell's lower edge, 5.0 um from the drain bus's, at its full 13.6 um width, over TopMetal1 carried down to meet it; the drain bus is unchanged. The same check without shielding then finds no pair, the kit's KLayout deck (its run_drc.py with the main, extra and recommended rules, density left out) finds no marker, and `signoff run signoff/core.toml` passes. tools/strap_check.py gives 0.0834 ohm in series, which the knee bench now carries: the knee is 0.3747 V at ss_hot (knee bench, extracted core, `signoff sim` run of this change on version 57ac6d1). The current-density table (doc/straps.md, power bench at ff_cold and 1.98 V, extracted core, run of this change on version 57ac6d1) keeps its lowest margin, 1.22 at the drain feed at +2 dBm.

## SWSOA labels on reversed devices
In the extracted core about half of M2's cells and the follower MD are netlisted with their source terminal on the drain net, and the model then reports each limit from that terminal order: M2's gate-to-drain shows up as VGS and its drain-to-bulk as VSB. tools/swsoa.py reads the terminal order of every M1, M2, MD and MR instance from the run's own netlist and swaps VGS with VGD and VSB with VDB for those devices. The earlier count, which found MD over VSB_MAX, was made by hand without this correction.

## Model: harmonics at the drains
After M1 was cut to 9.8 mA and the damper and 4f0 trap were added, the model's OP1dB lay 0.475 dB above the chain's at ff_cold and 0.364 dB above at ss_hot_bcs (`signoff sim signoff/telmar-drive.toml model -j 7`, extracted core, version 8e7eef0), with 0.025 dB left on the 0.5 dB row. A chain transient stepped to the model's 1 dB point put M2's own stage within 0.015 dB of the chain's compression. The excess lay in M1's stage (0.11 dB at ff_cold, 0.08 dB at ss_hot_bcs) and in the interstage's ratio from M1's drain to M2's gate (0.09 and 0.035 dB). Cause: the describing functions took every drain harmonic as shorted, but M1's drain sees about 50 ohm at 2f0 and 95 ohm at 3f0 through its feed coil and the series arm, and at 9.8 mA it carried 2f0 at 9% of its fundamental. Fix: the model bench measures both drains' impedances from 2f0 to 5f0 in its interstage and output network runs, each stage solves its drain's harmonics together with the fundamental and DC on its DC table, and M2's gate-admittance steps drive the drain with those harmonics, each turned by the device's lag at f0 taken as a time delay. The error is now 0.296 dB at ff_cold, 0.249 dB at ss_hot_bcs and 0.090 to 0.095 dB at the other corners (`signoff sim signoff/telmar-drive.toml model -j 3`, extracted core). What remains is mostly M2's gate loss: in the chain the gate's conductance falls by 0.06 mS at 0.46 V of swing, where the gate steps give 0.32 mS, because the steps short the gate's own harmonics (3f0 at about 5% of the swing). They stay shorted, since that is the model's statement of the gate trap, and the planted fault that moves the trap is caught through it.

## Cascode: load line of the stack
The first output network of the cascode variant put 16 to 20 ohm on the stack's drain, the plan's load line for 17 dBm at 2.25 V. The drive then limited the stack's current, so its drain stayed 0.8 to 1.0 V above the knee and the chain gave 15.9 to 16.3 dBm at ss_hot and 2.25 V. The network now loads the drain with about 23 ohm (21.4 to 23.4 ohm over the MIM corners, `netloss` bench of signoff/telmar-drive-cascode.toml), and the same drive reaches the knee.

## Cascode: M2B's gate capacitor
With 2.4 to 3.75 pF from M2B's gate to VSS the gate followed so much of the drain swing that it fell to about 1.6 V when the drain bottomed, M2B entered triode early and added to the stack's knee, and PAE was 24 to 27% at ss_hot and 2.25 V. At 10.8 pF the gate stays within 0.5 V of VDD at the drain's minimum, and the stack's knee at 175 mA is 0.56 V at ss_hot (`knee` bench). The price is that M2B takes the larger share of the drain peak at 2.75 V.

## Cascode: size of the isolated well
The isolbox's junction to its n-type isolation loads the mid node, since the well is tied to M2B's source. A 68 by 66 um well cost about 1 point of PAE at ss_hot and ss_hot_bcs (29.8% at ss_hot_bcs). The well is now 62 by 62 um, the 30 cells of 9.1 by 11.0 um (the PCell's size) at 0.5 um spacing with the p-tap ring and the well's 1.05 um enclosure.

## Cascode: interstage and driver
The common-source variant's interstage, kept for the 3 mm gate, showed the driver 4.6 + j12.8 ohm. It is retuned for about 6 pF of gate and shows the driver about 80 ohm. The Q-15 shunt coil that resonates the gate takes about a quarter of the driver's power, so the interstage passes about 59% of it to the gate. Four driver cells gave 0.2 to 0.4 dB less power and no better PAE than five at ss_hot, so the variant has its own driver block of five cells (about 12 mA from the shared replica). A 2 pF shunt capacitor on the driver's drain, tried against M1's harmonics, lowered the interstage's efficiency to 0.49 and cost 0.6 dB, and was dropped.

## Cascode: drain resonances
Without the 4f0 trap the cascode network's drain reached 260 ohm near 7 GHz, and without the damper 230 ohm at 8 to 8.5 GHz (`netloss` bench). Both are kept, as in the common-source network, and the drain stays under 18 ohm from 6.84 to 12.5 GHz.

## Cascode: quiescent test leg
The first leg put the common-source variant's test chain, doubled, under a cascode finger. A stacked chain acts as one long device with about half of M2A's drain sensitivity, and the cascode makes the chain's drain follow VDD as the mid node does, so the ATEST error fell by 4.6% for every 0.5 V of supply, from +7.0% at ss_hot and 2.25 V to -2.9% at ff_cold and 2.75 V (`atest` bench). A single 3 um finger in place of the second chain read +12.5 to +36%, because the model's narrow-width effect rules out narrow fingers for a ratio against 10 um fingers. The leg is now five fingers of M2A's own size on the gate bias, whose drain node is held near the mid node by eight equal fingers gated like M2B, one of which passes its share to ATEST. With splitter fingers of L 0.45 um the leg spread by 5.1% (samples from -6.4 to +9.3% at ss_cold and 2.75 V), because one finger at this current density sits near threshold, and at L 2 um the split's spread is 0.9%. The error is -3.0% to +2.7% over 120 samples at every corner at 2.25, 2.5 and 2.75 V, with the output stage of the first cut.

## Cascode: detector at 2.75 V
With the common-source detector's attenuator of about 0.6, the follower MD's gate-to-drain reached 3.14 V at only 15.4 dBm out at ff_cold and 2.75 V (`power` bench). The variant's attenuator is about 0.35, which holds it at 2.87 V with RFOUT held at 20 dBm (`detector_stress` bench). That bench first fed RFOUT from 50 ohm into the idle chain, which loads RFOUT to about 25 ohm, so RFOUT reached only 1.6 V of the 3.16 V intended and its onset rang to a false peak. It now sets RFOUT directly and integrates by Gear, because the trapezoidal rule stopped on a time step too small once RFOUT was held by the source.

## Cascode: start-up bench
With M2B's gate charging through 16 kohm, its time constant was 54 ns at tt and 87 ns at ss_cold, and 400 carrier periods after the ramp left ss_cold 0.76% short of its final value, so the bench runs 700 periods after the ramp. Gear at 10 ps took 355 CPU seconds a run with RF at tt. The trapezoidal rule at reltol 3e-4 with steps of at most 25 ps moved no peak by more than 0.004 V at half the time.

## Cascode: stress at 2.75 V
The first cut of the variant fed its driver through a 50 ohm drop, which follows VDD, so at ff_cold and 2.75 V the driver's supply sat near 2.1 V, M1 reached 3.36 V (-2 dBm) and 4.09 V (+2 dBm), and M2A's gate fell to -0.60 V. The stack's drain peaked at 6.17 V, and M2B reached 3.68 V (`stress` bench at 2.75 V). With the driver's supply held at an ideal 1.4 V in a trial, M1 still reached 3.2 V at +2 dBm through its drain's 4f0 and 5f0, and the stack 5.98 V, because the stack saturates to the rails at ff_cold even at -2 dBm. The driver is now fed by a 3 mm source follower in its own isolated p-well, on three diode drops fed by a pMOS mirror (a plain resistor from VDD let the reference rise 0.22 V over the supply range), which holds the feed at 1.29 V (ff_cold) to 1.45 V (ss_cold) at 2.75 V. A 4f0 trap at M1's drain holds M1 at 2.79 V; a 1 pF shunt there instead raised its 2f0 and 3f0 and cost PAE. The drain's 4f0 trap is 0.5 nH and 0.98 pF, since the first one left 18 ohm at 6.84 GHz with bcs MIM and added 0.17 V to the drain peak. Rb is 4 kohm instead of 16 kohm, since at 16 kohm the gate sat 0.09 V below the drain's DC under drive. M2B still reaches 3.20 V at ff_cold, 2.75 V and +2 dBm: the drain-to-gate sum of the stack at the peak is about 5.77 V, near the 5.8 V that two devices with 0.1 V of margin can take, but M2B takes 3.20 V and M2A 2.58 V. A smaller Cb evens the split (6 pF gave 3.02 and 2.78 V) but loses the PAE row at ss_hot_bcs (27.9%), whose margin at 10.8 pF is 0.3 points. Each attempt and its figures are in the pending row.

## Cascode: driver feed with the driver off
With TEST high the driver is off, and the follower's feed then had no DC path. The tester bench's operating point failed with a time step too small in the follower well's diode at ss_cold and ff_cold. The feed now carries a 40 kohm load (33 uA).

## Cascode: start-up tail at tt
With -2 dBm of RF at tt, M2B's gate was within 2% of its final value 1.04 us after the ramp began, but at the end of the 1000-period run it still crept by about 50 uV every 40 carrier periods, a tail of several microseconds. The start-up post extrapolates the last three 40-period windows and found 0.75% still to come, over its limit of a tenth of the 2% band, so that run gives no figure (sign-off run of version ae163e2). ss_cold needed 1000 periods where 700 had left it 0.23% short. The tail's source was not found in this version, and the row is open.

## Cascode: CI time
The variant's first whole sign-off run (version ae163e2, 8 cores, beside a cross-check run for part of it) took 14 min 44 s and 72 CPU minutes: the start-up bench about 36, the stress bench 18, the power bench 16 and the atest bench 5. With the common-source variant's 110 to 120 CPU minutes that would pass 30 minutes in CI. The start-up bench at reltol 1e-3 saved 40% but moved M2B's peaks by up to 0.044 V, so it was not taken. The power rows run on the stress bench instead, whose shorter read gave the output power within 0.025 dB, PAE within 0.09 points and HD2 within 0.3 dB of the power bench at 2.25 V, and the two variants' configurations run side by side in `make signoff`. The clean-clone CI run of version be5bd94 then took 1496 s (24 min 56 s): after the unit tests, the core and the core's sign-off, the common-source configuration took 1155 s for its rows and 77 s for its faults, and the cascode's 1201 s and 92 s beside it.
