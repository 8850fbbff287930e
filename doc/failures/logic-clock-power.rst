Logic current over the 40 uA target
===================================

The synthesized logic draws 79.9 uA over a conversion at typical (``make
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

The target is still missed. In ``make power`` the high and low counters with
their gates draw 38.8 uA. Each counted clock costs about 0.2 pJ in a ripple
counter of these cells, and a window counts about 8,200 clocks, so almost
nothing is left for the rest. The prescaler that times the wait draws 17.8
uA with its gate. Dropping it would bring the total to about 62 uA (an estimate; no such netlist was built), but a REF that stops
during the wait would then hang the logic. Reaching 40 uA needs a change to
the plan, such as a larger share of the supply budget for the logic or fewer
clocks counted in each conversion.
