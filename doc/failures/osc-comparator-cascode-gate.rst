Cascoded comparator pair loads C1 with its whole gate
=====================================================

A cascode with its gate on ``vss`` sat between the comparator pair's ``inp``
half (40 um by 1 um) and the sink node, to keep the pair's drain capacitance off
that node. On a ramp that started at 0.6 V the comparator was fast. In the
oscillator, REF's period was 599 ns at typical, and C1's ramp measured 3.21
mV/ns at 3.98 uA, which is 1.24 pF against the array's 1.0 pF.

The cascode needs about 1.4 V at the pair's drain. While C1 is below about 0.5
V, the ``inp`` half is starved, the ``vt`` half takes the tail current, and the
tail stays near 1.5 V instead of following C1. C1 then carries the pair's whole
gate capacitance in strong inversion.

The pair's drain now goes straight to the sink node, so the tail follows C1 from
0 V up to the crossing, and the pair is 30 um by 1 um. REF's period is 537.7 ns
at typical. The drain capacitance on the sink node costs about 0.5 ns of delay.
