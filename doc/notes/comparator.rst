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

Decisions at the default tolerance
----------------------------------

Every deck that holds the comparator runs at reltol = 1e-4, which costs about 2.5 times the timepoints of the
default: a 1.2 ms piece of the first-cut modulator deck at tt took 25,621 accepted timepoints at 1e-4 and 9,992 at
1e-3. Decisions at the default tolerance were tried on the comparator bench with differential inputs of 0.3, 1, 2, 5
and 20 mV at tt, slow and fast, with the evaluate clock from a ramp source and from two kit inverters. With the first
cut's devices, and with the StrongARM devices four and six times wider, each combination decided some inputs with the
wrong sign, up to 20 mV, and which ones changed with the device size and the clock drive. The error comes from the
timestep, which at this tolerance spans the whole discharge of the drain nodes (0.4 to 0.8 ns in one step) because
the charge tolerance (chgtol = 1e-14 C) is larger than the charge on these nodes. A charge tolerance of 1e-15 C or
1e-16 C, Gear integration and trtol = 1 each fixed some cases but not all, or cost more timepoints than reltol = 1e-4
(Gear with chgtol = 1e-16 C took 47,831 on the same 1.2 ms piece, and Gear alone gave a modulator with no bits at all).
Only Gear with trtol = 1 decided every case right, at 31,800 timepoints. The decks therefore keep reltol = 1e-4 and
the first-cut comparator. The comparator bench repeats its five inputs at the default tolerance and prints
default_tolerance_errors (no row), so a later change of device or simulator shows there first.
