Design review
=============

The plan was reviewed before circuit design, and the findings below were fixed in the architecture. Later findings from simulation and from a second reading of the plan are added at the end with the same columns. A row whose figure is not met names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - With the left plates shorted and floating during integration, nothing sets the summing-node common mode. After a power-down reset it follows the output to about 0.86 V and cuts off the PMOS pair at slow for milliseconds.
     - serious
     - Left plates of Cs1, the DAC caps, Cs2 and Cdac2 go to VCM during integration, and the resets tie the summing nodes to VCMI and the outputs to VCM.
     - ``modulator`` and ``wakeup`` print ``sum1_cm_error_mv`` and ``sum2_cm_error_mv`` (at most 50 mV from VCMI from 600 us after release) and the modulator prints ``sum1_cm_drift_mv`` and ``sum2_cm_drift_mv`` (at most 5 mV over the window), as project rows.
   * - F2
     - At VCMI = 0.4 V the PMOS pair needs 1.67 V against 1.52 V available at ss, 1.62 V, -20 C, so the tail is in triode.
     - serious
     - VCMI = 0.2 V.
     - ``headroom`` prints ``ota1_tail_margin_v`` and ``ota2_tail_margin_v`` at slow and fast, with the summing node at VCMI and VCMI ± 0.15 V (at least 0.1 V).
   * - F3
     - Mismatch of the two half-size DAC caps adds a white error. With the kit's MIM matching figure (2.8% over the square root of the area in um2) the A-B difference of the differential pair is d = 0.54% at three sigma, and the ideal loop then falls to about 61 dB without shaping.
     - serious
     - First-order two-element shaping: a toggle in ``ks_clocks`` gives the +1 of each unequal pair to the cap that did not take the last one.
     - ``clocks`` prints ``assignment_errors`` for a fixed bit pattern. ``dac_match`` prints the simulated spread of cap A against cap B (30 fixed seeds, ``dac_pair_mismatch``). ``make model-runs`` gives SNDR with shaping on and off at ±3 sigma (``doc/model_runs.rst``). The model bench reads the shaping table from ``ks_clocks`` at each corner, and the planted fault ``toggle_xor_for_xnor`` drops its SNDR to 59.5 dB at tt, below the ``sndr`` row.
   * - F4
     - At g = 0.5 the SQNR budget fails, and g = 1 overloads the inner loop.
     - serious
     - g chosen by the coefficient script under swing and stability bounds (see F11 and R1): g = 0.8.
     - ``make coefficients`` prints SQNR against level and the peak of a2 u1 / b2. The model bench prints ``sndr_db`` at every corner (``sndr``, at least 72 dB), and ``make model-runs`` runs each non-ideality alone and checks that the losses sum to the whole within 0.5 dB (``doc/model_runs.rst``).
   * - F5
     - A noise row built from .noise plus switch kT/C misses the sampled OTA thermal noise and reads about 34 uVrms where the truth is about 39 uVrms at fast.
     - serious
     - A three-term budget at fast, and long, low-gm folding and load devices in OTA1.
     - ``noise`` prints ``input_noise_uvrms`` with ``ktc_uvrms``, ``sampled_ota_uvrms`` and ``inband_ota_uvrms``. ``tests/test_noise.py`` holds the known-answer cases.
   * - F6
     - Bias start-up, the synchroniser and a slow CMFB preset together take 600 to 650 us.
     - serious
     - A 16-cycle wake counter holds the resets while the bias starts and the CMFB capacitors are preset. Both CMFBs refresh every fast cycle with a refresh capacitor at least a quarter of the main one.
     - ``wakeup`` after 1 ms of power-down, final taken as the mean of the last 16 strobes (``final_span_mv``).
   * - F7
     - A bitstream mean over K slow cycles carries the change of u1 across the window, so two identical converters can differ by 0.0105.
     - serious
     - Windows start on a cycle-A P1 edge and are counted in cycles. Agreement means are corrected by the change of u1.
     - ``tests/test_measure.py`` (corrected mean on the ideal loop and on an eight-bit cycle, both alignments and both orders). ``modulator`` prints ``shifted_mean_difference`` for the window moved by one slow cycle.
   * - F8
     - A 5.12 ms full-modulator transient costs far more CPU than planned, and a clock block of kit cells can dominate it.
     - serious
     - ``ks_clocks`` was timed alone over 32 cycles at tt before the benches were written (``doc/notes/clocks_cpu.rst``) and cut to 48 cells (476 transistors). The long decks set a maximum step of 1 us and use KLU with device bypass, and the mismatch run holds 3 samples.
     - ``.ci/run`` prints the CPU time of every ngspice run and the wall time of the whole run.
   * - F9
     - Transmission gates near 0.9 V are weak at slow, so a 0.5 pF cap settles to only 0.2% in one phase.
     - minor
     - Every switch is sized at slow.
     - ``switches`` prints ``ron_max_kohm`` for each switch type and ``tau_fraction`` (at most 1/15 at slow).
   * - F10
     - The capacitor area leaves out the dummy ring.
     - minor
     - The datasheet takes the area from the drawn bounding box.
     - The datasheet's area is ``ks_integrator1.area_um2`` as signoff prints it for the drawn cell (32,700 um2, against the estimate, ``target_integrator1_area``).
   * - F11
     - The coefficient script's bound of 0.85 on the peak of a2 u1 / b2 cannot hold with g near 0.75. The quantisation part of u1 makes the peak about 1.7 g at -6 dBFS, so the bound allows only g = 0.44 and about 69 dB of ideal SQNR, which fails the 72 dB row before any thermal noise.
     - serious
     - The swings that the bound protects are bounded directly: u1 within ±0.55 V at -6 dBFS and u2 within 80% of OTA2's ±0.7 V up to -3 dBFS. The second review of the plan took these bounds into the architecture, and the script now chooses g as set out under R1.
     - ``make coefficients`` prints every candidate against all four bounds and the chosen set.
   * - F12
     - The DAC cap charged in cycle A had its reference switch open at the end of A,P1 while the shared top plate was still held at VCMI, so that switch's charge landed in the sample and the cycle-B cap's did not. The 0.08 to 0.19% slot mismatch follows the time slot, not the cap, so the shaping toggle cannot remove it, and it is of the size that costs about 75 dB of SNDR.
     - serious
     - Both DAC caps are charged in B,P1 from a held copy of y[2k] and the live y[2k+1], and every reference select falls with P1, after the top-plate switches. The cap assignment of the toggle is unchanged.
     - ``clocks`` prints ``reference_lag_ns`` (reference switches off after the top-plate switch, at least 0.5 ns) and ``assignment_errors`` for the new timing.
   * - C1
     - Integrator 1 corrects only the mean of each bit pair, so the order within a pair is free and the raw bitstream is only first-order shaped: a sinc3 on raw BIT gives about 51 dB at -6 dBFS against 74.6 dB on pair means (``make coefficients``). Nothing told the decimator which bits form a pair.
     - serious
     - ``ks_clocks`` brings the cycle flag out as the pin CYCLE_A. The decimator must replace the two bits of each slow cycle by their mean ahead of the sinc3, and SNDR is measured on that same sequence.
     - The pin is in ``ks_modulator`` and the coefficient script prints both columns. ``ks_decimator`` averages the pairs that CYCLE_A marks. The ``logic`` bench holds the raw-bits cases (a pair pattern that must give DATA 0 whichever edge cycle A starts on) and a sine compared with the exact sinc3 of its pair means.
   * - C2
     - With +1/-1 bits an all-ones stream (positive full scale or a large electrode offset) sums to 128^3 = 2^21 after the sinc3 and wraps to negative full scale in a signed 22-bit word.
     - serious
     - DATA is two's complement with +1/-1 weighting, computed on 23 bits and saturated to 22.
     - The ``logic`` bench feeds all-ones and all-zeros streams and expects exactly 2^21 - 1 and -2^21. The planted fault ``pairs_on_wrong_cycle_a_level`` is caught by ``logic_bench``.
   * - R1
     - At fast the first cut's ideal SQNR on pair means (74.6 dB at g = 0.75) and its noise estimate (34.2 uVrms) sum to 72.2 dB, and single records scatter by about 0.8 dB, so the 72 dB row would hold only by chance.
     - serious
     - The coefficient script chooses g = 0.8 (Cint1 = 2.5 pF, Cs2 : Cdac2 : Cint2 = 4 : 2 : 8, 75.8 dB over four start states), now asking that SQNR at -3 dBFS stay within 1 dB of its -6 dBFS figure, which g = 0.889 misses (76.1 dB falling to 74.7 dB). OTA1's sampled noise is cut by 2 pF across its outputs, with its currents doubled to keep its settling (see the OTA 1 notes).
     - ``noise`` prints ``sndr_budget_db``, the ideal SQNR of the netlist's loop gain power-summed with the corner's noise estimate, as the project row ``sndr_budget`` (at least 73.0 dB at every corner). The model's ``sndr`` row now stands beside it.
   * - R2
     - OTA1's output branch carried 0.25 uA, the difference of a 1.25 uA sink and half a 2 uA tail mirrored from separate chains, about 25% at one sigma, so at -3 sigma the load could not source a large step.
     - serious
     - Each OTA takes one reference current, and its sinks are mirrored from a pmos feed of the same reference as the tail. OTA1's branch is a quarter of its tail (1 uA of 4 uA) and OTA2's a quarter of its own (0.125 uA of 0.5 uA).
     - ``headroom`` prints ``ota1_branch_ua`` and ``ota2_branch_ua``. Project rows ``ota1_branch_current`` and ``ota2_branch_current`` hold them at half their design values over 30 fixed seeds at fast.
   * - R3
     - The first review gave the DAC cap mismatch about four times too small, so a model run at that figure would show no difference between shaping on and off.
     - moderate
     - The F3 row gives d = 0.54% at three sigma. The kit's simulation model holds a smaller MIM mismatch (0.47% over the square root of the area in um2): 30 fixed seeds give 0.035% at one sigma for cap A against cap B, 0.10% at three sigma. The model must use the larger figure to show the shaping.
     - ``dac_match`` over 30 seeds (``dac_pair_mismatch``, at most 0.54% at three sigma). The model uses 0.54% for the ``sndr`` row and ``make model-runs`` shows it with shaping on and off.
   * - R4
     - On a slower machine the first cut's modulator runs took 1799 to 2134 CPU-s and the whole CI run 237 CPU-minutes, so on two cores CI would take about 119 of its 120 minutes before the extracted integrator arrived.
     - serious
     - Superseded by T5. The window opens after the wake counter (4.9 ms deck), and the clock block holds its state in latches and works at the default tolerance, but the comparator does not, and reltol = 5e-4 gave numerical drift near the summing-node row. The new deck takes 1.27 times the CPU per converting cycle of the old one (see the modulator simulation time notes). Listed as ``target_modulator_cpu``.
     - ``.ci/run`` prints the CPU time and accepted timepoints of every ngspice run and the whole run's CPU-minutes. The comparator deck prints ``default_tolerance_errors``.
   * - R5
     - Both DAC caps were charged in B,P1, so the specification's alternate fast cycles were not kept.
     - minor
     - The select of the cap that the toggle names for y[2k] rises in A,P1 and is held to the end of B,P1, and the other cap is charged in B,P1. Both reference switches open after S1E.
     - ``clocks`` rows ``reference_lag`` (each cap alone, the held select included) and ``dac_assignment`` (which now also fails a dip of the held select). ``slot_error`` with a reference copy, as the project row ``dac_slot_error`` (at most 0.02%).
   * - M1
     - On the ideal loop the SNDR of DATA over 1 to 250 Hz is 81.5 dB against 75.9 dB on the pair means at 32 kHz, because the sinc3's droop (11.8 dB at 250 Hz) removes most of the shaped noise near the band edge. A bench that asks DATA to lie within 1 dB of the pair-mean figure would fail a correct decimator.
     - minor
     - The ``logic`` bench compares DATA's SNDR with that of an exact floating-point sinc3 by 128 of the same record's pair means, within 1 dB, and prints the pair-mean figure beside it. A decimator that pairs the wrong bits gives about 49 dB there.
     - ``logic`` (``logic_bench``). With the droop undone over the band, DATA gives about 73.8 dB on the ideal loop, 2 dB under the pair means, which is the aliasing of the sinc3 at an output rate of twice the band edge.
   * - M2
     - A model that takes the shaping rule as given cannot see a clock block whose toggle is wired wrong, so no circuit fault of the shaping could move the model's figure.
     - serious
     - The model bench drives ``ks_clocks`` with a 40-bit pattern that takes every pair with the toggle on each cap, reads which cap takes each bit and how the toggle moves, and gives the model that table (cap mask and next-toggle mask).
     - ``model`` at every corner. The planted fault ``toggle_xor_for_xnor`` gives a next-toggle mask of 105 against 150 and 59.5 dB at tt.
   * - M3
     - The architecture's estimate of 0.035 mm2 for the whole macro leaves out the decimator, which the flow places as 1419 cells (14,408 um2 of cells at 45% utilisation, about 32,000 um2 of core).
     - minor
     - None in this release. The datasheet gives the decimator's area beside the drawn integrator's and says that the other analog blocks are not drawn.
     - ``flow`` (cell count and area in its log).
   * - T1
     - With 10 ns CLK edges the clocks bench finds no figure at tt: RST never falls, and in a modulator run CYCLE_A glitches for about 4 ns every cycle. CLK drove the phase gates directly, so on a slow edge the early phases fell slowly and both cycle-flag latches were transparent together.
     - serious
     - CLK drives one inverter and a second inverter squares the edge before any latch, flip-flop or phase gate sees it. The flag pair is clocked by the delayed P1 and by P2, which the RC delays keep a few ns apart, and the synchroniser is clocked only while RST is high.
     - ``clocks_slow_edges`` runs the clocks testbench with 50 ns edges (10 to 90%) at every corner: ``slow_edge_wake_count`` (exactly 16) and ``slow_edge_assignment`` (no error), as project rows.
   * - T2
     - The clocks bench put 60 to 100 fF on every phase, while the extracted ks_integrator1 and the switch gates give 22 to 68 fF. With those loads at fast the smallest non-overlap fell from 1.57 to 0.60 ns and the early lead from 0.73 to 0.53 ns, and timed at the switches' turn-off levels P1E and P2E led by only 0.08 to 0.10 ns.
     - serious
     - Each main phase pair follows its early copy through an RC delay of three res_high_po segments into a MIM cap, which sets both the early lead and the non-overlap to a few ns at every corner. The testbench loads each phase with the extracted integrator's wiring and the gate area of every switch on it, keeps the heavier loads as a second case, and times leads and reference lags at thresholds that it measures on the switch devices at each corner.
     - ``clocks`` (``clock_gap``, ``clock_early``, ``clock_delayed_p1``, ``reference_lag``, ``wake_count``, ``dac_assignment``) on the modulator's loads and ``clocks_heavy`` (``clock_gap_heavy_loads``, ``clock_early_heavy_loads``) at every corner.
   * - T3
     - OTA1's noise was referred to the input by (C_summing - Cint1) / Cs1, which counts the OTA's gates and the summing-node wiring (2.97 at fast on the extracted layout). Charge that stays on the summing node in both phases moves only a first difference of the noise into Cint1.
     - moderate, errs high
     - The noise bench and the model refer both OTA terms by (Cs1 + 2 Cdac + C_top) / Cs1, measured as the summing-node capacitance of the integration phase less that of the sampling phase (2.10 to 2.13).
     - ``referral`` puts a DC source in series with one OTA1 input of a copy of the extracted integrator and prints the measured over the computed factor (``noise_referral``, 0.95 to 1.05 at every corner). ``noise`` prints ``referral`` and ``top_parasitic_pf``, and ``tests/test_noise.py`` and ``tests/test_referral.py`` hold the known answers.
   * - T4
     - The agreement row compares corrected bit means, which any charge-conserving model reproduces: with Cs2 halved, a 100 mV comparator offset or a 5 us OTA2 time constant the model's means move by at most 5e-5. The model also ran the ideal DAC without a word when DAC mismatch or shaping was set at a rate ratio other than 2.
     - serious
     - The agreement bench also compares the rms of v1 and the mean step and mean of v2 at their sampling instants in the same windows. The model stops with a fatal error when DAC_MISMATCH or SHAPING is set with MR other than 2.
     - ``agreement`` prints ``dynamics_difference`` (``model_dynamics``, at most 0.11 at every corner). ``tests/test_agreement.py`` fails each of the three model errors against the correct model, and ``tests/test_model.py`` holds the stop at MR = 4.
   * - T5
     - A clean-clone .ci/run pinned to two cores took 81 of CI's 120 minutes. The modulator deck took 274 accepted timepoints per converting fast cycle, 235 of them within 50 ns of the CLK edges, trtol of 35 or more made the comparator decide wrongly at fast, and .ci/run added up ngspice's analysis time, which follows the wall clock.
     - serious
     - Not met. A 34 fF MIM load on each latch output of the comparator slows its regeneration enough that decisions hold up to trtol 150. With the former clock block trtol 20 kept every row (190.7 timepoints a cycle at tt), and 30 and 40 were rejected because held latches of the clock block lost their state. The clock block of T1 and T2 separates the events of each edge by a few ns, which costs timepoints, and at trtol 20 one of its held cap-select latches flipped during a comparator decision, so the long decks keep the default trtol with device bypass. Neither the budget of 150 timepoints a cycle (``target_modulator_cpu``) nor CI within 120 minutes on two cores (``ci_two_cores``) is met.
     - The modulator, agreement and wakeup decks print ``timepoints_per_cycle``. ``comparator`` checks decisions at trtol 40 and 80 (``comparator_step_control``), and the modulator bench checks every slow cycle's DAC step (``dac_steps``), which a flipped shaping latch fails. ``.ci/run`` prints each run's accepted timepoints and the CPU of the whole process tree, and the README gives the wall time of a clean-clone run pinned to two cores.
   * - T6
     - In the drawn ks_integrator1, sump and sumn run in different channels: the extracted tail couples 22.1 fF to sump and 14.2 fF to sumn, and RST 4.45 fF to sumn against 0.18 fF to sump. Swapping units of A and B without changing their counts passes DRC, LVS and extraction. The area is 32,700 um2 and OTA1 has no guard ring.
     - moderate
     - Not repaired in this release. It is listed as ``layout_summing_node_pair`` in ``signoff/pending`` and is taken with the drawing of the other blocks.
     - None yet.
   * - T7
     - In ks_ota2 the cascode bias sink XNE ran at a VDS of 60 mV against a vdsat of 84 mV at slow, because its diode XDE (two 0.42/16 in series) ran at 9.5 uA per square.
     - minor
     - XDE is one 1/16 device, the current density of OTA1's 4/16. vbp2 sits higher, so the pmos loads keep less VSD, and OTA2's DC gain in the model bench fell from 86.5 to 80.5 dB at tt, which integrator 2 can spare because its errors are shaped by the loop.
     - ``headroom`` prints the margin above vdsat of one unit of every group of both OTAs' bias branches, and ``ota1_bias_saturation`` and ``ota2_bias_saturation`` hold the smallest above zero at slow and fast. OTA1's XNE keeps only about 15 mV at slow, so it is the next device to watch when OTA1 is redrawn.
   * - T8
     - The switches bench timed the 1/0.15 gates on 0.3 pF while they drive Cs2 = 0.4 pF, and the minimum gates on 0.1 pF while integrator 1's drive its 0.25 pF refresh caps. With the bench's own worst Ron at slow, Ron C was 6.1% of the phase against the printed 2.45%.
     - minor
     - The bench uses the capacitors that each switch drives, and integrator 1's refresh gates (drawn) are 1/0.15 instead of 0.42/0.15.
     - ``switches`` (``switch_settling``, at most a fifteenth of the phase): 2.75% at slow, set by integrator 2's sampling gates on Cs2.
   * - T9
     - The flow timed hold at ff_100C_1v95, which is not the kit's fastest view for the decimator's cells, so its hold slack bounded nothing.
     - moderate
     - ``python3 -m klover.liberty_views`` ranks every view by the instance-weighted delays of the cells in the synthesised netlist. Hold is repaired and timed at the fastest on the lightest table entries, ff_n40C_1v95, and setup at the slowest, ss_n40C_1v28. The choice is recorded in ``rtl/README.md``.
     - ``flow`` (``flow_setup_slow``, ``flow_hold_fast`` and the other slack rows), ``tests/test_liberty_views.py``.
   * - T10
     - The README still said that some corners had no figure, beside a table that gave them. The pending reason of the stretch row blamed kT/C, while the ideal loop itself reaches at most 78.0 dB at -6 dBFS. Figures stood in up to seven files, and the design notes opened with superseded sizes.
     - minor
     - The datasheet's row table is written from the CI run's values by ``python3 -m klover.results_table``, and the README's table follows it. The notes describe today's circuits, and ``sndr_stretch`` gives the loop analysis.
     - Read through; no automatic check.
