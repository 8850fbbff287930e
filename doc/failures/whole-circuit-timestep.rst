Whole circuit stops with timestep too small
===========================================

Every transient of the first cut's whole analog circuit stopped with ngspice's
"timestep too small" within a few microseconds, near a latch, level-shifter or
one-shot switch flip. At the failing step Newton ran away: within a few
iterations the terminals of the one-shot's switches and keepers and of the
level shifters' outputs reached 25 to 114 V and then 1e6 V, PSP returned NaN,
and no step cut recovered. The node that ngspice names (``inp``, ``vref``,
``trim6``) has nothing to do with it.

Cause
-----

The kit's PSP model has no voltage limiting, ngspice damps node updates only in
operating points, and ngspice 45 floors the transient iteration limit at 100,
so nothing stops a runaway inside a step. The default ``chgtol`` of 1e-14 C
lies above the terminal charges of the small devices (about 1e-16 to 1e-15 C),
so the truncation-error control barely shortens the step before such a node
flips, and Newton then starts a long step across the flip. The first devices to
run away sat on nodes that a switch left floating and on level-shifter outputs.

Fix
---

The simulator setting and the circuit were both changed.

* ``chgtol`` is set under the small devices' charges in signoff/nyarc.toml.
  At 1e-16 C the first cut ran through at every corner. The rebuilt circuit
  runs through at 1e-15 C as well, at about 70 s of CPU a simulated
  microsecond against about 116 at 1e-16 C, and its span codes agree within
  0.5 code at typical (README, CI table).
* Every switch that acts each period now sits on a node within 0 to 1.2 V and
  is driven from the 1.2 V side. The level shifters are gone, the one-shot's
  banks stay on, and no switch leaves a node floating.
* The kit flip-flops and gates in the oscillators and the one-shot are
  replaced by static latches of plain lv devices, and the phase set-reset is
  logic (doc/logic.rst, Phase). No asynchronous set or reset pulse is narrower
  than 1 ns at fast_hot (rows ``osc_latch_pulse`` and ``oneshot_async_pulse``).

The rebuilt circuit still stops at the default ``chgtol`` (at 2.1 us at
typical) and at ``reltol=1e-3`` (at 1.1 us), so neither is a speed lever.
Where ``reltol=1e-3`` was rerun with a 1 ns step it ran through, but its codes
moved by 17 and 62 codes against ``reltol=1e-4``. The command benches rerun a
stopped transient once with a 1 ns maximum step and print ``reruns``.

A stop at chgtol=1e-15 in a whole conversion
--------------------------------------------

A whole conversion at slow_cold and +40 mV stopped with "timestep too small"
at 47.2 us, in the middle of the logic's counting window (REF and phase both
low at the stop), on this circuit at ``chgtol=1e-15``. It was one of eight
conversions run side by side by ``signoff sim signoff/nyarc.toml demo`` (the
plain ``benches/convert.sp`` deck); the other seven at typical, slow_cold and
fast_hot ran through. The span bench had met the same kind of stop once at
slow_cold, and reran it. The stop is repeatable: the same deck stopped at
47.2036 us three times. A copy of the deck that saved every node from 47.18 us
showed where: REF's C1 comparator was tripping (``c1r`` at 1.029 V), and over
the last three accepted points its gain node ``amp`` rose from 0.12 to 0.47 V
and ``out`` fell from 0.46 to 0.41 V, with steps still 0.8 to 1.4 ns long. So
the step was long as the gain stage began to flip, the mechanism described
above. A run with a pass-through in place of ``psp103.osdi`` then showed the
iterates inside the failing 1.51 ns step: REF's latch stack node ``rn1`` left
the rails first (-1.65 V), the iterate swung through REF's output and the
one-shot, and the one-shot's ``gatea`` ran away to 1.7e8 V before every node
became NaN. Every shorter retry started from that NaN iterate
(doc/failures/osc-latch-stack-node.rst).

Fix: the conversion now runs its deck through ``benches/whole.py``, a command
bench that writes the deck as signoff would, reruns a stopped transient once
with a 1 ns maximum step and prints ``reruns``, as the core runs do. A plain
deck can't rerun, since any ngspice error voids its run. The acquisition,
current and start-up benches run their decks through the same script.

``chgtol`` stays at 1e-15 C. At 1e-16 C every bench costs about 1.7 times the
CPU, while the rerun costs a second run only where a transient stops; the 1 ns
rerun's code is judged like any other (see the README for the rerun of this
conversion).

With ``rn1`` held at 0 V ahead of C1's trip, the same conversion runs to its
end at the 2 ns step. The count of Newton solves whose iterates leave the rails
did not fall, though (about 4 a simulated microsecond at slow_cold, on every
kind of trip), and a slow_cold span run still stopped once at the one-shot's
comparator trip, so the rerun stays.
