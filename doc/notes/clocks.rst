Clock block design notes
========================

The phases come from a non-overlap chain in which each early copy starts only once the last signal of the other
group (P1 or P2) is low, and each main phase follows its early copy through a single-pfet stage that gives the lead.
Every state element is a latch whose gate is a phase window and whose input changes only while that latch is
closed: the cycle flag pair, the wake counter and the three latches of the mismatch shaping. No edge-triggered cell
holds state except the two-stage PD synchroniser. The figures below come from the clocks bench
(``benches/clocks.sp``) unless a note names another deck.

Complement halves overlapped
----------------------------

An early netlist built the phases from a chain of delay taps, with one signal of each pair made by an inverter behind
the other (P1 behind P1B, P2B behind P2). The P1 pair therefore turned on with P1B, and the P2 pair turned off last
with P2B. A 32-cycle run of ks_clocks alone at tt, with the loads of the clocks bench, showed P1B falling 1.24 ns after
the start of the clock edge while P2B was still rising at 1.26 ns, so the pfet halves of the two transmission gates
conducted together. The phases now come from a non-overlap chain in which each early copy starts only once the last
signal of the other group (P1 or P2) is low, and gap_ns is taken from the last half of one pair to turn off to the
first half of the other to turn on.

S1 and I1 complements behind slow inverters
-------------------------------------------

With I1 made by an inverter driving 100 fF behind I1B, the same run at fast gave 0.54 ns between I1 turning off and
S1 turning on. I1B and S1B are gates of their own beside I1 and S1, and I1 follows P2B rather than P2, so it turns
off one stage earlier.

CMP fell with P2B
-----------------

CMP was first a nor3 of P2, P2E and RST, so it fell on the same P2E edge that pulls P2B down, and at fast it led P2B
by only 0.06 ns. CMP now falls one gate after P1 once the clock is low.

Cap selects raced the steering gate
-----------------------------------

The cap selects were first nor3 gates of the delayed P1, the bit and a steering XOR that moved after the cycle flag,
and at fast the XOR settled only 0.33 ns before the delayed P1 started. The data inputs of the selects now come from
latches that are transparent in A,P1 (first_on_a) and from the comparator, and the windows open on P1, so no data
input moves after its window opens except through the comparator.

DAC cap of cycle A charged while its top plate was held
-------------------------------------------------------

In the first cut the cap that took y[2k] was charged in A,P1 and its reference switch opened at the end of A,P1 while
S1E still held the shared top plate, so the switch's channel charge stayed in the sample (see the integrator 1
notes). The next netlist charged both caps in B,P1 from a held copy of y[2k], which the specification does not allow.
The select of the cap for y[2k] now rises in A,P1 and is held through A,P2 and B,P1 by the window P1 or CYCLE_A, and
the other cap's select rises in B,P1. Both fall one gate after P1 at the end of B,P1, after S1E. The clocks bench
times each cap on its own against S1E, so the held select counts in reference_lag_ns, and it fails a slow cycle in
which the held select dips below 0.9 VDD (or its pmos half rises above 0.1 VDD) between the middles of A,P1 and B,P1.

Delay of the integrator 2 selects too short at fast
---------------------------------------------------

With D2P and D2N as nor2 gates of the inverted P1 and the bit, delay_ns was 1.006 ns at fast against the 1 ns row.
They are nor3 gates (RST on the third input), whose three-high pull-up gives 1.15 ns at fast.

Toggle flops flipped at reltol 1e-3
-----------------------------------

With the configuration's options at reltol=1e-3, the first-cut netlist gave assignment_errors = 2 and a negative
reference_lag at tt, 7 errors at fast, and wake_cycles = 7 at slow. The shaping flop and the wake counter's flops are
toggles, so their D differs from Q at every non-capturing edge. ngspice accepted steps of 0.4 to 0.8 ns across those
edges (its error estimate scales with the current of the jump itself), and inside one step Newton settled on the
state in which the flop was transparent: the shaping flop took D on every falling clock edge. A dfrbp toggle clocked
through a nand2 and an inverter did the same on 18 of 18 falling edges at tt and 1e-3 and on none at 1e-4, and
dfrtn and dfrtp toggles, 30 to 100 fF on the clock nets and method=gear did not make it reliable. No logic race is
involved, since the flops are correct at 1e-4 and in the cell's timing. Every state element is now a latch whose
input changes only while it is closed, and the netlist holds no toggle flop.

Latch counter on its own two-phase clock
----------------------------------------

A Gray-code counter of latch pairs clocked from a one-gate non-overlap pair made from CLK miscounted at 1e-3 at all
three corners: with a gap of one gate delay, a single step held both gate edges. The counter and the cycle flags are
therefore latches on the phase chain, whose gaps last over a nanosecond between edges of 80 fF nodes. The phases run
from the end of power-down, through the 16 wake cycles, and RST holds every switch phase derived from them (S1, S1B,
S1E, I1, I1B, I1E, CMP, D2P, D2N and the cap windows) off until it falls. Integrator 2 and both common-mode
refreshes see P1, P1E, P2 and P2E switch between nodes that the resets hold at the same potential.

RST fell while P2 was still on
------------------------------

The first release window was the clock high with P1 low, which opens at the clock edge, before P2 falls. RST then
fell during the last wake P2 of a cycle B, so I1 could turn on for the rest of that phase, and the bench's counts of
P2 edges after RST were shifted by one. The window also needs P2 low.

Counter stage moved one cycle early
-----------------------------------

With the release window closing on p1_late, the same edge that moves the cycle flag and the first counter stage, the
second stage's master could see the window and the new first-stage state in one step. At fast, 1e-3 and 3 ns clock
edges the bench gave wake_cycles = 15. The window now closes on P1, a whole p1_late delay before the flags move.

Flag pair missed a toggle at slow
---------------------------------

At slow and 1e-3 the next-cycle flag, then transparent on P2, missed a toggle at one falling clock edge: in a 0.74 ns
step in which P2 rose from 0.13 to 1.04 V, Newton kept the next flag and flipped the closed cycle flag instead, and
the first cycle after RST came out as B. P2 and P1 are driven by inv_4, so their edges are short, and the next flag
is transparent on P2E, whose edge comes before P2's. With inv_2 on P1 and P2 the counter never released RST at fast
and 1e-3.

Remaining sensitivity at reltol 1e-3
------------------------------------

The netlist meets every clock row at tt, slow and fast at reltol 1e-4 and 1e-3, and at 1e-3 also with 1 ns and 3 ns
clock edges and with PD released 1.3 us later. The failures above show that at 1e-3 a kit latch can still end a long
step in the wrong state when its neighbours switch inside the step, so a deck that changes the clock edges or the
loads must check wake_cycles and assignment_errors again.
