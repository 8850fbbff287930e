Input beyond the range
======================

Past full scale the first thing to give way is the transconductor, not the
lock window. A and B take their charge currents from the shunt halves of
nyarc_gm, and the half that speeds up runs out of shunt current near 60 mV.
Its output then stops at the five unit currents of its output, which is
1.0039 times REF's charge current. An oscillator whose own current lies above
REF's is ahead of REF even without a pulse, so no lag in the pulse window can
balance it. It runs free about 2 ns a REF period ahead of REF, and at
+62 mV with dither on it slipped a whole period every 46 periods. At
positive input this is A, at negative input B. The other oscillator stays
locked to beyond 71 mV.

The logic catches such a slip only if it falls inside its 64-period window.
You must therefore treat every code beyond the ±40 mV codes as out of range,
whether ``error`` is set or not (see `Reading codes beyond full scale`_).

Charge currents
---------------

The transconductor alone was run at DC with its outputs held at 0.5 V, on the
real bias and trim blocks, stepping the input from -100 to +100 mV
(``benches/gmsweep.sp``, the gmdc testbench with an input sweep)::

    signoff sim signoff/nyarc.toml gmsweep --corner typ

REF's charge current was 3.976 uA throughout.

========= =========== ===========
Input     I_A / I_R   I_B / I_R
========= =========== ===========
0         0.8522      0.8522
+40 mV    0.9524      0.7520
+50 mV    0.9775      0.7270
+55 mV    0.9900      0.7145
+57.5 mV  0.9962      0.7082
+60 mV    1.0024      0.7020
+62.5 mV  1.0039      0.6992
+70 mV    1.0039      0.6942
+100 mV   1.0039      0.6775
========= =========== ===========

The negative side is the mirror image to within 0.0001. I_A reaches I_R at
about +59.0 mV and stops at 1.0039 I_R from about +62 mV. B's current then
falls by only 0.0006 I_R a millivolt in place of 0.0025 I_R.

Where lock is lost
------------------

Each input was run as a lock-point core run. REF, A and B start at the lock
point computed from the charge balance (with A's and B's lag clamped to 0.05
to 0.95 of t_p, since no lock point exists beyond the edge) and ran 6 us (core
runs now last 4.55 us; these were not rerun) with
dither off, on the netlists of commit 00e74d7 with the comparator wells of
analog/osc.spice on ``vdda``, before the bias gained the slew aid's bleed and
the logic's bench interface lost its kit buffers. The runs used copies of the
script and benches that are now ``benches/overrange.py`` and
``benches/gmsweep.sp``; the repository's copies were not rerun except the
gmsweep bench, which gave the same ratios. The script
``benches/overrange.py`` prints every REF period's rises and
lags and, over the last five periods, the code, the count of rises and the
lag drift of A and B (each one's mean period less REF's).
It runs as a command bench that no row uses::

    signoff sim signoff/nyarc.toml overrange --corner typ --at vin=0.06140625

The count of rises alone cannot tell a slip from settling, because a slip
past the early edge takes longer than the run. Inside the window the lag
settles by a factor of about 0.3 a period, so over the last five periods the
drift is a few hundredths of a ns. An oscillator that is not locked shows a
steady drift that does not shrink from period to period. A run is taken as
slipping when A or B drifts by more than 0.1 ns a period or rises other than
once in one of the last five periods, the rule of doc/lock_window.rst.

The bisection ran between 60 and 150 mV, 6 runs a sign starting at 105 mV.
The runs at 60 mV and below were added to find the lock edge and the code
near it.

========= ============ ============ ======== =====================
Input     A drift (ns) B drift (ns) Code     Verdict
========= ============ ============ ======== =====================
+105 mV   -2.07        B missed     6075     A and B slip
+82.5 mV  -2.01        0.27         5813     A and B slip
+71.25 mV -2.00        0.036        5760     A slips
+65.6 mV  -2.00        0.028        5747     A slips
+62.8 mV  -2.01        0.027        5741     A slips
+61.4 mV  -1.99        0.026        5737     A slips
+60 mV    -1.43        0.049        5644     A slips
+58.75 mV -0.21        -0.003       5430     A slips (see below)
+57.5 mV  0.002        -0.002       5372.7   locked
+50 mV    0.005        -0.001       5210.3   locked
-105 mV   83           -1.90        974      A and B slip
-82.5 mV  0.25         -2.01        2242     A and B slip
-71.25 mV 0.026        -2.00        2352     B slips
-65.6 mV  0.026        -1.99        2393     B slips
-62.8 mV  0.026        -1.99        2413     B slips
-61.4 mV  0.029        -1.98        2423     B slips
-60 mV    0.081        -1.28        2524     B slips
-57.5 mV  -0.001       0.001        2814.5   locked
========= ============ ============ ======== =====================

