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
