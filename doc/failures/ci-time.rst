CI over its 120 minutes
=======================

``bash .ci/run`` in a clean clone of commit 628a3a9 (empty HOME, 8 cores,
``signoff run -j 8``) took 163.1 minutes of wall time and 1224.6 CPU-minutes,
over CI's 120 minutes; the project's CI of that commit was stopped at 7200 s
inside signoff's spec check. CI of commit a1b9784 had done the same work in
74.3 minutes and 559.6 CPU-minutes on another machine (README, CI time).
Between the two commits only documents and one line of bench bookkeeping
changed, so the circuit and the run list are the same.

Cause
-----

The machine does about half the work a CPU-second. The span bench at typical
(`signoff sim`, alone on the machine) cost 236 s of CPU for each 3.92 us core
run, 60 s a simulated microsecond, where the earlier machine gave 29 to 31;
in CI, with eight runs side by side, the core runs cost 58 to 77 s a
microsecond and the conversions 42 to 61, so runs side by side do not slow
each other. The same deck took 236 s once and 304 s at another hour (with one
other run beside it), so CPU seconds on this machine are compared through
ngspice's iteration counts, which repeat exactly.

The run list is fixed by the locked rows: nine conversions of 96 REF periods
each (394 CPU-minutes in that CI, 32%), 18 offset samples (332, 27%), 12 trim
samples (103), then supply, start-up, acquisition, usable range, the osc
bench's 27 runs and the span. To fit 120 minutes on 8 cores of this machine,
with the build and a margin for its speed, CI's CPU has to fall by about 40%,
to about 750 CPU-minutes.

Where a run's CPU goes, read from ngspice's ``rusage`` and a ``perf`` profile
of the span deck at typical and -40 mV: 52,818 transient Newton iterations for
10,932 accepted and 4,267 rejected time points (28%), 4.8 iterations an
accepted point; 52% of the CPU in psp103.osdi, 16% in libm, 26% in ngspice.
Every MOS is evaluated at every iteration, so the cost is the iteration count
times the MOS count (334 in the macro, 362 with the core runs' kit cells).
A REF period has about 1,430 accepted points: about 255 from the 2 ns maximum
step and about 130 for each of eight events (the trips of REF, A and B and the
one-shot's pulse ends). Read point by point, one REF edge is a comparator trip
(about 12 points at 0.1 to 0.7 ns), the latch flip (about 20 at 10 to 40 ps),
the one-shot's pulse start through ``pp``, ``gbn``, ``pulseb`` and ``gateb``
(about 35 at 3 to 12 ps) and the comparator's release (about 30 at 12 to
60 ps).

Attempts
--------

Each on the span decks at typical (3.92 us, -40 and +40 mV) or on the first
0.6 us of the -40 mV deck, netlist of commit 628a3a9; none is in the project.

* KLU in place of Sparse 1.3 (``.option klu``), 1.5 us: 100.4 s against
  102.8 s of user time, 2%.
* ``reltol=1e-3`` with ``trtol=0.7``, the same truncation-error tolerance with
  a looser Newton test: 261 and 258 s against 236 and 237 s, codes within
  0.06 code. ``reltol=3e-4`` with ``trtol=2.33``: 268 and 257 s.
* ``trtol=14``: 20% fewer accepted points (8,713 against 10,932) for the same
  CPU (238 and 233 s), since each step needs more iterations and more steps
  are rejected; on the 0.6 us deck 13% fewer iterations and 2% less time.
  ``trtol=28``: 211 and 221 s, and REF in the -40 mV run settled for only
  3.27 of its periods before the measured ones, so the run failed its own
  check.
* The kit's cap_cmim without its 55 mOhm series resistor (a copy of the
  netlist for the experiment): 52,923 iterations against 52,818, no change.
* ``.option newtrunc``: the iteration count did not change (52,818).
* ``.option cshunt`` of 1, 3 and 10 fF: 1,586, 1,675 and 1,798 accepted points
  on the 0.6 us deck against 1,547, more rather than fewer.

No simulator setting tried saves more than a few percent, and the earlier
measurements (README, Simulator settings and CPU) showed that looser
tolerances move the codes or lose lock.

Fix
---

One saving is made. The core runs and the current bench loaded the macro's
outputs with kit buffers and drove ``en`` and the dither bits through a kit
buffer and tie cells, 28 MOS that the conversion deck had already replaced by
the logic's pin model (2 fF a pin, drivers through 1 kohm; doc/logic.rst,
Cosimulation). They now use the same model (benches/loads.inc). On the span
run at typical and -40 mV this took 48,836 iterations on 334 MOS against
52,818 on 362, 15% fewer MOS evaluations, with codes of 3203.407 and 4983.908
against 3203.346 and 4983.801 (span 1780.50 against 1780.46).

CI of commit 556d925, with this change, took 166.6 minutes and 1263.8
CPU-minutes on the same machine. Its nine conversions, whose decks did not
change, took 434 CPU-minutes against 394, so the machine ran about 10% slower
than in the CI before; the offset samples cost 63.7 s a simulated microsecond
against about 65. Seven runs stopped at a Newton runaway and ran through on
their 1 ns rerun, against four before (signoff/pending, ``newton_runaway``):
the changed loads moved the step sequences, and where the runaway strikes moves
with them. At the precision that the README gives, the core runs' figures
moved by 0.01 percentage point or less (supply_sensitivity 0.121% at typical
against 0.119%, 0.130% at slow_cold against 0.135%; the largest
offset_trimmed 0.87% against 0.88%), and span, trim_range and the trim steps
did not move.

That leaves CI about 30% over on this machine. The lever left is the
circuit's cost an event: fewer sequential fast stages in the one-shot's pulse
start and in the latches, and fewer MOS that switch at each edge. It is not
made, and the overrun stands in signoff/pending (``ci_time``).
