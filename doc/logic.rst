Conversion logic
================

``nyarc_ctrl`` (``rtl/nyarc_ctrl.sv``) runs the conversion. It turns the
oscillators on, counts the 256 MHz clock cycles with ``phase`` high and low
over 64 REF periods and divides the two counts into a 13-bit code. Most of the
logic is clocked by REF, A and B themselves or by gated copies of ``clk``.

Ports
-----

========== ===== ==========================================================
Port       Dir   Function
========== ===== ==========================================================
clk        in    256 MHz counting clock
rst_n      in    asynchronous reset, active low
start      in    conversion request, held high until ``busy`` rises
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

When ``start`` is seen high, ``en`` and ``busy`` rise. A counter clocked by REF
counts 32 periods while the oscillators lock, then opens the window for the
next 64 periods. Two periods before the window, the count clock starts, and
the window and ``phase`` are each read through a two-flop synchronizer.
Every clock in the window advances either the high or the low counter. At the
window's end the division runs for 16 clocks:

    code = min(8191, floor(8192 high / (high + low)))

If ``start`` is still high at the window's end, ``en`` stays high and the next
conversion starts its 32-period wait at once, so one result follows another
every 96 REF periods (about 48 us). Otherwise ``en`` falls and ``busy`` falls
after the result is written.

Result flags
------------

``valid`` is cleared when the division starts, 15 clocks before the new code,
and set with it. ``code`` and ``error`` never change while ``valid`` is high.

``error`` is set with the code when A or B did not rise exactly 64 times in
the window, or when ``high + low`` lies outside 6,144 to 10,240. The rises are
counted by Gray counters clocked by ``out_a`` and ``out_b`` and sampled at the
window's first and last REF rise. If one oscillator slipped, the code shows
the side it went to: more A rises than B rises gives 8191, fewer gives 0.

When no REF rise is seen for 1,024 clocks, ``en`` falls, ``error`` is set and
``valid`` is cleared, and ``code`` keeps the last result. The logic then waits
for ``start`` to go low before it accepts a new request. The testbench
measures 1,029 clocks from the last REF rise to ``en`` falling.

Dither
------

``dither`` changes at each REF rise and is held for the period. It is taken
from a 6-bit LFSR with the all-zero state added, so every 64 consecutive
periods contain each of the 64 states once. Each bit is therefore high in
exactly 32 of the window's periods, and each of the four combinations appears
16 times. Outside a conversion ``dither`` is 0.

In a noiseless testbench run, the code differs from the ideal ratio by up to
7 codes, because the dither spreads the sampling phase pseudo-randomly rather
than evenly. The division itself matches 8192 high/total within 1 code.

Clock gating
------------

The clock is gated with ``sg13g2_lgcp_1`` cells (a latch-based gate in
simulation):

================ ============================ ==============================
Domain           Clocked by                   Contents
================ ============================ ==============================
prescaler        ``clk`` while requested      3-bit ripple divider
tick             prescaler MSB (clk / 8)      start synchronizer, timeout,
                                              sequencing
count            ``clk`` from 2 periods       window and ``phase``
                 before the window to its end synchronizers
high, low        count clock with ``phase``   16-bit ripple counters
divide           ``clk`` during the division  divider, result registers
REF, A, B        the oscillators              period count, dither, rises
================ ============================ ==============================

Note that the tick domain and the ripple counters are clocked by flop
outputs, so static timing needs generated clocks on ``prescale[2]`` and on
each ripple stage.

Power
-----

The supply current averaged over one conversion is 199 uA at typical (1.2 V,
25 C), well over the 40 uA target. About 90% of it is the clock pins of the
flops that run at the full rate: the prescaler's first stage, the four
synchronizer flops and the first stages of the two counters. You can
reproduce the figure with::

    make power

which synthesizes the netlist (``make synth``), simulates one conversion with
the kit's cell models in Icarus, and has OpenSTA report the power of the VCD.
``build/logic/power.txt`` holds the line ``logic_current_ua``.

Cosimulation
------------

``make cosim`` builds ``build/cosim/nyarc_cosim.so`` with Verilator. The
wrapper ``rtl/nyarc_cosim.sv`` holds the 256 MHz clock, so ngspice never steps
on its edges. ``benches/logic.inc`` holds the subcircuit ``nyarc_logic``, whose
inputs are loaded by ``sg13g2_buf_1`` cells and whose outputs are driven by
``sg13g2_buf_2`` cells on ``vdd``.
