Newton runaway at REF's C1 trip in a slow_cold conversion
=========================================================

The whole conversion at slow_cold and +40 mV stopped with "timestep too small"
at 47.2036 us on every run (``signoff sim signoff/nyarc.toml demo --corner
slow_cold --at vin=0.04``, 824 s of CPU to the stop). The last accepted point
lies on REF's C1 trip, with the comparator's ``amp`` at 0.469 V and ``s1b`` at
1.077 V, and the next step was 1.51 ns long.

Finding the device
------------------

A ``stop when`` followed by ``resume`` changes ngspice's step sequence. A copy
of the deck stopped at 47.195 us and resumed ran past 47.3 us without a stop,
so that is no probe. The deck was instead run unchanged with a pass-through
library in place of ``psp103.osdi``. It calls the kit's model and writes each
evaluation's instance name, time and terminal voltages from 47.19 us on. That
run stopped at the same time point (852 s of CPU), so the pass-through does
not change the numbers. Inside the failing 1.51 ns step, Newton went as
follows.

==========  ==============================================================
Iteration   Iterate
==========  ==============================================================
1 to 3      REF's C1 comparator flips (``amp`` 0.73 V, ``s1b`` 0.17 V) and
            ``set`` rises to 1.05 V
4           the reset stack node ``rn1`` (between ``xresn0`` and
            ``xresn1``) goes to -1.65 V, the first node off the rails
5           ``reset`` goes to -3.85 V and REF's charge node to -1.98 V
7 to 22     the iterate swings by 4 to 6 V through REF's output and the
            one-shot, and ``gateb`` reaches 12 V
23 to 29    the one-shot's stack and gate nodes run away: ``pp`` 3.9 kV,
            ``doneb`` -2.3 kV, then ``gatea`` (drain of ``xgan0``, gate of
            ``xsa``) -3.1e4, 7.6e4, 1.2e6 and 1.7e8 V
30          every node is NaN
==========  ==============================================================

ngspice then cut the step 12 times, down to 2.5e-21 s. Every retry started
from the NaN iterate, because the OSDI devices keep no predictor state, so no
cut could recover. This is why a single bad solve ends the run.

Cause
-----

In the latch, ``s2b`` drove the device at ``reset`` and ``set`` the one below
it. While C1 charges, ``set`` is low, so ``rn1`` was held only through
``xresn0`` in subthreshold, near 0.7 V. Its row of the Jacobian had almost no
conductance when the step across C1's trip began, and Newton threw it far
below ground.

That node is only where this solve went wrong. A second pass-through counts,
for every Newton solve, how far its iterates leave 0 to 3 V. Over 0.5 to
47.2 us of the same conversion, 191 solves went more than 1.5 V past the rails,
169 more than 5 V and 13 more than 100 V, and 9 needed over 100 iterations.
Of the 191, 118 began within 15 ns after an edge of REF or of the phase
latch. The first device to leave the rails was an oscillator latch's stack
device in 51, a steering switch of a charge node in 57, a reset switch of C1
or C2 in 20, a one-shot gate in 39 and the phase latch in 20. A stop is the
rare solve of this kind that reaches NaN. At slow_cold each trip is crossed in
steps of 1.1 to 1.5 ns (the longest step while ``amp`` rises from 0.3 to
0.6 V, in 23 of 25 trips of a 3 us osc run), because the comparator's gain
node moves smoothly on that scale. One step then holds the whole chain of
latch, steering and one-shot flips.

Fix
---

``set`` now drives the device at ``reset`` (``xresn0``) and ``s2b`` the one
below it, so ``rn1`` and ``rn2`` sit at 0 V through on devices while C1
charges. Sizes are unchanged, and the block figures hardly move (``signoff sim
signoff/nyarc.toml comparator osc --corner CORNER --samples 0``, on the
comparator with the narrow follower, before and after the change).

