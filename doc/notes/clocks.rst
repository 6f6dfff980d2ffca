Clock block design notes
========================

Complement halves overlapped
----------------------------

An early netlist built the phases from a chain of delay taps, with one signal of each pair made by an inverter behind
the other (P1 behind P1B, P2B behind P2). The P1 pair therefore turned on with P1B, and the P2 pair turned off last
with P2B. A 32-cycle run of ks_clocks alone at tt, with the loads of the clocks bench, showed P1B falling 1.24 ns after
the start of the clock edge while P2B was still rising at 1.26 ns, so the pfet halves of the two transmission gates
conducted together. The phases now come from a non-overlap latch in which each early copy starts only once the last
signal of the other group (P1 or P2) is low, and gap_ns is taken from the last half of one pair to turn off to the
first half of the other to turn on.

S1 and I1 complements behind slow inverters
-------------------------------------------

With I1 made by an inverter driving 100 fF behind I1B, the same run at fast gave 0.54 ns between I1 turning off and
S1 turning on. I1B and S1B are now gates of their own beside I1 and S1, and I1 follows P2B rather than P2, so it turns
off one stage earlier. The smallest S1 and I1 gap at fast is 1.65 ns.

CMP fell with P2B
-----------------

CMP was first a nor3 of P2, P2E and RST, so it fell on the same P2E edge that pulls P2B down, and at fast it led P2B
by only 0.06 ns. CMP now falls one gate after P1 once the clock is low, 1.19 ns before P2B at fast.

Cap selects raced the steering gate
-----------------------------------

The cap selects were first nor3 gates of the delayed P1, the bit and the steering XOR. The XOR moves after the cycle
flag, which is clocked by P1, and at fast it settled only 0.33 ns before the delayed P1 started. The selects are now
gated behind D2P, D2PB and D2NB, and the XOR settles at least 0.76 ns before any select can rise at fast.

DAC cap of cycle A charged while its top plate was held
-------------------------------------------------------

The cap that took y[2k] was charged in A,P1, and its reference switch opened at the end of A,P1 while S1E still held
the shared top plate, so the switch's channel charge stayed in the sample (see the integrator 1 notes). Both caps are
now charged in B,P1: a flop clocked with the shaping flop holds y[2k] through cycle B, and two muxes steered by the
shaping flop give each cap its bit. The reference selects come from a nand of P1 and the delayed P1, so they fall one
gate after P1 and after S1E. The clocks bench prints reference_lag_ns, the smallest time from a top-plate switch
turning off to a reference switch turning off, taken at levels that make it a lower bound: 1.79 ns at tt, 3.31 ns
at slow and 1.24 ns at fast.
