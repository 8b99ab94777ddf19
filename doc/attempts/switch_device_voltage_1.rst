=====================================================
switch_device_voltage, attempt 1: narrower main switch
=====================================================

The main switch MS and its dummy MSX were narrowed together from 14 to 11 um,
which also lowers the gate charge that the boost capacitor CBB takes at hold.
The sample_switch bench gave vdev_ratio 1.041 at tt, 1.085 at ss_cold and
1.039 at ff_hot, from 1.041, 1.089 and 1.038 before. The change was kept,
because it also brought the hold droop to 0.244 LSB at ff_hot. The row is
not met: the kick node overshoots VDDA by about 50 mV at hold, and at ss_cold
the gate charge dumped into CBB lifts it to 1.17 V.
