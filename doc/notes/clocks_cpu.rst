Clock block simulation time
===========================

The clocks bench holds PD high for 20 us, counts the 16 wake cycles and converts for about 16 cycles (520 us), with
one ngspice thread, a 1 us maximum step and the loads of the integrators and the comparator. The counts below come
from copies of the deck that signoff builds at tt, with ``rusage all`` in place of ``rusage time`` and two added
lines that count the accepted timepoints after RST falls. A converting cycle is one period of the 15.6 fast cycles
between RST falling and the end of the run. Each pair of rows (the netlist of commit e1dd74d with its own bench, and
this netlist with the current bench) was run at the same time on this machine, and a second pair gave counts that
were the same and CPU times within 8%. Transistors are the devices of the kit netlists of every cell.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Cells
     - Transistors
     - reltol
     - Timepoints
     - Per converting cycle
     - Rejected
     - Iterations
     - CPU (s)
   * - e1dd74d
     - 48
     - 476
     - 1e-4
     - 6639
     - 311
     - 2288
     - 40134
     - 43.9
   * - this one
     - 63
     - 556
     - 1e-4
     - 8226
     - 291
     - 2881
     - 49019
     - 64.8
   * - e1dd74d
     - 48
     - 476
     - 1e-3
     - 2957
     - 130
     - 594
     - 16249
     - 17.4
   * - this one
     - 63
     - 556
     - 1e-3
     - 3522
     - 127
     - 904
     - 21751
     - 29.7

A converting cycle costs 6% fewer timepoints at 1e-4 and 2.5% fewer at 1e-3, and each iteration costs about 17% more
for the extra transistors. The whole bench costs 1.5 times as much CPU at 1e-4 and 1.7 times at 1e-3, because the
phases now run through the wake count (1728 against 3634 timepoints before RST falls, at 1e-4). The bench spends
half its run in wake; a 5.2 ms modulator run spends 16 of about 330 cycles there.

The netlist of commit e1dd74d fails the clock rows at 1e-3 at every corner (see the clock block notes), and this one
meets them, so the gain that this block offers is the move to the default tolerance: a converting cycle at 1e-3
costs 127 timepoints against 311 for the old netlist at 1e-4.

Floor of the bench
------------------

Two decks on the same tt header and clock source, over 20 cycles, show what no clock block can remove. An inverter
driving 60 fF from CLK costs 61 timepoints a cycle at 1e-3 and 80 at 1e-4. Each clock edge restarts the step at a
few picoseconds at the end of the 2 ns ramp and needs about 18 doublings and 7 steps of 1 us before the next edge.
The six phase outputs alone, with their 80 fF loads and the gates of this netlist, cost 86 and 171. Half the
timepoints of the old netlist (65 and 155) therefore lie below what the phase chain alone needs. A chain of ten
inverters costs about 3 timepoints a stage and edge at 1e-3 and 8 at 1e-4 when each drives 60 fF, about the same with
inv_4, and 0 and 2 unloaded, so the count follows the transitions of the loaded nodes, whatever their speed. Every
output of the block changes at least once a slow cycle with the same loads as before, which leaves little to cut.

Options on the first cut
------------------------

The options below were run on the netlist of commit e1dd74d at reltol=1e-4, and
the gap, lead and delay of the waveforms stayed within 0.005 ns. method=gear was slower at default tolerance (6305
against 3309 timepoints on an intermediate netlist).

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
