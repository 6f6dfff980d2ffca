Klover-Sigma datasheet
======================

Klover-Sigma is a hard analog macro for a wearable ECG chip on SKY130 (sky130A) that converts a ±0.6 V differential input over a 250 Hz band into a one-bit stream at 64 kHz. It is a second-order, fully differential, multirate switched-capacitor sigma-delta modulator whose first integrator samples at 32 kHz while the second integrator and the comparator run at 64 kHz, and a sinc3 decimator by 128 (ks_decimator) turns the stream into 22-bit words at 500 Hz.

.. code-block:: text

       INP/INN ──► [ integrator 1, 32 kHz ] ──v1──► [ integrator 2, 64 kHz ] ──v2──► [ StrongARM + SR ] ──► BIT
   VREFP/VREFN ──►  Cs1 1 pF, Cint1 2.5 pF           Cs2 : Cdac2 : Cint2 = 4 : 2 : 8                  │
                    DAC caps A, B 0.5 pF ◄───── shaped A/B assignment ◄───────────────────────────────┘
           CLK ──► [ clocks: PD synchroniser, wake counter, cycle flags, non-overlap phases, A/B toggle ] ──► switches, CYCLE_A
            PD ──► [ bias: beta multiplier, start-up, VCMI 0.2 V, VCM divider ] ──► OTA reference currents

       BIT, CYCLE_A, CLK, PD ──► [ ks_decimator: pair mean, sinc3 by 128, flush count ] ──► DATA, VALID, READY

Loop and coefficients
---------------------

Signals are normalised to the 0.6 V reference, so a bit is ±1. Once per slow cycle integrator 1 takes the input minus the mean of the two bits of that cycle, which return through DAC caps A and B charged on alternate fast cycles. Integrator 2 samples the held v1 on every fast cycle and subtracts the bit of that cycle, and the comparator gives the sign of v2.

============  ===============  =====
coefficient   ratio            value
============  ===============  =====
a1            Cs1 / Cint1      0.4
a2            Cs2 / Cint2      0.5
b2            Cdac2 / Cint2    0.25
g             a1 a2 / b2       0.8
============  ===============  =====

The loop gain g = 0.8 was chosen by ``make coefficients`` for 75.8 dB of ideal SQNR at -6 dBFS under bounds on both integrator swings and on stability up to -3 dBFS. For a DC input x the bit mean is 0.5 + x / 1.2 V, so +0.3 V gives 0.75. Integrator 1 corrects only the mean of each bit pair, so raw BIT is first-order shaped and a decimator must average each cycle-A bit with the cycle-B bit after it before its filter. A toggle in ks_clocks gives the +1 of each unequal pair to the cap that did not take the last one, which shapes the A-B mismatch to first order.

Pins and timing
---------------

.. list-table:: Modulator pins
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - analog in
     - ±0.6 V differential full scale
   * - VREFP, VREFN
     - analog in
     - 1.2 V and 0.6 V references
   * - CLK
     - in
     - 64 kHz, 50% duty, edges of 1 to 50 ns (10 to 90%). In ngspice, build a CLK edge longer than 2 ns from pulse sources in series, each adding a segment of at most 2 ns (``benches/clocks_slow_edges.sp`` shows the construction with 16 sources for the clock block alone; for the modulator, a 50 ns edge, 62.5 ns from 0 to 100%, takes 32), because along a straight ramp the step control lets flip-flops and latches of ks_clocks change state, and the modulator then appears to miss its wake count or slip CYCLE_A.
   * - PD
     - in
     - power-down, active high, asynchronous. It must be high while VDD ramps.
   * - BIT
     - out
     - bitstream, 1 for a positive decision. It changes within 50 ns of each rising CLK edge and is held for the rest of the fast cycle.
   * - CYCLE_A
     - out
     - high during cycle A, the first fast cycle of each slow cycle. It changes within 50 ns of the rising CLK edge.

