Modulator simulation time
=========================

The three long decks (modulator, agreement and wakeup) run with KLU and trtol = 40, without device bypass, at the
configuration's reltol = 1e-4. Their cost is budgeted as a count, because timepoints repeat exactly and CPU seconds
do not. Each deck counts the accepted transient timepoints after RST falls on its raw record, before linearize,
divides them by the fast cycles after RST falls and prints timepoints_per_cycle. The project row
``modulator_timepoints`` holds the modulator deck at tt to 150.

Almost every timepoint of a cycle falls at the two CLK edges, where the clock block's cascades and the comparator's
decision switch. In a 0.6 ms piece of the modulator deck at trtol = 40 (with bypass), 116 of the 145 timepoints of a
cycle lay within 50 ns of an edge and about 10 were steps of the 1 us maximum, so a longer maximum step gains
little.

Counts
------

Each run below is ``taskset -c 4,5 signoff sim signoff/klover_sigma.toml BENCH --corner tt --samples 0 -j 1`` on a
machine shared with three other workers, with CPU taken by /usr/bin/time over the whole process tree. The earlier
options are those of commit 97af1dd (first comparator, ``.option klu bypass=1``, default trtol). The new ones are
those of commit c93b1fa (loaded comparator, ``.option klu trtol=40``). The agreement bench's CPU covers its block
decks and the model as well as its transistor deck.

.. list-table::
   :header-rows: 1

   * - Deck
     - Per converting cycle, earlier
     - Per converting cycle, now
     - Accepted, earlier
     - Accepted, now
     - CPU-s, earlier
     - CPU-s, now
   * - modulator
     - 276.3
     - 145.7
     - 85,307
     - 44,970
     - 1130
     - 802
   * - agreement
     - 280.8
     - 149.8
     - 59,255
     - 31,561
     - 917
     - 746
   * - wakeup
     - 293.7
     - 158.5
     - 25,835
     - 14,631
     - 269
     - 222

The timepoints fall by 47%, but each costs about 35% more CPU without device bypass (17.8 against 13.2 ms in the
modulator deck), so the modulator run takes 1.41 times less CPU. Every row of the modulator bench was met at tt
with the new options. The summing-node drifts read 0.24 and 0.28 mV against 1.23 and 0.92 mV with bypass.

Step control
------------

Two things limited trtol. The first comparator's regeneration flipped decisions at trtol = 35 and above in its own
bench at fast, which the loads on its latch outputs remove up to trtol = 150 (see the comparator notes). Device
bypass was the second. It skips a device's evaluation while its terminal voltages move little, and at trtol = 40 it
let a held latch of the clock block flip: at 546.9 us in the tt run the shaping toggle (a dlrtp_1 with its gate
low and its data unchanged) fell within one 0.37 ns step, so the cap that held y[2k] = +1 was charged to -1 in
cycle B. The bit stream gave no sign of it. The modulator bench now prints dac_step_spread_mv, the spread over the
slow cycles after the wake-up of integrator 1's step less the DAC caps' share from the two bits of the cycle. It reads
3.7 mV on a sound run and 244 mV on that one (project row ``dac_steps``, at most 60 mV).

Bypass also moves the loop at the default trtol. The same 1.2 ms deck with and without bypass drifted apart by 5 mV
in v2 over 37 fast cycles, until a decision that the run with bypass took at v2 = +0.33 mV went the other way. With
bypass off, trtol = 40 and the default trtol gave the same bits over the whole 1.2 ms, with v2 within 0.83 mV and v1
within 13 uV at every strobe. Against the earlier options the bits part at the first decision after RST, which both
runs take at v2 = 0 from the reset, and again at 859 us, where the run with bypass had moved v2 by 5 mV.

The table gives the 1.2 ms pieces of the modulator deck at tt, each with the loaded comparator, and the CPU of the
ngspice process. The deck was filled in by signoff (its run.sp) and edited only in its options and stop time.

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
   * - klu trtol=40 (chosen)
     - 146.0
     - 157
     - every bit equal to klu over 1.2 ms, DAC steps sound

A 0.6 ms piece with bypass, trtol = 40 and xmu = 0.4 (damped trapezoidal steps) showed no wrong DAC step but took
146.3 timepoints a cycle and 77 CPU-s against 55 CPU-s for ``klu trtol=40``.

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
accepted timepoints at tt, from the command logs of the two agreement runs above:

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
     - 8,439
     - the long decks' step control (klu, trtol = 40)
   * - total
     - 60,634
     - 48,177
     -

The parameter set in parameters.json is the same to the six digits that the model bench prints, except the
comparator offset, which moved from -0.05 to +0.05 mV with the comparator's loads. On the first comparator the
comparator ramp gave -0.05 mV at both maximum steps, and the loaded one gives +0.05 mV at both. The shaping masks
stay 6 and 150. The two integrator decks hold a 20 ns maximum step for the slope of a slewing output: trtol = 40
saved only 979 of the 21,445 timepoints of model_int1 and moved the slew rate from 0.485115 to 0.485675 V/us, so
they keep their options.
