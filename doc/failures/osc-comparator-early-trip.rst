Oscillator comparator trips early when hot
==========================================

The first comparator used 0.5 um lengths in its NMOS loads, its sinks and its PMOS mirror on vdd.
At fast_hot its output rose before the capacitor reached vt. At 2.7 mV/ns the oscillator reset C1
without a crossing at all, and at 4.4 mV/ns the delay was 0.3 ns against 2.2 ns at 12 mV/ns. The
cause is channel-length modulation. The sink and the vdd-side mirror work at drain voltages about
0.6 V away from their diodes, so at 125 C the output side carried about 20% more current than the
input pair gave it, which is an input offset of roughly 10 mV in the early direction.

The loads and mirrors now use 1 um lengths. The comparator bench then gives 3.1 to 4.3 ns at
fast_hot, with no early trip. The cost is speed at slow_cold, where the delay at 4 mV/ns rose from
6.0 ns to about 7.3 ns.
