One-shot banks kick the bias lines
==================================

The first one-shot switched each channel's timing and I_P banks on and off at
the sources of their cascodes, through a level shifter to ``vdda``. Between
pulses the banks sat in deep triode with their drains pulled up, and at every
pulse edge they left triode and pulled charge from ``vbp`` and ``vbpc``. On the
oneshot bench with nyarc_bias and its real loads, that one-shot (commit
54325c0) gave kicks of 12.5 mV on ``vbp``, 56.9 mV on ``vbpc`` and 4.2 mV on
``vt`` at typical, and 7.58 uA of I_P over the lag window, so k_P,eff was 1.915
against 1.8. Every unit current in the macro moved with ``vbp``, and the span,
which goes as 1/I_P, would be 6% low. The earlier bench could not see this,
because its ``vbp`` was a diode fed by an ideal current and its ``vt`` an ideal
source.

Both banks now stay on. The I_P bank is steered between A's C1, B's C1 and a
dump to ``vss`` by three sg13_hv PMOS switches with a common source, driven
from ``vdd``, and the timing bank feeds ``cua`` all the time, with the reset
switch sinking it between pulses. The same bench gives 0.18 mV on ``vbp``, 8.7
mV on ``vbpc`` and 0.05 mV on ``vt`` at typical, and k_P,eff of 1.812. What is
left on ``vbpc`` is ``cua``'s 1 V ramp coupled through the timing cascode's
drain overlap, which moves the cascoded currents by far less than a kick on
``vbp`` would.
