Slew aid tail after a vdda ramp
===============================

After a ``vdda`` ramp, ``vr`` (the voltage that the op-amp forces across R_B)
came within 2% of ``vref`` in about 3 us and then crept up by another 3.9 mV
over the next 12 us. At 20 us it was still 1.5 mV low. The unit current and
``vt`` followed it, so ``vt`` was only 0.9965 V at the end of the biasramp
bench and the startup bench failed at typical in the ``vdd``-first order
(``V_T still moves 1.39 mV a microsecond at the end of the run``,
``signoff sim signoff/nyarc.toml startup --corner typ``, with the comparator
wells already on ``vdda``).

Cause
-----

The slew aid feeds a copy of the Miller capacitor's ramp current into a diode
(``xsd``) and mirrors it out of the first stage's output ``n1`` (``xsm``).
When the ramp ends, that capacitor can only discharge through the diode, whose
current then falls as C n U_T / t instead of exponentially. A few nA from
``n1`` are a few millivolts of input offset on a first stage that runs at
0.4 uA a side, and they decay over tens of microseconds. ``vbp`` moved by only
1 mV over that time, so nothing but ``vr`` and the currents showed it.

Fix
---

An NMOS bleed of 0.1 uA from ``vbn`` (``xsb``, w 0.5 um, l 8 um) empties the
aid's capacitor within about a microsecond of the ramp's end. It takes 4% of
the aid's current during the ramp and draws nothing once the node is at
``vss``. With the bleed, the biasramp bench's deck at typical (nodes written
out of the same run) shows ``vr`` within 0.1 mV of its final value 3.5 us after
the ramp, the unit current flat from 6 us on, and ``vt`` within 1% 5.8 us
after the ramp (7.6 us before). The unit overshoot stayed at 1.98.
