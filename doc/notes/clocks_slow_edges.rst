Slow CLK edges
==============

Failure
-------

With 10 ns CLK edges (12.5 ns from 0 to 100%) in place of 2 ns, the clocks testbench of commit 576999a at tt never
released RST, so it printed no figure, and a modulator run showed CYCLE_A glitching every cycle. In that netlist CLK
drove the nor3 of P2E, the nand2 of P1E's clock, the comparator clock gate, the toggle window and the synchroniser
flip-flops directly. On a slow rising edge the pull-down of the P2E gate followed CLK, so P2E fell over several
nanoseconds. P2, two inverters behind it, had already switched early in that fall, so P1 and then p1_late rose while
P2E was still near half supply. The cycle latch (transparent on p1_late) and the next-cycle latch (transparent on P2E)
were then transparent together, and both flags changed within 4 ns in every cycle (cycle_b and next_a at 54.691 us,
P2E crossing half supply at 54.695 us). The wake counter, whose windows are states of the flags, never reached its
end.

Fix
---

CLK now drives one inverter, and a second one gives the internal clock sub-nanosecond edges, so no latch, flip-flop or
phase gate sees the slow edge. The flag pair is clocked by p1_late and P2, whose windows are kept a few nanoseconds
apart by the RC delays of the phase generator, so the two latches cannot be transparent together whatever the CLK
edge. ``benches/clocks_slow_edges.sp`` runs the clocks testbench with 50 ns edges (10 to 90%) at every corner and holds
the wake count and the cap assignment as project rows (slow_edge_wake_count, slow_edge_assignment).

Simulating slow edges
---------------------

A straight 62.5 ns ramp lets ngspice grow its step to about 4 ns along the ramp, because the ramp has no curvature and
the small internal nodes of kit cells carry too little charge for the step control. Inside such a step, as the input
inverter reached its threshold, the dfrtp flip-flops of the synchroniser changed state with their clock and data
steady, in a deck of the two flip-flops and the input gates alone. With a 0.2 ns maximum step they did not. The
slow-edge testbench therefore builds each ramp from 16 pulse sources in series, each rising by a sixteenth of the
supply in 3.9 ns, so that every 3.9 ns a new breakpoint starts a short step. A single PWL source with a repeat (r=0)
gave the same ramp, but flipped both flag latches at the start of one ramp in a tt run, so it is not used. Any deck
that drives the modulator with slow CLK edges needs the same treatment.
