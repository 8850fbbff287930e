Comparator delay
================

Each oscillator capacitor has its own comparator: an sg13_hv PMOS pair on two unit tail fingers
(1.6 uA), NMOS diode loads, and mirrors of gain 2 that compare the two branch currents on the
1.2 V rail. The comparator draws 4.8 uA in all. A skewed inverter that trips near 0.35 V follows
it, then the reset-dominant latch and the output inverter. The delay t_d is taken in the real
oscillator with its three-unit capacitors, from the capacitor node crossing vt to the 50% edge of
``out``.

Delay against ramp slope
------------------------

The comparator bench runs four oscillators charged by 3, 5, 9 and 14 unit fingers (2.4, 4.0, 7.2
and 11.2 uA). The slopes follow the capacitor corner, so at typical they are 2.4, 4.0, 7.2 and
11.2 mV/ns, about 10% lower at slow_cold and 10% higher at fast_hot. The bias lines come from a
bench fixture, not from the bias block.

========== ======= ======= ======= ======== ==========
Corner     td_2    td_4    td_7    td_11    td_span
========== ======= ======= ======= ======== ==========
typ        5.44    5.37    5.00    4.65     0.79
slow_cold  8.73    7.37    6.10    5.38     3.35
fast_hot   2.80    3.83    4.21    4.22     1.43
========== ======= ======= ======= ======== ==========

All delays are in ns, from the schematic. Each row was made on the netlists of commit cdfa5b8
by this command, with the corner's name::

    signoff sim signoff/nyarc.toml comparator --corner typ --out build/signoff/blk_typ

At 4 mV/ns (REF) the delay is 5.4 ns at typical and 3.8 to 7.4 ns over the corners, so slow_cold
is about 0.4 ns over the 7 ns that the gain budget assumed (the stretch row comparator_delay
prints it). At fast_hot the delay rises with the slope at first. This is a small residual early
trip, from the output mirror's unequal drain voltages, which shortens the delay more at a slow
ramp.

Gain budget line
----------------

The code carries the factor (1 - 2 t_d/T_L). The table takes t_d at 4 mV/ns and T_L from the
osc bench at each corner (REF free-running on unit-finger sources, so I_R and V_T come from a
bench fixture rather than the bias block), both on the netlists of commit cdfa5b8
(``signoff sim signoff/nyarc.toml osc --corner C``).

========== ========= =========== ============ ========================
Corner     t_d (ns)  T_L (ns)    2 t_d/T_L    Gain against typical
========== ========= =========== ============ ========================
typ        5.37      514.3       2.09%        0
slow_cold  7.37      568.1       2.59%        -0.51%
fast_hot   3.83      458.6       1.67%        +0.43%
========== ========= =========== ============ ========================

The spread of -0.51% to +0.43% sits inside the budget's 1.0% for this line but is above the 0.35%
planned for the CI corners. The slope term adds to it. Between REF's ramp (4 mV/ns) and A's C1
during the pulse (about 11 mV/ns) the delay changes by -0.72 ns at typical, -1.99 ns at slow_cold
and +0.39 ns at fast_hot.
