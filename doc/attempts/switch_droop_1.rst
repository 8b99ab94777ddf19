==========================================
switch_droop, attempt 1: narrower input pair
==========================================

On the drawn core the hold droop read 0.283 LSB at ff_hot, against 0.228 on
the leaf switch pairs, because the comparator's thin-oxide input pair leaks
from its gates into the top plates (149 pA at a 0.15 V gate and 2 pA at
1.05 V, source and drains parked at VDDA, ff at 85 C). The pair went from
18u/1u to 12u/1u, a third less gate, which the core's full-scale row also
needed. The sample_switch bench on the drawn core then gave 0.266 LSB at
ff_hot and 0.247 at ff_hot with VDDA and VDDD at 1.08 V. The row is not
met: the switches' own leakage takes 0.228 of the 0.25 LSB, and the pair's
gain at ff_hot with 1.08 V (5.41 against 5) leaves little room to narrow it
further.
