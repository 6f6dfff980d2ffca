Comparator design notes
=======================

ks_comparator is a StrongARM latch on CMP with an SR latch of nand gates behind it. RSTB holds QB high until the
wake counter releases the loop. Each latch output carries a 34 fF MIM load (4 x 4 um), which sets the regeneration
speed that the simulator can follow. The comparator bench drives five copies with held differential inputs of 0.3,
1, 3, 10 and 30 mV through 1 MOhm into 1 pF, flips the sign at every CMP fall, and reads Q 100 ns after each CMP
rise.

.. list-table:: Comparator bench (``signoff sim signoff/klover_sigma.toml comparator --corner tt|slow|fast``, commit 94a0e1b)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - decision_ns (1 mV, reltol = 1e-5)
     - 5.38
     - 12.86
     - 3.62
   * - kickback_mv
     - 1.14
     - 0.96
     - 1.31
   * - supply_ua
     - 0.017
     - 0.015
     - 0.021
   * - decision_errors
     - 0
     - 0
     - 0
   * - step_control_errors (reltol = 1e-4, trtol = 40 and 80)
     - 0
     - 0
     - 0
   * - default_tolerance_errors (reltol = 1e-3)
     - 0
     - 0
     - 0

Decisions against step control
------------------------------

A decision starts from an unstable balance, and its differential mode grows as exp(t/tau) from a few millivolts.
With trapezoidal integration a step h multiplies that mode by (1 + h/2tau)/(1 - h/2tau), which is negative once h
exceeds 2 tau, so a single long step flips the sign of the decision. Near a decision the common mode has settled and
the differential mode is still too small for the error estimate, so the step grows until something else limits it.
Without the loads tau was 0.08 ns at fast, and at reltol = 1e-4 and trtol = 35 a 0.18 ns step turned -9.5 mV into
+123 mV on the latch outputs. The loads raise tau to 0.35 ns at fast (10 to 100 mV of output difference, reltol =
1e-5).

The table gives the wrong decisions out of 20 (five inputs, four cycles) at reltol = 1e-4 and the trtol shown, with
the bench's inputs in a copy of its deck. Without the loads the errors come and go with trtol, so a clean run at
one setting shows nothing about the next. With the loads every decision is right from trtol = 20 to 150 at every
corner, and at reltol = 1e-3.

.. list-table:: Wrong decisions out of 20 against trtol (reltol = 1e-4)
   :header-rows: 1

   * - Netlist
     - Corner
     - 30
     - 35
     - 40
     - 50
     - 70
     - 100
     - 150
     - 200
     - 300
   * - without loads
     - fast
     - 0
     - 4
     - 0
     - 5
     - 3
     - 4
     - 12
     -
     -
   * - without loads
     - tt
     - 0
     -
     - 0
     - 0
     - 0
     - 1
     - 0
     -
     -
   * - without loads
     - slow
     - 0
     -
     - 0
     - 0
     - 0
     - 0
     - 4
     -
     -
   * - 34 fF loads
     - fast
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 4
   * - 34 fF loads
     - tt
     - 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 8
     - 7
   * - 34 fF loads
     - slow
     - 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Other ways were tried at fast first. Four times wider latch and reset devices decided right to trtol = 100 at fast
but missed decisions at trtol = 50 and 100 at tt and at 100 at slow. Four times wider input devices as well made it
worse. An 18 fF capacitor between the two latch outputs slows only the differential mode and held to trtol = 150,
but took 26 ns at slow against the 50 ns row. An 18 fF load on each output failed at trtol = 150 at slow. The 34 fF
loads cost a slower decision (12.9 ns at slow against 3.4 ns) and about 7 nA of supply at 64 kHz. In the modulator
at tt Q now settles about 4 ns after P1 rises, 3.6 ns later than before by the bench's decision times, so the DAC
and integrator 2 selects start on the previous bit for those nanoseconds and settle on the new one within the 7.8 us
phase. Every row of the modulator bench, dac_steps among them, was met at tt.

The bench's step-control runs repeat the inputs at reltol = 1e-4 with trtol = 40 and 80, twice and four times the
long decks' trtol of 20, and step_control_errors counts both (project row ``comparator_step_control``, at most 0).
Two settings are checked because the bare latch shows that one clean setting proves nothing. The reference figures
stay at reltol = 1e-5.

The model's comparator offset, read from a ramp of 0.1 mV a decision, moved from -0.05 to +0.05 mV with the loads,
which is one step of its resolution either side of zero.

Leakage of short pfets
----------------------

The first netlist used 0.15 um pfets in the latch, the precharge devices and the logic. At fast (ff, 1.98 V, 85 C) a
0.15 um pfet with VGS = 0 leaks about 52 nA per um of width, against 0.3 pA at 0.3 um, and the comparator bench
printed supply_ua = 0.165 at fast, a large share of the power-down budget. Every pfet is now 0.3 um long.

Default tolerance without the loads
-----------------------------------

Without the loads the comparator decided some inputs up to 20 mV with the wrong sign at reltol = 1e-3, with any
device size or clock drive tried, and Gear integration, a charge tolerance of 1e-15 or 1e-16 C or trtol = 1 fixed
some cases but not all. Every deck with the comparator therefore ran at reltol = 1e-4. The decks still do, because
the modulator's summing-node drift reads 5.0 mV at 1e-3 against 1.2 mV at 1e-4.
