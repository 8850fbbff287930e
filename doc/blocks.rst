Blocks and ports
================

NYARC is built from the leaf blocks below, one subcircuit a file under
``analog/``. The parent joins the loop-break pairs (``lo`` to ``vbp`` in the
bias, ``l?_o`` to ``l?_i`` in the transconductor), so that a stability bench can
open a loop at a port instead of inside a block.

Bias currents are distributed as gate voltages. A current source is built from
the unit finger ``sg13_hv_pmos w=4u l=4u`` with its gate on ``vbp`` and its
source on ``vdda``, which carries I_R/5 = 0.8 uA, and is cascoded by the finger
``sg13_hv_pmos w=4u l=1u`` with its gate on ``vbpc``. A copy of n units is one
instance of n fingers (``w`` is n times the finger width, ``ng=n``), with a
cascode of n fingers. Copies that must mismatch independently, such as A's
against B's or REF's against both, are separate instances.

Analog rail ``vdda`` is 3.3 V (3.0 to 3.6 V), core rail ``vdd`` is 1.2 V (1.08 to
1.32 V) and ``vss`` is ground. Logic-level ports are on ``vdd`` unless the table
says otherwise.

nyarc_bias (bias.spice)
-----------------------

A two-stage Miller op-amp forces ``vref`` across R_B (5 rppd segments of
25 kOhm) through a 5-unit PMOS source, so a unit carries 0.8 uA. Every current
source in the macro copies this unit from ``vbp`` and ``vbpc``. V_T is a
2-unit copy into R_T (25 of the same segments), so V_T = 1.6 uA x 625 kOhm =
1.0 V and follows the segments' spread together with R_B. One 1.8 pF unit
decouples ``vt``, which gives it a time constant of about 1.15 us. Two units
held the kicks lower but left ``vt`` 9 to 14 us from its value after a ``vdda``
ramp. With the comparator wells on ``vdda`` the kicks stay under 5 mV peak to
peak (doc/failures/vt-kicks.rst).

``vbp`` rides ``vdda`` while the rail ramps. A 2 pF capacitor from ``vbp`` to
``vdda`` pulls the line up with the rail. A slew aid, a copy of 0.6 of the
Miller capacitor from ``vdda`` into an NMOS mirror, draws from the first
stage's output the charge that the Miller capacitor puts there as ``lo``
rises. Without it that node rises, the second stage holds ``vbp`` down, and
every unit overshoots. A 0.1 uA bleed empties the aid's capacitor once the
ramp is over, because its diode alone would leave a tail of a few nA in the
first stage for tens of microseconds (doc/failures/bias-slew-aid-tail.rst).
A clamp pulls ``lo`` to ``vdda`` while the R_B voltage
is above about 0.8 V (fast_hot) to 1.2 V (slow_cold). The start-up pulls
``lo`` and ``vbpc`` down until the NMOS line carries current.

``vddok`` rises only when both rails are good. A quarter-unit load works
against two long NMOS in series, one gated by ``vdd`` and one by a sense node
that sits two PMOS diodes under ``vdda``.

============================== ======== ========= ======== ==============
Trip of ``vddok``              typ      slow_cold fast_hot Limit
============================== ======== ========= ======== ==============
``vdda`` rising, ``vdd`` up    2.53 V   2.77 V    2.15 V   2.0 to 2.9 V
``vdd`` rising, ``vdda`` up    0.90 V   0.98 V    0.80 V   0.7 to 1.0 V
``vdd`` falling, ``vdda`` up   0.86 V   0.95 V    0.75 V   0.7 to 1.0 V
``vdd`` where C1 is let go     0.53 V   0.58 V    0.49 V
============================== ======== ========= ======== ==============

