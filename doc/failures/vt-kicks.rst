V_T kicked by the oscillator comparators
========================================

The startup bench misses its 10 us at typical in both supply orders (10.96 us,
``signoff sim signoff/nyarc.toml startup --corner typ`` on commit c26b203).
The bias is settled before ``en`` rises, but once the oscillators run, ``vt``
jumps from 0.995 V to about 1.027 V and then creeps down to about 1.010 V.
During the run ``vt`` also shows kicks of up to about 30 mV (0.978 to 1.055 V
after ``en``). The kicks exceed 1%, and the bench tests ``vt`` sample by sample
against its last sample, so it finds ``vt`` outside 1% until the last kick
before the run ends. The 10.96 us is therefore the run's length after the
rails (11 us) less a few nanoseconds, not a settling time.

The comparator's pair has 30 um by 1 um of hv gate on ``vt``, and its tail node
swings by about a volt when the comparator trips. With one 1.8 pF unit on
``vt`` (chosen to settle ``vt`` faster after a ``vdda`` ramp) each trip moves
``vt`` by about 30 mV, and the kicks recover through R_T (625 kOhm) with a
time constant of about 1.1 us. Their average lifts ``vt`` by about 1.5% while
the oscillators run. A second unit halves the kicks but doubles the time
constant, so it does not mend the start-up row either.

Not mended yet. A start-up measure on each REF period's mean of ``vt`` would
show the settling, but the kicks themselves are the fault. A low-impedance ``vt`` (a source follower or a buffer from the
R_T tap), or a cascode on the pair's ``vt`` side that keeps the tail's swing off
that gate, would remove both the kicks and the slow start.
