.. Written by make model-runs (python3 -m klover.model_runs) from tests/cases/model_typical.json.

Model runs
==========

These figures come from the real-number model (model/ks_modulator_model.sv) run in Icarus Verilog, with the parameter set tests/cases/model_typical.json. Its values are placeholders until the model bench extracts them from the block benches at each corner, so no row of the specification is judged here. Each figure is SNDR from 1 to 250 Hz on the pair means of 128000 fast cycles after the wake, with a 70 Hz sine, and the power mean of 8 records that differ in noise seed and sine phase.

Summary
-------

+------------------------------------------------+-----------------+
| run                                            | SNDR at -6 dBFS |
+================================================+=================+
| ideal loop (defaults)                          | 75.3 dB         |
+------------------------------------------------+-----------------+
| typical set                                    | 73.3 dB         |
+------------------------------------------------+-----------------+
| typical set, one record of 1024000 fast cycles | 73.0 dB         |
+------------------------------------------------+-----------------+

DAC mismatch and shaping
------------------------

The A-B pair is set at three sigma of the kit's MIM mismatch (d = 0.54%) in both signs. The first columns keep every other value of the typical set, the last two change only d on the ideal loop.

+--------+---------------------+----------------------+----------------+-----------------+
| d      | typical, shaping on | typical, shaping off | ideal loop, on | ideal loop, off |
+========+=====================+======================+================+=================+
| +0.54% | 73.3 dB             | 60.8 dB              | 75.3 dB        | 60.9 dB         |
+--------+---------------------+----------------------+----------------+-----------------+
| -0.54% | 73.2 dB             | 59.2 dB              | 75.4 dB        | 59.4 dB         |
+--------+---------------------+----------------------+----------------+-----------------+

Each non-ideality alone
-----------------------

Each row runs the ideal loop with one group of values from the typical set. The loss is the drop from the ideal loop, and the added noise is the noise power that the group adds, relative to the signal. The added noise of every row, summed onto the ideal loop's own, predicts the figure of the whole set.

+-------------------------+------------+----------+-----------------+
| non-ideality            | SNDR alone | loss     | added noise     |
+=========================+============+==========+=================+
| kT/C noise              | 73.5 dB    | +1.75 dB | -78.3 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 sampled noise     | 74.7 dB    | +0.60 dB | -83.6 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 in-band noise     | 75.2 dB    | +0.11 dB | -91.2 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 finite gain       | 75.2 dB    | +0.10 dB | -91.7 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 settling and slew | 75.3 dB    | +0.00 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| OTA 1 clipping          | 75.3 dB    | +0.00 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| DAC mismatch, shaped    | 75.3 dB    | -0.04 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| integrator 2            | 75.4 dB    | -0.16 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| comparator offset       | 75.4 dB    | -0.15 dB | none measurable |
+-------------------------+------------+----------+-----------------+

The power sum predicts 73.21 dB and the typical set gives 73.29 dB, a difference of 0.08 dB against the 0.5 dB allowed. The check held.

SNDR against level
------------------

Power means of 4 records at each level.

+----------+------------+-------------+
| level    | ideal loop | typical set |
+==========+============+=============+
| -60 dBFS | 15.0 dB    | 19.0 dB     |
+----------+------------+-------------+
| -54 dBFS | 23.4 dB    | 24.1 dB     |
+----------+------------+-------------+
| -48 dBFS | 28.4 dB    | 27.1 dB     |
+----------+------------+-------------+
| -42 dBFS | 32.9 dB    | 34.4 dB     |
+----------+------------+-------------+
| -36 dBFS | 43.4 dB    | 41.9 dB     |
+----------+------------+-------------+
| -30 dBFS | 50.7 dB    | 48.1 dB     |
+----------+------------+-------------+
| -24 dBFS | 57.3 dB    | 55.5 dB     |
+----------+------------+-------------+
| -18 dBFS | 63.8 dB    | 61.2 dB     |
+----------+------------+-------------+
| -12 dBFS | 69.7 dB    | 67.2 dB     |
+----------+------------+-------------+
| -6 dBFS  | 75.4 dB    | 73.4 dB     |
+----------+------------+-------------+
| -3 dBFS  | 75.6 dB    | 74.4 dB     |
+----------+------------+-------------+
| 0 dBFS   | 44.0 dB    | 47.0 dB     |
+----------+------------+-------------+

.. image:: model_sndr_level.png

Spectrum
--------

Pair means of one record of 1024000 fast cycles with the typical set, Blackman-Harris window.

.. image:: model_spectrum.png

Run time
--------

A record of 128000 fast cycles took 2.7 s of wall time on average (1.7 to 5.4 s over 248 records, two at a time). vvp counted 512076 time steps, 768128 thread schedule events and 256062 assign events for one such record with the typical set.
