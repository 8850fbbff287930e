Bias overshoot held by the Miller capacitor
===========================================

With ``vdda`` ramped from 0 to its value in 2 us, every unit current reached
several times its value. A scratch run of the bias in the whole analog top at
slow_cold gave ``vt`` 2.93 V and a comparator's diode load 1.51 V. Below about
2.3 V of ``vdda`` the op-amp's tail has no headroom, so the first stage's
output floats and the Miller capacitor makes it follow ``lo``. The second stage
then holds ``lo`` about one threshold above ``vss`` (1.0 V at a 2.5 V rail).
The cascode line comes up only once the NMOS line carries current, and then
every unit sees twice its gate voltage.

Things that did not work:

- A 2 pF capacitor from ``vbp`` to ``vdda`` alone. The second stage still held
  ``vbp`` near 1.0 V, the peak unit current was 27 times its value, and the
  bias was still starved 11 us after the ramp, because the op-amp's tail is a
  unit copy and slews at a tenth of its rate.
- A mirror that draws a full copy of the Miller capacitor's current from the
  first stage's output. It pulls that node to ``vss`` during the ramp, so the
  first stage must recharge it from a starved tail afterwards. At slow_cold
  the unit current was still at an eighth of its value 11 us after the ramp.
- A clamp on the R_B voltage with a 50 um load. Its sense device beat the load
  at fast_hot in normal operation, and the bias oscillated around 0.8 V.

The fix is the 2 pF capacitor together with a copy of 0.6 of the Miller
capacitor into the mirror, so the first stage's output stays near its
working level while ``lo`` rides the rail, and a clamp with a 10 um load for
what is left. The unit current now peaks at 1.9 times its value at typical,
1.0 at slow_cold and 1.6 at fast_hot, and ``vt`` does not overshoot. The
op-amp's phase margin is 62.8, 61.8 and 64.5 degrees.
