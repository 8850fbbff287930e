Phase latch cleared by a runt pulse
===================================

The phase latch of kit cells (``sg13g2_dfrbp_1`` set by A, cleared by a pulse
that ``sg13g2_dlygate4sd1_1``, an inverter, a NAND and an AND made from B's
rise) gave a clear pulse of 148 ps at typical. That is a runt for the flop's
asynchronous reset. At reltol 1e-3 the latch missed clears and its code was
off by up to 1,700 codes, and the 54 MOS of the cells were about an eighth of
the whole circuit's devices.

The latch is now a static NAND set-reset latch of 24 MOS. Set and clear are
pulses made from A's and B's rises by a single inverter with a 10 um pull-down,
which lasts 1.32 ns at typical, 1.56 ns at slow_cold and 1.64 ns at fast_hot
(phase bench, ``set_pulse_ns`` and ``clear_pulse_ns``). The delay is longest
at fast_hot, because the long device loses more mobility with heat than it
gains from the process. ``phase_latch_error`` is 0.040, 0.066 and 0.032 ns at
the three corners.
