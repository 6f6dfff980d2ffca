Clock block simulation time
===========================

The counts below are accepted timepoints after RST falls divided by the fast cycles from RST falling to the end of the
run (a converting cycle), read from ngspice's raw output of copies of the decks that signoff builds at tt, with every
node saved where transitions are counted. A transition is a crossing of half supply. The netlist of commit 576999a is
compared with that of commit 42cb544 on the same deck each time.

.. list-table::
   :header-rows: 1

   * - Deck
     - 576999a
     - 42cb544
   * - clocks testbench with 60 to 100 fF on every phase, timepoints a converting cycle
     - 291
     - 364
   * - same, transitions inside kit cells a converting cycle
     - 122
     - 98
   * - same, transitions of the RC delay nodes a converting cycle
     - 0
     - 32
   * - model_shaping.sp, accepted timepoints of the whole run
     - 16,234
     - 20,444
   * - modulator deck cut at 0.9 ms, timepoints a converting cycle
     - 279
     - 362

The transitions inside kit cells fell by a fifth. The synchroniser is no longer clocked after the wake count (12 a
cycle), and the inputs that switch every cycle sit at the output end of series stacks in P2E, I1B and I1E, so the
inner nodes of those stacks stay put (about 16 a cycle). The cycle flags still make 28 a cycle.

The timepoints rose all the same, because the non-overlap and the early leads of a few nanoseconds separate the events
of each clock edge in time. Before, the early copy, the main pair, the comparator clock and the selects switched within
about 5 ns of the edge and shared their short steps. Now each group follows an RC delay of 4 to 6 ns at tt, the
comparator regenerates between P2 falling and P1 rising, and each RC ramp and its tail take steps of their own. In the
modulator deck cut at 0.9 ms, 176 timepoints a cycle lie within 50 ns of the rising CLK edge and 137 of the falling
one, against 125 and 108 before.

Shorter delays buy little. Main delays of two segments into 4 um MIM caps, with a 3 um cap on the delayed P1, gave 346
timepoints a converting cycle in the same 0.9 ms deck, 4.5% fewer, for about a third less lead and non-overlap.
