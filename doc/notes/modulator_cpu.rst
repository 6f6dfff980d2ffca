Modulator simulation time
=========================

The three long decks (modulator, agreement and wakeup) run with KLU and device bypass at the configuration's reltol
= 1e-4 and the default trtol of 7. The shaping deck of the block decks runs with KLU and device bypass as well. Their cost is budgeted as a count, because timepoints repeat exactly and CPU
seconds do not. Each deck counts the accepted transient timepoints after RST falls on its raw record, before
linearize, divides them by the fast cycles after RST falls and prints timepoints_per_cycle. The architecture's budget
of 150 for the modulator deck at tt is not met, and ``target_modulator_cpu`` in signoff/pending holds it.

Almost every timepoint of a cycle falls at the two CLK edges, where the clock block's cascades and the comparator's
decision switch. In a 0.6 ms piece of the modulator deck at trtol = 40 (with bypass), 116 of the 145 timepoints of a
cycle lay within 50 ns of an edge and about 10 were steps of the 1 us maximum, so a longer maximum step gains
little. trtol is the lever, and the clock block's latches set its limit.

CI schedule
-----------

signoff hands its runs to as many workers as it is given cores and starts them in the order of the rows. The
benches of the first locked rows (model, noise, modulator, wake-up, agreement) go first, and the three mismatch
samples of the modulator come after the agreement runs. With one worker a core the nine long runs (six modulator,
three agreement) did not start in one wave. In the ci-22 run the third sample started at 3006 s, when the first
agreement run ended, and the spec check ended with it at 6320 s. The fault check gives each of the three faults a
third of the cores, so the toggle fault ran the model bench at its three corners two at a time (1131 s).

``make signoff`` therefore gives signoff one core more than ``nproc`` reports. The extra worker lets the last
samples start as soon as the wake-up runs end, and each fault gets three cores on eight. No deck, option or row
changed. A long run now shares the cores for part of its time, so the modulator and agreement time-outs are 150
minutes. The ci-23 run gave the same values.csv as ci-22, line for line.

.. list-table::
   :header-rows: 1

   * - Figure
     - ci-22 (b9de9d6, ``-j 8``)
     - ci-23 (835d9ed, ``-j 9``)
   * - start of the last modulator sample
     - 3006 s
     - 1405 s
   * - spec check
     - 6320 s
     - 5869 s
   * - fault check
     - 1131 s
     - 415 s
   * - whole run, wall time
     - 7559 s
     - 6406 s
   * - whole run, process-tree CPU
     - 640.5 CPU-minutes
     - 751.7 CPU-minutes
   * - modulator at the three corners, wall time of each run
     - 3206 to 3449 s
     - 4598 to 4826 s
   * - shaping deck of the toggle fault, analysis time at each corner
     - 401 to 431 s
     - 240 to 263 s