The figures come from a slow ramp of the bias alone (``benches/biastrip.sp``,
``signoff sim signoff/nyarc.toml biastrip --corner C``). ``vddok`` must be high
over the whole ``vdd`` range of 1.08 to 1.32 V, so both ``vdd`` trips are held
to at most 1.0 V, 80 mV under the range. It must also be low before the lv side
stops holding its capacitors against the charge currents. The last row is the
``vdd`` at which an oscillator's C1 reset switch (lv NMOS w=1u l=0.5u, gate on
``vdd``) lets C1 rise to 0.1 V while it sinks I_R + I_P = 11.2 uA, so both
``vdd`` trips are held to at least 0.7 V, at least 0.12 V above it.

Note that the detector is defined only while the bias carries current. Before
the start-up has run, ``dd_u`` has no driver and ``vddok`` can follow ``vdda``,
but no unit current flows then.

With ``vdda`` ramped from 0 to its value in 2 us, ``vdd`` up and ``en`` low, the
whole analog top loading the lines and one extra unit reading the current
(``benches/biasramp.sp``, ``signoff sim signoff/nyarc.toml biasramp``), the
peaks against the values at 20 us are:

============================ ======== ========= ========
Ramp of ``vdda`` in 2 us     typ      slow_cold fast_hot
============================ ======== ========= ========
Unit current, peak/settled   1.98     1.00      1.69
``vt`` peak/settled          1.00     1.00      1.07
R_B voltage peak             0.98 V   0.50 V    0.84 V
REF comparator sink peak     0.55 V   0.59 V    0.53 V
``vt`` within 1%, after ramp 8.0 us   9.5 us    7.1 us
============================ ======== ========= ========

``vt`` settles more slowly than its own time constant, because the unit
current itself takes several microseconds to settle after the ramp.

========= ===== ============================================================
Port      Dir   Function
========= ===== ============================================================
vdda      sup   3.3 V rail
vdd       sup   1.2 V rail (sensed by the vdd-good detector only)
vss       sup   ground
vref      in    0.5 V reference, forced across R_B = 125 kOhm
lo        out   op-amp output, joined to ``vbp`` by the parent
vbp       in    gate line of every PMOS unit current source
vbpc      out   gate line of every PMOS cascode
vt        out   comparator threshold V_T = 1.0 V (1.6 uA in R_T = 625 kOhm)
vddok     out   high (at ``vdda``) while ``vdd`` and ``vdda`` are good
========= ===== ============================================================

The block contains 39 MOS.

nyarc_gm (gm.spice)
-------------------

========== ===== ===========================================================
Port       Dir   Function
========== ===== ===========================================================
vdda, vss  sup   rails
inp, inn   in    bridge outputs, 0.6 V +-50 mV common mode, +-40 mV
vbp, vbpc  in    bias lines
vddok      in    low diverts ``ia``, ``ib`` and ``ir`` to ``vss``
la_o, la_i loop  A half's local loop, joined by the parent
lb_o, lb_i loop  B half's local loop
lr_o, lr_i loop  replica half's local loop
ia, ib     out   charge currents of A and B: 0.85 I_R +- G (inp - inn), G = 10 uS
ir         out   REF's charge current I_R = 4.0 uA, through the replica half
tsa, tsb   in    fixed-voltage source nodes of A's and B's output cascodes,
                 where the trim sinks its current
========== ===== ===========================================================

nyarc_osc (osc.spice)
---------------------

Each oscillator ramps C1, then C2, from ``ich`` to ``vt``. A comparator on each
capacitor sets or resets a static latch of plain lv transistors. ``set`` high
holds C1 at 0 V and steers ``ich`` to C2, ``reset`` high does the opposite, and
``out`` is the complement of ``reset``, so it rises at C1's crossing and falls
at C2's. Every switch sits on the 1.2 V side. The steering is a transmission
gate to each capacitor, and the latch output that rises first turns on the NMOS
of the capacitor that is at 0 V, so the steering is make-before-break and
``ich`` follows the charging capacitor between 0 V and the ramp's peak. The
reset is dominant: with both comparators tripped, ``out`` is low and both
capacitors are discharged until one comparator lets go. ``en`` low forces the
reset state and also holds C1, so both capacitors stay at 0 V and ``ich``
flows to ``vss`` through C1's reset switch.

