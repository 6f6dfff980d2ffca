Integrator 1 design notes
=========================

DAC cap of cycle A is not bottom-plate sampled
----------------------------------------------

The cap that takes y[2k] is charged in A,P1, and its reference switch opens at the end of A,P1 while S1E still holds
the shared top plate at VCMI. The charge of that switch therefore lands in the sample, and the cap charged in cycle B
(whose switch opens after S1E) does not carry it. The error follows the time slot, not the cap, so the A/B toggle does
not shape it. A transient of ks_integrator1 alone on ideal phases with zero input and the bit pairs (+1,-1) and
(-1,+1) showed v1 moving by 0.62 mV per slow cycle at tt with 4/0.15 transmission gates as reference switches, a
mismatch between the two slots of 0.41%. Single minimum devices (an nfet to VREFN, a pfet to VREFP) cut it to the
values below, which are still of the order of the 0.126% that the design review gives as the three-sigma cap mismatch.

+--------+----------------------------+-----------------------------------------+
| corner | slot mismatch, phase table | slot mismatch, selects held to B,P1 end |
+========+============================+=========================================+
| tt     | 0.13%                      | 0.000%                                  |
+--------+----------------------------+-----------------------------------------+
| slow   | 0.082%                     | 0.000%                                  |
+--------+----------------------------+-----------------------------------------+
| fast   | 0.19%                      | 0.000%                                  |
+--------+----------------------------+-----------------------------------------+

The same run with the select of the cycle-A cap kept high until the end of B,P1 (the reference is driven again in B,P1
and the switch opens after S1E) shows no slot error at any corner. ks_clocks first charged both caps in B,P1, the
first from a held copy of y[2k], which kept the caps bottom-plate sampled but not on alternate fast cycles. It now
holds the select of the first cap from A,P1 to the end of B,P1, as the next section records. ks_integrator1 was not
changed for either.

Refresh switches too small for their caps
-----------------------------------------

With 0.42/0.15 gates between the outputs and the refresh caps, a transient with full DAC steps at tt gave an
integrator gain 0.14% high, and 1/0.15 gates bring it to 0.03%. The control-side gates between the 0.25 pF refresh
caps and cmc or CMREF were first minimum size as well. At slow a minimum transmission gate reaches 1.9 MOhm near
0.9 V, so Ron C was 0.48 us, 6.1% of the phase against the fifteenth that the switches are sized for, while the
switches bench timed it on 0.1 pF. Every refresh gate of integrator 1 is now 1/0.15, and the largest Ron C at slow is
that of integrator 2's sampling gates on Cs2 (0.4 pF), 2.75% of the phase (``switches``, ``switch_settling``).

Slot error with the held select
-------------------------------

The clock block now raises the select of the cap that takes y[2k] in A,P1 and holds it to the end of B,P1, and
charges the other cap in B,P1, so both reference switches open after S1E. The ``slot_error`` deck drives the extracted
ks_integrator1 on ideal phases with zero input, +1 always in the cycle-A slot and -1 in the cycle-B slot, the caps
swapping slots every slow cycle, and subtracts the drift of a second copy whose pattern cancels both a cap mismatch and
a slot error (the first copy of the extracted cell alone drifted by the cell's own 0.055 mV offset, which read as a
0.019% slot error at tt). The slot error is 0.00002% at tt, 0.0001% at slow and 0.0001% at fast (project row
``dac_slot_error``, at most 0.02%). The same deck with the cycle-A select falling at the end of A,P1 gave 1.6% at tt.
