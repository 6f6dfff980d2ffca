Bias design notes
=================

Start-up keeper stronger than the sense mirror
----------------------------------------------

The first start-up latch held its sense node low with a 0.42/8 nfet gated by the latch output. With VDD on its gate
that device sinks several microamps, more than the one-unit sense mirror can source, so the latch never released. The
bias bench at tt settled with the injection device still on, the core at a wrong operating point and 13 uA drawn from
the supply instead of 5.6 uA (bias and OTA diodes together). The keeper was removed.

Detector alone released the injection too early
-----------------------------------------------

A start-up driven only by a pfet from pgate with its gate on ngate turns itself off, because the injection pulls pgate
toward ngate. After the supply ramp of the bias bench at slow the injection stopped near 2% of the final core current,
and the core then needed 28 to 50 us (startup_ramp_us, depending on the detector size) to grow on about 1 pF of gate
capacitance on each of pgate and ngate. A nor latch now keeps the injection on until a tenth-unit mirror of the core
current has charged the sense node, and the detector only clears that node while the core is off. startup_ramp_us at
slow is 10.7 us, of which 10 us is the ramp.

VREFP forward-biased the VDD well
---------------------------------

The VCM top switch first sat in the VDD n-well. In a supply-ramp run at tt the references were already driven while
VDD was still 0, so the source junction of that switch was forward biased and the operating point at t = 0 drew 0.8 mA
from an ideal 1.2 V source on VREFP. The switch now sits in an n-well of its own tied to VREFP.

Divider switches off-centred VCM
--------------------------------

Switches of 1/0.5 (pfet) and 1/0.5 (nfet) measured 29 kOhm and 5 kOhm at tt, 42 kOhm and 9 kOhm at slow, because the
pfet sees a VSG of only 1.2 V. VCM sat 7 mV below the midpoint of the references. With 8/0.5 and 2/0.5 the unloaded
VCM lies within 1 mV of 0.9 V at tt, slow and fast.
