Model and agreement bench notes
===============================

Parameters from the blocks
--------------------------

The ``model`` bench fills in seven decks at the corner and runs them in one folder: ``noise`` (unit capacitors, the
summing-node capacitance in both phases and the .noise spectrum of the extracted first integrator), ``loop1`` and
``loop2`` (amplifier gain, loop gain and unity-gain frequency in the integration phase), ``model_int1`` and
``model_int2`` (full-scale steps for slew rate and the swing at which each output stops), ``model_comparator`` (a
41-decision ramp from -2 mV to +2 mV) and ``model_shaping`` (the clock block's cap assignment over a 40-bit pattern).
The feedback factor of each integrator is the loop gain over the amplifier gain, so the summing-node parasitic comes
from the same AC run as the gain. The closed-loop time constant is 1 / (2 pi f_unity) of that loop. The OTA's in-band
noise is fitted as W^2 (1 + fc / f) on the input-referred spectrum from 1 to 250 Hz, and its sampled part and the kT/C
term are given as a sigma per slow sample. Both OTA terms are referred to the input by the factor of the next section.
Integrator 2's kT/C is taken as 4 kT (Cs2 + Cdac2) / Cs2^2 per fast sample at its own input, an estimate that counts
both phases of both sides.

The comparator ramp resolves 0.1 mV. At tt it gives -0.05 mV, so the offset of the nominal netlist is below that
resolution. The model runs at tt take about 3.6 CPU-minutes, of which the clock block's pattern takes 2.

Noise referral
--------------

OTA1's input noise reaches Cint1 only through the charge that the top-plate switches carry on and off the summing
node, so both OTA terms are referred to the input by (Cs1 + 2 Cdac + C_top) / Cs1, where C_top is the parasitic of the
top plates that is switched with the capacitors. Charge that stays on the summing node in both phases (Cint1, the
OTA's gates and the node's own wiring) moves only a first difference of the noise into Cint1 and is left out. The
earlier factor, (C_summing - Cint1) / Cs1, counted it, and from the same runs it reads 2.84 at tt and 2.97 at fast.

The noise deck measures the switched capacitance at 1 kHz on two copies of the integrator, with the summing nodes
driven differentially: one in the integration phase, and one in the sampling phase with the top plates held at VCMI
by sources whose currents are counted with the summing node's. The difference of the two is Cs1 + 2 Cdac + C_top.
Counting the top-plate sources takes back the coupling between a top plate and its own summing node, which the
integration switch shorts and which therefore moves no charge. The noise bench prints the factor (``referral``) with
Cs1, both DAC caps together (``dac_pf``) and C_top (``top_parasitic_pf``), and the model bench prints the factor that
its OTA1 sigma and in-band density were referred with (``ota1_referral``).

The ``referral`` bench checks the factor on the transistors. It copies the netlist's ks_integrator1 (extracted where
drawn), moves the gates of the input devices on sump to a new node and places a 5 mV DC source between that node and
sump. The summing nodes then sit 5 mV apart in both phases, as OTA1's own noise holds them at low frequency. Three
copies run six slow cycles from reset with a DAC pattern of zero mean: one at zero input, one with the source and one
with 10 mV at the input. The drifts of v1 over the last four slow cycles give the input-referred shift of the source,
which must be the factor times the source with the opposite sign. The project row ``noise_referral`` holds the
measured factor over the computed one within 0.95 to 1.05. The transient takes about 30 CPU-s a corner.

========  ==========  ===============  ===============  ===============
corner    C_top       factor, noise    factor, source   ratio
========  ==========  ===============  ===============  ===============
tt        0.1182 pF   2.1182           2.1171           0.9995
slow      0.1183 pF   2.1043           2.1012           0.9985
fast      0.1180 pF   2.1348           2.1333           0.9993
========  ==========  ===============  ===============  ===============

The figures come from ``signoff sim`` of the noise and referral benches at commit 090b2cc.

Dynamics agreement
------------------

A bit mean corrected by the change of u1 follows from integrator 1's charge balance alone, so ``model_agreement``
cannot see an error behind the model's SNDR. With Cs2 halved, a 100 mV comparator offset or a 5 us OTA2 time constant
the model's three corrected means move by at most 5e-5. The agreement bench therefore also compares three figures of
the loop's dynamics in the same windows, read where integrator 2 and the comparator sample them (just before each P1
edge on the transistors, and at the end of each fast cycle in the model's record):

======================  ======================================  ===============================================
figure                  samples                                 compared as
======================  ======================================  ===============================================
rms of v1               end of every slow cycle, 96             model over transistors, less one
mean step of v2         every fast cycle, 192                   model over transistors, less one
mean of v2              every fast cycle, 192                   model less transistors, over the 0.6 V reference
======================  ======================================  ===============================================

``dynamics_difference`` is the largest magnitude of the three, and the project row ``model_dynamics`` allows 0.11. The
rms of v1 follows a2 / b2, the mean step of v2 follows integrator 2's coefficients and settling, and the mean of v2
follows the comparator's threshold. The rms of v2 was tried first and left out: over 20 seeds of the correct model it
scattered by ±6%, as much as a 5 us OTA2 time constant moved it, because the idle pattern at a DC input shifts v2
within its band by up to half a step. For the same reason the mean of v2 is taken against the reference and not
against the step. benches/agreement.sp writes v2p and v2n at the simulator's own time points (agreement_v2.dat).

The tolerance was chosen from two spreads. At tt the transistor record gave 0.0245 against the correct model. Over
seeds 101 to 120 of the correct model, with tests/cases/model_typical.json and with the tt set of the model bench,
every pair of seeds stayed within 0.076, while each model error gave at least the figures below (a one-off study with
the functions of klover.agreement, not kept as a command):

=================================  ========================  =======================
model                              against the transistors   against the correct
                                   at tt, 4 seeds            model, 20 x 20 seeds
=================================  ========================  =======================
correct                            0.0245 to 0.0258          0.076 at most
Cs2 halved                         0.60                      0.56
100 mV comparator offset           0.158                     0.150
5 us OTA2 time constant            0.207                     0.188
=================================  ========================  =======================

The transistor column uses the record of the agreement bench at tt (``signoff sim``), with the figures worked out by
the functions of commit 090b2cc; the deck and the block decks of that run are those of the commit. tests/test_agreement.py
repeats the three errors with model runs alone, the correct model at the first seed standing in for the transistors.

Other rate ratios
-----------------

The model runs at any MR, but the A/B DAC pair and its shaping exist only at MR = 2. At another ratio it stops with a
fatal error when DAC_MISMATCH or SHAPING is not zero, rather than run the ideal DAC. Each of the MR DAC caps is then
CDAC, so a study at MR = 4 sets CDAC to a quarter of CS1.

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
