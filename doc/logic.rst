Conversion logic
================

``nyarc_ctrl`` (``rtl/nyarc_ctrl.sv``) runs the conversion. It turns the
oscillators on, counts the 256 MHz clock cycles with ``phase`` high and low
over 64 REF periods and divides the two counts into a 13-bit code. Almost all
of the logic is clocked by REF, A and B themselves or by gated copies of
``clk``. The only flops that see the full clock rate are the first stages of
the ripple counters, and each runs only while its count is needed.

Ports
-----

========== ===== ==========================================================
Port       Dir   Function
========== ===== ==========================================================
clk        in    256 MHz counting clock
rst_n      in    asynchronous reset, active low
start      in    conversion request, held high for the whole conversion
ref        in    REF's ``out`` (written ``\ref`` in SystemVerilog)
out_a      in    A's ``out``
out_b      in    B's ``out``
en         out   oscillators and one-shot on
dither     out   two dither bits to REF, worth about 1/4 and 1/2 clock
code       out   result, 0 to 8191
valid      out   ``code`` and ``error`` belong to the last conversion
busy       out   a conversion or its division is in progress
error      out   the last conversion had no lock, or REF stopped
========== ===== ==========================================================

Conversion sequence
-------------------

When ``start`` is seen high, ``en`` and ``busy`` rise. A period counter
clocked by REF counts 32 periods while the oscillators lock, then opens the
window for the next 64 periods. In the window every clock cycle advances
either the high or the low counter. At the window's end the division runs for
32 clocks:

    code = min(8191, floor(8192 high / (high + low)))

A conversion runs only while ``start`` is high. If ``start`` is still high at
the window's end, ``en`` stays high and the next conversion starts its
32-period wait at once, so one result follows another every 96 REF periods
(about 48 us). For a single conversion, drop ``start`` after the window has
ended (``valid`` falls then, or count 96 REF periods). The division of the
finished window completes, ``busy`` falls after its result is written, and the
conversion that had just begun is ended.

When ``start`` falls before the window's end, ``en`` falls within three clocks
and the conversion ends without a result. The counters are cleared, ``busy``
falls, and ``code``, ``valid`` and ``error`` keep the last result. This is
also how a conversion with REF and A both stopped is ended, because the REF
timeout below needs A's edges.

Result flags
------------

``valid`` is cleared when the division starts, 32 clocks before the new code,
and set with it. ``code`` and ``error`` never change while ``valid`` is high.
Note that ``valid``, ``code`` and ``error`` leave the same register clock, so
on the synthesised netlist a register that captures ``code`` on ``valid``'s
rise can still see the previous code. Sample ``code`` and ``error`` one
``clk`` period or more after ``valid`` rises.

``error`` is set with the code when A or B did not rise exactly 64 times in
the window, when ``high + low`` lies outside 5,632 to 11,776, or when either
counter passed 16,383. Each counter has its own overflow flag, which is set
when the counter's top bit falls and stays set until the counters are next
cleared, so a counter that wraps past 32,767 is still flagged. If one
oscillator slipped, the code shows the side it went to: more A rises than B
rises gives 8191, fewer gives 0.

The bounds on ``high + low`` leave room for REF's period at every corner. A
window with the dither's mean step spans 7,014 clocks at fast_hot and 10,023
at slow_cold. The osc bench prints ``window_margin_pct``, the distance to the
nearer bound over the window, with the bounds read from ``rtl/nyarc_ctrl.sv``
by ``benches/osc_window.py``. Over 12 mismatch samples it lies between 16.3%
and 19.1% at slow_cold and between 18.9% and 20.3% at fast_hot, where REF's
period has a sigma of 0.80% and 0.56%.

When REF stops while A still runs, ``en`` falls after 9 to 10 of A's periods
without a REF rise (at least 1,024 clocks), ``error`` is set and ``valid`` is
cleared, and ``code`` keeps the last result. The logic then waits for
``start`` to go low before it accepts a new request.

Phase
-----