The comparator compares its pair's ``inp`` half against a static sink of half
the tail current (see doc/comparator.rst). Two units from ``vbp`` into a long
NMOS diode set that sink for both comparators of an oscillator.

While ``vdd`` is absent the transconductor diverts ``ia``, ``ib`` and ``ir`` to
``vss``, so no current reaches ``ich``. The steering and reset gates are then at
0 V, both capacitors and ``ich`` stay at 0 V, and the comparators' outputs carry
no supply. When ``vdd`` arrives with ``en`` low, the latch comes up in the reset
state with both capacitors held.

============== ===== =======================================================
Port           Dir   Function
============== ===== =======================================================
vdda, vdd, vss sup   rails
vbp, vbpc      in    bias lines (comparator tails and sink bias)
vt             in    threshold
en             in    low holds both capacitors discharged and ``out`` low
ich            in    charge current, steered to ``c1`` or ``c2``
c1, c2         io    the two timing capacitors (3 C_u each, in the array)
out            out   rises at C1's crossing, falls at C2's crossing
============== ===== =======================================================

A copy contains 43 MOS: 9 in each comparator, 3 in the sink bias, 14 in the
latch and the C1 hold, 2 in the output driver and 6 switches. REF's 16 dither
switches sit in the array.

nyarc_oneshot (oneshot.spice)
-----------------------------

The one-shot injects I_P = 1.8 I_R into A's C1 for t_p after each rise of
``ref`` and into B's C1 for t_p after each fall. Both channels share one I_P
bank of 9 units and one timing bank of 5 units, which never switch off. The
timing bank charges ``cua`` from a few mV to ``vt``, and ``cua``'s reset switch
sinks its current between pulses. The I_P bank feeds three sg13_hv PMOS
switches with a common source, whose drains are ``inja``, ``injb`` and
``vss``. Their gates swing from 0 to ``vdd``, and the body effect holds the
common source near 1.5 V, so the switch that is on stays saturated up to C1's
peak and the shared node does not follow C1. Charge that this node holds is
therefore the same at every lag.

A pulse is ``ref`` against ``done``, a static latch that follows ``ref`` while
the timing comparator is tripped or ``en`` is low. The comparator ends the
pulse, the reset empties ``cua`` and the comparator releases the latch about 2
ns later. The dump switch follows the pulse directly and the channel switch
one gate later, so the dump opens before C1's switch closes at the start and
closes before it opens at the end. Because A's pulse lies in ``ref``'s high
half and B's in its low half, one comparator and one timing unit serve both
channels and their pulses have the same width. ``cub`` is held at ``vss`` as a
spare unit.

While ``vddok`` is low, two sg13_hv NMOS switches take both banks to ``vss``,
so no current reaches C1 or ``cua`` through unpowered thin-oxide gates.

============== ===== =======================================================
Port           Dir   Function
============== ===== =======================================================
vdda, vdd, vss sup   rails
vbp, vbpc      in    bias lines
vt             in    threshold
en             in    low holds both channels idle
vddok          in    low takes both banks to ``vss``
ref            in    REF's ``out``; A fires on its rise, B on its fall
cua            io    the timing unit shared by both channels (C_u, in the array)
cub            io    spare timing unit, held at ``vss``
inja, injb     out   I_P = 1.8 I_R into A's and B's C1 for t_p
============== ===== =======================================================

The oneshot bench runs the block on nyarc_bias with the transconductor, the
trim and the oscillators' comparator tails loading ``vbp`` and ``vbpc``. It
prints the figures below (``signoff sim signoff/nyarc.toml oneshot --corner
C``), here with the bias, transconductor and trim of commit 54325c0.

====================================== ====== ========= ========
Figure                                 typ    slow_cold fast_hot
====================================== ====== ========= ========
t_p (ns)                               92.4   110.3     77.1
I_P over the lag window (uA)           7.20   6.62      7.84
k_P,eff = I_P / I_R                    1.812  1.815     1.809
kick on ``vbp`` (mV)                   0.18   0.17      0.20
kick on ``vbpc`` (mV)                  8.7    8.1       9.5
kick on ``vt`` (mV)                    0.05   0.06      0.05
charge share, 0.6 V against 1.0 V (%)  0.020  0.018     0.028
narrowest latch enable pulse (ns)      1.84   2.83      1.57
====================================== ====== ========= ========

