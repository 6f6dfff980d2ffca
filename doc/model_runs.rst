.. Written by make model-runs (python3 -m klover.model_runs) from doc/model_parameters_fast.json.

Model runs
==========

These figures come from the real-number model (model/ks_modulator_model.sv) run in Icarus Verilog, with the parameter set doc/model_parameters_fast.json. The model bench wrote that set from the block benches at its corner (make model-parameters), with the DAC caps 0.54% apart. These runs are longer than CI allows, and the sndr row itself is judged by the model bench at every corner. Each figure is SNDR from 1 to 250 Hz on the pair means of 128000 fast cycles after the wake, with a 70 Hz sine, and the power mean of 8 records that differ in noise seed and sine phase.

Summary
-------

+--------------------------------------------------+-----------------+
| run                                              | SNDR at -6 dBFS |
+==================================================+=================+
| ideal loop (defaults)                            | 75.3 dB         |
+--------------------------------------------------+-----------------+
| parameter set                                    | 73.1 dB         |
+--------------------------------------------------+-----------------+
| parameter set, one record of 1024000 fast cycles | 73.0 dB         |
+--------------------------------------------------+-----------------+

DAC mismatch and shaping
------------------------

The A-B pair is set at three sigma of the kit's MIM mismatch (d = 0.54%) in both signs. The first columns keep every other value of the parameter set, the last two change only d on the ideal loop.

+--------+-----------------+------------------+----------------+-----------------+
| d      | set, shaping on | set, shaping off | ideal loop, on | ideal loop, off |
+========+=================+==================+================+=================+
| +0.54% | 73.1 dB         | 60.8 dB          | 75.3 dB        | 60.9 dB         |
+--------+-----------------+------------------+----------------+-----------------+
| -0.54% | 73.2 dB         | 59.1 dB          | 75.4 dB        | 59.4 dB         |
+--------+-----------------+------------------+----------------+-----------------+

Each non-ideality alone
-----------------------

Each row runs the ideal loop with one group of values from the parameter set. The loss is the drop from the ideal loop, and the added noise is the noise power that the group adds, relative to the signal. The added noise of every row, summed onto the ideal loop's own, predicts the figure of the whole set.

+-------------------------+------------+----------+-----------------+
| non-ideality            | SNDR alone | loss     | added noise     |
+=========================+============+==========+=================+
| kT/C noise              | 73.6 dB    | +1.70 dB | -78.5 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 sampled noise     | 75.0 dB    | +0.25 dB | -87.5 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 in-band noise     | 75.1 dB    | +0.22 dB | -88.0 dB        |
+-------------------------+------------+----------+-----------------+
| OTA 1 finite gain       | 75.4 dB    | -0.11 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| OTA 1 settling and slew | 75.3 dB    | +0.00 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| OTA 1 clipping          | 75.3 dB    | +0.00 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| DAC mismatch, shaped    | 75.3 dB    | -0.04 dB | none measurable |
+-------------------------+------------+----------+-----------------+
| integrator 2            | 75.3 dB    | +0.00 dB | -112.0 dB       |
+-------------------------+------------+----------+-----------------+
| comparator offset       | 75.3 dB    | +0.01 dB | -100.6 dB       |
+-------------------------+------------+----------+-----------------+

The power sum predicts 73.36 dB and the parameter set gives 73.11 dB, a difference of 0.25 dB against the 0.5 dB allowed. The check held.

SNDR against level
------------------

Power means of 4 records at each level.

+----------+------------+---------------+
| level    | ideal loop | parameter set |
+==========+============+===============+
| -60 dBFS | 15.0 dB    | 19.1 dB       |
+----------+------------+---------------+
| -54 dBFS | 23.4 dB    | 23.8 dB       |
+----------+------------+---------------+
| -48 dBFS | 28.4 dB    | 27.2 dB       |
+----------+------------+---------------+
| -42 dBFS | 32.9 dB    | 34.4 dB       |
+----------+------------+---------------+
| -36 dBFS | 43.4 dB    | 41.7 dB       |
+----------+------------+---------------+
| -30 dBFS | 50.7 dB    | 48.3 dB       |
+----------+------------+---------------+
| -24 dBFS | 57.3 dB    | 55.2 dB       |
+----------+------------+---------------+
| -18 dBFS | 63.8 dB    | 61.6 dB       |
+----------+------------+---------------+
| -12 dBFS | 69.7 dB    | 67.1 dB       |
+----------+------------+---------------+
| -6 dBFS  | 75.4 dB    | 73.1 dB       |
+----------+------------+---------------+
| -3 dBFS  | 75.6 dB    | 74.1 dB       |
+----------+------------+---------------+
| 0 dBFS   | 44.0 dB    | 47.2 dB       |
+----------+------------+---------------+

.. image:: model_sndr_level.png

Spectrum
--------

Pair means of one record of 1024000 fast cycles with the parameter set, Blackman-Harris window.

.. image:: model_spectrum.png

Run time
--------

A record of 128000 fast cycles took 3.1 s of wall time on average (1.8 to 6.2 s over 248 records, two at a time). vvp counted 512076 time steps, 768128 thread schedule events and 256062 assign events for one such record with the parameter set.