===========================  =================  =================  =================
Figure                       slow_cold          typ                fast_hot
===========================  =================  =================  =================
comparator t_d at 4 mV/ns    11.569, 11.545 ns  8.117, 8.106 ns    6.453, 6.447 ns
REF period                   611.72, 611.70 ns  510.59, 510.58 ns  429.50, 429.51 ns
dither step dth0 (clocks)    0.2514, 0.2524     0.2020, 0.2030     0.1597, 0.1597
dither step dth1 (clocks)    0.5459, 0.5456     0.4452, 0.4471     0.3644, 0.3642
REF latch's narrowest pulse  4.501, 4.532 ns    3.274, 3.299 ns    3.065, 3.093 ns
===========================  =================  =================  =================

On the comparator as it was before the narrow follower, the conversion
(``signoff sim signoff/nyarc.toml convert --corner slow_cold --at vin=0.04``)
then ran to its end at the 2 ns step with ``reruns = 0``, code 4978 against the
ideal 4981 (exact phase ratio 4980.25), in 1093 s of CPU for 59.0 us.
On the present netlist, with the narrow follower, it ran to its end as well
(``reruns = 0``, code 4981 against 4981, exact phase ratio 4978.92, 1166 s of
CPU for 59.1 us, ``--out build/h1/final``). The comparator's trip-point sigma
is 1.151 mV over 30 samples at typ (``signoff sim signoff/nyarc.toml
cmpmismatch --corner typ``).

Note that this removes one stop, not the hazard. Over the same 0.5 to 47.2 us,
the run with the reordered stack had 205 solves more than 1.5 V past the rails
(67 of them first at a latch stack device), 140 more than 5 V, 17 more than
100 V and 6 of over 100 iterations. The rate is unchanged. On the present
netlist the slow_cold span run at +40 mV stopped at 1.49 us (``signoff sim
signoff/nyarc.toml span --corner slow_cold``, ``reruns = 1``, span 1772.95
codes, locked). The pass-through shows the same pattern at the one-shot's own
timing comparator: its output flips inside a 2 ns step, ``openb`` and
``done`` swing to -3.2 V and 4.7 V, the done latch's stack node ``dip`` reaches
-71 V and the comparator's tail 3e5 V. The 1 ns rerun of ``benches/whole.py``
and ``benches/core_run.py`` must stay, and a lasting fix needs the comparator
trips to be crossed in short steps.

Tried and dropped
-----------------

* Reordering both stacks (``reset`` at the output of the set stack as well)
  stopped the same conversion at 11.3046 us, in a solve that the phase
  latch's clear device left first (222 s of CPU). Over 0.5 to
  11.3 us it had 48 solves more than 1.5 V past the rails against 46 on the
  original latch.
* A capacitor of 2.5 fF from ``amp`` to ``vdd`` (``cap_cmim``) holds a charge
  above ``chgtol``, so that the truncation-error control can follow the gain
  node. The longest step across each trip stayed 1.2 to 1.6 ns in a 3 us osc
  run at slow_cold, and 5 fF added 2.0 ns to t_d at 4 mV/ns (12.88 ns, on the
  comparator before the narrow follower).

Stops on commit a78662d
-----------------------

CI on commit a78662d met two more stops at slow_cold, and both runs went
through on their 1 ns reruns. Each deck was copied unchanged into build/h7
with signoff's ``.spiceinit`` beside it, that file's ``psp103.osdi`` line was
pointed at the pass-through (build/h7/shim, logging from about 10 ns before
the stop), and the deck was run again with ``ngspice -b``. Both stopped at the
same time point as in CI.

======================  ==========  ===========================  ========================
Run                     Stop        Failing step                 CPU to the stop
======================  ==========  ===========================  ========================
conversion at -40 mV    4.09844 us  1.34 ns, REF's C2 trip       67.6 s CI, 75.2 s traced
``span_high`` (+40 mV)  1.48985 us  2 ns, one-shot timing trip   40.7 s CI, 41.2 s traced
======================  ==========  ===========================  ========================