``phase`` is set on A's rise and cleared on B's rise. Two flip-flops make it,
``set_toggle`` on ``out_a`` and ``clear_toggle`` on ``out_b``, and ``phase`` is
their exclusive OR. ``set_toggle`` toggles on A's rise only while ``phase`` is
low and ``clear_toggle`` on B's rise only while it is high, so a second A rise
while set, or a B rise while clear, changes nothing. A B rise that comes first
after ``en`` (B's larger current at -40 mV) therefore leaves no state behind.
Both are cleared while the conversion is not running. Each flip-flop reads the
other at its own edge. In lock an A rise and the next B rise lie at least a
third of a REF period apart, so the value read has long settled.

Counting
--------

The clock reaches the two counters through two ``sg13g2_slgcp_1`` gates (the
scan variant with ``SCE`` low, which draws 3 to 6% less than
``sg13g2_lgcp_1``). The high gate is enabled by the window and ``phase``, the
low gate by the window and the inverted ``phase``, so exactly one counter is
clocked in each window cycle. The gates' latches sample ``phase`` and the
window flag while ``clk`` is low, which does the job of the synchronizers. A
``phase`` edge that meets the latch closing at ``clk``'s rise can leave the
latch metastable for a moment. That costs at most one count per ``phase``
edge, about 128 edges in a window.

These two gates are the only cells on ``clk``. The control gate takes its
clock from the low gate's output, and the low gate is enabled by the control
gate's enable as well as by the window and the inverted ``phase``. Outside the
window the low gate therefore passes exactly the clocks that the control logic
asks for. The first stage of the low counter holds through its scan input
(``SCE`` high, ``SCD`` from ``Q``) while the window flag is low, so these clocks
leave the counts as they were when the division reads them. You can check the
hazards this adds as follows.

* The window's edges are sampled twice for the low counter, by the gate's
  latch and by the first stage's scan enable, both at ``clk``'s rise. They can
  disagree in one cycle at each edge, which costs at most one count, as a
  ``phase`` edge does. ``phase`` is low at both edges, because A rises just
  after the REF rise that opens or closes the window.
* Inside the window the control gate is enabled only by ``start`` falling or
  by a timeout. Its clocks then reach the low counter while ``phase`` is high,
  but both events end the conversion without a result. A ``start`` that falls
  so close to the window's end that the conversion still finishes falls in its
  last few clocks, where ``phase`` is low and the low gate passes them anyway.
* The control logic's outputs reach the low gate's enable on one clock, and
  the latch closes at ``clk``'s rise before they change. Static timing checks
  this enable like the others (0.80 ns of setup slack at the slow corner with
  propagated clocks).
* The control logic gets every clock it asks for, whatever ``phase`` is,
  because its enable also opens the low gate. Its latencies (``en`` falling
  within three clocks of ``start``, the 32-clock division) are unchanged.

The counters are 15-bit ripple down-counters. Only their first stages run at
the clock rate, and every later stage runs at half the rate of the one before.
Bit 14 only marks an overflow, so the counts themselves are 14 bits. Every
stage of these two counters is an ``sg13g2_sdfbbp_1`` with ``Q_N`` fed back,
which toggles for about 11% less energy than ``sg13g2_dfrbpq_1`` with an
inverter. The division reads the counters through ``sg13g2_and2_1`` gates that
stay shut while they count, so the arithmetic is quiet during the window. The
gates are placed as kit cells because synthesis merged plain ANDs into the
adder and left part of it toggling with every count.

A's and B's rises are counted in their own domains by 7-bit ripple counters.
A rises just after REF's rise, so A's counter is enabled by a copy of the
window taken at REF's falling edge. B rises just after REF's fall, so its
counter uses the window flag itself. The high, low and rise counters are
cleared from the fourth to the thirty-first period of each wait, after the
division has read them.

================ ============================= ============================
Domain           Clocked by                    Contents
================ ============================= ============================
REF rise         ``ref``                       period count, window, dither
                                               LFSR, counter clear
REF fall         ``ref`` falling               A's window
A, B             ``out_a``, ``out_b``          rise counters
high, low        ``clk`` through slgcp gates   15-bit ripple counters
counter top bit  bit 14 falling                overflow flags
A falling        ``out_a`` falling             REF synchronizer, timeout
                                               counter and flag
control          low gate's output through an  start, window end, timeout,
                 slgcp gate                    division steps, result
division         control clock through an      remainder, quotient,
                 slgcp gate on load steps      ``total_held``
================ ============================= ============================

Note that the ripple stages and the gated clocks are clocked by cell outputs,
so static timing needs generated clocks on each of them.

REF timeout
-----------

The timeout is timed by A. When REF stops, A loses its injection and runs on
at its own period on its own comparators, so its edges keep coming at about
2 MHz and no clock-rate prescaler is needed. ``ref`` toggles a flop at every
REF rise. On each fall of ``out_a``, two flops synchronize the toggle and a
3-bit counter counts A's periods. The counter is cleared whenever the
synchronized toggle changes and stops at 7, and a flop then raises
``timed_out``, which drops ``en`` ahead of the control clock. The control
domain then sets ``error``. A falls about half a period after REF rises in
lock, so the flops never sample near a REF edge.

The timeout lands on A's ninth or tenth fall after the last REF rise, which is
at least eight of A's own periods. At fast_hot and +40 mV A runs free at about
114 clocks a period, and the timeout then comes after about 1,140 clocks. A's
charge current stays below REF's over the input range, so its free period is
longer than REF's and the timeout is never shorter than eight REF periods.
When REF never starts, the synchronizer starts as if REF had just risen, so
the wait from ``en`` is as long. In the logic's testbench (tests/test_logic.py)
A runs on at 140 clocks a period, and the timeout came 1,380 clocks after the
last REF rise and 1,406 clocks after ``en`` rose. With REF at 108.7 clocks and
A at 114.3 clocks it came after 1,090 clocks.

A ``start`` that falls near the window's last REF rise either lets the
conversion finish or ends it with no new result. The window's end then finds
``hold`` low and the counters cleared, and is only acknowledged. The testbench
sweeps the fall from 12 ns before to 12 ns after the 96th rise.

Dither
------

``dither`` changes at each REF rise and is held for the period. It is taken
from a 6-bit LFSR with the all-zero state added, so every 64 consecutive
periods contain each of the 64 states once. Each bit is therefore high in
exactly 32 of the window's periods, and each of the four combinations appears
16 times. Outside a conversion ``dither`` is 0.

The LFSR is reset by ``rst_n`` only. It steps at every REF rise of a
conversion and once more at the first rise, so one conversion takes 97 steps
and successive windows start 33 states apart. The counting residue of a
conversion therefore changes from one conversion to the next instead of
repeating on every conversion of a die, and both bits stay balanced over each
window.

In a noiseless testbench run, the code differs from the ideal ratio by up to
about 10 codes where REF's period lies near a whole count of clocks (10.3 codes
at typical and 0 V in CI of commit a1b9784, README's conversion table),
because the dither spreads the sampling phase pseudo-randomly rather than
evenly. The division itself matches 8192 high/total within 1 code.

Division
--------

At the window's end ``reading`` opens the counters' read gates. The division
then advances on every second control clock only. Its first step stores
``high`` as the starting remainder and ``high + low`` in ``total_held``, and
the next 14 steps each subtract ``total_held`` from the remainder and shift in
one quotient bit. The last step writes ``code`` and ``error``. The remainder,
the quotient and ``total_held`` get their clock through a gate that passes
only these 16 load steps. Every path from
``reading``, the counters, ``total_held``, the remainder and the quotient into
``total_held``, the remainder, the quotient, ``code`` and ``error`` therefore
has two clocks. ``design/logic_timing.sdc`` declares them as multicycle paths
of 2, and the rest of the control logic is timed on one clock.

You can check the timing on the synthesized netlist at the slow corner
(1.08 V, 125 C, 5% derate) with::

    make synth
    SLOW_LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
      sta -no_init -exit design/logic_sta.tcl

==================================== ========= ===========
Paths                                Arrival   Setup slack
==================================== ========= ===========
Division, two clocks (7.81 ns)       4.74 ns   2.88 ns
Every other path on ``clk``          2.50 ns   1.18 ns
==================================== ========= ===========

The worst hold slack on ``clk`` is 0.28 ns. Synthesis maps for delay against
the 3.906 ns clock so that abc buffers the wide fanouts of the division's
enables.

These figures take the clocks as ideal, as is usual before clock tree
synthesis. With ``set_propagated_clock`` added, the gates' delays show up as
skew. The control clock now comes through two gates and the division clock
through three, and the paths from the control registers into the division
registers then miss hold by up to 0.30 ns (0.27 ns with the control gate
directly on ``clk``). The division registers capture at the same edge that
changes ``step``, so the clock tree or hold buffers must make up this skew
before layout is signed off. The paths from the stopped counters into the
division show up to 1.07 ns of hold violation in the same run, and these are
false, because the counters do not change while the division reads them.

Verification
------------

``tests/test_logic.py`` runs ``tests/logic/tb_nyarc_ctrl.sv`` in Icarus and
tests the power parser. The testbench checks the outputs after reset, the
code against the counted ratio and the ideal ratio at six REF periods and
ratios, the dither balance, a slip of A and of B, a total just inside and just
outside each bound (5,624, 5,640, 11,768 and 11,784 clocks), a high
counter that wraps (REF at 640 clocks a period with ``phase`` high 85% of
it), REF stopping in the window with A running on, REF never starting,
``start`` falling in the window, REF and A both stopping (ended by ``start``
falling), back-to-back conversions, and that back-to-back windows start 33
LFSR states apart. You can run it with::

    python3 -m pytest -q tests/test_logic.py

The same file tests ``benches/osc_window.py`` on a known log and on RTL whose
bounds are garbled or missing.

The full testbench has not been run on the synthesized netlist, and the
OpenROAD flow has not been run on this design. Static timing covers only the
paths that ``clk`` reaches through the slgcp gates (the control domain and the
first stages of the counters). The ripple stages and A's domain have no
generated clocks yet. The power run below simulates one
conversion on the synthesized netlist.

Power
-----

The supply current averaged over one conversion is 56.7 uA at typical
(1.2 V, 25 C) with REF at 130.45 clocks a period, the mean of the conversions
at typical. That is 50.3 uA in the cells and 6.4 uA to charge the ``clk`` net.
Beside the transistors' 70.1 uA it leaves ``supply_current`` at about
126.8 uA, over its 125 uA limit, so the logic must come down to about 50 uA
(38 uA would keep the row 10% under its limit).

The figure includes a wire-load estimate. The kit's Liberty has wire-load
tables with a selection by cell area (``4_metls_routing``), and the netlist's
15,519 um2 selects the ``5k`` table (0.3 fF/um, 13.4 um of wire for a fanout of
1 and 80.6 um for 5). This is the kit's own estimate for a block of this size,
and it stands until the extracted parasitics of a routed netlist replace it.
OpenSTA charges a net's switching to the cell that drives it, and ``clk`` is
driven from outside the block, so ``design/logic_power.py`` adds C V\ :sup:`2`
f for ``clk``. Its 20.7 fF (11.6 fF of pins on two slgcp gates and 9.1 fF of
wire) cost 6.36 uA, about 0.31 uA a fF. The other inputs switch at REF's rate
and add less than 0.05 uA. Without the wire load the same netlist gives
48.4 uA.

====================================== =========
Part                                   Current
====================================== =========
high and low counters                  29.8 uA
two slgcp gates on ``clk``             11.4 uA
``clk`` net                            6.4 uA
REF domain                             2.4 uA
control and division registers         2.1 uA
control and division gates             1.5 uA
rise counters, timeout, overflow flags 1.4 uA
other gates                            1.7 uA
====================================== =========

Each counted clock costs about 0.2 pJ in a ripple counter, half of it in the
first stage, and a window counts about 8,350 clocks. The low counter's first
stage costs 1.6 uA more than the high one's, which is the price of its hold.
The two gates and the ``clk`` net cost about 0.08 pJ in every one of a
conversion's 12,486 clock cycles, window or not. These parts alone come to
47.6 uA, so about 50 uA needs fewer counted clocks, which changes the code.
Counting the total over 16 of the 64 periods and scaling it by 4 would save
about a quarter of the counting current, but no such netlist has been built.
``doc/failures/logic-clock-power.rst`` records the attempts.

You can reproduce the figure with::

    make power

which synthesizes the netlist (``make synth``), simulates one conversion with
the kit's cell models in Icarus, and has OpenSTA report the power of the VCD
with the wire-load model. ``build/logic/power.txt`` holds ``cells_ua``,
``clock_net_ua`` and their sum ``logic_current_ua``, which the current bench
adds to the transistors' current.

Cosimulation
------------

``make cosim`` builds ``build/cosim/nyarc_cosim.so`` with Verilator. The
wrapper ``rtl/nyarc_cosim.sv`` holds the 256 MHz clock, so ngspice never steps
on its edges. ``benches/logic.inc`` holds the subcircuit ``nyarc_logic``. Its
bridges sample ``ref``, ``out_a`` and ``out_b`` at ``vdd``/2, each
loaded by 2 fF, and drive ``en`` and ``dither`` through 1 kohm. Kit buffers in
these places added 28 MOS and a sequential edge to every event, about a tenth
of a conversion's CPU. Without them the conversion at typical and 0 mV gave an
exact phase code of 4093.598 against 4093.596 and a REF period of 509.518 ns
against 509.520 ns. The core runs and the current bench load and drive these
pins the same way (``benches/loads.inc``).