After PD falls, a two-stage synchroniser and a wake counter of 16 fast cycles hold both integrators in reset while the bias starts, and the loop then starts at a cycle A from a zero state.

.. list-table:: Decimator ports (ks_decimator)
   :header-rows: 1
   :widths: 14 12 8 66

   * - Port
     - Direction
     - Width
     - Use
   * - CLK
     - in
     - 1
     - the modulator's 64 kHz clock
   * - PD
     - in
     - 1
     - power-down, active high, asynchronous reset through a two-stage synchroniser
   * - BIT, CYCLE_A
     - in
     - 1
     - from the modulator, sampled on the falling CLK edge
   * - DATA
     - out
     - 22
     - two's complement, full scale ±2^21 for ±0.6 V, saturated at 2^21 - 1, 0 until the first valid word
   * - VALID
     - out
     - 1
     - high from the first flushed word until PD rises
   * - READY
     - out
     - 1
     - high for one CLK cycle with each new word

BIT and CYCLE_A are sampled on the falling edge, which leaves about 7.76 us of setup and 7.81 us of hold. Edges below are the rising CLK edges after PD falls, counted from 1.

=================================  =====================================================================
event                              edge
=================================  =====================================================================
reset synchroniser releases        2
40-cycle wake wait ends            42
filter starts (E0)                 first edge from 43 on that ends a cycle B after a cycle A
VALID rises, first word, READY     E0 + 385 (edge 428, 6.69 ms after PD falls, with cycle A on odd edges)
later words                        every 128 edges
=================================  =====================================================================

The word registered on edge e is the sinc3 of the 191 pairs whose cycle-A bits lie in cycles e - 387 to e - 7. When PD rises, VALID, READY and DATA fall within the delay of the reset path. ``rtl/README.md`` gives the registers and the logic bench's cases.

Operating conditions
--------------------

=====================  ==========================================================
condition              value
=====================  ==========================================================
supply VDD             1.62 to 1.98 V
temperature            -20 to 85 C
VREFP, VREFN           1.2 V and 0.6 V, each through 100 Ohm with 100 pF at the pin
input common mode      (VREFP + VREFN) / 2 ± 50 mV
input source           up to 1 kOhm a side
CLK                    64 kHz, 50% duty, edges of 1 to 50 ns (10 to 90%)
BIT and CYCLE_A load   50 fF each
=====================  ==========================================================

The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). ``doc/crossings.rst`` gives the shortest bench of each block at the corners that cross these ranges.

Results
-------