In the conversion, REF's C2 comparator flips in iterations 1 to 3 (``amp``
0.44 to 0.77 V, ``s2b`` 1.08 to 0.15 V) and ``reset`` rises to 0.63 V. In
iteration 4 the set stack node ``sn`` (between ``xsetn0`` and ``xsetn1``)
goes to -2.38 V, the first node off the rails, and ``rn1`` to -0.44 V. By
iteration 6 REF's ``reset`` and ``set`` are at 13.4 V and -7.8 V and the
one-shot's ``pulse``, ``ip`` and ``refb`` at -2.1 kV, -1.2 kV and 528 V. The
bias block follows with up to 1e5 V in iterations 13 to 15, ``ref`` reaches
4e8 V in iteration 21 and every node is NaN in iteration 22. The 12 cuts down
to 2.5e-21 s all started from NaN.

This is the mirror image of the 47.2 us stop. While C2 charges, ``set`` is
high and ``reset`` low, so ``sn`` is held only through ``xsetn0`` (gate
``s1b``) in subthreshold, with ``xsetn1`` off. At the last accepted point
``sn`` was at 0.705 V, and ``xsetn0`` had a V_GS of 0.375 V against a
threshold of 0.60 V and carried 74 pA (the kit's model at mos_ss and -40 °C
in an operating point, build/h7/region).

In the span run the one-shot's timing comparator flips in iterations 1 and 2
(``out`` 0.47 to 0.72 V, ``cmpb`` 1.08 to 0.36 V). In iteration 3 the latch
enable ``open`` overshoots to 2.51 V against the 1.08 V rail, the first
iterate off the rails, and in iteration 4 ``openb`` goes to -3.22 V and the
done latch's stack nodes ``dip`` and ``din`` to -0.73 V and -0.29 V. Then ``done`` reaches 4.7 V
(iteration 6), the XOR's stack nodes -3.4 to -4.6 V (7 to 17), ``gatea``
166 V and ``cua`` -124 V (25), ``dip`` -71 V (35) and the comparator's tail
3e5 V (40). The solve ended at 101 iterations without NaN. Each of the 13
cuts started from the iterate that the solve before it ended on (every node
equal), left the rails within two iterations, and NaN came in the tenth.

``open`` is a NAND output held low through ``xenn0`` and ``xenn1``, both
fully on, so it only overshoots. The nodes with almost nothing in their rows
are the stack nodes of the done latch's clocked inverter. With ``ref`` high
and the comparator not tripped, ``refb`` and ``open`` are low. ``din`` then
sits between two off devices (``xdin0`` and ``xdin1``) and had drifted to
-0.23 V. ``dip``, which carries the pull-up of ``done`` when ``open`` rises,
is held only through ``xdip0`` in subthreshold at 0.40 V (V_SG 0.40 V against
a threshold of 0.62 V, 0.37 nA).

As at 47.2 us, these nodes are only where these two solves went wrong. The
second pass-through (build/h7/shim2, 89.8 s and 42.2 s of CPU to the same
stops) found 6 other solves more than 1.5 V past the rails over 0.5 to 4.1 us
of the conversion, first at the done latch's keeper, the XOR, the phase latch,
A's reset stack and a steering switch, and none over the 1.49 us of the span
run.

Proposed fix
~~~~~~~~~~~~

Neither change has been made or run. Sizes stay as they are in both.

* In ``nyarc_osc``, ``reset`` drives the device at ``set`` (``xsetn0``) and
  ``s1b`` the one below it, so ``sn`` sits at 0 V through the device of
  ``s1b`` while C2 charges. This is the set-stack half of the reordering of
  both stacks under Tried and dropped, which on the comparator before the
  narrow follower moved the +40 mV stop to 11.3 us at the phase latch and
  left the rate unchanged. It must be judged on the present netlist by the
  count over whole conversions, not by one stop.
* In the one-shot's done latch, ``open`` and ``openb`` drive the devices at
  ``done`` (``xdin0``, ``xdip0``) and ``refb`` the devices at the rails
  (``xdin1``, ``xdip1``). The stack node in the next pull path of ``done``
  then sits at its rail through an on ``refb`` device while the comparator is
  not tripped (``dip`` at vdd while ``ref`` is high, ``din`` at 0 V while it
  is low). The other node still floats, behind a ``refb`` device that stays
  off through the trip.
