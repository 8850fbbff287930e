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

That left CI about 30% over on this machine.

Second round
------------

The same 1.2 us deck (the first 1.2 us of the span run at typ and -40 mV,
netlist of commit 556d925) took 86.5 s of user time once and 58.5 s half an
hour later, alone on the machine both times, so the host's speed moves by up
to 1.5 times and a CI's length with it. The attempts below are compared by
their transient iterations, 15,226 for that deck (3,213 accepted and 1,190
rejected points).

* ``.option maxord=3`` and ``maxord=4``: the same iterations.
* ``trtol=5``: 16,655. ``trtol=10``: 14,297, 2% less CPU.
* ``abstol=1e-10``: 15,334. ``vntol=1e-5``: 14,983. Both: 14,743.
* ``chgtol=2e-15``: 13,739, 7% less CPU. ``chgtol=3e-15`` stopped with
  timestep too small at 1.06 us, at typ.
* ``method=trap``: 12,270, 17% less CPU, and 12,003 with ``xmu=0.45``. On the
  whole span runs with ``xmu=0.45`` the codes at typ and slow_cold came within
  0.3 code of gear's, but at fast_hot the phase latch missed set and clear
  pulses at -40 mV (per-period codes 4841, 4381, 3204 and later 4845, against
  3204 with gear) and the +40 mV run stopped at 2.05 us. Without the phase
  latch (below) the fast_hot span with trap gave 1779.14 codes, but its -40 mV
  run stopped with timestep too small at 2.55 us and went through only on its
  1 ns rerun. A stop in one run of two costs more than trap saves.
* 1 fF wire loads on every series-stack node of the latches and gates: 15,682.
  With 1 fF on every logic node of the one-shot and the phase latch as well:
  15,705.
* The phase latch's delay-node pull-ups at 0.15/2 um in place of 0.3/0.13 um:
  15,105.
* The phase latch taken out of the netlist, as a measure of its cost and not
  as a circuit: 13,797 iterations on 310 MOS, 16% fewer MOS evaluations.

One microsecond of steady lock saved node by node, with each accepted step
assigned to the block of its fastest-moving node, puts 21% of a REF period's
points in the one-shot's logic, 14% in the phase latch, 20% in the three
oscillators' latches and most of the rest in the comparators. A period holds
eight bursts of 115 to 130 points, each 3.6 to 5.9 ns long, and stack nodes
snapping in 2 to 5 ps steps set the shortest steps.

Two bench measures were tried on the waveforms of CI of commit 556d925 and not
made. A third settling period in place of the fourth left six more of the 18
edge runs drifting past 0.05 ns a period, so they would need their long run.
A geometric fit of the lag increments, to tell a settling lag from a slipping
one in five periods, was thrown by noise of about 0.002 ns in B's lag, so 13
of 67 runs would still have needed a long run.

What is made: core runs measure two periods in place of three (six bounds for
a first segment and seven for a later one, in place of seven and eight), the
acquisition runs stop after the same count of REF periods at every corner, and
the usable bench's check of A takes its long run at once. On the waveforms of
CI of commit 556d925 the codes moved by at most 0.15 code and no lock decision
changed (README, Simulator settings and CPU). These cut about 13% of the core
runs' simulated time and 15% of the acquisition's, about 7% of CI's CPU.

The phase set-reset then moved out of the analog macro into the logic, which
receives A and B already (doc/logic.rst, Phase; its review is in
doc/design_review.rst). On the 1.2 us deck the macro without its latch took
13,797 transient iterations on 310 MOS against 15,226 on 334, about 16% fewer
MOS evaluations. No CI has run with it yet, and the overrun stands in
signoff/pending (``ci_time``) until one has.
