Model and agreement bench notes
===============================

Parameters from the blocks
--------------------------

The ``model`` bench fills in seven decks at the corner and runs them in one folder: ``noise`` (unit capacitors,
summing-node capacitance and the .noise spectrum of the extracted first integrator), ``loop1`` and ``loop2`` (amplifier
gain, loop gain and unity-gain frequency in the integration phase), ``model_int1`` and ``model_int2`` (full-scale steps
for slew rate and the swing at which each output stops), ``model_comparator`` (a 41-decision ramp from -2 mV to +2 mV)
and ``model_shaping`` (the clock block's cap assignment over a 40-bit pattern). The feedback factor of each integrator
is the loop gain over the amplifier gain, so the summing-node parasitic comes from the same AC run as the gain. The
closed-loop time constant is 1 / (2 pi f_unity) of that loop. The OTA's in-band noise is fitted as W^2 (1 + fc / f) on
the input-referred spectrum from 1 to 250 Hz, and its sampled part and the kT/C term are given as a sigma per slow
sample. Integrator 2's kT/C is taken as 4 kT (Cs2 + Cdac2) / Cs2^2 per fast sample at its own input, an estimate that
counts both phases of both sides.

The comparator ramp resolves 0.1 mV. At tt it gives -0.05 mV, so the offset of the nominal netlist is below that
resolution. The model runs at tt take about 3.6 CPU-minutes, of which the clock block's pattern takes 2.

The shaping table
-----------------

The first model took the shaping rule as a parameter, so a clock block with its toggle wired wrong would have left the
model's figure unchanged. The model now takes two masks, the cap of y[2k] for each toggle state and first bit, and the
toggle after each pair, and the bench reads both from ``ks_clocks`` at the corner. On the netlist they equal the rule
(6 and 150). With the toggle's xnor2 replaced by an xor2 (``tests/faults/toggle_xor_for_xnor.patch``) the bench reads
a next mask of 105 and the model gives 59.5 dB at tt, against 73.3 dB.

Agreement windows
-----------------

The first agreement run at tt stopped 0.5 us after the last window, and the last window's closing edge was dropped
because a bit is read 1 us after its edge. The deck now stops 1.5 us after it, and ``clock_edges`` drops every edge
that has no room for its bit.

The same run checked that the input held its level by sampling the differential voltage at the pins over each
window, and found 260 mV away from it. The pins kick at every edge of S1 as Cs1 meets the 1 kOhm source and settle
within nanoseconds. The check now reads the input at the end of each B,P1, where Cs1 takes it, within 1 mV.

The transistor transient of the agreement bench took 486 CPU-s at tt (59,252 accepted timepoints), about half of one
modulator run, because its windows are 32 slow cycles each and open right after the wake counter.
