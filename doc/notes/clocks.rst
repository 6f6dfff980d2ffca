Clock block design notes
========================

ks_clocks is a netlist of sky130_fd_sc_hd cells with three RC delays of kit resistors and MIM caps. It squares CLK,
synchronises the release of PD, counts the 16 wake cycles, divides the clock into cycle A and cycle B, and makes the
non-overlapping phases, the comparator clock, the reference selects and the DAC mismatch shaping. Every state element
after the synchroniser is a latch whose gate is a phase window and whose input changes only while that latch is
closed.

Clock input
-----------

CLK drives one inv_1 and nothing else, and a second inv_1 gives the internal clock sub-nanosecond edges from a CLK edge
of up to 50 ns. No latch, flip-flop or phase gate sees CLK itself. ``doc/notes/clocks_slow_edges.rst`` describes the
failure that this avoids.

Power-down synchroniser
-----------------------

Two dfrtp flip-flops, reset by PD, give run two clock edges after PD falls. Their clock is the internal clock gated by
RST, so they stop once the wake count ends. RST falls while the clock is high, so the gated clock ends on a falling
edge and run holds until PD clears the flip-flops. While run is low, P1E and P2E are held off and every latch of the
counter and the flags is reset.

Fast phases
-----------

Each group (P1 and P2) has an early copy for the top-plate switches and a main pair (nmos and pmos gates) for the
transmission gates. An early copy starts only once the main nmos phase of the other group is low. Its main pair follows
it through an RC delay (three 36 kOhm res_high_po segments into a 5 um MIM cap) and an inv_2 that squares the ramp, and
an inv_4 gives the nmos phase. The one delay gives both the early lead, when the early copy falls, and the non-overlap,
when the other group's main pair turns on after it. A resistor and a MIM cap vary less over the corners than a gate
delay, so the figures stay a few nanoseconds at fast without growing beyond about 12 ns at slow. The datasheet gives
them at each corner on both load sets (rows clock_gap to slow_edge_assignment).

The integrator 1 phases are gates of the cycle flag and the P phases: S1 spans A,P1 to B,P1, I1 is B,P2, and S1E and
I1E are their early copies from P1E and P2E. They inherit the lead and the non-overlap of the P phases less one gate.
CMP rises once P2 is low, stays up through P1 and falls with it, so the comparator decides in the gap before P1.

Delayed P1
----------

p1_late rises 1.5 to 4 ns after P1 (a second RC of two segments into a 4 um MIM cap, and a nand2 with P1) and falls two
gates after P1. It opens the reference selects of both integrators, so every select rises after the comparator has had
the whole gap and P1 to decide, and it clocks the cycle flag once P1 is fully up. The integrator 2 selects fall two
gates and the cap selects four gates after P1, so an RC delay after the top-plate switch that they protect.

Cycle flags and wake counter
----------------------------

The cycle flag is a latch transparent on p1_late and the next-cycle flag a latch transparent on P2, so the pair is
clocked by one buffered phase pair whose windows are a few ns apart at every corner. CYCLE_A moves only once P1 is
fully up, so the hold terms from the flag to P1 at the start of B,P1 (S1 and the held cap select) cannot dip. The flags
reset to the state before a cycle B and toggle every cycle.

Three more latch pairs divide the flags by eight. The windows of each pair are states of the pair below and lie
microseconds apart. The last change can happen only in the release window, with the clock high and both P1 and P2 low,
so RST falls there, before the first cycle A, 16 cycles after the first clock edge that the synchroniser saw. RST holds
every switch phase that is derived from the flags (S1, S1B, S1E, I1, I1B, I1E, CMP, the cap windows, D2P and D2N) off
until then, while P1, P1E, P2 and P2E run through the wake count between nodes that the resets hold at one potential.

Mismatch shaping and DAC selects
--------------------------------

A toggle latch records which cap last took the +1 of an unequal pair. In A,P1 a latch transparent on P1 and the
next-cycle flag stores y[2k] xnor toggle, which names the cap of y[2k]. In B,P2 the toggle takes that value xnor
y[2k+1], which changes it only after an unequal pair. The select of the cap for y[2k] rises in A,P1 and is held
through A,P2 and B,P1 by the window p1_late or CYCLE_A, and the other cap's select rises in B,P1. Both fall at the end
of B,P1, after S1E, so both caps are bottom-plate sampled (see the integrator 1 notes).