t_p is longer than C_u V_T / I_R by the comparator's delay (about 5 ns at
typical) and by the wiring and drain capacitance on ``cua``, which widens the
lock window on the late side. I_R is REF's charge current from the
transconductor's replica half. The lag window is the first half of the pulse,
where C1 crosses at zero input, and it includes the charge that the common
source gains while all three switches are off.

nyarc_trim (trim.spice)
-----------------------

=================== ===== ==================================================
Port                Dir   Function
=================== ===== ==================================================
vdda, vdd, vss      sup   rails
vbp, vbpc           in    bias lines
trim6               in    sign: 1 trims B, 0 trims A
trim5 ... trim0     in    magnitude, LSB 9.5 nA
tsa, tsb            out   current sunk from A's or B's cascode source
=================== ===== ==================================================

nyarc_caparray (caparray.spice)
-------------------------------

All units are ``cap_cmim`` with the top plate on the named node and the bottom
plate on ``vss``, apart from REF's dither units. The array also contains their
switches. A high dither bit grounds the bottom plates of its two units, and a low
bit ties each plate to its own capacitor, so every plate is driven in both
states and an idle unit holds no charge. The switches are of least size,
because in the idle state their capacitance is added to C1 or C2 and shortens
the step.

========================== ==================================================
Port                       Function
========================== ==================================================
vdd, vss                   rails, bottom plates, dummies
c1r, c2r, c1a, c2a, c1b,   3 C_u each, C_u = 0.306 pF
c2b
cua, cub                   1 C_u each (one-shot)
dth0, dth1                 dither bits; high adds about 2 fF (bit 0) and
                           4 fF (bit 1) to both ``c1r`` and ``c2r``
========================== ==================================================

Levels above
------------

``nyarc_core`` (core.spice) holds REF, A, B and the array. ``nyarc_analog``
(nyarc.spice) is the analog top, with the pins ``vdda vdd vss inp inn vref
trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref out_a out_b``.
The logic ``nyarc_ctrl`` (rtl/nyarc_ctrl.sv) drives ``en`` and ``dither[1:0]``,
reads ``ref``, ``out_a`` and ``out_b``, and makes the phase set-reset from A's
and B's rises itself (doc/logic.rst, Phase).

Start-up
--------

The startup bench (``benches/startup.sp``, ``signoff sim signoff/nyarc.toml
startup --corner C``) runs the analog top with the logic twice. In one run
``vdda`` ramps from 0 in 2 us and ``vdd`` follows 6 us later, in the other the
order is reversed. The logic releases reset 0.5 us after the last rail and
starts a conversion. ``settle_us`` is the later of both orders' times from the
last rail's arrival until ``vt`` stays within 1% of its final value and REF, A
and B have each risen three times.

The bench also prints the highest voltage on the lv nodes that face the
``vdda`` side and on the I_P bank node ``ip``. The lv nodes are the timing
capacitors (``c1r``, ``c2r``, ``inja``, ``c2a``, ``injb``, ``c2b``, ``cua``),
the charge nodes ``ir``, ``ia`` and ``ib``, the six oscillator comparators' sink
nodes, the one-shot comparator's two diodes and the three oscillators'
sink-bias diodes (``vbn``). Each of them is fed by an sg13_hv current source or
pair from ``vdda`` and is rated 1.32 V.

The start-up and lv-node figures below hold for rail ramps of 2 us or longer,
which is what the startup bench runs; a much faster ``vdda`` ramp with ``vdd``
already up lifts an lv node above its rating.