Each figure comes from one of the runs below. The transistor benches run on the extracted ks_integrator1 (capacitance only) and on the schematics of the other blocks, with junction areas and estimated wire loads. The table of rows and the agreement tables come from the ci-22 run of b9de9d6, the design as it stands; the ci-23 run of 835d9ed, which changed only how many runs signoff starts at once, gave the same values. Figures marked ci come from 629905d, whose circuits differ in two places: the two latches of the mismatch shaping in ks_clocks were kit latches (dlxbn_1 and dlrtp_1), and the resistor heads of the drawn ks_integrator1 were drawn before 00874a2, which moved its extraction by 0.012 fF on one node. Every row lies on the same side of its limit in both runs. Of the specification's rows only model_agreement and the last digit of powerdown_current differ; the project's summing-node, wake-up, DAC-step, window and clock figures moved within their limits (the two runs' results tables compared row by row).

.. list-table:: Runs
   :header-rows: 1
   :widths: 12 70 18

   * - Run
     - Command
     - Commit
   * - ci
     - ``.ci/run`` on a clean clone with an empty HOME and CI=true, under ``taskset -c 2-7`` (``signoff run`` on both configurations with six jobs)
     - 629905d
   * - ci-8
     - ``.ci/run`` on a clean clone with an empty HOME and CI=true, on all eight cores of a 2.0 GHz machine; no ../shared lay beside the clone, so signoff's lock check was N/A there (``signoff lock`` in the work tree passed)
     - 3e35aa4
   * - ci-21
     - ``.ci/run`` on a clean clone beside ../shared with an empty HOME and CI=true, on all eight cores of a 2.0 GHz machine: ks_integrator1 SIGNOFF PASS, klover_sigma SIGNOFF FAIL on ``model_agreement`` at slow (0.01536), from a held shaping latch that changed state (see the agreement section)
     - 00874a2
   * - ci-22
     - the same as ci-21: exit 0, klover_sigma SIGNOFF PASS (spec 57 of 57 in 6320 s, faults 3 of 3 in 1131 s) and ks_integrator1 SIGNOFF PASS, 7559 s of wall time and 640.5 CPU-minutes of process-tree CPU
     - b9de9d6
   * - ci-23
     - the same as ci-21, with ``make signoff`` giving signoff nine cores: exit 0, klover_sigma SIGNOFF PASS (spec 57 of 57 in 5869 s, faults 3 of 3 in 415 s) and ks_integrator1 SIGNOFF PASS, 6406 s of wall time and 751.7 CPU-minutes of process-tree CPU; its values.csv equals ci-22's line for line
     - 835d9ed
   * - model-runs
     - ``make model-runs`` on ``doc/model_parameters_fast.json``, written to ``doc/model_runs.rst``
     - f12b9b0
   * - hand faults
     - each patch of ``tests/faults/`` applied to a copy of the tree, then the bench that catches it, for the figures with the fault
     - 45358cb, 65c8ba6

Every row of ``signoff/klover_sigma.limits.toml`` (the specification's) and of ``signoff/klover_sigma.toml`` (the project's own, marked project) is given below with the value of the ci-22 run at each corner that the row judges. A row judged at one corner has an empty cell at the others, and a mismatch row gives its samples' range and statistic. The table is written by ``python3 -m klover.results_table`` from the ci-22 run's ``spec/values.csv`` and is not edited by hand. Rows that stand in ``signoff/pending`` and have no value are left out.

.. include:: results.rst

The flow's slow and fast columns are the Liberty views ss_n40C_1v28 (setup) and ff_n40C_1v95 (hold), the kit's slowest and fastest for the decimator's cells. The flow rows are judged once, under the tt corner of the configuration.

The configuration of the drawn cell (``signoff/ks_integrator1.toml``) ended in SIGNOFF PASS in the ci, ci-22 and ci-23 runs: DRC is clean in the kit's manufacturing KLayout deck (sky130A_mr.drc) and in Magic, netgen matches the layout, and its phase-margin row (at least 60 deg on the extracted netlist) holds the loop1 figures above. Those two decks do not hold the poly contacts to licon.8 and licon.15; ``make layout-rules``, which ``make check`` runs, takes them from the kit's full deck (sky130A.lydrc) and finds no marker. ``klover_sigma.toml`` ended in SIGNOFF PASS, with the stretch rows printed as notes.

.. figure:: modulator_tt.png

   v1, v2 and BIT at tt over 48 fast cycles from the start of the averaging window of the modulator bench (+0.3 V DC, extracted ks_integrator1). Plotted by ``python3 -m klover.plot`` from the tt record of the ci run.

Area
----

=============================================  ================================  ========================================
part                                           area                              source
=============================================  ================================  ========================================
ks_integrator1, drawn bounding box             32,700 um2                        ``ks_integrator1.area_um2``, ci
capacitor array of ks_integrator1, dummy ring  about 13,150 um2 (128 by 103 um)  ``make layout``, ``doc/notes/layout.rst``
ks_decimator, placed standard cells            14,408 um2 in 1419 cells          flow
ks_decimator core at 45% utilisation           about 32,000 um2                  flow
ks_bias, ks_integrator2, ks_comparator         not drawn
ks_clocks                                      not drawn
=============================================  ================================  ========================================

The macro has not been placed, so it has no measured area. As an estimate only, it will cover more than 0.065 mm2, which is the sum of the drawn integrator and the decimator's core before the undrawn blocks are added. The integrator exceeds the architecture's 10,000 to 12,500 um2 because it holds 12 pF in 48 units at a 12.8 um pitch with a ring of 32 dummies (``target_integrator1_area`` in ``signoff/pending``).

.. figure:: ks_integrator1_layout.png

   ks_integrator1 as drawn by ``make layout`` and plotted by ``make picture``.

Supply current and power
------------------------

The modulator's supply current covers the bias, both integrators, the comparator and the clock block while converting +0.3 V. The power is the current times VDD at the corner. The PD-high figure is that of the powerdown deck, with the clock running and CLK edges of 2 ns (0 to 100%); slower edges add the short-circuit current of the CLK input inverter, which conducts through every edge while PD is high. The reference pins and the decimator are not included, and the decimator's power was not simulated.

==========================  =========  =========  =========  ====================
figure (ci)                 tt         slow       fast       limit
==========================  =========  =========  =========  ====================
supply current, converting  17.0 uA    12.6 uA    23.2 uA    at most 60 uA at tt
power, converting           30.6 uW    20.4 uW    45.9 uW
supply current, PD high                           0.014 uA   at most 1 uA at fast
==========================  =========  =========  =========  ====================

Wake-up
-------

The wakeup bench holds PD high for 1 ms with CLK running and a zero input, releases it and runs for 1.2 ms. Both output common modes are strobed at the end of every P2, because switching ripple within a phase exceeds 10 mV. The final value is the mean of the last 16 strobes, and wake-up is the first strobe after which every strobe stays within 10 mV of it. During the 16 wake cycles the resets hold both outputs at VCM, and both common modes step when the resets open.

================================  ========  ========  ========
figure (wakeup, ci)               tt        slow      fast
================================  ========  ========  ========
integrator 1 output, wake-up      296.8 us  296.8 us  281.2 us
integrator 2 output, wake-up      281.2 us  281.2 us  281.2 us
integrator 1 output, final        0.8966 V  0.8958 V  0.8974 V
integrator 2 output, final        0.8944 V  0.8943 V  0.8926 V
================================  ========  ========  ========

.. figure:: wakeup_tt.png

   Output common modes of both integrators at the end of each P2 after PD falls, with the band of ±10 mV around each final value and the wake-up instant. Plotted by ``python3 -m klover.plot_wakeup`` from the tt record of the wakeup bench in the ci run.

Noise and SNDR budget
---------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise row is an estimate. The noise bench takes .noise of the extracted first integrator and computes three input-referred terms: switch kT/C over both phases of Cs1 and the DAC caps, OTA1's wideband noise sampled at the end of each integration, and OTA1's in-band noise. Both OTA terms are referred to the input by (Cs1 + 2 Cdac + C_top) / Cs1, the capacitance that the top-plate switches take on and off the summing node over Cs1. The noise deck measures it in both phases, and the referral bench confirms it with a DC source in series with one OTA1 input (``doc/notes/model.rst``).

==========================  ============  ============  ============
noise bench (ci)            tt            slow          fast
==========================  ============  ============  ============
switch kT/C                 22.76 uVrms   19.63 uVrms   26.58 uVrms
OTA1 sampled wideband       7.52 uVrms    6.79 uVrms    8.72 uVrms
OTA1 in band                9.49 uVrms    9.36 uVrms    9.36 uVrms
total                       25.78 uVrms   22.78 uVrms   29.50 uVrms
referral factor             2.118         2.104         2.135
C_top                       0.118 pF      0.118 pF      0.118 pF
==========================  ============  ============  ============

The model takes the same three terms, referred by the same factor, from its block benches as a sigma per slow sample and a fitted in-band density.

The SNDR budget (project row ``sndr_budget``) power-sums the ideal SQNR of the netlist's loop gain with the noise estimate of the corner. It stands beside the model's figure, which adds finite gain, settling, slew, clipping, shaped DAC mismatch, integrator 2 and the comparator offset.

======================================  =========  =========  =========
SNDR at -6 dBFS                         tt         slow       fast
======================================  =========  =========  =========
budget, estimate (ci)                   73.84 dB   74.20 dB   73.39 dB
model, 4 records (ci)                   73.63 dB   74.32 dB   73.24 dB
======================================  =========  =========  =========

Real-number model
-----------------

The model (``model/ks_modulator_model.sv``) runs in Icarus Verilog with one integrator equation per phase. Its parameters come from block benches at the corner: the unit capacitors and the .noise spectrum of the extracted first integrator, the loop decks for gain and unity-gain frequency, full-scale steps for slew and swing, a comparator ramp, and the clock block's cap assignment over a 40-bit pattern. The model bench's sndr_db is the power mean of 4 fixed-seed records of a -6 dBFS, 70 Hz sine over 128000 fast cycles, measured on pair means, with the DAC caps 0.54% apart (three sigma of the kit's MIM mismatch) and shaping on. At tt the records gave 73.59, 73.42, 73.68 and 73.82 dB (ci).

.. list-table:: Parameters extracted at tt (ci)
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Integrator 1
     - Integrator 2
   * - sampling cap
     - Cs1 0.99994 pF
     - Cs2 0.39988 pF
   * - DAC cap
     - 0.49997 pF each
     - Cdac2 0.19994 pF
   * - integrating cap
     - Cint1 2.4998 pF
     - Cint2 0.79976 pF
   * - summing-node parasitic
     - 0.861 pF
     - 0.258 pF
   * - OTA DC gain
     - 10,390 (80.3 dB)
     - 10,650 (80.5 dB)
   * - closed-loop time constant
     - 0.372 us
     - 0.319 us
   * - slew rate, differential
     - 0.485 V/us
     - 0.606 V/us
   * - output swing, differential
     - 1.645 V
     - 1.376 V
   * - noise
     - kT/C 182 uV and sampled OTA 60.2 uV per slow sample, 0.0886 uV/sqrt(Hz) in band with a flicker corner of 2040 Hz
     - 249 uV per fast sample

The comparator offset reads +0.05 mV at a resolution of 0.1 mV. The shaping table read from ks_clocks equals the rule (cap mask 6, next mask 150).

The runs below are too long for CI and use the fast corner's extracted set (model-runs). Each figure other than the long record is the power mean of 8 records of 128000 fast cycles. That set (``doc/model_parameters_fast.json``) was extracted before the OTA terms were referred by the switched capacitance, so its two OTA1 noise terms are about 1.4 times the present ones (97.1 against 69.8 uV of sampled noise per slow sample), and the runs have not been repeated.

=================================================  ===============
run                                                SNDR at -6 dBFS
=================================================  ===============
ideal loop                                         75.3 dB
fast set                                           73.1 dB
fast set, one record of 1024000 fast cycles        73.0 dB
=================================================  ===============

With the A-B pair at ±0.54%, shaping keeps the fast set at 73.1 and 73.2 dB. Without shaping it falls to 60.8 and 59.1 dB, and the ideal loop to 60.9 and 59.4 dB.

Each row below runs the ideal loop with one group of values of the fast set. The loss is the drop from the ideal loop, and the added noise is the noise power that the group adds, relative to the signal.

=========================  ==========  ========  ===============
non-ideality               SNDR alone  loss      added noise
=========================  ==========  ========  ===============
kT/C noise                 73.6 dB     1.70 dB   -78.5 dB
OTA 1 sampled noise        75.0 dB     0.25 dB   -87.5 dB
OTA 1 in-band noise        75.1 dB     0.22 dB   -88.0 dB
OTA 1 finite gain          75.4 dB     -0.11 dB  none measurable
OTA 1 settling and slew    75.3 dB     0.00 dB   none measurable
OTA 1 clipping             75.3 dB     0.00 dB   none measurable
DAC mismatch, shaped       75.3 dB     -0.04 dB  none measurable
integrator 2               75.3 dB     0.00 dB   -112.0 dB
comparator offset          75.3 dB     0.01 dB   -100.6 dB
=========================  ==========  ========  ===============

The added noise of every row, summed onto the ideal loop's own, predicts 73.36 dB, and the whole set gives 73.11 dB. The ideal loop itself stays below the 76 dB stretch row, and kT/C of the 1 pF sampling caps is by far the largest loss after it.

.. figure:: model_sndr_level.png

   SNDR against input level for the ideal loop and the fast corner's parameter set, power means of 4 records at each level (model-runs).

.. figure:: model_spectrum.png

   Pair-mean spectrum of one record of 1024000 fast cycles with the fast corner's parameter set, Blackman-Harris window (model-runs).

Agreement of model and transistors
----------------------------------

The agreement bench runs one transistor transient of 3.38 ms at each corner, in which the input steps between three windows of 32 slow cycles each, and the model with the same steps. Each bit mean is corrected by the change of u1 across its window.

==========  ===================  ===================  ===================
input       tt: transistors,     slow: transistors,   fast: transistors,
(ci-22)     model                model                model
==========  ===================  ===================  ===================
+0.3 V      0.74940, 0.75006     0.74951, 0.75006     0.74932, 0.75007
-0.25 V     0.29205, 0.29176     0.29203, 0.29176     0.29208, 0.29177
+0.01 V     0.50837, 0.50838     0.50839, 0.50837     0.50837, 0.50843
==========  ===================  ===================  ===================

``model_agreement`` is the largest difference at each corner: 0.00066 at tt, 0.00054 at slow and 0.00075 at fast (ci-22), against at most 0.01. The two latches of the mismatch shaping are gated NAND pairs with 34 fF on each state node; as kit latches the toggle once changed its held state at a comparator decision in this deck at slow (ci-21 run of 00874a2, 0.01536), see ``doc/notes/modulator_cpu.rst``.

A corrected mean follows from integrator 1's charge balance alone, so the bench also compares the loop's dynamics in the same windows, read where integrator 2 and the comparator sample them: the rms of v1 and the mean step of v2 (model over transistors, less one) and the mean of v2 (difference over the 0.6 V reference). ``model_dynamics`` takes the largest magnitude of the three and allows 0.11. With Cs2 halved, a 100 mV comparator offset or a 5 us OTA2 time constant the model gives at least 0.56, 0.150 and 0.188 against the correct model, and 0.57, 0.158 and 0.203 against the transistor records of commit 090b2cc, while the correct model stays within 0.076 over 20 seeds (``doc/notes/model.rst``).

==================================  ===================  ===================  ===================
agreement (ci-22)                   tt                   slow                 fast
==================================  ===================  ===================  ===================
rms of v1, transistors and model    146.3, 141.7 mV      142.7, 141.5 mV      147.7, 142.4 mV
mean step of v2                     115.5, 115.1 mV      113.7, 115.1 mV      116.1, 114.7 mV
mean of v2                          18.8, -2.9 mV        2.2, -3.6 mV         4.1, -0.1 mV
``dynamics_difference``             0.036                0.012                0.036
==================================  ===================  ===================  ===================

Decimator logic and flow
------------------------

The logic bench compiles the decimator and its self-checking testbench with Icarus around the model with its ideal default parameters. It found no failure and no unknown output bit after reset, and each of the 1066 words compared equals the exact sinc3 of its own pair means. On the -6 dBFS sine the SNDR of DATA is 81.52 dB, equal to that of the exact sinc3 of the same pair means, against 75.94 dB on the pair means at 32 kHz. The sinc3's droop removes shaped noise near 250 Hz, so DATA is compared with the exact sinc3 and not with the pair-mean figure.

The flow runs the kit's stock OpenROAD flow on sky130hd with OR_SEED = 7 and a 5% derate, and times the routed design at the kit's slowest view for setup (ss_n40C_1v28) and its fastest for hold (ff_n40C_1v95), each chosen from the delays of the decimator's own cells (``rtl/README.md``). In the ci run it reports no routing DRC or antenna violation, 7759.39 ns of setup slack at the slow view and 0.227 ns of hold slack at the fast view (1.381 ns at the slow one). Synthesis gives 1419 cells, placed as 14,408 um2 of cells at 45% utilisation. The flow took 5.7 minutes of wall time beside the other benches.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug. In the ci and ci-22 runs signoff's faults check caught all three of ``klover_sigma.toml`` and the one of ``ks_integrator1.toml``. The figures in the last column come from that check where it prints them, and otherwise from the hand-faults runs of the runs table, in which each patch was applied to a copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 24 38 18 20

   * - Patch
     - What it breaks
     - Caught by
     - Figure with the fault
   * - ``bias_startup_open``
     - The drain of the start-up injection device of ks_bias is left on a net of its own, so the beta multiplier cannot leave its zero-current state.
     - ``bias_startup``
     - no value at slow (ci); 190.5 us at tt and 171.6 us at fast (hand faults)
   * - ``toggle_xor_for_xnor``
     - The shaping toggle in ks_clocks takes an xor2 for the xnor2, so the A-B mismatch is no longer shaped.
     - ``sndr``
     - 59.88 dB at tt, 59.88 to 59.93 dB over the corners (ci); next mask 105 (hand faults)
   * - ``dac_unit_in_wrong_cap``
     - One p-side unit of DAC cap A is typed as cap B in the array map, so A keeps one unit and B gets three.
     - LVS of ``signoff/ks_integrator1.toml``
     - netgen finds cap A at 121.66 um2 and cap B at 364.98 um2 of MIM against 243.32 um2 each (hand faults)
   * - ``pairs_on_wrong_cycle_a_level``
     - ks_decimator pairs each cycle-B bit with the next cycle-A bit.
     - ``logic_bench``
     - 3189 failures (ci), SNDR of DATA 50.0 dB (hand faults)

Open items
----------

``signoff/pending`` lists every item that is not met or not built, each with its reason and figures, and ``.ci/run`` prints it. No binding row stands in it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Summary
   * - ``sndr_stretch``
     - The 76 dB stretch row is out of reach with the specification's loop and 1 pF sampling caps.
   * - ``target_ota1_swing``
     - OTA1's output range is 0.9 ± 0.25 V a side against the architecture's 0.35 to 1.25 V.
   * - ``target_modulator_cpu``, ``ci_two_cores``
     - The long decks exceed the architecture's 150 timepoints a converting cycle, and CI does not fit 120 minutes on two cores.
   * - ``target_integrator1_area``
     - The drawn ks_integrator1 is larger than the architecture's estimate.
   * - ``ks_integrator2_drawn``, ``ks_comparator_drawn``, ``ks_bias_drawn``
     - These blocks are not drawn yet, so their locked rows on extracted layouts have no configuration.
   * - ``layout_summing_node_pair``
     - The first integrator's summing nodes are routed unlike each other, and its capacitor map is not checked from the GDS.
   * - ``wakeup_release_on_clock_edge``, ``architecture_bench_table``
     - The wake-up deck releases PD on a clock edge, and the plan's bench table lacks the referral bench and the dynamics figure.
   * - ``drc_poly_contact_rules``
     - signoff's DRC does not hold poly contacts to licon.8 and licon.15; ``make layout-rules`` takes them from the kit's full deck. That deck's other rules are not judged.