Both shaping latches are gated NAND pairs: a set gate (nand3 of D and the gate terms), a clear gate fed by the set
gate, and two cross-coupled NAND gates whose outputs are the state. Each state node carries a 34 fF MIM cap, as the
comparator's outputs do. The toggle's set gate and its complement state gate also take RSTB, so reset names cap A.
From the set gate to first_on_a takes 0.8 ns at slow (clocks bench with the latch nodes saved), far inside the
microseconds between a latch's closing and the next change of its data.

Kit latches in long steps
-------------------------

ngspice estimates its step error from device charge with a floor of 1e-14 C (chgtol), more than the whole swing
charge of a kit cell's internal node, so such a node can change state inside one long step without the step being
rejected. With toggle flip-flops at reltol 1e-3 the shaping flop took its D input on 18 of 18 falling edges, and a
latch counter on a one-gate non-overlap pair miscounted. For this reason no toggle flip-flop is used, no latch input
changes near the edge on which that latch closes, and the latches of the flags and the counter sit on phase windows
that are nanoseconds apart. The same effect makes a straight 50 ns CLK ramp flip the synchroniser in simulation (see
the slow-edge note), which the slow-edge testbench avoids by building the ramp from short steps.

The shaping latches sit next to the comparator, whose decision is the hardest step of the cycle for the solver. As
kit latches (dlxbn_1 and dlrtp_1) they lost a held state within one step: the toggle at the default step control in
the agreement deck at slow as the comparator began its decision, first_on_a at trtol 20 in the modulator deck of an
earlier commit during a decision, and the toggle at trtol 20 in a 0.9 ms copy of the modulator deck, 6 ns after a
rising CLK edge. In the first two the select of the cap that held y[2k] turned in B,P1 and integrator 1 took 240 mV
too much. Their state nodes are now gate outputs with 34 fF each, 55 fC of swing, which the step control sees and
which a nand2_1 cannot move within a fraction of a ns. The runs behind this are in the modulator CPU notes.

Testbenches
-----------

The three clocks testbenches share one body (``benches/clocks_body.inc``): a comparator stand-in that sets Y after
P2 falls from a 16-bit pattern, the wake count, the cap assignment against ``tests/cases/clocks_pattern.txt`` and the
timing figures over the first 15 fast cycles after RST falls.

.. list-table::
   :header-rows: 1

   * - Testbench
     - CLK edges (0 to 100%)
     - Phase loads
   * - ``benches/clocks.sp``
     - 2 ns
     - modulator loads (``benches/clocks_loads.inc``)
   * - ``benches/clocks_heavy.sp``
     - 2 ns
     - 60 to 100 fF on every phase
   * - ``benches/clocks_slow_edges.sp``
     - 62.5 ns, 50 ns from 10 to 90%
     - modulator loads

The modulator loads are the wiring of the extracted ks_integrator1 on each net (every capacitor on the net, couplings
taken to ground) and one kit device of the summed gate width of every switch on the net in both integrators and the
comparator, its source and drain at the level that the switch passes. Integrator 2 and the comparator are not drawn,
so their wiring is the estimate inside ks_clocks.

Non-overlap is timed at half supply on both halves of each pair, which is earlier than the real threshold for every
switch that a main pair drives. An early lead is timed from the early copy falling to the threshold of a top-plate
nmos at VCMI to the first half of its pair leaving its rail by 10%, since the pair passes signals up to VREFP and starts
to release charge at once. The reference lag is timed from the same top-plate threshold to each select reaching its
own threshold. The testbench reads the three thresholds from diode-connected switches at 0.1 uA a square at that
corner: 0.84, 0.91 and 0.76 V for the top-plate nmos at 0.17 V (VCMI at -20 C, its lowest), 1.34, 1.46 and 1.23 V for
a reference nmos at VREFN, and 0.44, 0.28 and 0.63 V for a reference pmos at VREFP, at tt, slow and fast.
