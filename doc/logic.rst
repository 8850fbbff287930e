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
phase      in    set on A's rise, cleared on B's rise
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

``error`` is set with the code when A or B did not rise exactly 64 times in
the window, when ``high + low`` lies outside 6,144 to 10,240, or when either
counter passed 16,383. Each counter has its own overflow flag, which is set
when the counter's top bit falls and stays set until the counters are next
cleared, so a counter that wraps past 32,767 is still flagged. If one
oscillator slipped, the code shows the side it went to: more A rises than B
rises gives 8191, fewer gives 0.

When REF stops while A still runs, ``en`` falls after 9 to 10 of A's periods
without a REF rise (at least 1,024 clocks), ``error`` is set and ``valid`` is
cleared, and ``code`` keeps the last result. The logic then waits for
``start`` to go low before it accepts a new request.

Counting
--------

The clock reaches the two counters through two ``sg13g2_lgcp_1`` gates. The
high gate is enabled by the window and ``phase``, the low gate by the window
and the inverted ``phase``, so exactly one counter is clocked in each window
cycle. The gates' latches sample ``phase`` and the window flag while ``clk``
is low, which does the job of the synchronizers. A ``phase`` edge that meets
the latch closing at ``clk``'s rise can leave the latch metastable for a
moment. That costs at most one count per ``phase`` edge, about 128 edges in a
window.

The counters are 15-bit ripple down-counters. Only their first stages run at
the clock rate, and every later stage runs at half the rate of the one before.
Bit 14 only marks an overflow, so the counts themselves are 14 bits. The
division reads the counters through AND gates that stay shut while they
count, so the arithmetic is quiet during the window.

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
high, low        ``clk`` through lgcp gates    15-bit ripple counters
counter top bit  bit 14 falling                overflow flags
A falling        ``out_a`` falling             REF synchronizer, timeout
                                               counter and flag
control          ``clk`` through an lgcp gate  start, window end, timeout,
                                               division, result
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
7 codes, because the dither spreads the sampling phase pseudo-randomly rather
than evenly. The division itself matches 8192 high/total within 1 code.

Division
--------

At the window's end ``reading`` opens the counters' read gates. The division
then advances on every second control clock only. Its first step stores
``high`` as the starting remainder and ``high + low`` in ``total_held``, and
the next 14 steps each subtract ``total_held`` from the remainder and shift in
one quotient bit. The last step writes ``code`` and ``error``. Every path from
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
Division, two clocks (7.81 ns)       4.50 ns   3.11 ns
Every other path on ``clk``          2.80 ns   0.88 ns
==================================== ========= ===========

The worst hold slack on ``clk`` is 0.28 ns. Synthesis maps for delay against
the 3.906 ns clock so that abc buffers the wide fanouts of the division's
enables.

Verification
------------

``tests/test_logic.py`` runs ``tests/logic/tb_nyarc_ctrl.sv`` in Icarus and
tests the power parser. The testbench checks the outputs after reset, the
code against the counted ratio and the ideal ratio at six REF periods and
ratios, the dither balance, a slip of A and of B, a total out of range, a high
counter that wraps (REF at 640 clocks a period with ``phase`` high 85% of
it), REF stopping in the window with A running on, REF never starting,
``start`` falling in the window, REF and A both stopping (ended by ``start``
falling), back-to-back conversions, and that back-to-back windows start 33
LFSR states apart. You can run it with::

    python3 -m pytest -q tests/test_logic.py

The full testbench has not been run on the synthesized netlist, and the
OpenROAD flow has not been run on this design. Static timing covers only the
paths that ``clk`` reaches through the lgcp gates (the control domain and the
first stages of the counters). The ripple stages and A's domain have no
generated clocks yet. The power run below simulates one
conversion on the synthesized netlist.

Power
-----

The supply current averaged over one conversion is 53.3 uA at typical
(1.2 V, 25 C), against a target of 40 uA. The first cut of the logic drew
199 uA, and the version with a clock-rate prescaler for the REF timeout drew
79.9 uA, 17.8 uA of it in the prescaler and its gate.

The high and low counters with their gates take about 38.8 uA of what is
left. Each counted clock costs about 0.2 pJ in a ripple counter built from the
kit's ``sg13g2_dfrbpq_1``, half of it in the first stage, and a window counts
about 8,200 clocks. The 40 uA target therefore needs fewer counted clocks.
Counting the total over 16 of the 64 periods and scaling it by 4 would save
about a quarter of the counting current, and a first stage clocked on both
edges of a half-rate clock would save most of the first stage's share.
Neither has been built. ``doc/failures/logic-clock-power.rst`` records the
shortfall.

You can reproduce the figure with::

    make power

which synthesizes the netlist (``make synth``), simulates one conversion with
the kit's cell models in Icarus, and has OpenSTA report the power of the VCD.
``build/logic/power.txt`` holds the line ``logic_current_ua``.

Cosimulation
------------

``make cosim`` builds ``build/cosim/nyarc_cosim.so`` with Verilator. The
wrapper ``rtl/nyarc_cosim.sv`` holds the 256 MHz clock, so ngspice never steps
on its edges. ``benches/logic.inc`` holds the subcircuit ``nyarc_logic``. Its
bridges sample ``ref``, ``phase``, ``out_a`` and ``out_b`` at ``vdd``/2, each
loaded by 2 fF, and drive ``en`` and ``dither`` through 1 kohm. Kit buffers in
these places added 28 MOS and a sequential edge to every event, about a tenth
of a conversion's CPU. Without them the conversion at typical and 0 mV gave an
exact phase code of 4093.598 against 4093.596 and a REF period of 509.518 ns
against 509.520 ns.
