Folded core runs that did not settle
====================================

The offset and supply benches were meant to step their inputs within one
transient, so that each sample costs fewer runs. Two of the three folds failed
at typical, so those runs still start from the computed lock point.

What was seen
-------------

* The bridge input stepped from 0 to -40 mV (10 ns edge) after seven periods
  at zero. Four periods after the step the code was 3263.2 against 3200.4 in a
  run that starts at its own lock point, and the lag still drifted by
  1.05 ns a period, which the edge check reads as out of lock.
* Both rails stepped through their corners (100 ns ramps of 0.12 V on vdd and
  0.3 to 0.6 V on vdda, three periods to settle). After the first step REF's
  periods ran 0.6 to 1.1 us, and after the second they fell to about 75 ns
  for a microsecond, so the run failed its period check.
* The trim stepped from 0 to 16 steps on A after seven periods at zero. The
  16-step code after four periods was 3922.99, against 3922.48 and 3922.46
  after eleven and eighteen periods, so this fold stays.

Cause
-----

A full-scale input step moves A's and B's lags by about a third of the lock
range. The lag then settles much more slowly than the 0.32 a period that
holds for small errors near the window's middle, because the pulse overlap
changes along the way. A fast rail step disturbs the bias lines (vbp rides
vdda through its capacitor, vt has a 1.6 us time constant) and with them
every charge current. A 16-step trim moves one oscillator by about a tenth of
the window and settles like a small error.

Fix
---

The untrimmed and 16-step codes share one run at 27 C. The trimmed code, the
edge check and each rail setting take a run each from their own lock point,
and ``core_run.deck`` refuses a run whose segments change the rails. The runs
of these figures were a copy of the span bench's typ folder driven by
``core_run.simulate`` (signoff sim of span at typ, 23 s of CPU a simulated
microsecond) and ``signoff sim signoff/nyarc.toml supply --corner typ``.
