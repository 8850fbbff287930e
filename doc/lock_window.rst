Lock window at the trim and dither extremes
===========================================

The trim slows one oscillator, and a full-scale input takes that oscillator
toward the same edge of its lock window. A trim of N steps on A (``trim6``
low) lowers A's charge current by N times 9.5 nA, so A's lag behind its pulse
grows by about 0.0077 t_p a step, which is 0.67 ns at typical and 0.78 ns at
slow_cold. At -40 mV A already crosses late in its pulse, so A is nearest the
late edge there. A trim on B (``trim6`` high) does the same to B at +40 mV. The
usable trim range is the largest N that keeps A and B locked at the input that
pushes the trimmed oscillator to its edge, at every corner.

The usable range is 26 steps, set by fast_hot. ``benches/trim.py`` divides the
untrimmed offset by 26 times the measured step and prints the range it used
(``usable_steps``). The constant is ``USABLE_STEPS`` in ``benches/core_run.py``.
For the same die the figure is 63/26 = 2.4 times what the old divisor of 63
steps gave, so the row's 3 sigma limit of 0.75 now holds the untrimmed
offset's sigma to 6.5 steps.

Judging lock near the edge
--------------------------

Every figure below comes from lock-point core runs (``core_run.simulate``),
which start REF, A and B at their computed lock point and ran 6 us, five REF
periods to settle and five to measure. (Core runs now last six of the corner's
longest REF period, 3.36 us at typ, 3.96 us at slow_cold and 2.82 us at
fast_hot: four to settle and two to measure. The figures below were not
rerun with that length.) Near the late edge, the count of rises
that ``locked`` makes is not enough. An oscillator just past the edge falls
behind REF by a few ns a period and needs over a hundred periods to lose a
whole one, so a 6 us run still sees exactly one rise in every period (see
doc/failures/lock-check-slow-drift.rst).

