Logic current over the 40 uA target
===================================

The synthesized logic draws 199 uA over a conversion at typical, against a
target of 40 uA. The kit's ``sg13g2_dfrbpq_1`` costs about 0.06 pJ a clock
edge pair even when its data does not change, which is 12.5 uA at 256 MHz, so
the full-rate set that the plan allows (four synchronizer flops and a 3-bit
prescaler) already exceeds the target. The first netlist, with a synchronous
prescaler, drew 228 uA, and a ripple prescaler brought it to 199 uA. The fix
is not made. It needs an architecture change, such as a slower counting
clock, counting in REF's domain or a budget of about 200 uA.
