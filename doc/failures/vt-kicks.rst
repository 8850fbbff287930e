V_T kicked by the oscillator comparators
========================================

The startup bench missed its 10 us at typical in both supply orders (10.96 us,
``signoff sim signoff/nyarc.toml startup --corner typ`` on commit c26b203).
The bias was settled before ``en`` rose, but once the oscillators ran, ``vt``
jumped from 0.995 V to about 1.027 V and then crept down to about 1.010 V.
During the run ``vt`` also showed kicks of up to about 30 mV (0.978 to 1.055 V
after ``en``). The kicks exceeded 1%, and the bench tests ``vt`` sample by
sample against its last sample, so it found ``vt`` outside 1% until the last
kick before the run ended. The 10.96 us was therefore the run's length after
the rails (11 us) less a few nanoseconds, not a settling time.

Cause
-----

The comparator's hv PMOS pair had its wells on the tail. The tail follows the
capacitor up its ramp slowly and falls by about a volt within a few
nanoseconds when the reset switch discharges the capacitor. With the well on
the tail, the off device's gate-to-well capacitance (30 um by 1 um of hv gate)
coupled that fast fall into ``vt``. Six comparators share ``vt``, which has one
1.8 pF decoupling unit and recovers through R_T (625 kOhm) with a time
constant of about 1.1 us, so the kicks added up to a lasting rise of about
1.5% while the oscillators ran.

Fix
---

The pair's wells now sit on ``vdda``. Only the channel charge of the ``vt``
device and its overlap capacitance still couple to the tail. The body effect
raises the pair's threshold, which the tail source's headroom covers at
slow_cold with ``vdda`` at 3.0 V, and the tail node loses the wells'
capacitance to the substrate, so the comparator is also faster.

The comparator bench's deck (four oscillators on one ``vt``) with a ``wrdata``
of ``vt`` added, run at typical with each well connection, shows the change
over 0.1 to 0.65 us:

=====================================  ===============  ==============
Figure                                 Wells on tail    Wells on vdda
=====================================  ===============  ==============
``vt`` ripple, peak to peak (mV)       21 to 42         2.1 to 4.0
``vt`` mean after ``en`` (V)           1.01 to 1.05     1.000 to 1.003
t_d at 4 units (ns)                    7.60             7.21
=====================================  ===============  ==============

In the whole circuit at typical (startup bench, ``vdda`` first) ``vt`` moves
by at most 4.1 mV peak to peak once the oscillators run, and its mean rises by
about 2 mV (0.2%). The comparator's trip-point spread was 1.64 mV
(cmpmismatch, 30 samples at typical) before the bias's slew-aid bleed and
1.15 mV after it.
