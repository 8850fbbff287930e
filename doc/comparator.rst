Oscillator comparator
=====================

Each oscillator capacitor has its own comparator. Its sg13_hv PMOS pair (30 um
by 1 um each, wells on ``vdda``) runs on three tail units (2.4 uA). The drain
of the ``inp`` half goes to the node ``out``, where a long NMOS sinks exactly
half the tail current, and the ``vt`` half drains to ``vss``. While the
capacitor is below ``vt``, the ``inp`` half carries more than the sink takes.
That excess leaves ``out`` through a PMOS follower whose gate is the output
``amp`` of a weak inverter on ``out``. The loop holds ``out`` just above the
inverter's threshold. When the ramp passes ``vt``, the pair current falls below
the sink current, the follower turns off, ``out`` falls and ``amp`` rises
through the output inverter's threshold, so ``outb`` falls.

No mirror in the signal path sets the trip point. The trip point is where the
``inp`` half's current equals the sink current, so only the pair, the tail and
the sink chain (two units from ``vbp`` into a four-finger NMOS diode, shared by
an oscillator's two comparators) set its spread. The sink and its diode are
20 um long and run in strong inversion, because an error in the sink current
moves the trip point by twice that error over the pair's gm.

Every internal node (``tail``, ``out``, ``amp``, ``outb``, ``vbn``) carries a
2 fF ``cparasitic`` wire load, and the latch nodes do too.

The pair's wells must stay on ``vdda``. The tail falls by about a volt each
time the reset switch empties the capacitor, and with the wells on the tail
the off device's gate-to-well capacitance kicked ``vt`` by up to 30 mV (see
doc/failures/vt-kicks.rst).

Note that the pair's drain must not be cascoded. A cascode with its gate on
``vss`` needs about 1.4 V at the pair's drain, so while C1 is below about
0.5 V the pair is starved, the tail stops following C1, and C1 carries the
pair's whole gate (see doc/failures/osc-comparator-cascode-gate.rst).

Trip-point spread
-----------------

The cmpmismatch testbench holds one comparator on its own sink bias, with a
second oscillator held in reset as a neighbour on ``vbp`` and ``vt``, all on
nyarc_bias. It sweeps the input through a 1 kOhm source 30 mV either side of
``vt`` and prints ``trip_offset_mv``, the input where ``outb`` crosses half of
``vdd`` less ``vt``. Each run is one mismatch sample, and the row
comparator_offset takes the spread of 30 samples at typical::

    signoff sim signoff/nyarc.toml cmpmismatch --corner typ

=============================== ================
Figure (typ, 30 samples)        Value
=============================== ================
sigma of the trip point         1.15 mV
mean of the trip point          -1.28 mV
=============================== ================

These are from CI of commit 1216323. Before the bias gained its slew-aid
bleed, the same bench gave 1.62 to 1.64 mV. The likely cause is the bias's
slow tail, which still moved ``vt`` and the sink current during each sample's
sweep (doc/failures/bias-slew-aid-tail.rst), but no run separated it.

Delay against ramp slope
------------------------

The comparator testbench runs four oscillators on nyarc_bias, charged by 3, 5,
9 and 14 unit fingers (2.4, 4.0, 7.2 and 11.2 uA) into three-unit capacitors.
The delay t_d runs from the capacitor crossing ``vt`` to the 50% edge of
``out``, so it includes the latch and the output driver.

========== ======= ======= ======= ======== ==========
Corner     td_2    td_4    td_7    td_11    td_span
========== ======= ======= ======= ======== ==========
typ        8.96    7.65    6.38    5.48     3.49
slow_cold  13.16   11.34   9.66    8.54     4.62
fast_hot   6.55    5.69    4.73    3.86     2.70
========== ======= ======= ======= ======== ==========

All delays are in ns, from the schematic, each made by this command with the
corner's name::

    signoff sim signoff/nyarc.toml comparator --corner typ

At REF's 4 mV/ns the delay is 7.65 ns at typical and 5.7 to 11.3 ns over the
corners, so the stretch row comparator_delay (at most 7 ns) is missed at
typical and at slow_cold. The previous comparator gave 5.37 ns and 7.37 ns
there, but without wire loads on its internal nodes. With 2 fF on each of them
its own delay at typical grew from 4.95 ns to 6.46 ns in a scratch run. The delay falls as the slope rises, because
the pair's current moves faster past the sink current. Between REF's ramp and
A's C1 during the pulse (about 11 mV/ns) it changes by -2.17 ns at typical,
-2.81 ns at slow_cold and -1.83 ns at fast_hot, a spread over the corners of
0.98 ns against 2.4 ns before.

Each further 2 fF on every internal node adds about 0.5 ns at typical, 1.3 ns
at slow_cold and 0.3 ns at fast_hot to the comparator's own delay (scratch runs
of the comparator alone on a 4 mV/ns ramp, with a 0.3 um long gain inverter),
which moves REF's period by about 0.2% at typical.

Gain budget line
----------------

The code carries the factor (1 - 2 t_d/T_L). The table takes t_d and T_L from
the osc testbench, which runs REF, A and B on nyarc_bias and the
transconductor's replica half (``signoff sim signoff/nyarc.toml osc --corner
C``).

========== ========= =========== ============ ========================
Corner     t_d (ns)  T_L (ns)    2 t_d/T_L    Gain against typical
========== ========= =========== ============ ========================
typ        7.56      537.7       2.81%        0
slow_cold  11.28     645.0       3.50%        -0.71%
fast_hot   5.63      453.7       2.48%        +0.34%
========== ========= =========== ============ ========================

The spread of -0.71% to +0.34% is close to that of the previous comparator
(-0.51% to +0.43%) and sits inside the budget's 1.0% for this line.

Current
-------

A comparator draws 2.4 uA from ``vdda`` in its tail, and the sink bias draws
1.6 uA a copy. The weak inverter's current depends on where ``out`` rests.
With a follower of 1 um by 0.13 um, ``out`` rested at 0.51 V, the inverter's
PMOS was fully on and it drew 1.66 uA from ``vdd``, six of them 10 uA, almost
all of the macro's ``vdd`` current. The follower is now 0.15 um by 0.5 um, so
it needs more gate drive for the same excess current, ``out`` rests near
0.65 V and the inverter draws about 0.6 uA (transistors 63.7 uA against 70.1
at typical, current bench). The output inverter's PMOS went to the least
width (0.15 um), which lowers its threshold and wins back about 0.13 ns.

The cost is delay. At 4 mV/ns t_d is 8.12 ns at typical, 11.57 ns at
slow_cold and 6.45 ns at fast_hot, against 7.21, 10.93 and 5.36 ns before
(comparator testbench at each corner, ``signoff sim`` of a copy of the
configuration with the new netlist), so the stretch row comparator_delay is
missed by more. The trip-point sigma stayed at 1.15 mV (30 samples), REF's
period moved by under 0.6%, and the span by -5.5 to -6.0 codes at every
corner, so the gain against typical moved from 0.9943 to 0.9957 at its
least (span bench at each corner). A gain inverter 1 um long instead saved
only 0.7 uA a comparator for 1.4 ns of delay.
