Logic current over the 40 uA target
===================================

The synthesized logic drew 79.9 uA over a conversion at typical (``make
power``), against a target of 40 uA. The first cut drew 199 uA, the gated
counting 70.1 uA, and the fixes of the logic's review (a clock-gating cell
for the prescaler and a synchronized timeout clear) added the rest. The kit's ``sg13g2_dfrbpq_1``
costs about 0.06 pJ a clock cycle even when its data does not change, which
is 12.5 uA at 256 MHz. The first cut had a prescaler, four synchronizer flops
and two counter stages on the full clock, and a prescaler that ran through
the whole conversion.

The fix made removes every full-rate flop except the first stages of the
ripple counters. The count gates' latches synchronize ``phase`` and the
window, so the synchronizers are gone. The wait is counted in REF's domain, A
and B count their own rises, and the control logic gets its clock only at
start, at the window's end and on a timeout. The REF timeout takes its tick
from the counters in the window and from a prescaler that runs only while the
logic waits outside the window.

The prescaler that timed the wait drew 17.8 uA with its gate. It is gone: the
REF timeout now counts A's falls, which go on when REF stops because A then
runs free on its own comparators, and ``start`` falling ends a conversion, so
a stopped A cannot hang the logic either. ``make power`` now gives 53.3 uA.

The 40 uA share is still missed. The high and low counters with their gates
draw 38.8 uA, because each counted clock costs about 0.2 pJ in a ripple
counter of these cells and a window counts about 8,200 clocks. The supply row
is for the whole macro, and the analog blocks leave room for the logic's
excess there (README, supply current). Fewer counted clocks, for example a
total counted over 16 of the 64 periods, would cut about a quarter of the
counting current, but no such netlist was built.
