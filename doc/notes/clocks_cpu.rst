Clock block simulation time
===========================

The clock block was timed alone over 32 fast cycles at tt, with the loads of the clocks bench, one ngspice thread, a
1 us maximum step and rusage. The run holds PD high for 20 us, then counts the 16 wake cycles and converts for 16
cycles (520 us). The first run of the first netlist took 42.5 CPU-s with Y from a plain PWL source. The table repeats
both netlists with the comparator stand-in of the clocks bench. Repeated runs on this machine differ by up to about
15% in CPU time, while the counts are exact.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Cells
     - Transistors
     - reltol
     - Timepoints
     - Rejected
     - Iterations
     - CPU (s)
   * - first
     - 51
     - 468
     - 1e-3
     - 4332
     - 843
     - 25984
     - 36.9
   * - first
     - 51
     - 468
     - 1e-4
     - 15207
     - 4244
     - 69136
     - 108.2
   * - final
     - 44
     - 432
     - 1e-3
     - 3693
     - 662
     - 17524
     - 22.3
   * - final
     - 44
     - 432
     - 1e-4
     - 9052
     - 2303
     - 40216
     - 45.7

No node oscillates, and in power-down the step reaches the 1 us limit between clock edges. Every edge still costs
about 25 timepoints, because the step restarts near 0.1 ns at the breakpoints of the clock source and needs about 14
doublings to reach 1 us. A converting edge sets off a cascade of about 10 ns (lead, non-overlap, delayed P1 and the
edges into 60 to 100 fF), and the step stays between 0.05 and 0.2 ns across it. The count of timepoints follows the
number of gate stages that switch one after another, not their speed.

The first netlist took its taps from eight clkdlybuf4s50_1 cells in series with the clock. Each is four stages deep,
two of them long-channel with slow ramps. A 200 us run at default tolerance took 13.8 s with these cells and 3.5 s with
buf_1 in their place (1276 against 661 timepoints, 198 against 0 rejected). The final netlist takes its lead and
non-overlap from single gates into the switch loads and from feedback through the phase outputs, and keeps one delay
cell, for the delayed P1.

The configuration sets reltol=1e-4 for the comparator, which about doubles the cost of this block. A converting cycle
then takes about 320 timepoints and 2.2 CPU-s, so this block alone would take about 11 CPU-minutes of the 5.12 ms
modulator run at tt (an estimate from its 310 converting cycles), close to the whole 12-minute budget of that run. The options below were run on the final netlist at
reltol=1e-4, and the gap, lead and delay of the waveforms stayed within 0.005 ns. method=gear was slower at default
tolerance (6305 against 3309 timepoints on an intermediate netlist).

.. list-table::
   :header-rows: 1

   * - Added options
     - Timepoints
     - CPU (s)
   * - none
     - 9052
     - 45.7
   * - bypass=1
     - 9095
     - 39.1
   * - klu
     - 9051
     - 41.5
   * - klu bypass=1
     - 9070
     - 33.7
   * - trtol=10
     - 7840
     - 43.4
   * - klu bypass=1 trtol=10
     - 7803
     - 28.9
