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
typ        5.56    5.47    5.08    4.72     0.84
slow_cold  8.54    7.29    6.08    5.36     3.18
fast_hot   3.04    4.00    4.34    4.34     1.31
========== ======= ======= ======= ======== ==========

All delays are in ns. Each row was made by this command, with the corner's name::

    signoff sim signoff/nyarc.toml comparator --corner typ --out build/work/core/run_b

At 4 mV/ns (REF) the delay is 5.5 ns at typical and 4.0 to 7.3 ns over the corners, so slow_cold
is about 0.3 ns over the 7 ns that the gain budget assumed. At fast_hot the delay rises with the
slope at first. This is a small residual early trip, from the output mirror's unequal drain
voltages, which shortens the delay more at a slow ramp.

Gain budget line
----------------

The code carries the factor (1 - 2 t_d/T_L). The table takes t_d at 4 mV/ns. T_L at typical is
T_R + 2 t_d with T_R = 504 ns, from the osc bench's typical period (510 ns, taken with the earlier
0.5 um comparator mirrors, whose delay was 3.0 ns) less twice that delay. T_R at the other corners
is scaled by the capacitor corner (1.1 and 0.9), because the osc bench was not run there and the
fixture holds I_R and V_T fixed. These T_L figures are therefore estimates.

========== ========= =========== ============ ========================
Corner     t_d (ns)  T_L (ns)    2 t_d/T_L    Gain against typical
========== ========= =========== ============ ========================
typ        5.47      515 (est.)  2.12%        0
slow_cold  7.29      569 (est.)  2.56%        -0.45%
fast_hot   4.00      462 (est.)  1.73%        +0.40%
========== ========= =========== ============ ========================

The spread of -0.45% to +0.40% sits inside the budget's 1.0% for this line but is above the 0.35%
planned for the CI corners. The slope term adds to it. Between REF's ramp (4 mV/ns) and A's C1
during the pulse (about 11 mV/ns) the delay changes by -0.75 ns at typical, -1.93 ns at slow_cold
and +0.33 ns at fast_hot.
