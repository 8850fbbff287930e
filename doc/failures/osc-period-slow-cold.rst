REF's period at slow_cold exceeds the logic's window
====================================================

On nyarc_bias and the transconductor's replica half, REF's period is 537.7 ns
at typical, 645.0 ns at slow_cold and 453.7 ns at fast_hot (osc testbench).
At slow_cold that is 165.1 clock periods, so a window of 64 REF periods counts
about 10,570 clocks, over the 10,240 above which the logic sets ``error``.

The earlier figure of 568 ns at slow_cold came from a testbench that made I_R
from an ideal current into a diode, so I_R stayed at 4.0 uA. The replica half
gives 3.65 uA at slow_cold, which alone lengthens the period by 9%. The rest
comes from the capacitor corner, from the comparator delay (11.3 ns against
7.4 ns) and from the charge node's capacitance, an estimated 45 fF of the
transconductor's output cascode, its vddok switch and wiring, which follows the
charging capacitor and adds to it.

The unit capacitor is now 0.306 pF (14.23 um units) in place of 0.33 pF. A
scratch run of the osc testbench with that unit gave 500.6 ns (128.2 clocks) at
typical and 600.6 ns (153.7 clocks, about 9,840 clocks a window) at slow_cold,
and the osc bench on the committed netlists gives 503.3 ns (128.84 clocks) at
typical (``signoff sim signoff/nyarc.toml osc --corner typ``). The one-shot's
t_p shrinks in proportion, because its timing unit is a C_u of the same array,
so the lock window keeps its share of the period.