Both runs were on the same eight-core 2.0 GHz machine, with the same decks and accepted timepoints. The CPU that
they took still moved between them in both directions, as the last two rows show, so the machine's speed changed by
more than the schedule gained. In one test a ninth run did not make the others slower. A 0.2 ms piece of the modulator deck at tt
(signoff's run.sp of ci-22 with the stop time changed, user time of each ngspice) took 84 CPU-s alone, then 109 to
121 CPU-s in each of eight copies side by side, 114 to 119 CPU-s in each of nine, and 115 CPU-s alone again, all within
nine minutes. No schedule ends CI before its CPU is spread over the cores. The whole ci-23 run
took 45,100 CPU-s, which is over six hours on two cores (``ci_two_cores`` in signoff/pending).

Clock block with RC-timed phases
--------------------------------

The clock block that squares CLK and times its leads and non-overlap with RC delays (see the clock notes) separates
the events of each edge by a few ns, which no longer share short steps. At the earlier options a 0.9 ms copy of the
modulator deck took 362 timepoints a converting cycle against 279 with the clock block before it, and the whole deck
at tt 359 (110,882 accepted, ``signoff sim`` of 42cb544). At trtol = 20 without bypass the whole deck at tt took 225
a converting cycle, but the cap-select latch first_on_a (a dlxbn_1 with its gate high and its data unchanged) fell
from 1.8 V to 0.3 V within one 0.33 ns step at 687.512 us, as the comparator began its decision, so cap A took -1
where it held +1 and dac_step_spread_mv read 240 mV (``signoff sim`` of e04cffa merged with the step-control
branch, the failing slow cycle found again in a 0.69 ms copy of the deck with the clock block's latch nodes saved).
The fast corner of the same tree met every row at trtol = 20 (219 a cycle, 4.4 mV). The long decks are therefore
back at the default trtol with bypass, the options under which the clock block of 42cb544 met every modulator row at
tt with a DAC-step spread of 3.8 mV.

Counts
------

The signoff runs below are ``taskset -c 4,5 signoff sim signoff/klover_sigma.toml BENCH --corner tt --samples 0 -j
1`` on a machine shared with three other workers, with CPU taken by /usr/bin/time over the whole process tree. The
earlier options are those of commit 97af1dd (first comparator, ``.option klu bypass=1``, default trtol of 7). The
agreement bench's CPU covers its block decks and the model as well as its transistor deck.

.. list-table::
   :header-rows: 1

   * - Deck at tt
     - Options
     - Commit
     - Per converting cycle
     - Accepted
     - CPU-s
   * - modulator
     - klu bypass=1
     - 97af1dd
     - 276.3
     - 85,307
     - 1130
   * - modulator
     - klu trtol=20
     - 6ae9616
     - 190.7
     - 58,774
     - 1019
   * - modulator
     - klu trtol=30
     - e01758a
     - 162.7
     - 50,177
     - 827
   * - modulator
     - klu trtol=40
     - ef5537a
     - 145.7
     - 44,970
     - 802
   * - agreement
     - klu bypass=1
     - 97af1dd
     - 280.8
     - 59,255
     - 917
   * - agreement
     - klu trtol=20
     - 6ae9616
     - 196.4
     - 41,304
     - 906
   * - agreement
     - klu trtol=40
     - c93b1fa
     - 149.8
     - 31,561
     - 746
   * - wakeup
     - klu bypass=1
     - 97af1dd
     - 293.7
     - 25,835
     - 269
   * - wakeup
     - klu trtol=20
     - 6ae9616
     - 208.1
     - 18,622
     - 339
   * - wakeup
     - klu trtol=40
     - c93b1fa
     - 158.5
     - 14,631
     - 222

Without bypass each timepoint costs about 1.2 times the CPU (313 against 259 CPU-s for the same count in the 1.2 ms
pieces below), which takes back most of the gain at trtol = 20: the modulator run takes 10% less CPU, and the
wakeup run, whose millisecond of power-down the count leaves out, takes 26% more. Every row of the modulator and
wakeup benches was met at tt at trtol = 20, 30 and 40. The wakeup deck releases PD on a rising CLK edge (both at
1 ms), so the synchroniser's first stage decides a race there: RST fell at 1.2500 ms at trtol = 20 and at 1.2656 ms
with the earlier options and at trtol = 40.

Step control
------------

The first comparator's regeneration flipped decisions at trtol = 35 and above in its own bench at fast, and the
loads on its latch outputs now hold every decision to trtol = 150 (see the comparator notes). The limit moved to the
clock block, whose kit latches lost a held state in one long step:

* Modulator deck at tt, trtol = 40 with bypass, 1.2 ms: at 546.9 us the shaping toggle (a dlrtp_1 with its gate low
  and its data unchanged) fell within one 0.37 ns step, so the cap that held y[2k] = +1 was charged to -1.
* The same at trtol = 40 without bypass but with xmu = 0.3 (damped trapezoidal steps): the same wrong cap in the
  slow cycle of 531.3 us and another at 1125.0 us.
* Modulator bench at fast, trtol = 40 without bypass (signoff sim of c93b1fa): RST rose again at 453.1 us and every
  312.5 us after it, so the wake counter had lost its state, and the post script found 15 falls of RST.
* Shaping deck at tt, trtol = 30 without bypass (the agreement bench of e01758a): the record never showed the pair
  (toggle 0, -1 first, +1 second) that the bit pattern visits, and blocks.py stopped.

The bit stream shows none of the first two. The modulator bench therefore prints dac_step_spread_mv, the spread over
the slow cycles after the wake-up of integrator 1's step less the DAC caps' share from the two bits of the cycle
(project row ``dac_steps``, at most 60 mV). It reads 3.7 mV on a sound run at tt and 244 mV on the first failure.

With the clock block before the RC-timed one, trtol = 20 was the largest setting tried at which no latch failed in any deck. At fast the whole modulator deck at
trtol = 20 and at trtol = 30 gave the same 296 bits after RST, v2 within 2.0 mV and v1 within 42 uV at every strobe,
and every row of the bench was met in both (ngspice on the deck that signoff filled in for c93b1fa, option line
changed, then ``python3 -m klover.measure modulator FOLDER``). At tt, where the first decision after RST is taken at
v2 = 0 from the reset and so falls either way, the whole decks at trtol = 20 and 40 differ in 6 of 296 bits from
that decision on, with v1 within 0.14 mV and the same bit mean.

Device bypass is off because it moves the loop. The same 1.2 ms deck at the default trtol with and without bypass
drifted apart by 5 mV in v2 over 37 fast cycles, until a decision that the run with bypass took at v2 = +0.33 mV went
the other way. Without bypass, trtol = 40 and the default trtol gave the same bits over the whole 1.2 ms, with v2
within 0.83 mV and v1 within 13 uV, so trtol = 20 lies between two runs that agree bit for bit. Against the earlier
options the bits part at the first decision after RST, which both runs take at v2 = 0 from the reset, and again at
859 us, where the run with bypass had moved v2 by 5 mV. The summing-node drifts at tt read 0.23 and 0.13
mV without bypass against 1.23 and 0.92 mV with it.

The 1.2 ms pieces of the modulator deck at tt, each with the loaded comparator (ngspice on signoff's run.sp with only
the options and stop time changed, CPU of the ngspice process):

.. list-table::
   :header-rows: 1

   * - Options
     - Per converting cycle
     - CPU-s
     - Result
   * - klu bypass=1 (earlier)
     - 293.9
     - 259
     - reference of the earlier options
   * - klu bypass=1 trtol=20
     - 191.1
     - 171
     - bits part from the earlier options at the tie after RST and at 859 us, DAC steps sound
   * - klu bypass=1 trtol=30
     - 163.3
     - 161
     - bits part at 859 us, DAC steps sound
   * - klu bypass=1 trtol=40
     - 143.4
     - 123
     - a cap took the wrong bit in the slow cycle of 531.3 us
   * - klu
     - 293.5
     - 313
     - reference without bypass; parts from the earlier options as trtol=40 does
   * - klu trtol=40
     - 146.0
     - 157
     - every bit equal to klu over 1.2 ms, DAC steps sound
   * - klu trtol=40 xmu=0.3
     - 143.5
     - 188
     - wrong caps at 531.3 and 1125.0 us

Reaching 150 at tt needs trtol near 40, so it waits for a clock block whose latches hold their state at that step
control, as the comparator's decisions now do. The counts and results above were taken with the clock block before
the RC-timed one.

Earlier attempts
----------------

The default reltol of 1e-3 took 3.7 times less CPU, but the summing-node drift read 5.0 mV against 1.2 mV at 1e-4,
and reltol = 5e-4 gave 3.5, 2.9 and 4.3 mV at tt, slow and fast. Both make a row's figure from numerical error and
are ruled out. A clock block with fewer gate stages in sequence at each edge took 291 timepoints a converting cycle
in the clocks bench against 311 (tt, reltol = 1e-4), because its six loaded phase outputs alone cost 171 (see the
clock block simulation time notes).

Block decks
-----------

The model and agreement benches run the block decks of klover/blocks.py at each corner before anything else. Their
accepted timepoints at tt, from the command logs of the agreement runs of 97af1dd and 6ae9616:

.. list-table::
   :header-rows: 1

   * - Deck
     - Earlier
     - Now
     - Change
   * - model_int1
     - 21,445
     - 21,445
     - none
   * - model_int2
     - 13,053
     - 13,053
     - none
   * - model_comparator
     - 9,902
     - 5,240
     - 1 us maximum step in place of 100 ns
   * - model_shaping
     - 16,234
     - 16,234
     - none
   * - total
     - 60,634
     - 55,972
     -

The parameter set in parameters.json is the same to the six digits that the model bench prints, except the
comparator offset, which moved from -0.05 to +0.05 mV with the comparator's loads. On the first comparator the
comparator ramp gave -0.05 mV at both maximum steps, and the loaded one gives +0.05 mV at both. The shaping deck at
the long decks' trtol = 40 took 8,439 timepoints with the same masks (6 and 150), but at 30 it lost a latch state
(see above), so it keeps the configuration's step control. It now runs with KLU and device bypass, which gave the same masks
at tt in 330 against 563 CPU-s side by side (ngspice on the deck that the agreement bench filled in for 2d9c749), and
the same model SNDR as the ci run at slow and fast (74.32 and 73.245 dB, ``signoff sim`` of the model bench). The two
integrator decks hold a 20 ns maximum step for the
slope of a slewing output: trtol = 40 saved only 979 of the 21,445 timepoints of model_int1 and moved the slew rate
from 0.485115 to 0.485675 V/us, so they keep their options too.

Step control on 2d9c749
-----------------------

On an eight-core 2.0 GHz machine a ``signoff sim`` of the modulator bench at tt did not finish
within the bench's 40-minute time-out, and the CI run of 2d9c749 ended SIGNOFF FAIL on spec after 6002 s. The
settings below were tried on 0.9 ms pieces of the modulator deck at tt (signoff's run.sp, stop time and saves
changed), run side by side in two batches of six, CPU from /usr/bin/time. CPU is given as a ratio to the reference
of the same batch (576 and 642 CPU-s). The result compares the bits, v1 and v2 at one CLK edge of every fast cycle with the reference.

.. list-table::
   :header-rows: 1

   * - Options (all with klu bypass=1)
     - Per converting cycle
     - Iterations
     - CPU ratio
     - Result
   * - default (reference)
     - 364.7
     - 122,577
     - 1
     - DAC-step spread 0.13 mV
   * - trtol=20
     - 229.1
     - 88,312
     - 0.71
     - the wake count ran on: RST fell at 453.1 us against 281.3 us
   * - method=gear
     - 517.8
     - 156,083
     - 1.33
     - same bits
   * - method=gear trtol=20
     - 352.4
     - 122,495
     - 0.98
     - same bits
   * - method=gear trtol=40
     - 262.7
     - 103,171
     - 0.79
     - two bits part from the first decision after RST, taken at v2 = 0
   * - chgtol=1e-15 trtol=20
     - 459.9
     - 144,648
     - 1.17
     - two bits part from the first decision after RST
   * - chgtol=1e-16 trtol=40
     - 465.7
     - 133,598
     - 1.10
     - same bits
   * - chgtol=1e-15 trtol=40
     - 273.6
     - 94,676
     - 0.77
     - same bits, v1 within 0.41 mV and v2 within 4.2 mV, DAC-step spread 0.10 mV

The default charge tolerance of 1e-14 C is more than the whole charge of a kit latch's internal node, so the step
control does not look at those nodes; at 1e-15 C it does, and the 0.9 ms piece kept every latch at trtol = 40. The
whole modulator bench at fast with chgtol = 1e-15 and trtol = 40 (``signoff sim`` of 2d9c749 with that option line)
lost the wake count: RST never fell in 4.9 ms (47,625 accepted timepoints). The runs at tt, slow and the three
mismatch samples were stopped before they ended. The modulator deck therefore keeps the default step control.

The whole agreement and wake-up benches at tt at reltol = 1e-3 (``signoff sim``, option line of the deck changed)
missed their rows: mean_difference 0.0155 against 0.01, model_dynamics 0.159 against 0.11, and wake_final_span
2.22 mV against 2 mV, where reltol = 1e-4 gives 1.08 mV. The wake-up deck took 125 timepoints a converting cycle
against 376.

The time-outs of the modulator, agreement and wake-up benches are now 90, 90 and 45 minutes. They are not budgets:
the budget stays the count of timepoints.

Shaping latches at a comparator decision
----------------------------------------

Failure: the clean-clone ci-21 run of 00874a2 missed mean_difference at slow, 0.01536 against 0.01. In one slow
cycle of the window at -0.25 V integrator 1 stepped 240 mV more than its bits give. That run's agreement deck, rerun
alone with signoff's start-up file (``SPICE_USERINIT_DIR`` on its ``.spiceinit``, which sets ``ngbehavior=hsa``),
gave the same 77,570 accepted timepoints and the same error, with the clock block's nodes saved. At 2234.395 us, as
the comparator began its cycle-B decision and 1.5 ns before Y moved, the shaping toggle (then a dlrtp_1, its gate
held low by CYCLE_A since A,P1 and its D unchanged) fell from 1.62 V to 0.12 V within one 0.45 ns step. first_bit
followed, and the select of the cap that held y[2k] turned from -1 to +1 inside B,P1.

Cause: the kit latch holds its state on internal nodes of a few fF. Their whole swing charge is below ngspice's
charge tolerance of 1e-14 C, so the step control does not see them turn, and in the comparator's decision the solver
settled the held latch in its other state.

Fix (circuits/ks_clocks.sp): both shaping latches are gated NAND pairs whose state nodes are gate outputs with a
34 fF MIM cap each (see the clock notes). The clean-clone ci-22 run of b9de9d6 gives mean_difference 0.00054 at slow.

Side by side on 0.9 ms copies of the modulator deck at tt (the ci-21 run's deck with its clock block swapped, run
with signoff's start-up file, one thread each), a change of a shaping latch after RST falls is counted as held when
no sample within 2 ns of it has the latch's gate open (toggle_gate high for the toggle; for first_on_a, P1 high in a
pulse that ends with CYCLE_A high) with its data (first_on_a xnor Y for the toggle, Y xnor toggle for first_on_a)
equal to the new value:

.. list-table::
   :header-rows: 1

   * - Options
     - Shaping latches
     - Accepted
     - CPU-s
     - Latch changes
     - Held changes
     - CYCLE_A changes away from p1_late
   * - klu trtol=20
     - kit dlxbn_1 and dlrtp_1
     - 12,227
     - 613
     - 21
     - 1 (toggle at 484.381 us, 6 ns after a rising CLK edge and 4.6 ns after its gate closed)
     - 0
   * - klu trtol=20
     - NAND pairs with 34 fF
     - 12,390
     - 613
     - 21
     - 0
     - 0
   * - klu bypass=1 trtol=40
     - kit dlxbn_1 and dlrtp_1
     - 8,383
     - 319
     - 19
     - 3 (first_on_a, each in the step in which P1 fell)
     - 7
   * - klu bypass=1 trtol=40
     - NAND pairs with 34 fF
     - 8,378
     - 323
     - 18
     - 0
     - 4

At trtol = 40 both clock blocks let CYCLE_A, the output of a kit latch (dlrbp_1), change in the step in which P1
fell, 7.8 us after the p1_late edge at which it belongs, so that setting fails in the cycle flags whatever the
shaping latches are, and its held-change counts are not a comparison of the two latch designs. In both trtol = 20
runs RST fell at 265.6 us, one fast cycle before the 281.3 us of the trtol = 40 runs and of the default step
control; that was not traced to a cell. The synchroniser, the wake counter and the cycle flags are still kit cells,
and the long decks keep the default trtol.
