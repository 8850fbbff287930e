Logic current over its share of the supply
==========================================

The synthesized logic drew 79.9 uA over a conversion at typical (``make
power``), against a target of 40 uA. The first cut drew 199 uA, the gated
counting 70.1 uA, and the fixes of the logic's review (a clock-gating cell
for the prescaler and a synchronized timeout clear) added the rest. The kit's ``sg13g2_dfrbpq_1``
costs about 0.06 pJ a clock cycle even when its data does not change, which
is 12.5 uA at 256 MHz. The first cut had a prescaler, four synchronizer flops
and two counter stages on the full clock, and a prescaler that ran through
the whole conversion.

The fix made removes every full-rate flop except the first stages of the
ripple counters. The count gates' latches synchronize ``phase`` and the
window, so the synchronizers are gone. The wait is counted in REF's domain, A
and B count their own rises, and the control logic gets its clock only at
start, at the window's end and on a timeout. The REF timeout takes its tick
from the counters in the window and from a prescaler that runs only while the
logic waits outside the window.

The prescaler that timed the wait drew 17.8 uA with its gate. It is gone: the
REF timeout now counts A's falls, which go on when REF stops because A then
runs free on its own comparators, and ``start`` falling ends a conversion, so
a stopped A cannot hang the logic either. ``make power`` now gives 53.3 uA.

The 40 uA share is still missed. The high and low counters with their gates
draw 38.8 uA, because each counted clock costs about 0.2 pJ in a ripple
counter of these cells and a window counts about 8,200 clocks. The supply row
is for the whole macro, and the analog blocks leave room for the logic's
excess there (README, supply current). Fewer counted clocks, for example a
total counted over 16 of the 64 periods, would cut about a quarter of the
counting current, but no such netlist was built.

Wire load and the 38 uA share
-----------------------------

The 53.5 uA that ``supply_current`` used had no wire capacitance, left out the
``clk`` net, whose driver sits outside the block, and ran REF at 128.4 clocks.
With REF at the conversions' 130.45 clocks, the kit's ``5k`` wire-load table
and the ``clk`` net's 31.4 fF (9.65 uA), the same logic draws 73.1 uA. Beside
the transistors' 70.1 uA, ``supply_current`` needs the logic at about 38 uA to
stay 10% under its 125 uA limit.

Three changes keep the function and the timing of every output and were
checked by the logic's testbench. The read gates are placed as
``sg13g2_and2_1`` cells, because synthesis had merged the plain ANDs into the
adder, which then toggled with every count. Every stage of the high and low
counters is an ``sg13g2_sdfbbp_1`` with ``Q_N`` fed back. The remainder, the
quotient and ``total_held`` get their clock through a gate that passes only the
division's 16 load steps. Each figure is from ``make power`` on the netlist
with that change and the ones above it.

=================================================== ==========
Change                                              Current
=================================================== ==========
none (REF at 130.45 clocks, wire load, ``clk`` net) 73.1 uA
read gates as kit cells                             64.2 uA
toggle cells in the high and low counters           61.3 uA
division registers on their own gate                59.9 uA
=================================================== ==========

The 38 uA share is still missed by 22 uA. The counters draw 28.2 uA, at about
0.2 pJ for each of the window's 8,350 counted clocks, and the three lgcp gates
with the ``clk`` net draw 24.2 uA in every clock cycle of the conversion. The
lgcp gate is the cheapest cell that can watch an asynchronous enable on
``clk``, and moving the high and low gates behind a window gate costs more in
the window than it saves outside it. What is left needs fewer counted clocks
or fewer cells on ``clk``, which changes the code or the clock pin, so it goes
back to the architecture.

Fewer cells on clk
------------------

The logic drew 59.9 uA, which beside the transistors' 70.1 uA put
``supply_current`` at about 130 uA against its 125 uA limit. Three more
changes were made and checked with the logic's testbench and with OpenSTA at
the slow corner. Each figure is ``logic_current_ua`` from the power flow of
``make synth power`` with the ``5k`` wire load, on the netlist with that
change.

=================================================== ==========
Change                                              Current
=================================================== ==========
none (59.9 uA above)                                59.9 uA
one gate on ``clk`` above the three gates           62.0 uA
control gate below the low gate, low counter held   57.1 uA
``sg13g2_slgcp_1`` in place of ``sg13g2_lgcp_1``    56.7 uA
=================================================== ==========

The gate on ``clk`` cut the ``clk`` net from 9.65 uA to 3.01 uA, and the three
gates below it sat still outside the window. The window takes 64 of the 96
periods, though, and in it the new gate passes every clock and its output
carries the 31 fF that ``clk`` carried before. It was taken out again.

Hanging the control gate below the low gate leaves two cells on ``clk``
(6.33 uA for the net) and takes the control gate's clock pin off two thirds of
the cycles. The low gate then also passes the control clocks, so the low
counter's first stage must hold outside the window. Its scan input does that,
and the hold costs 1.9 uW, mostly for the extra load on ``Q``. With the scan
input wired in both counters, as the first cut of this change had it, the
figure was 58.4 uA.

No cheaper first stage was found in the kit. In a comparison netlist clocked
at 256 MHz with the same wire load, a count cost 92 fJ in
``sg13g2_sdfbbp_1``, 109 fJ in ``sg13g2_dfrbpq_1`` with an inverter, 127 fJ
in a pair of latches and 133 fJ in ``sg13g2_dfrbp_1``. An idle
``sg13g2_lgcp_1`` cost 16.2 fJ a cycle and an idle ``sg13g2_slgcp_1``
15.3 fJ, against 54 fJ for an idle ``sg13g2_dfrbpq_1``.

The logic now draws 56.7 uA and still misses the 50 uA that
``supply_current`` needs by 6.7 uA. The counters take 29.8 uA and the two
gates with the ``clk`` net 17.8 uA, so 50 uA would leave 2.4 uA for the rest,
which draws 9.1 uA now. The rest needs fewer counted clocks,
which changes the code, so it goes back to the architecture.
