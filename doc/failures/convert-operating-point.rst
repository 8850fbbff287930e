Conversion deck at slow_cold reaches its operating point only by fallbacks
==========================================================================

At slow_cold the conversion deck's operating point failed both gmin stepping
methods at 0 mV and +40 mV. At 0 mV source stepping found it, and at +40 mV only
the transient fallback did, which can leave latches metastable. Removing only the kit
buffers at the logic's inputs made the 0 mV operating point fail altogether,
while replacing the logic by 1 kohm ties to ``vss`` let dynamic gmin stepping
converge at 0 and +40 mV.

Cause
-----

Not isolated. Every deck that failed kept the ``sg13g2_buf_2`` cells that
drive ``en`` and the dither bits. With the cosimulation removed but those
buffers kept, gmin and source stepping still failed at 0 mV (the transient
fallback was stopped before it ended). The nine operating points
of three corners and three inputs were run for the current deck and for both
buffer variants; at typical and fast_hot all of them converged by dynamic gmin
stepping.

Fix
---

``benches/logic.inc`` drives ``en`` and the dither bits from its bridge
through 1 kohm and loads the four analog outputs with 2 fF in place of kit
buffers. Dynamic gmin stepping then converges at all nine operating points,
and the deck needs about 11% less CPU (243 s against 215 s for 4 us run side
by side at typical). The whole conversion at slow_cold and 0 mV then ran
through with code 4090 (exact phase code 4092.396, ``error`` low).

Tie cells on the acquisition bench's dither pins
------------------------------------------------

With the comparator's new follower and REF's reordered reset stack, the
acquisition bench's operating point at slow_cold and +40 mV failed gmin
stepping, source stepping and the transient op, so its transient stopped at
the initial time point (CI of commit a78662d). The bench held both dither
pins low with kit tie cells, whose inner loops are a poor start for Newton.
The same deck with the pins held through 1 kOhm to a 0 V source, as the
logic's output bridge drives them in the conversion, passed dynamic gmin
stepping, and the bench now does that. Note also that a run which stops at
its operating point prints no simulated time; the bench runner now reruns it
like any other stop instead of failing on the missing figure.
