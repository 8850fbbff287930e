Phase latch cleared by a runt pulse
===================================

The phase latch of kit cells (``sg13g2_dfrbp_1`` set by A, cleared by a pulse
that ``sg13g2_dlygate4sd1_1``, an inverter, a NAND and an AND made from B's
rise) gave a clear pulse of 148 ps at typical. That is a runt for the flop's
asynchronous reset. At reltol 1e-3 the latch missed clears and its code was
off by up to 1,700 codes, and the 54 MOS of the cells were about an eighth of
the whole circuit's devices.

It was followed by a static NAND set-reset latch of 24 MOS, whose set and
clear were pulses made from A's and B's rises by a single inverter with a 10 um
pull-down (1.32 to 1.64 ns over the corners, with a phase error of 0.032 to
0.066 ns). That latch cost about 16% of every whole-circuit run's MOS
evaluations and is gone too. The phase set-reset is now two flip-flops of the
logic (doc/logic.rst, Phase), which take A's and B's rises themselves and need
no pulse.
