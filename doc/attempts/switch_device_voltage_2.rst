==========================================================
switch_device_voltage, attempt 2: stronger reset and keeper
==========================================================

The CBB reset device went from 3 to 1 um, the X keeper PMOS from 1 to 2 um,
the kick inverter PMOS from 2 to 4 um and CBS from 8 to 12 um square. The
sample_switch bench gave vdev_ratio 1.065 at tt, 1.050 at ss_cold and 1.120
at ff_hot, and the Ron spread rose to 78 ohm at ss_cold against the plan's
50 ohm. The change was dropped.
