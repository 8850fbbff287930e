One-shot switched node floats between pulses
=============================================

Between pulses nothing held the node between each channel's source switch and
its cascodes (``uts`` and ``ups``). The cascodes went on leaking into the timing
unit and into C1 until the node was near 0.07 V, so every pulse started with a
2.9 V swing there. What the node handed to C1 after the pulse depended on C1's
voltage, and the one-shot bench gave a charge share of 0.37% (limit 0.2%).

A weak NMOS (w=0.3u l=0.45u) on each switched node, with its gate on ``gate``,
now holds the node at ``vdd`` between pulses. Because 1.2 V is below the cascode
gates and above C1, the cascodes turn off as soon as the pulse ends. The charge
share is 0.12% and t_p is 80.9 ns at typ. The hold and the switch overlap
briefly at each pulse edge, so the hold must stay weak.

Note that each pulse still moves ``vbpc`` by up to about 0.1 V and ``vbp`` by
about 13 mV for some 100 ns, because the I_P bank leaves triode and the
cascodes form their channels. A hold to ``vbpc`` instead of ``vdd`` halved the
``vbpc`` step but raised the charge share to 0.46%.

The switched sources and their keepers are gone since. The banks now stay on
and are steered at their drains (oneshot-bank-kicks.rst).
