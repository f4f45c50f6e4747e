# Design notes

## Gate resistance of a merged output device
A single sg13_hv_nmos instance of 1.3 mm (130 fingers) showed an input conductance of 11 mS and a transconductance falling to 70% at 1.5 GHz. The kit's model adds its gate resistance (rgo) once for each instance, whatever the finger count, so one large instance carried about 35 ohm in series with 2 pF. The chain reached only 12.4 dB of S21. M2 is now 13 instances of 100 um and M1 three, which is how they are drawn, and S21 rose to 20.8 dB at tt.
