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
