Comparator design notes
=======================

Leakage of short pfets
----------------------

The first netlist used 0.15 um pfets in the latch, the precharge devices and the logic. At fast (ff, 1.98 V, 85 C) a
0.15 um pfet with VGS = 0 leaks about 52 nA per um of width, against 0.3 pA at 0.3 um, and the comparator bench
printed supply_ua = 0.165 at fast, a large share of the power-down budget. Every pfet is now 0.3 um long. supply_ua at
fast is 0.009, and decision_ns at slow rose from 2.1 to 3.5.

Simulator tolerance at small overdrive
--------------------------------------

With the default reltol of 1e-3 the comparator bench at tt decided the 1 mV overdrive with the wrong sign in every
cycle. The decision starts from an unstable equilibrium that regenerates within about 1 ns, and at this tolerance the
trapezoidal steps across it are long enough to flip the sign of the differential mode. An early version with 0.15 um
pfets also stayed at its balance point, both outputs near 0.9 V and about 30 uA drawn until CMP fell (supply_ua = 10),
while the SR latch kept the previous bit. With the final netlist, default tolerances and a 1 us maximum step, every
decision from 1 mV to 10 mV of differential input came out inverted, at 30 mV Q never rose, and 100 mV and 300 mV were
correct. Neither trtol = 1 nor method = gear helped. With reltol = 1e-4 every decision from 1 mV to 30 mV was correct
at tt, slow and fast with a 1 us maximum step, within 8% of the decision time at reltol = 1e-5. The bench sets reltol
= 1e-5, which agrees within 1% with a run at default tolerance and a 50 ps maximum step. Any deck that contains the
comparator needs reltol = 1e-4 or tighter, or its bits are wrong whenever integrator 2 ends a cycle within a few tens
of millivolts of zero.