Each core run therefore also prints the lag drift, which is how far A's and
B's mean periods over the measured periods differ from REF's.
``core_run.holds_lock`` takes a run as held when it is locked and its drift is
at most 0.05 ns a period. A drift between 0.05 and 1 ns a period is judged on
a second run of twice the length at the same trim (two segments, of six and
seven of the corner's longest REF period), whose last two periods must then
drift by at most 0.05 ns. Inside the window
the lag settles by a factor of about 0.3 to 0.6 a period and the drift is
under 0.02 ns. One step past the edge it is about 2 ns a period.

Usable range
------------

The runs were made with a copy of signoff/nyarc.toml that adds command
benches around a small window search script, both kept in the run folder
``build/work/window/`` (not in the repository), on the netlists of commit
00e74d7 with the comparator wells of analog/osc.spice on ``vdda``. The search
bisects N between 0 and 63, at most 7 runs a corner and sign, and can start
from a given step and from a step already seen failing at that corner. The
input is -40 mV for a trim on A and +40 mV for a trim on B. The script applied
a limit of 0.1 ns a period, and the verdicts below are by the limit of 0.05 ns
that ``holds_lock`` now uses. Each row is one run.

========= ==== ===== ========== ============ =======
Corner    Trim Steps Drift (ns) 12 us run    Verdict
========= ==== ===== ========== ============ =======
typ       A    16    0.001                   held
typ       A    24    0.001                   held
typ       A    27    0.020                   held
typ       A    28    0.242      0.148        failed
typ       A    29    2.1                     failed
typ       A    30    3.99                    failed
slow_cold A    16    0.005                   held
slow_cold A    24    0.015                   held
slow_cold A    28    0.174                   held
slow_cold A    29    0.823                   failed
slow_cold A    30    2.73                    failed
fast_hot  A    26    0.004                   held
fast_hot  A    27    0.112      0.110        failed
fast_hot  A    28    2.06                    failed
fast_hot  B    26    0.001                   held
fast_hot  B    27    0.092      0.096        failed
========= ==== ===== ========== ============ =======

The drift is in ns a period. The usable range is the last held step:

========= ======== ======== =================
Corner    Trim, A  Trim, B  Limited by
========= ======== ======== =================
typ       27       not run  A at 28
slow_cold 28       not run  A at 29
fast_hot  26       26       A and B at 27
========= ======== ======== =================

At slow_cold the search ran before the 12 us rerun was added and judged each
run on its 6 us drift alone, with a limit of 0.3 ns a period. At 28 steps the
lag settled by a factor of about 0.6 a period (0.34, 0.18, 0.11 and 0.07 ns),
so 28 is held. At 29 it still moved by 0.72 ns a period at the end. The
typical search ran under the same rule and took 28 steps as held, and the
12 us run at 28 then showed the lag still moving by about 0.15 ns a period
after 23 periods, so 27 was run alone. The 12 us runs at fast_hot with 27
steps moved by 0.11 ns a period (A) and 0.096 ns a period (B) to the end,
with no sign of settling. B's run passed the search's limit of 0.1 ns, which
is why the limit is now 0.05 ns.

A loses lock where its rise comes about one pulse width plus one comparator
delay after REF's rise. At typical, A's rise follows REF's by 91.4 ns at 27
steps, against a t_p of 86.3 ns and a comparator delay of 7.6 ns. At fast_hot
it is 75.9 ns at 26 steps, against 72.0 and 5.7 ns. The range is wider than
the plan's 0.17 t_p (about 21 steps) because A starts further from the edge.
With no trim at -40 mV, A's rise follows REF's by about 72.6 ns at typical
(from the runs at 16 and 24 steps), so its crossing sits near 0.75 t_p of its
pulse instead of 0.83 t_p.

The commands, from the project's root:

.. code-block:: sh

    signoff sim build/work/window/nyarc.toml usable_a --corner typ --out build/work/window/usable_a_typ
    signoff sim build/work/window/nyarc.toml usable_a --corner slow_cold --out build/work/window/usable_a_slow_cold
    signoff sim build/work/window/nyarc.toml usable_a --corner fast_hot -D first=28 --out build/work/window/usable_a_fast_hot
    signoff sim build/work/window/nyarc.toml usable_a --corner fast_hot -D first=26 -D failed=28 --out build/work/window/usable_a_fast_hot2
    signoff sim build/work/window/nyarc.toml usable_b --corner fast_hot -D first=27 --out build/work/window/usable_b_fast_hot
    signoff sim build/work/window/nyarc.toml probe --corner typ -D sign=0 -D vin=-0.04 -D steps=28 -D long=1 --out build/work/window/probe_typ_s0_n28_long
    signoff sim build/work/window/nyarc.toml probe --corner typ -D sign=0 -D vin=-0.04 -D steps=27 --out build/work/window/probe_typ_s0_n27
    signoff sim build/work/window/nyarc.toml probe --corner fast_hot -D sign=1 -D vin=0.04 -D steps=26 --out build/work/window/probe_fast_hot_s1_n26
    signoff sim build/work/window/nyarc.toml probe --corner fast_hot -D sign=1 -D vin=0.04 -D steps=27 -D long=1 --out build/work/window/probe_fast_hot_s1_n27_long

The first fast_hot search was stopped after its run at 28 steps, and B's
search after its run at 27 steps, to spend the remaining runs where the
least range was still open.

Dither at the early edge
------------------------

The lag equation in ``core_run.lock_point``, lag = 6 (1 - I) / k_P in units of
t_p with I the charge current over I_R, gives the least lag for the largest
charge current. The trim only lowers a current, so with no trim the largest
current is k_0 + 0.1 = 0.95 I_R, and the least lag is 0.17 t_p. A at +40 mV
and B at -40 mV therefore sit nearest the early edge, where the lag reaches 0
and the oscillator's own current alone would keep pace with REF.

Both dither bits high add about 6 fF to each of REF's capacitors and lengthen
REF's period by 2.2 to 3.3 ns over the corners, while A's and B's capacitors
stay as they are. Over the longer period an injected oscillator's own charge
current brings it closer to its threshold, so it needs less pulse charge, and
its lag falls by I times the added time over I_P. The fall is largest for the
fastest oscillator and is toward the early edge for A and B alike, so dither
matters only at the early edge. At the late edge it moves the slowed
oscillator away from its limit.

The check runs the core with no trim at +40 and -40 mV, with both dither bits
held high through the logic's 1 kohm (``dither=True`` in ``core_run.deck``;
the runs above had ``sg13g2_tiehi`` cells there).
The rise is the early oscillator's rise after the REF edge that starts its
pulse (REF's rise for A, its fall for B), in the last measured period. The
runs without dither are the lock-point runs above at the same input, where the
other oscillator carries the trim and the early one has none.

========= ====== ====== ============ ============ ===== ========== =======
Corner    Input  Early  REF period   Rise (ns)    Fall  Drift (ns) Verdict
                        (ns)                      (ns)
========= ====== ====== ============ ============ ===== ========== =======
typ       +40 mV A      508.2, 510.9 17.32, 15.99 1.33  0.004      held
typ       -40 mV B      508.2, 510.8 17.28, 15.95 1.33  0.001      held
slow_cold +40 mV A      609.9, 613.2 22.00, 20.44 1.56  0.007      held
slow_cold -40 mV B      609.9, 613.1 22.00, 20.38 1.62  0.003      held
fast_hot  +40 mV A      426.5, 428.7 14.27, 13.22 1.05  0.002      held
fast_hot  -40 mV B      426.5, 428.7 14.24, 13.17 1.07  0.001      held
========= ====== ====== ============ ============ ===== ========== =======

Each pair is without and with dither. The typical rise of A at +40 mV without
dither is from a span bench run at +40 mV on the same netlists, and the
slow_cold one is taken from B's at -40 mV, as no run of A at +40 mV without
dither was made there. The lag falls by 1.05 to 1.62 ns, about 0.015 t_p at
every corner, against 1.14 to 1.73 ns from I times the added time over I_P.
Every run holds lock with no drift, and the early oscillator still rises 13 ns
or more after its REF edge.

The early edge itself lies well beyond full scale. The runs of
doc/overrange.rst find A's first slip at typical, with dither off, near
+60 mV, where A's charge current passes I_R. Both bits high lengthen REF's
period by 0.52% at typical, which moves that point down by 0.52% of I_R, or
about 2 mV of input.

The commands:

.. code-block:: sh

    signoff sim build/work/window/nyarc.toml dither_pos --corner typ --out build/work/window/dither_pos_typ
    signoff sim build/work/window/nyarc.toml dither_neg --corner typ --out build/work/window/dither_neg_typ

and the same at slow_cold and fast_hot.

Checking the range and the dither edge
--------------------------------------

The ``usable`` bench (``benches/usable.py``) runs ``holds_lock`` twice at
every corner in CI: A with ``USABLE_STEPS`` of trim at -40 mV and B with the
same trim at +40 mV. A's single run drifted by 0.08 to 0.25 ns a period at
every corner in CI of commit 556d925, so A takes the run of twice the length
at once. Its figure ``usable_held`` feeds the project row
``usable_trim_locked``, so a change that shrinks the lock window fails CI
instead of leaving the trim bench's divisor too large. Since signoff's benches
share no results, the trim bench reads the same constant.

The offset bench caps the 27 C trim at ``USABLE_STEPS``. A die that needs
more is rejected, as the tester's procedure rejects it, and prints
``trim_fits = 0``, which fails the row ``offset_trim_fits``. Each sample's
lock at its edge input after the trim feeds the row ``offset_edge_locked``.

The dither check (no trim, both dither bits high, +40 and -40 mV) stays in
``benches/lock_window.py``, the bench ``window`` of signoff/nyarc.toml, which
no row uses (``signoff sim signoff/nyarc.toml window --corner fast_hot``). At
fast_hot its runs gave codes 4986.56 and 3201.53 with drifts of 0.001 to
0.004 ns a period and ``dither_held = 1``, on 4.55 us runs before the runs
were cut to seven of each corner's longest REF periods.

Netlists
--------

The runs from the first fast_hot search on include the bleed transistor
``xsb`` that analog/bias.spice gained during this work (the slew aid's
capacitor bleed, which acts after a ``vdda`` ramp and draws nothing in
these runs). The typical and slow_cold searches ran without it.