Codes of slipping runs are the share of the last five periods and are not
measurements. In every slipping run the fast oscillator left its pulse
within the first four periods and then moved ahead of REF by a steady 2.0 ns
a period (1.4 ns at +60 mV and 1.3 ns at -60 mV), the rate that its excess
over I_R gives. The slow oscillator held its lag to within 0.05 ns a period
up to 71.25 mV and lost lock between 71.25 and 82.5 mV.

At +58.75 mV A's lag still shrank by 0.2 to 0.3 ns every period and showed
no sign of settling (0.30, 0.25, 0.23, 0.21, 0.21 and 0.22 ns over the last
periods). A second run of 12 us at the same input (``--at long=1``, which
doubles the run) settled the verdict: the drift grew to 0.38 ns a period and
A crossed REF's rise in the 18th period.

So at typical, with dither off, A first slips between +57.5 and +58.75 mV and
B first slips between -57.5 and -60 mV. This is where A's or B's current
reaches I_R to within 0.1%, not the edge that the pulse window sets. A trim
on A subtracts 9.5 nA a step from A's output (0.24% of I_R), so it should
move this point by about 1 mV a step, but no run with a trim was made.

A conversion past the edge
--------------------------

One whole conversion with the logic at +62 mV was run with a copy of the
configuration whose convert bench has a 150-minute limit::

    signoff sim signoff/nyarc.toml convert --corner typ --at vin=0.062

``error`` rose and the code was 8191, the value the logic forces when A rose
more often than B. The exact phase ratio over the window was 6562. The run
took 3,096 s of CPU for 49.2 us.

The phase share of single REF periods shows the slip. With dither on, REF's
mean period was 509.0 ns against 507.7 ns with dither off, so A drifted ahead
by about 3.6 ns (58 codes) a period. The share climbed from 5619 in the 4th
period to 8168 in the 48th, fell through 650 in the 50th as A passed B, and
climbed again from about 5400 in the 55th period to 7593 in the 95th. A whole
slip took about 46 periods, so at +62 mV every 64-period window holds one.

Nearer the edge the drift is slower and a slip can take longer than the
window. The rising part of the sawtooth spans about 2,550 codes (158 ns), so a
drift under about 2.5 ns a period leaves room for a whole window without a
slip. Dither alone makes A drift about 1.3 ns a period once its current
matches I_R, and the core run at +60 mV drifted 1.4 ns a period without
dither, so the band where a conversion can end with ``error`` low lies
between the edge and about +60 mV. Its code then lies on the rising part of
the sawtooth, from the lock-edge code of about 5400 upward. No conversion in
that band was run.

An earlier conversion at +60 mV on the netlists of commit 3abc0b6 stayed
locked and gave code 5644 with ``error`` low, with the phase share of single
periods between 5621 and 5671. REF's period was then 497.9 ns, and the
netlists have changed since (bias decoupling and the comparator wells), so
that run does not bear on today's edge.

Code between 40 mV and the slip
-------------------------------

While both oscillators are locked, the code follows the ideal line
4096 + vin · 1770 / 80 mV to within 10 codes past full scale. The lock-point
core runs gave 5210.3 at +50 mV against 5202.3 on the line, 5372.7 at
+57.5 mV against 5368.1, and 2814.5 at -57.5 mV against 2823.8. The last
locked input is within 1.25 mV of 57.5 mV, so the highest code that a
locked conversion gives at typical is about 5400, and the lowest about 2780.
Past the edge the code is set by the drift and the window, not by the
input.

Reading codes beyond full scale
-------------------------------

Treat a conversion as follows:

- With ``error`` set, the code is 0 or 8191 by the side that slipped, or the
  last code after a stopped REF. It carries no value.
- A code above the +40 mV code or below the -40 mV code (4986 and 3198 in
  the conversions at typical recorded in the README) is out of range. Report
  it as overrange, and never scale it into a current, even with ``error``
  low.
- Codes between about 5000 and 5400 (or 2780 and 3200) come from locked
  inputs between 40 and 59 mV and are close to the line, but the
  specification does not cover them.
- Codes above about 5400 or below about 2780 with ``error`` low come from a
  slow slip near the edge and are not measurements.

If the bridge can exceed ±59 mV, limit it ahead of the macro or flag every
code beyond the ±40 mV codes.

Not run
-------

No core run or conversion was made at slow_cold or fast_hot, with mismatch or
with a trim, and no conversion was made at a negative input or just past the
edge (about +59 to +60 mV), where ``error`` may stay low.
