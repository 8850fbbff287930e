Bias overshoot during the vdda ramp
===================================

With ``vdda`` ramped from 0 to 3.3 V in 10 us, the R_B voltage reaches 0.5 V
at 4.8 us and then rises to about 0.95 V, so every unit carries up to 1.9 times
its current until the ramp ends. Two things hold the op-amp off its job during
the ramp. Below about 2.5 V of ``vdda`` the tail has no headroom, because the
input pair's sources sit near 1.8 V. Above that, the Miller capacitor feeds
2.5 pF times 0.33 V/us (0.8 uA) into the first-stage output, which is as much
as the tail can sink. The bias settles within 1% 4.3 us after ``vdda`` stops
(14.3 us from the start of the ramp).

A tail of two units with a w=1u l=16u pair was tried and made it worse (1.7 V
peak), because the longer pair needs more gate voltage and so raises the tail
node further. The first cut keeps the one-unit tail. A slew aid that pulls
``lo`` towards ``vdda`` while ``vr`` is well above ``vref`` would remove the
overshoot.