================================= ========= ========= ========= ==========
Startup bench                     typ       slow_cold fast_hot  Limit
================================= ========= ========= ========= ==========
Settled, ``vdda`` first           2.20 us   2.48 us   1.98 us
Settled, ``vdd`` first            5.65 us   8.21 us   5.17 us   10 us
Highest lv node, ``vdda`` first   1.111 V   1.122 V   1.120 V   1.32 V
Highest lv node, ``vdd`` first    1.110 V   1.121 V   1.310 V   1.32 V
``ip``, ``vdda`` first            1.589 V   1.617 V   1.556 V   1.8 V
``ip``, ``vdd`` first             1.617 V   1.616 V   1.630 V   1.8 V
Unit current, peak over final     1.96      1.00      1.68
================================= ========= ========= ========= ==========

The unit current's row is the higher of both orders. The highest lv node is the
charge node ``ia`` or ``ib`` at the top of its ramp. At fast_hot with ``vdd``
first, ``vt`` overshoots to 1.20 V just after the ``vdda`` ramp, and ``ia``
follows it to 1.310 V, 10 mV under the rating, 1.3 us after ``vdda`` is up.

While only one rail is up, every node reaches its peak within 2.2 us of the
start of that rail's ramp and its plateau within 3.9 us, both on the earlier
deck with a 20 us gap and on this one, so the second rail follows after 6 us.
The run ends 14 us after the last rail is up, because ``vt`` settles last, with
``vdd`` first at slow_cold, and on the earlier deck's run the drift check on
``vt`` passed there from 12.5 us. A start-up slower than the 10 us row then
fails by its figure or, once it is slower than the run, by the drift check. The
shorter gap takes 14 to 16% of the time points off each run but only 5 to 7% of
the CPU (552, 532 and 614 s at typ, slow_cold and fast_hot against 580, 562 and
659 s on the earlier deck), since the gap is idle. The tail, with all three
oscillators and the one-shot running, costs nearly all of it.

``ip`` sits where the switch that carries the bank holds it, 1.56 to 1.63 V in
every start-up above. A bank without a path would ride toward ``vdda``, so
``ip`` is held to at most 1.8 V. Note that this row does not see a diversion
that fails while ``vdd`` is absent. With ``xoffp`` and ``xofft`` held off in a
copy of the one-shot, ``ip`` stayed at 1.61 V, because the unpowered lv gates
hold the dump switch on, but ``cua`` filled to 3.30 V by the end of the
``vdda`` ramp, and the lv row fails on it (``signoff sim`` of the startup bench
at typ on that copy). ``settle_us`` was 5.65 us in that run, as without the
fault.

Code noise
----------

The noise bench (``benches/noise.sp``) runs ``.noise`` on the bias, the
transconductor and the trim at zero input with the charge outputs held at
0.5 V, and reads the difference of A's and B's currents. The same deck then
runs REF and the one-shot on the same bias lines for 1.15 us, with REF's
charge current copied from the held ``ir``. T_L is REF's first whole period,
T_R/T_L comes from the slope of C1's ramp (T_R = 2 V_T / slope, so the
parasitics on C1 count), and I_P is the mean current over the lag window of
A's second pulse into a node held at 0.6 V. ``benches/post.py`` averages the
noise over 64 T_L and multiplies it by 8192 (T_R/T_L) / I_P.

================================== ========= ========= ========= ==========
Noise bench                        typ       slow_cold fast_hot  Limit
================================== ========= ========= ========= ==========
T_L                                508.72 ns 610.62 ns 426.72 ns
T_R/T_L                            0.9791    0.9717    0.9824
I_P over the lag window            7.213 uA  6.629 uA  7.848 uA
Density of I_A - I_B at 100 kHz    2.45 pA   2.01 pA   2.98 pA
``code_rms_lsb``                   0.607     0.530     0.716     1 (stretch)
================================== ========= ========= ========= ==========

The density is per root hertz. With the typical T_L, I_P and T_R/T_L at every
corner, the bench gave 0.61, 0.51 and 0.75 LSB (README, CI of commit 4213f1e).
The figures are from ``signoff sim signoff/nyarc.toml noise --corner C``. The
transient takes the bench from about 2 to 12 CPU-seconds a corner.
