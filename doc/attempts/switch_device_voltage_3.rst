===================================================
switch_device_voltage, attempt 3: keeper and kick only
===================================================

Only the X keeper PMOS (1 to 2 um) and the kick inverter PMOS (2 to 4 um) of
attempt 2 were kept. The sample_switch bench gave vdev_ratio 1.042 at tt,
1.085 at ss_cold and 1.090 at ff_hot, with a Ron spread of 73 ohm at
ss_cold. The change was dropped. A different kick circuit or a clamp on CBB
is needed to meet the row.
