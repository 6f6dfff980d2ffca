Modulator simulation time
=========================

The modulator deck (5.2 ms, 1 us maximum step, reltol = 1e-4 for the comparator) first ran with ngspice's default
sparse solver. At tt it took 1402 to 1634 CPU-seconds, about 23 to 27 minutes, against the 12 minutes that the
architecture budgets for a 5.12 ms run. A 450 us piece of the same deck took 115 s with the default solver, 95.5 s with
KLU and 64.5 s with KLU and device bypass, with the same count of time points and iterations in all three.

The whole tt run with KLU and device bypass took 859 CPU-seconds and gave the same bit mean (0.75) as the run without
them, with corrected means of 0.74997 and 0.75003. v1 agreed within 0.31 mV until the two bitstreams parted, 39 fast
cycles after power-down was released, as any two runs of a chaotic loop part on a numerical difference. The modulator
and wake-up decks now set ``.option klu bypass=1``. The noise command keeps the default solver, because KLU breaks
.noise. With these options the slow run took 1201 CPU-seconds and the fast run 1048, so the budget of 12 minutes is
still missed by 2 to 8 minutes a run. In the CI run of e4d1ec8, with less else running on the machine, the six modulator
runs took 622 to 706 CPU-seconds, just inside the budget.

CPU after the second review
---------------------------

The second review asked for half the CPU per converting fast cycle. The 4.9 ms deck of this design and the 5.2 ms
deck of commit e1dd74d were run side by side at tt on one machine, each with one ngspice thread and two other runs
beside them. The new deck took 999 CPU-s and 85,307 accepted timepoints, the old one 833 CPU-s. Over their
converting cycles (296 after RST falls against 314) that is 3.4 against 2.7 CPU-s a cycle, 1.27 times the old cost
rather than half of it. The timepoints a cycle hardly changed, and each timepoint costs more: the clock block grew
from 476 to 556 transistors and the extracted integrator adds its wiring capacitance (the schematic integrator took
5% less CPU on a 1.2 ms piece of the same deck). Three attempts were made.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Default tolerance (reltol = 1e-3) for every deck, with a comparator that decides right there
     - The clock block was rebuilt so that it works at 1e-3 (every clocks row met at both tolerances), and the
       modulator at 1e-3 took 272 CPU-s at tt, 3.7 times less. The comparator does not decide reliably at 1e-3 in
       its own bench with any size or clock drive tried (see the comparator notes), and the modulator's summing-node
       drift read 5.0 mV against 1.2 mV at 1e-4, so the figure would come from numerical error.
   * - Fewer gate stages in sequence at each clock edge
     - The latch-based clock block takes 291 accepted timepoints a converting cycle in the clocks bench against 311
       for the old netlist (tt, reltol = 1e-4), because the six loaded phase outputs alone cost 171 (see the clock
       block simulation time notes).
   * - reltol = 5e-4 for the modulator deck alone
     - 530, 628 and 554 CPU-s at tt, slow and fast, 1.9 times less, with every decision right and the same bit
       means, but the summing-node drift over the window read 3.5, 2.9 and 4.3 mV against about 1.2 mV at 1e-4,
       close to its 5 mV row through numerical error alone. The deck stays at 1e-4.

The averaging window now opens after the wake counter instead of at 620 us, which shortens the deck from 5.2 to
4.9 ms. The budget of the second review is not met and stands in signoff/pending (target_modulator_cpu).
